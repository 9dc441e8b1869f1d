// Behavioural oscillator pair: TICK and BIT toggle together once per period while EN is high.
`timescale 1ns / 1ps

module pair_model (
  input  logic        en,
  input  real         period_ns,
  input  real         start_ns,    // EN rise to the first TICK edge
  input  real         skew_ns,     // BIT change after its TICK edge
  input  logic        value,
  input  logic [31:0] flips,       // bit k inverts BIT after edge k
  input  int          edges_max,   // edges before the pair dies, -1 for none
  output logic        tick,
  output logic        bit_out
);

  int edges;

  initial begin
    tick    = 1'b0;
    bit_out = 1'b0;
  end

  always @(posedge en) begin : running
    edges = 0;
    #(start_ns);
    while (edges_max < 0 || edges < edges_max) begin
      edges = edges + 1;
      tick  = ~tick;
      bit_out <= #(skew_ns) value ^ flips[edges % 32];
      #(period_ns);
    end
  end

  always @(negedge en) begin
    disable running;
    #3;
    tick    = 1'b0;
    bit_out = 1'b0;
  end

endmodule
