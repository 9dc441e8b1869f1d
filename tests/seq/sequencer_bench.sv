// Self-checking testbench of the sequencer around behavioural oscillator pairs.
`timescale 1ns / 1ps

module sequencer_bench;

  localparam real CLOCK_NS     = 20.0;
  localparam real WINDOW_MAX   = 1100.0;   // ns, pair time limit
  localparam real WINDOW_FREQ  = 23.5;     // MHz, slowest pair held to that limit
  localparam real WAKEUP_MAX   = 10000.0;  // ns
  localparam real BIAS_MIN     = 880.0;    // ns, 45 clocks less the phase of PD
  localparam real BIAS_MAX     = 900.0;
  localparam real STALL_NS     = 1200.0;   // EN window of a pair that never ticks

  logic       clk = 1'b0;
  logic       pd  = 1'b1;
  logic [7:0] tick, bit_in, en, key;
  logic       valid, fault;

  // PAIR SETTINGS
  real         period_ns [8];
  real         start_ns  [8];
  real         skew_ns   [8];
  logic [7:0]  value;
  logic [31:0] flips     [8];
  int          edges_max [8];

  // NOISE AFTER VALID
  logic       noise_on = 1'b0;
  logic [7:0] noise_tick = '0, noise_bit = '0;
  logic [7:0] model_tick, model_bit;

  assign tick   = noise_on ? noise_tick : model_tick;
  assign bit_in = noise_on ? noise_bit  : model_bit;

  always #(CLOCK_NS / 2) clk = ~clk;

  sequencer dut (
    .clk, .pd, .tick, .bit_in, .en, .key, .valid, .fault
  );

  for (genvar i = 0; i < 8; i++) begin : pairs
    pair_model model (
      .en        (en[i]),
      .period_ns (period_ns[i]),
      .start_ns  (start_ns[i]),
      .skew_ns   (skew_ns[i]),
      .value     (value[i]),
      .flips     (flips[i]),
      .edges_max (edges_max[i]),
      .tick      (model_tick[i]),
      .bit_out   (model_bit[i])
    );
  end

  // CHECKS
  int failures = 0;
  int seed = 11;

  task automatic fail(input string message);
    failures++;
    if (failures <= 40) $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  always @(negedge clk) begin
    // Reduce with XOR rather than $isunknown, which gave false hits on concatenations here.
    if (!pd && ^{en, key, valid, fault} === 1'bx) fail("unknown output");
    if ($countones(en) > 1) fail($sformatf("two pairs enabled (en = %b)", en));
  end

  // EN WINDOWS
  real  rise_time [8];
  real  window_ns [8];
  int   rises     [8];
  real  last_fall = 0.0;
  int   next_pair = 0;
  logic [7:0] en_last = '0;

  always @(en) begin
    for (int i = 0; i < 8; i++) begin
      if (en[i] && !en_last[i]) begin
        rise_time[i] = $realtime;
        rises[i]++;
        if (i != next_pair) fail($sformatf("pair %0d enabled out of turn", i));
        if (i > 0 && $realtime - last_fall < CLOCK_NS - 0.1) fail("no gap between pairs");
        next_pair = i + 1;
      end
      if (!en[i] && en_last[i]) begin
        window_ns[i] = $realtime - rise_time[i];
        last_fall = $realtime;
      end
    end
    en_last = en;
  end

  // KEY HELD AFTER VALID
  logic [7:0] key_held;
  logic       holding = 1'b0;

  always @(posedge valid) begin
    key_held = key;
    holding  = 1'b1;
  end

  always @(pd) if (pd) holding = 1'b0;

  always @(key, valid, en, fault) begin
    if (holding && !pd) begin
      if (key !== key_held) fail("KEY changed after VALID");
      if (valid !== 1'b1)   fail("VALID fell failures_before PD");
      if (en !== '0)        fail("EN raised after VALID");
    end
  end

  // CASE HELPERS
  function automatic real uniform(input real low, input real high);
    return low + (high - low) * $dist_uniform(seed, 0, 100000) / 100000.0;
  endfunction

  function automatic logic [31:0] random_flips(input int lock_flips, input bit vote_flip);
    logic [31:0] pattern = '0;
    int cycle;
    for (int n = 0; n < lock_flips; n++) begin
      cycle = $dist_uniform(seed, 1, 16);
      pattern[cycle] = 1'b1;
    end
    if (vote_flip) begin
      cycle = $dist_uniform(seed, 17, 23);
      pattern[cycle] = 1'b1;
    end
    return pattern;
  endfunction

  task automatic set_pair(input int i, input real freq_mhz, input logic bit_value);
    period_ns[i] = 1000.0 / freq_mhz;
    start_ns[i]  = period_ns[i] * uniform(0.8, 1.2);
    skew_ns[i]   = uniform(0.0, 2.0);
    value[i]     = bit_value;
    flips[i]     = random_flips($dist_uniform(seed, 2, 5), 1'b1);
    edges_max[i] = -1;
  endtask

  function automatic logic expected_bit(input int i);
    int ones = 0;
    if (edges_max[i] >= 0 && edges_max[i] < 23) return 1'b0;
    for (int k = 17; k <= 23; k++) ones += value[i] ^ flips[i][k];
    return ones >= 4;
  endfunction

  task automatic run_case(input string name, input bit check_wakeup);
    logic [7:0] want_key;
    logic       want_fault = 1'b0;
    real        pd_fall, wakeup, bias;
    int         clocks = 0;
    int         failures_before;

    failures_before = failures;

    for (int i = 0; i < 8; i++) begin
      want_key[i] = expected_bit(i);
      if (edges_max[i] >= 0 && edges_max[i] < 23) want_fault = 1'b1;
      rises[i] = 0;
      window_ns[i] = 0.0;
    end
    pd = 1'b1;
    next_pair = 0;
    repeat (3) @(posedge clk);
    #(uniform(0.5, 19.5));
    if (en !== '0 || key !== '0 || valid !== 1'b0 || fault !== 1'b0) fail("outputs not cleared by PD");
    pd = 1'b0;
    pd_fall = $realtime;

    @(posedge en[0]);
    bias = $realtime - pd_fall;
    if (bias < BIAS_MIN || bias > BIAS_MAX) fail($sformatf("%s: EN[0] after %0.1f ns", name, bias));

    while (!valid && clocks < 1000) begin
      @(posedge clk);
      clocks++;
    end
    #1;
    wakeup = $realtime - pd_fall;

    if (valid !== 1'b1) fail($sformatf("%s: no VALID", name));
    if (key !== want_key) fail($sformatf("%s: key %b, expected %b", name, key, want_key));
    if (fault !== want_fault) fail($sformatf("%s: fault %b, expected %b", name, fault, want_fault));
    if (check_wakeup && wakeup > WAKEUP_MAX) fail($sformatf("%s: wake-up %0.1f ns", name, wakeup));

    for (int i = 0; i < 8; i++) begin
      if (rises[i] != 1) fail($sformatf("%s: pair %0d enabled %0d times", name, i, rises[i]));
      if (1000.0 / period_ns[i] >= WINDOW_FREQ && edges_max[i] < 0 && window_ns[i] > WINDOW_MAX)
        fail($sformatf("%s: pair %0d window %0.1f ns", name, i, window_ns[i]));
      if (edges_max[i] == 0 && (window_ns[i] < STALL_NS - 1.0 || window_ns[i] > STALL_NS + 1.0))
        fail($sformatf("%s: dead pair %0d released after %0.1f ns", name, i, window_ns[i]));
    end

    noise_on = 1'b1;
    repeat (300) begin
      #7;
      noise_tick = $random(seed);
      noise_bit  = $random(seed);
    end
    noise_on = 1'b0;

    $display("%-12s key %b fault %b wake-up %6.0f ns longest window %5.0f ns %s", name, key, fault,
             wakeup, longest_window(), failures == failures_before ? "ok" : "FAILED");
  endtask

  function automatic real longest_window();
    real longest = 0.0;
    for (int i = 0; i < 8; i++)
      if (edges_max[i] < 0 && window_ns[i] > longest) longest = window_ns[i];
    return longest;
  endfunction

  // WATCHDOG
  initial begin
    #2ms;
    fail("bench stalled");
    $display("failures = %0d", failures);
    $fatal(1, "sequencer bench stalled");
  end

  // CASES
  initial begin
    #1;

    for (int i = 0; i < 8; i++) begin
      set_pair(i, WINDOW_FREQ, $random(seed));
      start_ns[i] = 1.2 * period_ns[i];
    end
    run_case("slowest", 1);

    for (int n = 0; n < 24; n++) begin
      for (int i = 0; i < 8; i++) set_pair(i, uniform(21.0, 31.0), $random(seed));
      run_case($sformatf("random_%0d", n), 0);
    end

    for (int i = 0; i < 8; i++) begin
      set_pair(i, 31.0, i % 2);
      skew_ns[i] = 0.0;
    end
    run_case("fastest", 1);

    for (int i = 0; i < 8; i++) set_pair(i, 21.0, i % 2 == 0);
    run_case("crossing", 0);

    // Bottom of the frequency row and 30.8 MHz, above the pair's 30.25 MHz at the fast crossing, side by side.
    for (int i = 0; i < 8; i++) set_pair(i, i % 2 ? 30.8 : 20.0, $random(seed));
    run_case("limits", 0);

    // Slow pairs are sampled on their own cycle, so flips inside the vote land exactly.
    for (int i = 0; i < 8; i++) begin
      set_pair(i, 24.0, i < 4);
      flips[i] = '0;
    end
    flips[0] = 32'b1 << 17 | 32'b1 << 19 | 32'b1 << 23;
    flips[1] = 32'b1 << 18 | 32'b1 << 20 | 32'b1 << 21 | 32'b1 << 22;
    flips[4] = 32'b1 << 17 | 32'b1 << 20 | 32'b1 << 22;
    flips[5] = 32'b1 << 17 | 32'b1 << 18 | 32'b1 << 19 | 32'b1 << 23;
    flips[6] = 32'h0001_fffe;
    run_case("vote", 1);
    if (key !== 8'b0010_1101) fail($sformatf("vote: key %b", key));

    for (int i = 0; i < 8; i++) set_pair(i, uniform(23.5, 31.0), 1'b1);
    edges_max[2] = 0;
    edges_max[5] = 10;
    edges_max[6] = 20;
    edges_max[7] = 1;     // TICK stuck high
    run_case("dead_pairs", 0);

    for (int i = 0; i < 8; i++) set_pair(i, uniform(23.5, 31.0), $random(seed));
    fork
      begin
        pd = 1'b1;
        next_pair = 0;
        #100 pd = 1'b0;
      end
      begin
        @(posedge en[3]);
        #300 pd = 1'b1;
        #1;
        if (en !== '0 || key !== '0 || valid !== 1'b0 || fault !== 1'b0) fail("PD did not clear the outputs");
      end
    join
    run_case("restart", 1);

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule
