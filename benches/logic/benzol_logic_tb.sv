// Self-checking bench of benzol_ctrl driven by the oscillator model.
`timescale 1ns / 1ps

module benzol_logic_tb;

  localparam logic [19:0] COUNT_MAX = 20'hfffff;
  localparam real OPEN = 1.0e13;
  localparam real WATCHDOG_PERIODS = 1048576.0;

  logic CKM, CKR, EN;
  logic RST_N, START;  // unknown until the first reset, as at power-up
  logic TM = 1'b0;
  logic [3:0] N = 4'd2;
  logic [2:0] SL = 3'b111;
  logic DONE, OVF, DVALID;
  logic [19:0] COUNT, PREV;
  logic [20:0] DIFF;
  logic [3:0] NC;
  real r_sens = 1.0e6;

  benzol_osc oscillators (
      .en(EN),
      .tm(TM),
      .sl(SL),
      .r_sens(r_sens),
      .ckm(CKM),
      .ckr(CKR)
  );

  benzol_ctrl ctrl (.*);

  // Clock periods, timed by the bench
  localparam int HISTORY = 4096;
  realtime ckm_times[HISTORY];
  realtime ckr_times[HISTORY];
  int ckm_edges = 0, ckr_edges = 0;
  int ckm_clean = 0, ckr_clean = 0;

  always @(posedge CKM) begin
    ckm_times[ckm_edges % HISTORY] = $realtime;
    ckm_edges++;
    ckm_clean++;
  end

  always @(posedge CKR) begin
    ckr_times[ckr_edges % HISTORY] = $realtime;
    ckr_edges++;
    ckr_clean++;
  end

  // After EN rises, a resistance step or a stop, the period in progress and the next are left out
  task automatic mark_clocks;
    ckm_clean = -1;
    ckr_clean = -1;
  endtask

  function automatic real mean_period(input bit reference, input int wanted);
    int periods, last;
    periods = reference ? ckr_clean - 1 : ckm_clean - 1;
    if (periods > wanted) periods = wanted;
    if (periods > HISTORY - 1) periods = HISTORY - 1;
    if (periods < 1) return -1.0;
    last = (reference ? ckr_edges : ckm_edges) - 1;
    if (reference) return (ckr_times[last % HISTORY] - ckr_times[(last - periods) % HISTORY]) / periods;
    return (ckm_times[last % HISTORY] - ckm_times[(last - periods) % HISTORY]) / periods;
  endfunction

  function automatic real t_meas(input int n);
    return mean_period(1'b0, 1 << n);
  endfunction

  function automatic real t_ref();
    return mean_period(1'b1, HISTORY - 1);
  endfunction

  // Cases
  int cases = 0, failures = 0, case_errors = 0;
  string case_name, failed_names = "";

  task automatic fail(input string what);
    $display("  %s: %s", case_name, what);
    case_errors++;
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_errors = 0;
  endtask

  task automatic end_case;
    cases++;
    if (case_errors == 0) $display("case %s: pass", case_name);
    else begin
      failures++;
      failed_names = {failed_names, " ", case_name};
      $display("case %s: FAIL", case_name);
    end
  endtask

  // Results
  logic [19:0] last_count;
  logic [3:0] last_nc;
  realtime done_time;

  task automatic next_result(input real limit_ns, output bit seen);
    logic done_was;
    done_was = DONE;
    seen = 1'b0;
    fork
      begin
        wait (DONE !== done_was);
        seen = 1'b1;
      end
      #(limit_ns);
    join_any
    disable fork;
    if (!seen) fail($sformatf("no result within %0.0f ns", limit_ns));
    done_time = $realtime;
    #1;
  endtask

  // No result within a time, where none may come
  task automatic no_result(input real span_ns, input string why);
    logic done_was;
    bit seen;
    // A negative delay would wrap to a very long one
    if (span_ns <= 0.0) return;
    done_was = DONE;
    seen = 1'b0;
    fork
      begin
        wait (DONE !== done_was);
        seen = 1'b1;
      end
      #(span_ns);
    join_any
    disable fork;
    if (seen) fail($sformatf("a result at %0.0f ns %s: COUNT %0d NC %0d OVF %b", $realtime, why, COUNT, NC, OVF));
  endtask

  task automatic ckm_edges_after(input int edges);
    fork
      repeat (edges) @(posedge CKM);
      #(edges * 2.0e6);
    join_any
    disable fork;
  endtask

  task automatic check_common;
    // Icarus 13 gives $isunknown of a concatenation as 1, so X and Z are found by reduction
    if ((^{EN, COUNT, PREV, DIFF, NC, DONE, OVF, DVALID}) === 1'bx)
      fail($sformatf("an output is unknown: EN %b COUNT %h PREV %h DIFF %h NC %h DONE %b OVF %b DVALID %b",
                     EN, COUNT, PREV, DIFF, NC, DONE, OVF, DVALID));
    if (PREV !== last_count) fail($sformatf("PREV %0d is not the previous COUNT %0d", PREV, last_count));
    if ($signed(DIFF) !== $signed({1'b0, COUNT}) - $signed({1'b0, PREV}))
      fail($sformatf("DIFF %0d is not COUNT %0d minus PREV %0d", $signed(DIFF), COUNT, PREV));
  endtask

  task automatic remember;
    last_count = COUNT;
    last_nc = NC;
  endtask

  // A count in range: 2^N T_meas / T_ref within one count
  task automatic check_count(input int n, input logic dvalid);
    real expected, meas, ref_period;
    meas = t_meas(n);
    ref_period = t_ref();
    if (meas <= 0.0 || ref_period <= 0.0) fail("too few clean clock periods to time");
    expected = (2.0 ** n) * meas / ref_period;
    check_common();
    if (NC !== n[3:0]) fail($sformatf("NC %0d, expected %0d", NC, n));
    if ($itor(COUNT) - expected > 1.0 || $itor(COUNT) - expected < -1.0)
      fail($sformatf("COUNT %0d, expected %0.3f for N = %0d", COUNT, expected, n));
    if (OVF !== 1'b0) fail($sformatf("OVF set on COUNT %0d", COUNT));
    if (DVALID !== dvalid) fail($sformatf("DVALID %b, expected %b", DVALID, dvalid));
    remember();
  endtask

  // A time-out: saturated count, OVF
  task automatic check_timeout(input int n);
    check_common();
    if (COUNT !== COUNT_MAX) fail($sformatf("COUNT %0d after a time-out, expected %0d", COUNT, COUNT_MAX));
    if (OVF !== 1'b1) fail("OVF low after a time-out");
    if (DVALID !== 1'b0) fail("DVALID high after a time-out");
    if (NC !== n[3:0]) fail($sformatf("NC %0d after a time-out, expected %0d", NC, n));
    remember();
  endtask

  task automatic check_time(input string what, input real value, input real low, input real high);
    if (value < low || value > high)
      fail($sformatf("%s %0.0f ns, expected %0.0f to %0.0f ns", what, value, low, high));
  endtask

  realtime en_time;

  task automatic restart(input real resistance, input int n);
    START = 1'b0;
    #20000;
    r_sens = resistance;
    N = n[3:0];
    #20000;
    START = 1'b1;
    en_time = $realtime;
    mark_clocks();
  endtask

  // Window limit for a resistance: 2^N periods and the handshake, with a wide margin
  function automatic real limit(input real resistance, input int n);
    return 3.0 * (2.0 ** n + 16.0) * (0.03 * resistance + 1000.0) + 200000.0;
  endfunction

  // Steady windows: the first result after EN has DVALID low, the rest high
  task automatic steady(input real resistance, input int n, input int results);
    bit seen;
    restart(resistance, n);
    for (int i = 0; i < results; i++) begin
      next_result(limit(resistance, n), seen);
      if (seen) check_count(n, i > 0);
    end
  endtask

  // N changed on the k-th CKM edge after DONE, each bit that rises first, so that one CKM edge
  // samples old | new (15 between 7 and 8)
  task automatic change_n_at(input int old_n, input int new_n, input int k);
    real period;
    bit seen;
    logic [3:0] nc_before;
    period = t_meas(4);
    nc_before = last_nc;
    ckm_edges_after(k - 1);
    #(period * 0.875);
    N = old_n[3:0] | new_n[3:0];
    #(period * 0.25);
    N = new_n[3:0];
    next_result(limit(1.0e6, 8), seen);
    if (!seen) return;
    if (NC !== old_n[3:0] && NC !== new_n[3:0])
      fail($sformatf("edge %0d: NC %0d, neither %0d nor %0d", k, NC, old_n, new_n));
    check_count(NC, NC === nc_before);
    if (NC !== new_n[3:0]) begin
      next_result(limit(1.0e6, 8), seen);
      if (seen) check_count(new_n, 1'b0);
    end
  endtask

  // Every wait is bounded; this catches a bench that still runs far past its last case
  localparam real TIME_LIMIT = 30.0e9;

  initial begin
    #(TIME_LIMIT);
    $display("bench stopped at %0.0f ns, past its time limit", $realtime);
    $fatal(1);
  end

  bit seen;
  logic done_held;
  logic [19:0] count_held;
  logic [3:0] nc_held;
  real meas, ref_period, stop_ns;
  realtime stop_time, timeout_time;

  initial begin
    last_count = '0;
    last_nc = '0;
    #10;
    RST_N = 1'b0;
    START = 1'b0;
    #100;
    RST_N = 1'b1;
    #100;

    // Normal windows
    begin_case("normal_10k_n8");
    steady(1.0e4, 8, 3);
    end_case();

    begin_case("normal_1m_n4");
    steady(1.0e6, 4, 3);
    end_case();

    begin_case("normal_50m_n2");
    steady(50.0e6, 2, 3);
    end_case();

    // 10 kOhm, N = 0: the window is shorter than a reference period, counts 0 or 1, and completes
    begin_case("n0_10k");
    steady(1.0e4, 0, 6);
    end_case();

    // START low in mid-window: the result is held and the next window starts clean
    begin_case("start_low_mid_window");
    steady(1.0e6, 2, 2);
    ckm_edges_after(6);
    #(t_meas(2) * 0.25);
    done_held = DONE;
    count_held = COUNT;
    nc_held = NC;
    START = 1'b0;
    #20000;
    if (EN !== 1'b0) fail("EN high with START low");
    if (DONE !== done_held || COUNT !== count_held || NC !== nc_held) fail("result not held with EN low");
    START = 1'b1;
    mark_clocks();
    next_result(limit(1.0e6, 2), seen);
    if (seen) check_count(2, 1'b0);
    next_result(limit(1.0e6, 2), seen);
    if (seen) check_count(2, 1'b1);
    end_case();

    // N between 7 and 8 at every edge near a window start
    begin_case("n_change_at_window_start");
    steady(1.0e6, 7, 1);
    for (int k = 1; k <= 6; k++) begin
      change_n_at(7, 8, k);
      change_n_at(8, 7, k);
    end
    end_case();

    // N changed right after DONE: NC tells which N the count used
    begin_case("n_change_after_done");
    steady(1.0e6, 5, 2);
    #1000;
    N = 4'd6;
    next_result(limit(1.0e6, 6), seen);
    if (seen) begin
      if (NC !== 4'd5 && NC !== 4'd6) fail($sformatf("NC %0d after N from 5 to 6", NC));
      check_count(NC, NC === 4'd5);
    end
    if (NC !== 4'd6) begin
      next_result(limit(1.0e6, 6), seen);
      if (seen) check_count(6, 1'b0);
    end
    next_result(limit(1.0e6, 6), seen);
    if (seen) check_count(6, 1'b1);
    end_case();

    // TM and SL changed between windows: DVALID low on the next result only
    begin_case("tm_sl_change");
    steady(1.0e6, 4, 2);
    for (int step = 0; step < 4; step++) begin
      #1000;
      case (step)
        0: TM = 1'b1;
        1: TM = 1'b0;
        2: SL = 3'b011;
        default: SL = 3'b111;
      endcase
      mark_clocks();
      next_result(limit(1.0e6, 4), seen);
      if (seen) check_count(4, 1'b0);
      next_result(limit(1.0e6, 4), seen);
      if (seen) check_count(4, 1'b1);
    end
    end_case();

    // CKM stopped for 10 ms in mid-window: OVF by range. N = 1 keeps the in-range count (at most
    // 2^N * 943) far below the 10 ms stop (about 4,000 reference periods).
    begin_case("ckm_stopped_10ms");
    steady(1.0e6, 1, 2);
    meas = t_meas(1);
    ref_period = t_ref();
    ckm_edges_after(5);
    #(meas * 0.5);
    stop_ns = 10.0e6;
    r_sens = OPEN;
    #(stop_ns);
    r_sens = 1.0e6;
    mark_clocks();
    next_result(limit(1.0e6, 1), seen);
    if (seen) begin
      check_common();
      if (OVF !== 1'b1) fail($sformatf("OVF low after a 10 ms stop, COUNT %0d", COUNT));
      if (DVALID !== 1'b0) fail("DVALID high on an over-range count");
      if (NC !== 4'd1) fail($sformatf("NC %0d", NC));
      if ($itor(COUNT) < stop_ns / ref_period - 1.0 || $itor(COUNT) > (stop_ns + 3.0 * meas) / ref_period + 1.0)
        fail($sformatf("COUNT %0d, expected %0.0f to %0.0f", COUNT, stop_ns / ref_period, (stop_ns + 3.0 * meas) / ref_period));
      remember();
    end
    next_result(limit(1.0e6, 1), seen);
    if (seen) check_count(1, 1'b0);
    next_result(limit(1.0e6, 1), seen);
    if (seen) check_count(1, 1'b1);
    end_case();

    // CKM stopped in mid-window past the watchdog: a saturated result with OVF, then the late end
    // is dropped and the next window is stored
    begin_case("ckm_stopped_watchdog");
    steady(1.0e6, 2, 2);
    meas = t_meas(2);
    ref_period = t_ref();
    ckm_edges_after(6);
    #(meas * 0.25);
    r_sens = OPEN;
    stop_time = $realtime;
    next_result(WATCHDOG_PERIODS * ref_period + 1.0e8, seen);
    if (seen) begin
      check_timeout(2);
      check_time("time-out after the stop", done_time - stop_time,
                 WATCHDOG_PERIODS * ref_period - 4.0 * meas, WATCHDOG_PERIODS * ref_period);
    end
    no_result(stop_time + WATCHDOG_PERIODS * ref_period + 2.0e8 - $realtime, "while CKM is stopped");
    r_sens = 1.0e6;
    mark_clocks();
    next_result(limit(1.0e6, 2), seen);
    if (seen) check_count(2, 1'b0);
    next_result(limit(1.0e6, 2), seen);
    if (seen) check_count(2, 1'b1);
    end_case();

    // CKM stopped between windows past the watchdog: the time-out counts from the last window end
    begin_case("ckm_stopped_between_windows");
    steady(1.0e6, 2, 2);
    meas = t_meas(2);
    ref_period = t_ref();
    timeout_time = done_time;
    ckm_edges_after(1);
    #(meas * 0.25);
    r_sens = OPEN;
    stop_time = $realtime;
    next_result(WATCHDOG_PERIODS * ref_period + 1.0e8, seen);
    if (seen) begin
      check_timeout(2);
      check_time("time-out after the last window end", done_time - timeout_time,
                 WATCHDOG_PERIODS * ref_period - 1.5 * ref_period, WATCHDOG_PERIODS * ref_period + 3.5 * ref_period);
    end
    no_result(stop_time + WATCHDOG_PERIODS * ref_period + 1.0e8 - $realtime, "while CKM is stopped");
    r_sens = 1.0e6;
    mark_clocks();
    next_result(limit(1.0e6, 2), seen);
    if (seen) check_count(2, 1'b0);
    next_result(limit(1.0e6, 2), seen);
    if (seen) check_count(2, 1'b1);
    end_case();

    // 50 MOhm at N = 11: the window outlasts the watchdog; the late end is dropped and N = 8 recovers
    begin_case("saturation_50m_n11");
    restart(50.0e6, 11);
    ckm_edges_after(8);
    meas = t_meas(11);
    ref_period = t_ref();
    next_result(WATCHDOG_PERIODS * ref_period + 1.0e8, seen);
    if (seen) begin
      check_timeout(11);
      check_time("time-out after EN", done_time - en_time,
                 WATCHDOG_PERIODS * ref_period, WATCHDOG_PERIODS * ref_period + 12.0 * meas);
    end
    #1000;
    N = 4'd8;
    meas = t_meas(11);
    next_result((2048.0 + 2.0 * 256.0) * meas, seen);
    if (seen) begin
      check_count(8, 1'b0);
      check_time("recovered result after EN", done_time - en_time,
                 (2048.0 + 256.0) * meas, (2048.0 + 256.0 + 16.0) * meas);
    end
    next_result(limit(50.0e6, 8), seen);
    if (seen) check_count(8, 1'b1);
    end_case();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    if (failures > 0) $display("failed cases:%s", failed_names);
    $finish;
  end

endmodule
