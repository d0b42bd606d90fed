`timescale 1ns / 1ps

module wur_seq_reset_tb;

  // trial 0 starts with every register at x, the others at random values
  localparam int TRIALS = 9;
  localparam int SEED = 1;
  localparam int PERIOD = 1000;
  localparam int RAIL_LAG = 1000;
  localparam int GATE_LAG = 40;
  localparam int CHECKED_CYCLES = 64;

  logic clk = 1'b0;
  logic en;
  logic rail_good;
  wire active;
  wire clk_seq;

  wire [TRIALS-1:0] fs_bias;
  wire [TRIALS-1:0] fs_bb;
  wire [TRIALS-1:0] ready;

  int unknowns = 0;
  int differing = 0;
  bit [TRIALS-1:0] seen_bias = '0;
  bit [TRIALS-1:0] seen_bb = '0;
  bit [TRIALS-1:0] seen_ready = '0;
  bit [TRIALS-1:0] seen_differing = '0;

  always #(PERIOD / 2) clk = ~clk;

  assign active = en & rail_good;
  wur_aon_gate_model #(.GATE_LAG(GATE_LAG)) gate (
      .clk(clk),
      .active(active),
      .clk_seq(clk_seq)
  );

  // start values for every trial from one seed, drawn before any trial takes its own
  logic [31:0] start [TRIALS];
  integer seed = SEED;

  initial begin
    for (int trial = 0; trial < TRIALS; trial++) start[trial] = $random(seed);
  end

  for (genvar trial = 0; trial < TRIALS; trial++) begin : run
    wur_seq seq (
        .clk(clk_seq),
        .en(en),
        .rail_good(rail_good),
        .fs_bias(fs_bias[trial]),
        .fs_bb(fs_bb[trial]),
        .ready(ready[trial])
    );

    if (trial > 0) begin : deposit
      initial begin
        #0.5;
        {seq.sync, seq.count, seq.fs_bias, seq.fs_bb, seq.ready} = start[trial][31:22];
      end
    end
  end

  // each output is counted once, the first time it is seen unknown. the clear must also
  // bring every trial to the same outputs as trial 0, whatever its start
  task automatic look(input string when);
    for (int trial = 0; trial < TRIALS; trial++) begin
      if ($isunknown(fs_bias[trial]) && !seen_bias[trial]) begin
        seen_bias[trial] = 1'b1;
        unknowns++;
        $display("UNKNOWN trial %0d fs_bias %b %s", trial, fs_bias[trial], when);
      end
      if ($isunknown(fs_bb[trial]) && !seen_bb[trial]) begin
        seen_bb[trial] = 1'b1;
        unknowns++;
        $display("UNKNOWN trial %0d fs_bb %b %s", trial, fs_bb[trial], when);
      end
      if ($isunknown(ready[trial]) && !seen_ready[trial]) begin
        seen_ready[trial] = 1'b1;
        unknowns++;
        $display("UNKNOWN trial %0d ready %b %s", trial, ready[trial], when);
      end
      if ({fs_bias[trial], fs_bb[trial], ready[trial]} !== {fs_bias[0], fs_bb[0], ready[0]}
          && !seen_differing[trial]) begin
        seen_differing[trial] = 1'b1;
        differing++;
        $display("DIFFERS trial %0d from trial 0 %s", trial, when);
      end
    end
  endtask

  initial begin
    // the supply comes up with en high and rail_good low. both stay unknown for the first
    // nanosecond, so that the clear's edge comes after every register has its start value
    #1;
    en = 1'b1;
    rail_good = 1'b0;
    #1;
    look("after the clear acted");

    #(RAIL_LAG - 2);
    look("just before the clear's release");
    #1;
    rail_good = 1'b1;
    #(PERIOD);
    look("one clock cycle after the clear's release");

    for (int cycle = 1; cycle <= CHECKED_CYCLES; cycle++) begin
      @(posedge clk);
      #1;
      look($sformatf("at clock %0d after the clear's release", cycle));
    end

    $display("unknown outputs: %0d", unknowns);
    $display("differing trials: %0d", differing);
    $display("end of wur_seq_reset_tb");
    $finish;
  end

endmodule
