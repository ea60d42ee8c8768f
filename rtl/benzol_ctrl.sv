// Conversion control of benzol-count.
// We count reference cycles (CKR) during a window of 2^N measurement periods (CKM). The CKM side opens
// and closes each window and sends its start and end to the CKR side as two toggles; the CKR side counts
// the reference edges between them, stores the result and toggles an acknowledge back, which lets the
// next window open. A window in which TM or SL changes is void and is acknowledged without a store, and
// a measurement period that stalls for thousands of reference periods sets OVF. If CKM goes quiet for
// 2^20 reference periods, the CKR side stores a saturated count with OVF and drops the late window end,
// so the converter recovers by itself. EN low stops both oscillators and clears both domains, but keeps
// the last result. The logic's current counts against the interface's, so only the counter's first
// stage and the synchronisers see every CKR edge; the rest run on clocks gated from CKR.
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

  // Settings that travel with each window: N, and the mode (TM and SL), whose change voids a window
  typedef struct packed {
    logic [3:0] n;
    logic       tm;
    logic [2:0] sl;
  } settings_t;

  // Measurement side: open, close (or void), wait
  typedef enum logic [1:0] {
    IDLE,
    WINDOW,
    VOID_END,
    WAIT_ACK
  } window_state_t;

  // Nothing is skipped after EN. Settle bench at typ, slow and fast (schematic, slices joined at Z):
  // period 1 after EN, the half period from X near ground, is 50 % to 54 % short; from period 2 on
  // every period is within 0.016 % of the final one at 10 kOhm, 1 MOhm and the reference. The
  // synchroniser's two edges already keep period 1 out, and READY's two flops keep the first window
  // off edges 1 to 4: it opens at edge 5 at the earliest (6 with nonzero settings).
  window_state_t state;
  logic [15:0] period_count;
  logic [1:0] ready_q;
  logic [2:0] ack_q;
  settings_t settings_q1, settings_q2, settings_q3;
  settings_t window_settings;
  logic start_toggle, end_toggle, void_end;
  logic ack_seen, settings_agree, mode_changed;
  logic ready, ack_toggle;

  assign ack_seen = ack_q[2] ^ ack_q[1];
  assign settings_agree = (settings_q2 == settings_q3);
  assign mode_changed = settings_agree && ({settings_q2.tm, settings_q2.sl} != {window_settings.tm, window_settings.sl});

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

  // A mode change ends the window as void: void_end is set a CKM period before the end toggle and
  // held until the acknowledge, so the CKR side reads it settled when it sees the end.
  always_ff @(posedge CKM or negedge m_run)
    if (!m_run) begin
      state <= IDLE;
      period_count <= '0;
      window_settings <= '0;
      start_toggle <= 1'b0;
      end_toggle <= 1'b0;
      void_end <= 1'b0;
    end else begin
      case (state)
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
          if (mode_changed) begin
            void_end <= 1'b1;
            state <= VOID_END;
          end else if (period_count == (16'd1 << window_settings.n) - 16'd1) begin
            end_toggle <= ~end_toggle;
            state <= WAIT_ACK;
          end
        end
        VOID_END: begin
          end_toggle <= ~end_toggle;
          state <= WAIT_ACK;
        end
        WAIT_ACK:
        if (ack_seen) begin
          void_end <= 1'b0;
          state <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end

  // Alive toggles, changing every 1, 16 and 512 measurement periods of a window. The CKR side samples
  // them every 16 reference periods, where a level shorter than 16 could be missed: the first is seen
  // for T_meas of 16 to 2048 reference periods, the second for 1 to 128 and the third for 1/32 to 4,
  // which covers 10 kOhm (T_meas/T_ref 0.085 at slow) to 50 MOhm (943 at fast). A per-period toggle
  // sampled on every CKR edge would alias where T_meas is T_ref/2 or T_ref/4 anyway.
  logic [2:0] alive;

  assign alive = {period_count[9], period_count[4], period_count[0]};

  // Reference side: synchronisers, clocked by every CKR edge
  logic [1:0] start_q, end_q, mismatch_q;
  logic start_last, end_last;
  logic start_seen, end_seen, clear;
  logic live_mismatch;

  assign start_seen = start_q[1] ^ start_last;
  assign end_seen = end_q[1] ^ end_last;
  assign clear = start_seen | end_seen;

  // The live mode against the window's: the window's settings stay still from its start until the
  // acknowledge, so only the pins move here, and the comparison is sampled like any asynchronous pin
  assign live_mismatch = ({TM, SL} != {window_settings.tm, window_settings.sl});

  always_ff @(posedge CKR or negedge r_run)
    if (!r_run) begin
      start_q <= '0;
      end_q <= '0;
      mismatch_q <= '0;
    end else begin
      start_q <= {start_q[0], start_toggle};
      end_q <= {end_q[0], end_toggle};
      mismatch_q <= {mismatch_q[0], live_mismatch};
    end

  // Counter: the first four bits on CKR, the upper sixteen on a clock that ticks on the first
  // stage's carry and on a clear. It runs between events too, so it doubles as the watchdog and as
  // the warm-up count, and it saturates at 2^20 - 1.
  logic [3:0] count_low;
  logic [15:0] count_high;
  logic [19:0] count;
  logic saturated, carry, tick, warm_end;

  assign count = {count_high, count_low};
  assign saturated = (count == COUNT_MAX);
  assign carry = (&count_low) && !saturated && !clear;
  // bit 11 is about to change: 2048 CKR periods since the last tick
  assign tick = carry && (&count_high[6:0]);
  // READY after the first WARM_PERIODS edges
  assign warm_end = !ready && (count_low == 4'(WARM_PERIODS - 1));

  always_ff @(posedge CKR or negedge r_run)
    if (!r_run) count_low <= '0;
    else if (clear) count_low <= '0;
    else if (!saturated) count_low <= count_low + 4'd1;

  // Gated clocks: each enable changes on the falling CKR edge, while CKR is low, so CKR & enable has
  // no glitch, and it holds the condition that the next rising edge acts on. The count clock ticks
  // about every 16 CKR periods, the event clock a few times a window.
  logic count_enable, event_enable, time_out, mode_sticky;
  logic count_clock, event_clock;

  always_ff @(negedge CKR or negedge r_run)
    if (!r_run) begin
      count_enable <= 1'b0;
      event_enable <= 1'b0;
    end else begin
      count_enable <= clear | carry | warm_end;
      event_enable <= clear | time_out | (mismatch_q[1] & !mode_sticky);
    end

  assign count_clock = CKR & count_enable;
  assign event_clock = CKR & event_enable;

  // Alive toggles, sampled on the count clock; a stall is a window in which none has changed between
  // two ticks, so the period in progress has lasted about 2,048 to 4,096 CKR periods (on the count
  // clock's grid of 16), over twice the longest one in range (943 at 50 MOhm and fast)
  logic [2:0] alive_q0, alive_q1, alive_last;
  logic alive_changed, alive_seen, stalled;

  assign alive_changed = |(alive_q1 ^ alive_last);

  always_ff @(posedge count_clock or negedge r_run)
    if (!r_run) begin
      count_high <= '0;
      ready <= 1'b0;
      alive_q0 <= '0;
      alive_q1 <= '0;
      alive_last <= '0;
      alive_seen <= 1'b0;
      stalled <= 1'b0;
    end else begin
      if (warm_end) ready <= 1'b1;
      alive_q0 <= alive;
      alive_q1 <= alive_q0;
      alive_last <= alive_q1;
      if (clear || tick) alive_seen <= alive_changed;
      else if (alive_changed) alive_seen <= 1'b1;
      if (clear) begin
        count_high <= '0;
        stalled <= 1'b0;
      end else if (carry) begin
        count_high <= count_high + 16'd1;
        if (tick && !alive_seen && !alive_changed) stalled <= 1'b1;
      end
    end

  // Mode changes seen on this side since the window's start, sampled on the same edges as the end
  // toggle: this covers a change in the last periods, which the CKM side sees three or four periods
  // late, or a change just before the start that the window's settings missed. The sticky bit is on
  // the event clock, which also ticks when a mismatch first appears.
  logic window_void;

  assign window_void = void_end || mismatch_q[1] || (mode_sticky && !start_seen);

  // Window events: on a clock that ticks on a start, an end or the time-out
  logic counting, first_result, timed_out;
  logic [19:0] result;

  // A window shorter than one reference period has both events on one edge and counts zero
  assign result = start_seen ? 20'd0 : saturated ? COUNT_MAX : count + 20'd1;

  // The edge after the counter saturated with no event is the time-out
  assign time_out = saturated && !timed_out && !clear;

  logic store;

  // A window end after a time-out, or of a void window, is acknowledged but not stored
  assign store = end_seen && !timed_out && !window_void;

  always_ff @(posedge event_clock or negedge r_run)
    if (!r_run) begin
      mode_sticky <= 1'b0;
      start_last <= 1'b0;
      end_last <= 1'b0;
      counting <= 1'b0;
      timed_out <= 1'b0;
      ack_toggle <= 1'b0;
      first_result <= 1'b1;
    end else begin
      if (start_seen) mode_sticky <= mismatch_q[1];
      else if (mismatch_q[1]) mode_sticky <= 1'b1;
      start_last <= start_q[1];
      end_last <= end_q[1];
      if (end_seen) begin
        counting <= 1'b0;
        timed_out <= 1'b0;
        ack_toggle <= ~ack_toggle;
      end else if (start_seen) begin
        counting <= 1'b1;
        timed_out <= 1'b0;
      end else if (time_out) timed_out <= 1'b1;
      if (store || time_out) first_result <= 1'b0;
    end

  // Results, kept through EN low
  settings_t count_settings;
  logic over_range;

  // The largest count in range is 2^N * 943, so a count above 2^(N+10) means CKM stopped for a while
  assign over_range = (result == COUNT_MAX) || ({6'd0, result} > (26'd1 << (window_settings.n + 5'd10)))
                      || stalled;

  // The difference follows the two registers, which change together on DONE's edge; as logic
  // instead of a register it saves 21 flip-flops.
  assign DIFF = {1'b0, COUNT} - {1'b0, PREV};

  always_ff @(posedge event_clock or negedge RST_N)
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
