// Conversion control of benzol-count.
// We count reference cycles (CKR) during a window of 2^N measurement periods (CKM). The CKM side opens
// and closes each window and sends its start and end to the CKR side as two toggles; the CKR side counts
// the reference edges between them, stores the result and toggles an acknowledge back, which lets the
// next window open. If CKM goes quiet for 2^20 reference periods, the CKR side stores a saturated count
// with OVF and drops the late window end, so the converter recovers by itself. EN low stops both
// oscillators and clears both domains, but keeps the last result.
`timescale 1ns / 1ps

module benzol_ctrl (
    input  logic        CKM,
    input  logic        CKR,
    input  logic        RST_N,
    input  logic        START,
    input  logic [3:0]  N,
    input  logic        TM,
    input  logic [2:0]  SL,
    output logic        EN,
    output logic [19:0] COUNT,
    output logic [19:0] PREV,
    output logic [20:0] DIFF,
    output logic [3:0]  NC,
    output logic        DONE,
    output logic        OVF,
    output logic        DVALID
);

  localparam logic [19:0] COUNT_MAX = 20'hfffff;
  localparam int WARM_PERIODS = 8;

  assign EN = START & RST_N;

  // Reset synchronisers, one per clock
  logic [1:0] m_reset_q, r_reset_q;
  logic m_run, r_run;

  always_ff @(posedge CKM or negedge EN)
    if (!EN) m_reset_q <= '0;
    else m_reset_q <= {m_reset_q[0], 1'b1};

  always_ff @(posedge CKR or negedge EN)
    if (!EN) r_reset_q <= '0;
    else r_reset_q <= {r_reset_q[0], 1'b1};

  assign m_run = m_reset_q[1];
  assign r_run = r_reset_q[1];

  // Settings that travel with each window: N, TM and SL
  typedef struct packed {
    logic [3:0] n;
    logic       tm;
    logic [2:0] sl;
  } settings_t;

  // Reference warm-up
  logic [3:0] warm_count;
  logic ready;

  always_ff @(posedge CKR or negedge r_run)
    if (!r_run) begin
      warm_count <= '0;
      ready <= 1'b0;
    end else if (!ready) begin
      warm_count <= warm_count + 4'd1;
      ready <= (warm_count == WARM_PERIODS - 1);
    end

  // Measurement side: skip, open, close, wait
  typedef enum logic [1:0] {
    SKIP,
    IDLE,
    WINDOW,
    WAIT_ACK
  } window_state_t;

  // Measurement periods skipped after the reset synchroniser, before the first window may open.
  // Settle bench at typ, slow and fast (schematic, slices joined at Z): period 1 after EN, the half
  // period from X near ground, is 50 % to 54 % short; from period 2 on every period is within
  // 0.016 % of the final one at 10 kOhm, 1 MOhm and the reference. Settled here means under 0.05 %,
  // where one period moves an N = 2 window at 1 MOhm (T_meas/T_ref up to 18.5) by a hundredth of a
  // count; the test-mode row's 2 % is far looser. The synchroniser's two edges already keep period 1
  // out, and READY's two flops keep the first window off edges 1 to 4: it opens at edge 5 at the
  // earliest (6 with nonzero settings), so nothing more is skipped.
  localparam int SKIP_PERIODS = 0;
  localparam window_state_t FIRST_STATE = (SKIP_PERIODS == 0) ? IDLE : SKIP;

  window_state_t state;
  logic [3:0] skip_count;
  logic [15:0] period_count;
  logic [1:0] ready_q;
  logic [2:0] ack_q;
  settings_t settings_q1, settings_q2, settings_q3;
  settings_t window_settings;
  logic start_toggle, end_toggle;
  logic ack_seen, settings_agree;
  logic ack_toggle;

  assign ack_seen = ack_q[2] ^ ack_q[1];
  assign settings_agree = (settings_q2 == settings_q3);

  always_ff @(posedge CKM or negedge m_run)
    if (!m_run) begin
      ready_q <= '0;
      ack_q <= '0;
      settings_q1 <= '0;
      settings_q2 <= '0;
      settings_q3 <= '0;
    end else begin
      ready_q <= {ready_q[0], ready};
      ack_q <= {ack_q[1:0], ack_toggle};
      settings_q1 <= {N, TM, SL};
      settings_q2 <= settings_q1;
      settings_q3 <= settings_q2;
    end

  always_ff @(posedge CKM or negedge m_run)
    if (!m_run) begin
      state <= FIRST_STATE;
      skip_count <= '0;
      period_count <= '0;
      window_settings <= '0;
      start_toggle <= 1'b0;
      end_toggle <= 1'b0;
    end else begin
      case (state)
        SKIP: begin
          skip_count <= skip_count + 4'd1;
          if (skip_count == SKIP_PERIODS - 1) state <= IDLE;
        end
        // N is taken only when two successive samples agree
        IDLE:
        if (ready_q[1] && settings_agree) begin
          start_toggle <= ~start_toggle;
          window_settings <= settings_q2;
          period_count <= '0;
          state <= WINDOW;
        end
        WINDOW: begin
          period_count <= period_count + 16'd1;
          if (period_count == (16'd1 << window_settings.n) - 16'd1) begin
            end_toggle <= ~end_toggle;
            state <= WAIT_ACK;
          end
        end
        WAIT_ACK: if (ack_seen) state <= IDLE;
        default: state <= FIRST_STATE;
      endcase
    end

  // Reference side: window events, the counter and the watchdog
  logic [2:0] start_q, end_q;
  logic start_seen, end_seen;
  logic counting, first_result, timed_out, time_out;
  logic [19:0] count;
  logic [19:0] result;

  assign start_seen = start_q[2] ^ start_q[1];
  assign end_seen = end_q[2] ^ end_q[1];

  // A window shorter than one reference period has both events on one edge and counts zero
  assign result = start_seen ? 20'd0 : (count == COUNT_MAX) ? COUNT_MAX : count + 20'd1;

  // The counter runs between events too, so it doubles as the watchdog: it saturates 2^20 - 1 edges
  // after the last event, and the next edge without one is the time-out.
  assign time_out = (count == COUNT_MAX) && !timed_out && !start_seen && !end_seen;

  always_ff @(posedge CKR or negedge r_run)
    if (!r_run) begin
      start_q <= '0;
      end_q <= '0;
      counting <= 1'b0;
      timed_out <= 1'b0;
      count <= '0;
      ack_toggle <= 1'b0;
      first_result <= 1'b1;
    end else begin
      start_q <= {start_q[1:0], start_toggle};
      end_q <= {end_q[1:0], end_toggle};
      if (end_seen) begin
        counting <= 1'b0;
        timed_out <= 1'b0;
        count <= '0;
        ack_toggle <= ~ack_toggle;
        first_result <= 1'b0;
      end else if (start_seen) begin
        counting <= 1'b1;
        timed_out <= 1'b0;
        count <= '0;
      end else begin
        if (count != COUNT_MAX) count <= count + 20'd1;
        if (time_out) timed_out <= 1'b1;
      end
    end

  // Results, kept through EN low
  settings_t count_settings;
  logic over_range, store;

  // The largest count in range is 2^N * 943, so a count above 2^(N+10) means CKM stopped for a while
  assign over_range = (result == COUNT_MAX) || ({6'd0, result} > (26'd1 << (window_settings.n + 5'd10)));

  // A window end after a time-out is acknowledged but not stored
  assign store = end_seen && !timed_out;

  // The difference follows the two registers, which change together on DONE's edge; as logic
  // instead of a register it saves 21 flip-flops, each clocked at the reference's rate.
  assign DIFF = {1'b0, COUNT} - {1'b0, PREV};

  always_ff @(posedge CKR or negedge RST_N)
    if (!RST_N) begin
      COUNT <= '0;
      PREV <= '0;
      NC <= '0;
      DONE <= 1'b0;
      OVF <= 1'b0;
      DVALID <= 1'b0;
      count_settings <= '0;
    end else if (r_run && store) begin
      COUNT <= result;
      PREV <= COUNT;
      NC <= window_settings.n;
      count_settings <= window_settings;
      OVF <= over_range;
      DVALID <= !first_result && !over_range && !OVF && (window_settings == count_settings);
      DONE <= ~DONE;
    end else if (r_run && time_out) begin
      COUNT <= COUNT_MAX;
      PREV <= COUNT;
      OVF <= 1'b1;
      DVALID <= 1'b0;
      DONE <= ~DONE;
      // Between windows the CKM side may be changing the settings, so only an open window's are taken
      if (counting) begin
        NC <= window_settings.n;
        count_settings <= window_settings;
      end
    end

endmodule
