// Reset test: unknown and random inputs, then PD, then a full read with every output bit watched.
`timescale 1ns / 1ps

`ifndef DUT
`define DUT sequencer
`endif

module reset_test;

  logic       clk, pd;
  logic [7:0] tick_drive, bit_drive;
  logic [7:0] model_tick, model_bit;
  logic       use_models = 1'b0;
  logic [7:0] tick, bit_in, en, key;
  logic       valid, fault;
  logic [17:0] unknown_seen = '0;
  int         seed = 5;

  assign tick   = use_models ? model_tick : tick_drive;
  assign bit_in = use_models ? model_bit  : bit_drive;

  `DUT dut (
    .clk, .pd, .tick, .bit_in, .en, .key, .valid, .fault
  );

  for (genvar i = 0; i < 8; i++) begin : pairs
    localparam real PERIOD_NS = 36.0 + 2.0 * i;
    localparam int  EDGES_MAX = i == 6 ? 0 : -1;
    localparam bit  VALUE     = i % 3 == 0;

    pair_model model (
      .en        (en[i]),
      .period_ns (PERIOD_NS),
      .start_ns  (40.0),
      .skew_ns   (1.0),
      .value     (VALUE),
      .flips     (32'h0000_1010),
      .edges_max (EDGES_MAX),
      .tick      (model_tick[i]),
      .bit_out   (model_bit[i])
    );
  end

  task automatic look;
    logic [17:0] outputs;
    outputs = {en, key, valid, fault};
    for (int b = 0; b < 18; b++)
      if (outputs[b] === 1'bx || outputs[b] === 1'bz) unknown_seen[b] = 1'b1;
  endtask

  initial begin
    clk = 1'bx;
    pd = 1'bx;
    tick_drive = 'x;
    bit_drive = 'x;
    #50;

    // RANDOM INPUTS
    repeat (200) begin
      #($dist_uniform(seed, 2, 7));
      {clk, pd, tick_drive, bit_drive} = {$random(seed), $random(seed)};
    end

    // RESET WITH UNKNOWN INPUTS
    clk = 1'bx;
    tick_drive = 'x;
    bit_drive = 'x;
    pd = 1'b1;
    #1 look();

    clk = 1'b0;
    repeat (20) begin
      #10 clk = ~clk;
      look();
    end

    // READ WITH KNOWN INPUTS
    use_models = 1'b1;
    #3 pd = 1'b0;
    for (int n = 0; n < 1200 && !valid; n++) begin
      #10 clk = ~clk;
      look();
      #10 clk = ~clk;
      look();
    end
    repeat (20) begin
      #10 clk = ~clk;
      look();
    end

    if (valid !== 1'b1) $display("VALID not raised after reset");
    $display("key %b valid %b fault %b, unknown bits %b", key, valid, fault, unknown_seen);
    $display("reset_unknowns = %0d", $countones(unknown_seen) + (valid !== 1'b1));
    if (unknown_seen != 0 || valid !== 1'b1) $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
