// Sequencer with one input and one output vector, for d_cosim under Icarus.
`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic [17:0] from_spice,  // {clk, pd, tick[7:0], bit_in[7:0]}, first node is the MSB
  output logic [17:0] to_spice     // {en[7:0], key[7:0], valid, fault}
);

  sequencer core (
    .clk    (from_spice[17]),
    .pd     (from_spice[16]),
    .tick   (from_spice[15:8]),
    .bit_in (from_spice[7:0]),
    .en     (to_spice[17:10]),
    .key    (to_spice[9:2]),
    .valid  (to_spice[1]),
    .fault  (to_spice[0])
  );

endmodule
