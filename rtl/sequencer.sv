// Calibration sequencer of pigment-lock. A rising edge of START (synchronised by
// two flops, acting from IDLE or OFF) powers the loop up for WARMUP, precharges the
// loop capacitor to vref when the level detector finds it below the control window or
// when the start is a recalibration from OFF, and checks that baseband edges arrive on Ip.
// C_F drifts in OFF, so a recalibration starts from the same defined point as a first
// calibration. During a precharge the track switches close too, so that the hold
// capacitors start CAL at the loop's voltages; otherwise they keep the previous trim
// until CAL. CAL runs the loop with the track switches closed, HOLD opens them while the
// loop is still powered, and the loop powers down with DONE high. Without a tone it
// returns to IDLE with NO_TONE high.

`timescale 1ns / 1ps

module sequencer #(
  parameter int WARMUP_CYCLES = 16,
  parameter int CAL_CYCLES = 256,
  parameter int HOLD_CYCLES = 4,
  parameter int MIN_TONE_EDGES = 3,
  parameter int LOW_SAMPLE_CYCLE = 3
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic test,
  input  logic ip,
  input  logic cf_low,
  output logic en,
  output logic preset,
  output logic pump,
  output logic track,
  output logic test_en,
  output logic done,
  output logic no_tone
);

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    WARMUP = 3'd1,
    CAL    = 3'd2,
    HOLD   = 3'd3,
    OFF    = 3'd4
  } state_t;

  state_t state;
  logic [7:0] count;
  logic [2:0] tone_edges;

  // input synchronisers
  logic [1:0] start_sync, test_sync, ip_sync, low_sync;
  logic precharge, from_off;
  logic start_last, ip_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= '0;
      test_sync <= '0;
      ip_sync <= '0;
      low_sync <= '0;
      start_last <= 1'b0;
      ip_last <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      test_sync <= {test_sync[0], test};
      ip_sync <= {ip_sync[0], ip};
      low_sync <= {low_sync[0], cf_low};
      start_last <= start_sync[1];
      ip_last <= ip_sync[1];
    end
  end

  wire start_rise = start_sync[1] & ~start_last;
  // Both edges of Ip count, so that a limiter that starts late in WARMUP still shows the
  // tone; a limiter powering up on its offset without a tone makes one edge at most.
  wire ip_edge = ip_sync[1] ^ ip_last;
  wire count_end_warmup = (count == 8'(WARMUP_CYCLES - 1));
  wire count_end_cal = (count == 8'(CAL_CYCLES - 1));
  wire count_end_hold = (count == 8'(HOLD_CYCLES - 1));

  // state and cycle count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      tone_edges <= '0;
      precharge <= 1'b0;
      from_off <= 1'b0;
      done <= 1'b0;
      no_tone <= 1'b0;
    end else begin
      case (state)
        IDLE, OFF: begin
          if (start_rise) begin
            state <= WARMUP;
            count <= '0;
            tone_edges <= '0;
            precharge <= 1'b0;
            from_off <= (state == OFF);
            done <= 1'b0;
            no_tone <= 1'b0;
          end
        end

        WARMUP: begin
          // the detector has had two clocks to power up and two to pass the synchroniser
          if (count == 8'(LOW_SAMPLE_CYCLE))
            precharge <= low_sync[1] | from_off;
          if (ip_edge && tone_edges != 3'(MIN_TONE_EDGES))
            tone_edges <= tone_edges + 3'd1;
          if (count_end_warmup) begin
            count <= '0;
            precharge <= 1'b0;
            // the edge seen in this last cycle still counts
            if (32'(tone_edges) + 32'(ip_edge) >= MIN_TONE_EDGES) begin
              state <= CAL;
            end else begin
              state <= IDLE;
              no_tone <= 1'b1;
            end
          end else begin
            count <= count + 8'd1;
          end
        end

        CAL: begin
          if (count_end_cal) begin
            state <= HOLD;
            count <= '0;
          end else begin
            count <= count + 8'd1;
          end
        end

        HOLD: begin
          if (count_end_hold) begin
            state <= OFF;
            count <= '0;
            done <= 1'b1;
          end else begin
            count <= count + 8'd1;
          end
        end

        default: begin
          state <= IDLE;
          count <= '0;
        end
      endcase
    end
  end

  // registered outputs, one clock behind the state, so that no decode glitch reaches the analog
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en <= 1'b0;
      preset <= 1'b0;
      pump <= 1'b0;
      track <= 1'b0;
    end else begin
      en <= (state == WARMUP) || (state == CAL) || (state == HOLD);
      preset <= (state == WARMUP) && precharge;
      pump <= (state == CAL);
      track <= (state == CAL) || ((state == WARMUP) && precharge);
    end
  end

  assign test_en = test_sync[1];

endmodule
