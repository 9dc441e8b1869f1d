// Sequencer whose FAULT comes from a flop without reset, used to show that the reset test fails.
`timescale 1ns / 1ps

module sequencer_unreset_fault (
  input  logic       clk,
  input  logic       pd,
  input  logic [7:0] tick,
  input  logic [7:0] bit_in,
  output logic [7:0] en,
  output logic [7:0] key,
  output logic       valid,
  output logic       fault
);

  logic fault_core;

  sequencer core (
    .clk, .pd, .tick, .bit_in, .en, .key, .valid, .fault (fault_core)
  );

  always_ff @(posedge clk) begin
    if (fault_core) fault <= 1'b1;
  end

endmodule
