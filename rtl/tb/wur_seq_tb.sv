`timescale 1ns / 1ps

module wur_seq_tb;

  // phase lengths in gated clock cycles, counted from the clear's release. fs_bias
  // holds FS_CYCLES plus the two cycles of the reset synchroniser, fs_bb then holds
  // BB_DELAY, and ready rises GUARD_CYCLES after fs_bb falls
  localparam int BIAS_CYCLES = 32;
  localparam int BB_CYCLES = 6;
  localparam int GUARD_CYCLES = 20;
  localparam int SEQUENCE_CYCLES = BIAS_CYCLES + BB_CYCLES + GUARD_CYCLES;

  localparam int PERIOD = 1000;
  localparam int RAIL_LAG = 1000;
  localparam int RAIL_HOLD = 1500;
  localparam int GATE_LAG = 40;

  logic clk = 1'b0;
  logic en;
  logic rail_drop = 1'b0;
  logic slow_rail_fall = 1'b0;
  wire sense_fast;
  wire sense_slow;
  wire rail_ok;
  wire rail_good;
  wire active;
  wire clk_seq;
  wire fs_bias;
  wire fs_bb;
  wire ready;

  int failures = 0;
  int checks = 0;

  always #(PERIOD / 2) clk = ~clk;

  // always-on block
  // continuous delays are inertial like the rail RC, so an en pulse shorter than the
  // lag never raises rail_good. the circuit's rail_good lags on the fall as well
  // (sense_slow), but the clear, en AND rail_good, falls with en in either case
  assign #(RAIL_LAG, 0) sense_fast = en;
  assign #(RAIL_LAG, RAIL_HOLD) sense_slow = en;
  assign #(RAIL_LAG, 0) rail_ok = !rail_drop;
  assign rail_good = (slow_rail_fall ? sense_slow : sense_fast) & rail_ok;
  assign active = en & rail_good;

  wur_aon_gate_model #(.GATE_LAG(GATE_LAG)) gate (
      .clk(clk),
      .active(active),
      .clk_seq(clk_seq)
  );

  wur_seq dut (
      .clk(clk_seq),
      .en(en),
      .rail_good(rail_good),
      .fs_bias(fs_bias),
      .fs_bb(fs_bb),
      .ready(ready)
  );

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // sequence record since the last release
  int releases = 0;
  int edges = 0;
  int bias_fall = -1;
  int bb_fall = -1;
  int ready_rise = -1;
  int bias_moves = 0;
  int bb_moves = 0;
  int ready_moves = 0;

  always @(posedge active) begin
    releases++;
    edges = 0;
    bias_fall = -1;
    bb_fall = -1;
    ready_rise = -1;
    bias_moves = 0;
    bb_moves = 0;
    ready_moves = 0;
  end

  always @(posedge clk_seq) if (active) edges++;

  always @(fs_bias) if (active) bias_moves++;
  always @(fs_bb) if (active) bb_moves++;
  always @(ready) if (active) ready_moves++;

  always @(negedge fs_bias) if (active && bias_fall < 0) bias_fall = edges;
  always @(negedge fs_bb) if (active && bb_fall < 0) bb_fall = edges;
  always @(posedge ready) if (active && ready_rise < 0) ready_rise = edges;

  // state while en or the clear is low
  // sampled at half nanoseconds, away from the whole nanoseconds at which every input moves
  bit ready_while_off = 1'b0;
  bit moved_while_held = 1'b0;

  initial begin
    #2.5;
    forever begin
      if (en === 1'b0 && ready !== 1'b0) ready_while_off = 1'b1;
      if (active === 1'b0 && {fs_bias, fs_bb, ready} !== 3'b110) moved_while_held = 1'b1;
      #5;
    end
  end

  task automatic close_off_interval();
    check(!ready_while_off, "ready was not low throughout the time en was low");
    ready_while_off = 1'b0;
  endtask

  task automatic close_held_interval();
    check(!moved_while_held, "fs_bias, fs_bb and ready were not 1, 1, 0 throughout the clear");
    moved_while_held = 1'b0;
  endtask

  always @(posedge en) close_off_interval();
  always @(posedge active) close_held_interval();

  // stimulus helpers
  function automatic string cycles_text(input int count);
    if (count < 0) return "never";
    return $sformatf("after %0d cycles", count);
  endfunction

  task automatic next_cycle(input int offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic wait_release(input string label);
    for (int i = 0; i < 4 && active !== 1'b1; i++) next_cycle(1);
    check(active === 1'b1, $sformatf("%s: the clear was not released", label));
  endtask

  task automatic run_to(input string label, input int count);
    wait_release(label);
    while (active === 1'b1 && edges < count) begin
      @(posedge clk_seq);
      #1;
    end
    check(edges >= count, $sformatf("%s: %0d gated clock cycles came, expected %0d", label, edges, count));
  endtask

  task automatic expect_sequence(input string label);
    wait_release(label);
    repeat (SEQUENCE_CYCLES + 6) next_cycle(1);
    check(bias_fall == BIAS_CYCLES, $sformatf("%s: fs_bias fell %s of the release, expected after %0d",
                                              label, cycles_text(bias_fall), BIAS_CYCLES));
    check(bias_fall >= 0 && bb_fall - bias_fall == BB_CYCLES,
          $sformatf("%s: fs_bb fell %s of fs_bias falling, expected after %0d", label,
                    cycles_text(bias_fall < 0 || bb_fall < 0 ? -1 : bb_fall - bias_fall), BB_CYCLES));
    check(bb_fall >= 0 && ready_rise - bb_fall == GUARD_CYCLES,
          $sformatf("%s: ready rose %s of fs_bb falling, expected after %0d", label,
                    cycles_text(bb_fall < 0 || ready_rise < 0 ? -1 : ready_rise - bb_fall), GUARD_CYCLES));
    check(bias_moves == 1 && bb_moves == 1 && ready_moves == 1,
          $sformatf("%s: fs_bias, fs_bb and ready changed %0d, %0d and %0d times, expected once each",
                    label, bias_moves, bb_moves, ready_moves));
    check({fs_bias, fs_bb, ready} === 3'b001,
          $sformatf("%s: fs_bias, fs_bb and ready ended at %b, %b, %b instead of 0, 0, 1", label,
                    fs_bias, fs_bb, ready));
  endtask

  task automatic expect_cleared(input string label);
    #1;
    check({fs_bias, fs_bb, ready} === 3'b110,
          $sformatf("%s: fs_bias, fs_bb and ready were %b, %b, %b after the clear instead of 1, 1, 0",
                    label, fs_bias, fs_bb, ready));
  endtask

  task automatic expect_state(input string label, input logic [2:0] state);
    check({fs_bias, fs_bb, ready} === state,
          $sformatf("%s: fs_bias, fs_bb and ready were %b, %b, %b instead of %b, %b, %b", label,
                    fs_bias, fs_bb, ready, state[2], state[1], state[0]));
  endtask

  task automatic wake(input int offset);
    next_cycle(offset);
    en = 1'b1;
  endtask

  task automatic sleep(input string label);
    next_cycle(300);
    en = 1'b0;
    expect_cleared({label, ", power-down"});
    repeat (3) next_cycle(0);
  endtask

  task automatic plain_wake(input int offset);
    string label = $sformatf("wake with en %0d ns after a clock edge", offset);
    wake(offset);
    expect_sequence(label);
    sleep(label);
  endtask

  // en falls at the given cycle of a sequence and returns after low_cycles
  task automatic cut_en(input string label, input int at_cycle, input logic [2:0] state,
                        input int low_cycles);
    wake(450);
    run_to(label, at_cycle);
    #300;
    expect_state({label, ", before en fell"}, state);
    en = 1'b0;
    expect_cleared(label);
    repeat (low_cycles) next_cycle(0);
    #650;
    en = 1'b1;
    expect_sequence({label, ", after en returned"});
    sleep(label);
  endtask

  // rail_good falls at the given cycle while en stays high
  task automatic cut_rail(input string label, input int at_cycle, input logic [2:0] state,
                          input int low_cycles);
    wake(450);
    run_to(label, at_cycle);
    #600;
    expect_state({label, ", before rail_good fell"}, state);
    rail_drop = 1'b1;
    expect_cleared(label);
    check(rail_good === 1'b0, $sformatf("%s: rail_good did not fall", label));
    repeat (low_cycles) next_cycle(0);
    #200;
    rail_drop = 1'b0;
    expect_sequence({label, ", after rail_good returned"});
    sleep(label);
  endtask

  // en low for exactly one clock period, across one rising edge
  task automatic blink_en(input string label, input int at_cycle, input logic [2:0] state,
                          input bit rail_held);
    slow_rail_fall = rail_held;
    wake(450);
    run_to(label, at_cycle);
    #700;
    expect_state({label, ", before en fell"}, state);
    en = 1'b0;
    expect_cleared(label);
    #(PERIOD - 2);
    check(rail_good === rail_held, $sformatf("%s: rail_good was %b at the end of the cycle", label, rail_good));
    #1;
    en = 1'b1;
    expect_sequence({label, ", after en returned"});
    sleep(label);
    slow_rail_fall = 1'b0;
  endtask

  int releases_before;

  initial begin
    $timeformat(-6, 3, " us", 0);

    // inputs stay unknown for the first nanosecond, so that the clear's edge comes after
    // the registers start at x
    #1;
    en = 1'b0;
    #1;
    expect_state("power-up with en low", 3'b110);
    repeat (3) next_cycle(0);

    // wake at four points of the clock cycle, the gate opening twice while clk is high
    plain_wake(130);
    plain_wake(470);
    plain_wake(610);
    plain_wake(980);

    // en falls in every phase and returns
    cut_en("en low in the synchroniser's cycles", 1, 3'b110, 4);
    cut_en("en low in the fs_bias phase", 12, 3'b110, 4);
    cut_en("en low in the last fs_bias cycle", BIAS_CYCLES - 1, 3'b110, 2);
    cut_en("en low in the fs_bb phase", BIAS_CYCLES + 2, 3'b010, 4);
    cut_en("en low in the guard phase", BIAS_CYCLES + BB_CYCLES + 5, 3'b000, 4);
    cut_en("en low after ready", SEQUENCE_CYCLES + 3, 3'b001, 4);

    // rail_good falls and returns while en stays high
    cut_rail("rail_good low in the fs_bias phase", 20, 3'b110, 3);
    cut_rail("rail_good low in the fs_bb phase", BIAS_CYCLES + 3, 3'b010, 3);
    cut_rail("rail_good low after ready", SEQUENCE_CYCLES + 2, 3'b001, 3);

    // en low for a single cycle, rail_good falling with it and then holding through it
    blink_en("one cycle of en low after ready", SEQUENCE_CYCLES + 1, 3'b001, 1'b0);
    blink_en("one cycle of en low in the fs_bias phase", 15, 3'b110, 1'b0);
    blink_en("one cycle of en low after ready, rail_good held", SEQUENCE_CYCLES + 1, 3'b001, 1'b1);
    blink_en("one cycle of en low in the fs_bb phase, rail_good held", BIAS_CYCLES + 1, 3'b010, 1'b1);

    // en high for less than the rail delay
    releases_before = releases;
    wake(200);
    next_cycle(100);
    en = 1'b0;
    repeat (3) next_cycle(0);
    check(releases == releases_before, "the clear was released by an en pulse shorter than the rail delay");
    expect_state("short en pulse", 3'b110);

    close_off_interval();
    close_held_interval();

    $display("checks: %0d", checks);
    $display("failures: %0d", failures);
    $display("end of wur_seq_tb");
    $finish;
  end

  // a bench that hangs ends without its completion line
  initial begin
    #(5000 * PERIOD);
    $display("wur_seq_tb: time limit reached");
    $finish;
  end

endmodule
