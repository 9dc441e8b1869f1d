// Sequencer with one pair whose TICK never moves: that bit reads 0, FAULT is set and the rest still read.
`timescale 1ns / 1ps

module stuck_tick;

  localparam int DEAD_PAIR = 3;

  logic       clk = 1'b0;
  logic       pd  = 1'b1;
  logic [7:0] tick, bit_in, en, key;
  logic [7:0] model_tick, model_bit;
  logic       valid, fault;
  int         rises [8];
  int         failures = 0;

  always #10 clk = ~clk;

  // The dead pair holds TICK high and BIT at 1, so a stored 1 would mean its BIT was read.
  always_comb begin
    tick   = model_tick;
    bit_in = model_bit;
    tick[DEAD_PAIR]   = 1'b1;
    bit_in[DEAD_PAIR] = 1'b1;
  end

  sequencer dut (
    .clk, .pd, .tick, .bit_in, .en, .key, .valid, .fault
  );

  for (genvar i = 0; i < 8; i++) begin : pairs
    localparam real START_NS = 40.0 + 3.0 * i;

    pair_model model (
      .en        (en[i]),
      .period_ns (38.8),
      .start_ns  (START_NS),
      .skew_ns   (0.5),
      .value     (1'b1),
      .flips     (32'h0000_0124),
      .edges_max (-1),
      .tick      (model_tick[i]),
      .bit_out   (model_bit[i])
    );

    always @(posedge en[i]) rises[i]++;
  end

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL: %s", message);
    end
  endtask

  initial begin
    #95 pd = 1'b0;

    for (int n = 0; n < 1000 && !valid; n++) @(posedge clk);
    #100;

    check(valid === 1'b1, "VALID not raised");
    check(fault === 1'b1, "FAULT not set");
    check(key === 8'b1111_0111, $sformatf("key %b, expected 11110111", key));
    for (int i = 0; i < 8; i++) check(rises[i] == 1, $sformatf("pair %0d enabled %0d times", i, rises[i]));

    $display("key %b fault %b valid %b at %0.0f ns", key, fault, valid, $realtime);
    $display("stuck_tick_failures = %0d", failures);
    if (failures != 0) $fatal(1, "stuck TICK test failed");
    $finish;
  end

endmodule
