`timescale 1ns / 1ps

// the always-on block's clock gate as the sequencer sees it: the enable follows en AND
// rail_good after GATE_LAG, and a latch opens the gate only while clk is low, so the gated
// clock starts with a whole rising edge of clk
module wur_aon_gate_model #(
    parameter int GATE_LAG = 40
) (
    input  logic clk,
    input  logic active,
    output logic clk_seq
);
  logic gate_en;
  logic gate_on = 1'b0;

  always @(active) gate_en <= #GATE_LAG active;
  always @(clk or gate_en) begin
    if (gate_en !== 1'b1) gate_on = 1'b0;
    else if (clk === 1'b0) gate_on = 1'b1;
  end
  assign clk_seq = clk & gate_on;
endmodule
