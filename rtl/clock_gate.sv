// Latch-based clock gate, mapped to the library's integrated clock gate in synthesis.
`timescale 1ns / 1ps

module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  OPENROAD_CLKGATE gate (
    .CK  (clk),
    .E   (enable),
    .GCK (gated_clk)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched <= enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
