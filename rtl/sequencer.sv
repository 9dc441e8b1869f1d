// Wetmark sequencer: reads the eight oscillator pairs in turn and holds the voted key.
`timescale 1ns / 1ps

module sequencer (
  input  logic       clk,
  input  logic       pd,
  input  logic [7:0] tick,
  input  logic [7:0] bit_in,
  output logic [7:0] en,
  output logic [7:0] key,
  output logic       valid,
  output logic       fault
);

  localparam int BIAS_CLOCKS  = 45;
  localparam int LOCK_CYCLES  = 16;
  localparam int VOTE_CYCLES  = 7;
  localparam int STALL_CLOCKS = 60;
  localparam int GAP_CLOCKS   = 2;

  // The reset synchroniser spends two of the bias clocks, so EN[0] rises 45 clocks after PD falls.
  localparam int BIAS_WAIT = BIAS_CLOCKS - 2;

  typedef enum logic [1:0] {BIAS, GAP, READ, DONE} state_t;

  state_t     state;
  logic [2:0] pair;        // pair being read
  logic [5:0] timer;       // bias wait, gap, and clocks since the last TICK edge
  logic [4:0] cycles;      // TICK edges since EN rose
  logic [2:0] votes;       // ones among the samples taken so far
  logic       sample_due;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) reset_sync <= 2'b00;
    else    reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  // Only the pair being read is synchronised. Its TICK and BIT are picked ahead of the first flop, and the
  // flops are cleared outside READ, so that a change of pair gives no edge.
  logic reading;
  logic tick_meta, tick_sync, bit_meta, bit_sync, tick_last;
  logic tick_edge, bit_selected;

  assign reading = state == READ;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick_meta <= 1'b0;
      tick_sync <= 1'b0;
      tick_last <= 1'b0;
      bit_meta  <= 1'b0;
      bit_sync  <= 1'b0;
    end else if (!reading) begin
      tick_meta <= 1'b0;
      tick_sync <= 1'b0;
      tick_last <= 1'b0;
      bit_meta  <= 1'b0;
      bit_sync  <= 1'b0;
    end else begin
      tick_meta <= tick[pair];
      tick_sync <= tick_meta;
      tick_last <= tick_sync;
      bit_meta  <= bit_in[pair];
      bit_sync  <= bit_meta;
    end
  end

  assign tick_edge    = tick_sync ^ tick_last;
  assign bit_selected = bit_sync;

  // READ SEQUENCE
  logic [3:0] votes_total;
  logic       last_sample, stalled;

  assign votes_total = votes + bit_selected;
  assign last_sample = sample_due && cycles == LOCK_CYCLES + VOTE_CYCLES;
  assign stalled     = !tick_edge && timer == STALL_CLOCKS - 1;

  // WINDOW REGISTERS
  // The state, the pair, EN and the result change only where a pair window opens or closes, so they run on a
  // gated clock. The counters and synchronisers below take every clock.
  logic window_open, window_close, window_update, clk_window;

  assign window_open   = (state == BIAS && timer == BIAS_WAIT - 1) || (state == GAP && timer == GAP_CLOCKS - 1);
  assign window_close  = reading && (last_sample || stalled);
  assign window_update = window_open || window_close;

  clock_gate window_gate (
    .clk       (clk),
    .enable    (window_update),
    .gated_clk (clk_window)
  );

  always_ff @(posedge clk_window or negedge rst_n) begin
    if (!rst_n) begin
      state <= BIAS;
      pair  <= '0;
      en    <= '0;
      key   <= '0;
      valid <= 1'b0;
      fault <= 1'b0;
    end else if (window_open) begin
      state <= READ;
      en    <= 8'b1 << pair;
    end else begin
      key[pair] <= last_sample && votes_total > VOTE_CYCLES / 2;
      fault     <= fault || !last_sample;
      en        <= '0;
      if (pair == 3'd7) begin
        state <= DONE;
        valid <= 1'b1;
      end else begin
        state <= GAP;
        pair  <= pair + 1'b1;
      end
    end
  end

  // COUNTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer      <= '0;
      cycles     <= '0;
      votes      <= '0;
      sample_due <= 1'b0;
    end else if (window_open || window_close) begin
      timer      <= '0;
      cycles     <= '0;
      votes      <= '0;
      sample_due <= 1'b0;
    end else if (state == READ) begin
      if (tick_edge) begin
        timer      <= '0;
        cycles     <= cycles + 1'b1;
        sample_due <= cycles >= LOCK_CYCLES && cycles < LOCK_CYCLES + VOTE_CYCLES;
      end else begin
        timer      <= timer + 1'b1;
        sample_due <= 1'b0;
      end
      if (sample_due) votes <= votes_total[2:0];
    end else if (state != DONE) begin
      timer <= timer + 1'b1;
    end
  end

endmodule
