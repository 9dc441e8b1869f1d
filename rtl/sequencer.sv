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
  logic [7:0] tick_meta, tick_sync;
  logic [7:0] bit_meta, bit_sync;
  logic       tick_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick_meta <= '0;
      tick_sync <= '0;
      bit_meta  <= '0;
      bit_sync  <= '0;
    end else begin
      tick_meta <= tick;
      tick_sync <= tick_meta;
      bit_meta  <= bit_in;
      bit_sync  <= bit_meta;
    end
  end

  // EDGE DETECT
  // The pair select sits after the synchronisers. A change of pair gives one false edge, which
  // falls in the gap and is ignored there.
  logic tick_selected, bit_selected, tick_edge;

  assign tick_selected = tick_sync[pair];
  assign bit_selected  = bit_sync[pair];
  assign tick_edge     = tick_selected ^ tick_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) tick_last <= 1'b0;
    else        tick_last <= tick_selected;
  end

  // READ SEQUENCE
  logic [3:0] votes_total;
  logic       last_sample, stalled;

  assign votes_total = votes + bit_selected;
  assign last_sample = sample_due && cycles == LOCK_CYCLES + VOTE_CYCLES;
  assign stalled     = !tick_edge && timer == STALL_CLOCKS - 1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= BIAS;
      pair       <= '0;
      timer      <= '0;
      cycles     <= '0;
      votes      <= '0;
      sample_due <= 1'b0;
      en         <= '0;
      key        <= '0;
      valid      <= 1'b0;
      fault      <= 1'b0;
    end else begin
      case (state)
        BIAS: begin
          timer <= timer + 1'b1;
          if (timer == BIAS_WAIT - 1) begin
            state  <= READ;
            timer  <= '0;
            cycles <= '0;
            votes  <= '0;
            en     <= 8'b1 << pair;
          end
        end

        GAP: begin
          timer <= timer + 1'b1;
          if (timer == GAP_CLOCKS - 1) begin
            state      <= READ;
            timer      <= '0;
            cycles     <= '0;
            votes      <= '0;
            sample_due <= 1'b0;
            en         <= 8'b1 << pair;
          end
        end

        READ: begin
          if (tick_edge) begin
            timer      <= '0;
            cycles     <= cycles + 1'b1;
            sample_due <= cycles >= LOCK_CYCLES && cycles < LOCK_CYCLES + VOTE_CYCLES;
          end else begin
            timer      <= timer + 1'b1;
            sample_due <= 1'b0;
          end

          if (sample_due) votes <= votes_total[2:0];

          if (last_sample || stalled) begin
            key[pair] <= last_sample && votes_total > VOTE_CYCLES / 2;
            fault     <= fault || !last_sample;
            en        <= '0;
            timer     <= '0;
            if (pair == 3'd7) begin
              state <= DONE;
              valid <= 1'b1;
            end else begin
              state <= GAP;
              pair  <= pair + 1'b1;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
