`timescale 1ns / 1ps

module seq (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  input  logic mode,
  input  logic ready_in,
  output logic bias_en,
  output logic pre,
  output logic tx_on,
  output logic rx_on,
  output logic ready
);

  typedef enum logic [2:0] {
    OFF       = 3'd0,
    PRECHARGE = 3'd1,
    WAKE      = 3'd2,
    ON        = 3'd3,
    BREAK     = 3'd4,
    DOWN      = 3'd5,
    FAIL      = 3'd6
  } state_t;

  localparam int COUNT_BITS = 11;
  localparam logic [COUNT_BITS-1:0] PRECHARGE_LAST = 11'd63;
  localparam logic [COUNT_BITS-1:0] WAKE_LAST      = 11'd2047;
  localparam logic [COUNT_BITS-1:0] BREAK_LAST     = 11'd15;
  localparam logic [COUNT_BITS-1:0] DOWN_LAST      = 11'd15;
  localparam logic [COUNT_BITS-1:0] SETTLE_COUNT   = 11'd16;
  localparam logic [1:0]            READY_LAST     = 2'd3;

  state_t                 state, state_next;
  logic [COUNT_BITS-1:0]  count, count_next;
  logic [1:0]             streak, streak_next;
  logic                   mode_next;
  logic                   settled;
  logic [1:0]             pd_sync, mode_sync, ready_sync;
  logic                   gclk, enable, clock_stop;

  // synchronised inputs
  wire pd_s    = pd_sync[1];
  wire mode_s  = mode_sync[1];
  wire ready_s = ready_sync[1];

  // in ON the applied mode is tx_on itself
  wire mode_applied = tx_on;

  // a request is pending from the raw pin until both synchroniser stages
  // agree with what the state machine has applied
  wire pd_held      = (state == OFF);
  wire pd_pending   = (pd != pd_held) || (pd_sync[0] != pd_held) || (pd_sync[1] != pd_held);
  wire mode_pending = (mode != mode_applied) || (mode_sync[0] != mode_applied)
                      || (mode_sync[1] != mode_applied);

  // clock gate
  always_comb
    case (state)
      OFF, FAIL: enable = pd_pending;
      ON:        enable = pd_pending || mode_pending || !settled;
      default:   enable = 1'b1;
    endcase

  // the raw pd stops clk ahead of the gate latch in a settled OFF, where the
  // latch alone would draw several times the power-down budget. the stop
  // waits for both pd stages, so that an edge let through by a short low
  // pulse on pd can only move the synchronisers, and it is released during
  // reset, so that the latch holds a closed gate when it stops
  assign clock_stop = rst_n && pd && (state == OFF) && (pd_sync == 2'b11);

  seq_clock_gate clock_gate (
    .clk    (clk),
    .stop   (clock_stop),
    .enable (enable),
    .gclk   (gclk)
  );

  // input synchronisers
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      pd_sync    <= 2'b11;
      mode_sync  <= 2'b00;
      ready_sync <= 2'b00;
    end else begin
      pd_sync    <= {pd_sync[0], pd};
      mode_sync  <= {mode_sync[0], mode};
      ready_sync <= {ready_sync[0], ready_in};
    end

  // next state
  always_comb begin
    state_next  = state;
    count_next  = count;
    streak_next = 2'd0;
    mode_next   = mode_applied;

    case (state)
      OFF:
        if (!pd_s) begin
          state_next = PRECHARGE;
          count_next = '0;
        end

      PRECHARGE:
        if (pd_s)
          state_next = OFF;
        else if (count == PRECHARGE_LAST) begin
          state_next = WAKE;
          count_next = '0;
        end else
          count_next = count + 1'b1;

      WAKE:
        if (pd_s)
          state_next = OFF;
        else if (ready_s && streak == READY_LAST) begin
          state_next = ON;
          count_next = '0;
          mode_next  = mode_s;
        end else if (count == WAKE_LAST)
          state_next = FAIL;
        else begin
          count_next  = count + 1'b1;
          streak_next = ready_s ? streak + 1'b1 : 2'd0;
        end

      ON:
        if (pd_s) begin
          state_next = DOWN;
          count_next = '0;
        end else if (mode_s != mode_applied) begin
          state_next = BREAK;
          count_next = '0;
        end else if (!settled)
          count_next = count + 1'b1;

      BREAK:
        if (pd_s) begin
          state_next = DOWN;
          count_next = '0;
        end else if (count == BREAK_LAST) begin
          state_next = ON;
          count_next = '0;
          mode_next  = mode_s;
        end else
          count_next = count + 1'b1;

      DOWN:
        if (count == DOWN_LAST) begin
          state_next = OFF;
          count_next = '0;
        end else
          count_next = count + 1'b1;

      FAIL:
        if (pd_s) begin
          state_next = OFF;
          count_next = '0;
        end

      default: begin
        state_next = OFF;
        count_next = '0;
      end
    endcase
  end

  // registers and registered outputs
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state   <= OFF;
      count   <= '0;
      streak  <= 2'd0;
      bias_en <= 1'b0;
      pre     <= 1'b0;
      tx_on   <= 1'b0;
      rx_on   <= 1'b0;
      settled <= 1'b0;
    end else begin
      state   <= state_next;
      count   <= count_next;
      streak  <= streak_next;
      bias_en <= (state_next != OFF) && (state_next != FAIL);
      pre     <= (state_next == PRECHARGE);
      tx_on   <= (state_next == ON) && mode_next;
      rx_on   <= (state_next == ON) && !mode_next;
      settled <= (state_next == ON) && (count_next == SETTLE_COUNT);
    end

  // READY drops on the raw pins, before any clock edge
  assign ready = settled && !pd_pending && !mode_pending;

endmodule
