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

  // A sweep that goes wrong fails at many points; the first few tell the story
  localparam int SHOWN_ERRORS = 12;

  task automatic fail(input string what);
    if (case_errors < SHOWN_ERRORS) $display("  %s: %s", case_name, what);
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
      if (case_errors > SHOWN_ERRORS)
        $display("  %s: %0d failures in all, the first %0d shown", case_name, case_errors, SHOWN_ERRORS);
      failures++;
      failed_names = {failed_names, " ", case_name};
      $display("case %s: FAIL", case_name);
    end
  endtask

  // Results
  logic [19:0] last_count;
  logic [3:0] last_nc;
  realtime done_time;
  // the last CKM rising edge at or before DONE
  realtime done_edge;

  // The next DONE toggle, or none by a time
  task automatic wait_result(input real limit_ns, output bit seen);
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
    done_time = $realtime;
    done_edge = ckm_edges > 0 ? ckm_times[(ckm_edges - 1) % HISTORY] : 0.0;
  endtask

  task automatic next_result(input real limit_ns, output bit seen);
    wait_result(limit_ns, seen);
    if (!seen) fail($sformatf("no result within %0.0f ns", limit_ns));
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

  task automatic restart_with(input real resistance, input int n, input logic tm, input logic [2:0] sl);
    START = 1'b0;
    #20000;
    TM = tm;
    SL = sl;
    restart(resistance, n);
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

  // Settings changed inside a window

  // DONE follows a window's last CKM edge by 2 to 3 reference periods. Where a measurement period is over
  // 6 reference periods, the last CKM edge before DONE is the window's own, so the bench measures the
  // delay there and widens the span if the logic takes longer.
  real latency_low = 2.0, latency_high = 3.0;
  real seen_latency_low = 1.0e9, seen_latency_high = -1.0e9;
  localparam real LATENCY_MARGIN = 0.1;
  localparam int CALIBRATION = 5;
  bit stuck;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real window_limit(input real meas, input int n);
    return 3.0 * (2.0 ** n + 16.0) * (meas + 1000.0) + 200000.0;
  endfunction

  // Steady windows of one setting: its clean count, its measurement period, and the edges, counted from the
  // CKM edge before a DONE, among which the window after next ends
  task automatic calibrate(input int n, input real limit_ns, output real expected, output real meas,
                           output int last_low, output int last_high);
    realtime done_at[CALIBRATION], edge_at[CALIBRATION];
    real ref_period, latency, low, high;
    int spread;
    bit seen;
    last_low = 1;
    last_high = 0;
    expected = -1.0;
    meas = -1.0;
    for (int i = 0; i < CALIBRATION; i++) begin
      next_result(limit_ns, seen);
      if (!seen) return;
      check_count(n, i > 0);
      done_at[i] = done_time;
      edge_at[i] = done_edge;
    end
    meas = mean_period(1'b0, HISTORY - 1);
    ref_period = t_ref();
    expected = (2.0 ** n) * meas / ref_period;
    if (meas > 6.0 * ref_period)
      for (int i = 0; i < CALIBRATION; i++) begin
        latency = (done_at[i] - edge_at[i]) / ref_period;
        if (latency < seen_latency_low) seen_latency_low = latency;
        if (latency > seen_latency_high) seen_latency_high = latency;
        if (latency < latency_low) latency_low = latency;
        if (latency > latency_high) latency_high = latency;
      end
    last_low = 1 << 30;
    last_high = -1;
    for (int i = 0; i + 2 < CALIBRATION; i++) begin
      low = $ceil((done_at[i + 2] - (latency_high + LATENCY_MARGIN) * ref_period - edge_at[i]) / meas);
      high = $floor((done_at[i + 2] - (latency_low - LATENCY_MARGIN) * ref_period - edge_at[i]) / meas);
      if (low > high)
        fail($sformatf("no CKM edge %0.1f to %0.1f reference periods before DONE at %0.0f ns",
                       latency_low - LATENCY_MARGIN, latency_high + LATENCY_MARGIN, done_at[i + 2]));
      if ($rtoi(low) < last_low) last_low = $rtoi(low);
      if ($rtoi(high) > last_high) last_high = $rtoi(high);
    end
    // Where that spans several edges, a later window can end up to a reference period (the delay of DONE)
    // and a measurement period (the acknowledge) away from those seen, so the span grows by that much
    if (last_high > last_low) begin
      spread = $rtoi($ceil((ref_period + meas) / meas));
      last_low -= spread;
      last_high += spread;
    end
  endtask

  // Change times, in measurement periods after the CKM edge before a DONE, for the window after next. Where
  // the estimate of that window's last edge spans more than one edge, the time is swept in quarter periods
  // over every place where the positions can be; the edge itself is left out, since the change and the edge
  // would then fall in one time step.
  localparam int MAX_POSITIONS = 512;
  real positions[2][MAX_POSITIONS];
  int position_count[2];

  task automatic add_position(input int list, input real x);
    if (position_count[list] < MAX_POSITIONS) begin
      positions[list][position_count[list]] = x;
      position_count[list]++;
    end else fail("more change positions than the bench keeps");
  endtask

  task automatic sweep_positions(input int list, input real first, input real last);
    real x;
    for (int step = 0; step < 4 * MAX_POSITIONS; step++) begin
      x = first + 0.25 * step;
      if (x > last) break;
      if (x != $floor(x)) add_position(list, x);
    end
  endtask

  // 0.5, 1.5, 2.5 and 3.5 periods before the window's last edge, and its middle where that is not one of them
  task automatic last_edge_positions(input int list, input int n, input int last_low, input int last_high);
    real middle, earliest;
    middle = 2.0 ** (n - 1) + 0.5;
    earliest = middle > 3.5 ? middle : 3.5;
    position_count[list] = 0;
    if (last_low == last_high) begin
      for (int ahead = 0; ahead < 4; ahead++) add_position(list, last_low - ahead - 0.5);
      if (middle > 3.5) add_position(list, last_low - middle);
    end else sweep_positions(list, last_low - earliest, last_high - 0.5);
  endtask

  // Each of the five periods before the window's first edge and the five from it
  task automatic window_start_positions(input int list, input int n, input int last_low, input int last_high);
    int first_low, first_high;
    first_low = last_low - (1 << n);
    first_high = last_high - (1 << n);
    position_count[list] = 0;
    if (last_low == last_high)
      for (int period = -5; period < 5; period++) add_position(list, first_low + period + 0.5);
    else sweep_positions(list, first_low - 4.75, first_high + 4.75);
  endtask

  // One change of TM or SL, x measurement periods after the CKM edge before the latest DONE. Each result until
  // the new setting is steady must be a clean count of one setting with OVF low, the first of the new setting
  // with DVALID low and the next with DVALID high. Only the window whose last edge may have come before the
  // change can keep the old setting.
  task automatic change_setting(input int n, input bit tm_pin, input logic [2:0] from, input logic [2:0] to,
                                input real x, input real calibrated_meas, input real expected_from,
                                input real expected_to, input real limit_ns);
    realtime change_time;
    real meas, ref_period, lead;
    bit seen, match_from, match_to;
    int phase;
    string pin, what, result;
    meas = mean_period(1'b0, HISTORY - 1);
    if (meas <= 0.0) meas = calibrated_meas;
    ref_period = t_ref();
    change_time = done_edge + x * meas;
    // Icarus 13 gives an empty string for a conditional between two $sformatf calls
    if (tm_pin) pin = $sformatf("TM %b to %b", from[0], to[0]);
    else pin = $sformatf("SL %b to %b", from, to);
    what = $sformatf("%s %0.2f periods after the CKM edge before DONE (%0.0f ns)", pin, x, change_time);
    if (change_time < $realtime) begin
      fail({what, ": that time has passed"});
      return;
    end

    // results of the old setting before the change
    for (int i = 0; i < 8 && $realtime < change_time; i++) begin
      wait_result(change_time - $realtime, seen);
      if (!seen) break;
      #1;
      check_common();
      if (NC !== n[3:0] || OVF !== 1'b0 || DVALID !== 1'b1 || magnitude($itor(COUNT) - expected_from) > 1.0)
        fail($sformatf("%s, before the change at %0.0f ns: COUNT %0d NC %0d OVF %b DVALID %b, clean %0.3f",
                       what, done_time, COUNT, NC, OVF, DVALID, expected_from));
      remember();
    end
    if ($realtime < change_time) #(change_time - $realtime);
    if (tm_pin) TM = to[0];
    else SL = to;
    mark_clocks();

    phase = 0;
    for (int i = 0; i < 4 && phase < 2; i++) begin
      next_result(limit_ns, seen);
      if (!seen) begin
        stuck = 1'b1;
        fail({what, ": no further result"});
        return;
      end
      check_common();
      match_from = magnitude($itor(COUNT) - expected_from) <= 1.0;
      match_to = magnitude($itor(COUNT) - expected_to) <= 1.0;
      lead = (done_time - change_time) / ref_period;
      result = $sformatf("%s, result at %0.0f ns (%0.2f reference periods later): COUNT %0d PREV %0d NC %0d OVF %b DVALID %b",
                         what, done_time, lead, COUNT, PREV, NC, OVF, DVALID);
      if (NC !== n[3:0]) fail($sformatf("%s: expected NC %0d", result, n));
      if (OVF !== 1'b0) fail({result, ": OVF set"});
      if (!match_from && !match_to)
        fail($sformatf("%s: a count of neither setting (clean %0.3f and %0.3f)", result, expected_from, expected_to));
      else if (phase == 0) begin
        if (DVALID === 1'b0 && match_to) phase = 1;
        // a window that ended before the change, stored with the old setting
        else if (DVALID === 1'b1 && match_from && i == 0 && lead <= latency_high + LATENCY_MARGIN);
        else begin
          if (DVALID === 1'b1 && match_from && i == 0)
            fail($sformatf("%s: the old setting's count with DVALID high, from a window that ended after the change (DONE comes at most %0.1f reference periods after a window's last edge)",
                           result, latency_high + LATENCY_MARGIN));
          else fail($sformatf("%s: expected the new setting's count (clean %0.3f) with DVALID low", result, expected_to));
          if (match_to) phase = DVALID === 1'b1 ? 2 : 1;
        end
      end else if (DVALID === 1'b1 && match_to) phase = 2;
      else fail($sformatf("%s: expected the new setting's count (clean %0.3f) with DVALID high", result, expected_to));
      remember();
    end
    if (phase < 2) fail({what, ": the new setting gave no steady result in four results"});
  endtask

  // TM (0 and 1) or SL (111 and 000) changed at every position, one way and back, in turn
  task automatic settings_changes(input real resistance, input int n, input bit tm_pin, input bit at_start);
    logic [2:0] from, to;
    real expected_from, expected_to, meas_from, meas_to, limit_ns;
    int low_from, high_from, low_to, high_to, changes;
    from = tm_pin ? 3'b000 : 3'b111;
    to = tm_pin ? 3'b001 : 3'b000;
    // the new setting's clean count first, then the old one's, which is left running
    restart_with(resistance, n, tm_pin ? 1'b1 : 1'b0, tm_pin ? 3'b111 : to);
    calibrate(n, limit(resistance > 4.0e5 ? resistance : 4.0e5, n), expected_to, meas_to, low_to, high_to);
    restart_with(resistance, n, 1'b0, 3'b111);
    calibrate(n, limit(resistance > 4.0e5 ? resistance : 4.0e5, n), expected_from, meas_from, low_from, high_from);
    if (expected_to < 0.0 || expected_from < 0.0 || low_to > high_to || low_from > high_from) return;
    if (at_start) begin
      window_start_positions(0, n, low_from, high_from);
      window_start_positions(1, n, low_to, high_to);
    end else begin
      last_edge_positions(0, n, low_from, high_from);
      last_edge_positions(1, n, low_to, high_to);
    end
    limit_ns = window_limit(meas_from > meas_to ? meas_from : meas_to, n);
    changes = position_count[0] > position_count[1] ? position_count[0] : position_count[1];
    $display("  %s: %s, clean counts %0.3f and %0.3f; the window after next ends %0d to %0d and %0d to %0d edges after the one before DONE; %0d and %0d change times",
             case_name, tm_pin ? "TM" : "SL", expected_from, expected_to, low_from, high_from, low_to, high_to,
             position_count[0], position_count[1]);
    stuck = 1'b0;
    for (int i = 0; i < changes && !stuck; i++) begin
      change_setting(n, tm_pin, from, to, positions[0][i % position_count[0]], meas_from, expected_from,
                     expected_to, limit_ns);
      if (!stuck)
        change_setting(n, tm_pin, to, from, positions[1][i % position_count[1]], meas_to, expected_to,
                       expected_from, limit_ns);
    end
    TM = 1'b0;
    SL = 3'b111;
  endtask

  task automatic settings_case(input real resistance, input int n);
    settings_changes(resistance, n, 1'b1, 1'b0);
    settings_changes(resistance, n, 1'b0, 1'b0);
  endtask

  // Stalled measurement periods

  // CKM stops for a second (the sensor opens) while CKM is high, where X falls and the open sensor's leakage
  // holds it above the threshold. In a rising half that leakage alone carries X to the threshold in about
  // half a second at the committed typical figures, so CKM would give an edge inside the stop.
  localparam real STALL = 1.0e9;

  task automatic stall(input int n, input bit last_period);
    real expected, meas, ref_period, x, low, high;
    int last_low, last_high, edges;
    realtime stop_time;
    bit seen;
    restart(1.0e6, n);
    if (last_period) begin
      calibrate(n, limit(1.0e6, n), expected, meas, last_low, last_high);
      if (expected < 0.0) return;
      if (last_low != last_high) begin
        fail($sformatf("the window's last edge is known only to %0d to %0d edges", last_low, last_high));
        return;
      end
      x = last_low - 0.75;
    end else begin
      next_result(limit(1.0e6, n), seen);
      if (!seen) return;
      check_count(n, 1'b0);
      meas = mean_period(1'b0, HISTORY - 1);
      x = 2.0 ** (n - 1) + 0.25;
    end
    stop_time = done_edge + x * meas;

    // the window before completes as usual
    for (int i = 0; i < 4 && $realtime < stop_time; i++) begin
      wait_result(stop_time - $realtime, seen);
      if (!seen) break;
      #1;
      check_count(n, 1'b1);
    end
    if ($realtime < stop_time) #(stop_time - $realtime);
    if (CKM !== 1'b1) fail($sformatf("CKM low at the stop, %0.0f ns", stop_time));
    ref_period = t_ref();
    edges = ckm_edges;
    r_sens = OPEN;
    no_result(STALL, "while CKM is stopped");
    if (ckm_edges != edges) fail($sformatf("%0d CKM edges with the sensor open", ckm_edges - edges));
    r_sens = 1.0e6;
    mark_clocks();

    next_result(limit(1.0e6, n), seen);
    if (seen) begin
      check_common();
      low = STALL / ref_period - 1.0;
      high = (STALL + (2.0 ** n + 1.0) * meas) / ref_period + 1.0;
      if (OVF !== 1'b1 || DVALID !== 1'b0 || NC !== n[3:0] || $itor(COUNT) < low || $itor(COUNT) > high)
        fail($sformatf("window with the 1 s stop from %0.0f ns, result at %0.0f ns: COUNT %0d PREV %0d NC %0d OVF %b DVALID %b, expected OVF 1, DVALID 0, NC %0d, COUNT %0.0f to %0.0f",
                       stop_time, done_time, COUNT, PREV, NC, OVF, DVALID, n, low, high));
      remember();
    end
    next_result(limit(1.0e6, n), seen);
    if (seen) check_count(n, 1'b0);
    next_result(limit(1.0e6, n), seen);
    if (seen) check_count(n, 1'b1);
  endtask

  // Steady sensors at a given period ratio

  // T_meas/T_ref of the model's own clocks, a few steady periods after the resistance is set
  task automatic measure_ratio(input real resistance, output real ratio);
    real meas, ref_period;
    r_sens = resistance;
    mark_clocks();
    fork
      wait (ckm_clean >= 6 && ckr_clean >= 34);
      #(12.0 * (0.03 * resistance + 1000.0) + 200000.0);
    join_any
    disable fork;
    meas = mean_period(1'b0, HISTORY - 1);
    ref_period = t_ref();
    ratio = (meas > 0.0 && ref_period > 0.0) ? meas / ref_period : -1.0;
  endtask

  // The resistance at which T_meas/T_ref is a given ratio: a run at 1 MOhm, one at the proportional guess,
  // then secant steps, eight runs at most
  task automatic find_resistance(input real ratio, output real resistance, output bit found);
    real r_old, f_old, f_new, step;
    int runs;
    restart(1.0e6, 0);
    r_old = 1.0e6;
    measure_ratio(r_old, f_old);
    resistance = f_old > 0.0 ? r_old * ratio / f_old : r_old;
    measure_ratio(resistance, f_new);
    runs = 2;
    while (runs < 8 && f_new > 0.0 && f_old > 0.0 && f_new != f_old && magnitude(f_new / ratio - 1.0) > 1.0e-6) begin
      step = (ratio - f_new) * (resistance - r_old) / (f_new - f_old);
      r_old = resistance;
      f_old = f_new;
      resistance += step;
      measure_ratio(resistance, f_new);
      runs++;
    end
    // the search's own windows are results too
    START = 1'b0;
    #1000;
    remember();
    found = f_new > 0.0 && magnitude(f_new / ratio - 1.0) <= 1.0e-4;
    $display("  %s: T_meas/T_ref = %0.8f at r_sens = %0.2f Ohm after %0d runs, %0.2f ppm from %0.2f",
             case_name, f_new, resistance, runs, 1.0e6 * (f_new / ratio - 1.0), ratio);
    if (!found) fail($sformatf("T_meas/T_ref not within 0.01 %% of %0.2f", ratio));
  endtask

  task automatic steady_at_ratio(input real ratio, input int n);
    real resistance;
    bit found;
    find_resistance(ratio, resistance, found);
    if (found) steady(resistance, n, 3);
  endtask

  // Every wait is bounded; this catches a bench that still runs far past its last case
  localparam real TIME_LIMIT = 60.0e9;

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

    // TM and SL changed in mid-window and 0.5 to 3.5 periods before a window's last edge. At 10 kOhm a
    // reference period is about 8 measurement periods, so DONE places the last edge only to within about 10
    // edges, and the change time is swept in quarter periods over all of them.
    begin_case("settings_1m_n0");
    settings_case(1.0e6, 0);
    end_case();

    begin_case("settings_1m_n2");
    settings_case(1.0e6, 2);
    end_case();

    begin_case("settings_1m_n4");
    settings_case(1.0e6, 4);
    end_case();
    if (seen_latency_low <= seen_latency_high)
      $display("DONE after a window's last CKM edge at 1 MOhm: %0.3f to %0.3f reference periods",
               seen_latency_low, seen_latency_high);

    begin_case("settings_10k_n0");
    settings_case(1.0e4, 0);
    end_case();

    begin_case("settings_10k_n2");
    settings_case(1.0e4, 2);
    end_case();

    begin_case("settings_10k_n4");
    settings_case(1.0e4, 4);
    end_case();

    // SL changed in each of the ten periods around a window start, N = 4 so that the five after it are
    // inside the window
    begin_case("sl_at_window_start_10k");
    settings_changes(1.0e4, 4, 1'b0, 1'b1);
    end_case();

    begin_case("sl_at_window_start_21k");
    settings_changes(2.1e4, 4, 1'b0, 1'b1);
    end_case();

    // CKM stopped for 1 s in mid-window and in a window's last period: OVF at every N
    begin_case("stall_mid_window_n10");
    stall(10, 1'b0);
    end_case();

    begin_case("stall_mid_window_n15");
    stall(15, 1'b0);
    end_case();

    begin_case("stall_last_period_n9");
    stall(9, 1'b1);
    end_case();

    begin_case("stall_last_period_n10");
    stall(10, 1'b1);
    end_case();

    // Steady sensors that must not read as stalled: T_ref at 4 and 2 measurement periods, where a toggle
    // once a period aliases, and T_meas at 4 and 2 reference periods
    begin_case("steady_ref_4_meas_n14");
    steady_at_ratio(0.25, 14);
    end_case();

    begin_case("steady_ref_4_meas_n15");
    steady_at_ratio(0.25, 15);
    end_case();

    begin_case("steady_ref_2_meas_n14");
    steady_at_ratio(0.5, 14);
    end_case();

    begin_case("steady_ref_2_meas_n15");
    steady_at_ratio(0.5, 15);
    end_case();

    begin_case("steady_meas_4_ref_n14");
    steady_at_ratio(4.0, 14);
    end_case();

    begin_case("steady_meas_2_ref_n14");
    steady_at_ratio(2.0, 14);
    end_case();

    begin_case("steady_10k_n15");
    steady(1.0e4, 15, 3);
    end_case();

    // The largest period ratio in range is 943 (50 MOhm over R_ref at fast). The bench runs the model at its
    // committed typical figures, where R_ref is larger, so that ratio takes about 80 MOhm.
    begin_case("steady_meas_943_ref_n10");
    steady_at_ratio(943.0, 10);
    end_case();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    if (failures > 0) $display("failed cases:%s", failed_names);
    $finish;
  end

endmodule
