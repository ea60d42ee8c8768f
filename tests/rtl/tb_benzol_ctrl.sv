// Handshake test of benzol_ctrl at the clock ratios of 10 kOhm, 1 MOhm and 50 MOhm.
`timescale 1ns / 1ps

module tb_benzol_ctrl;

  logic CKM = 1'b0, CKR = 1'b0, TM = 1'b0;
  logic RST_N, START;  // unknown at power-up until driven
  logic [3:0] N = 4'd0;
  logic [2:0] SL = 3'b111;
  logic EN, DONE, OVF, DVALID;
  logic [19:0] COUNT, PREV;
  logic [20:0] DIFF;
  logic [3:0] NC;

  benzol_ctrl dut (.*);

  // Oscillators: both run only while EN is high. CKM's period k after EN ends at its k-th rising
  // edge (period 1 is a half period, as X starts near ground); periods 1 to long_periods are
  // long_factor long, as an oscillator that has not settled.
  real t_meas = 28000.0, t_ref = 2400.7;
  logic ckm_stopped = 1'b0;
  int long_periods = 0;
  real long_factor = 1.1;
  int ckm_half = 0;

  function automatic real ckm_half_period(input int half);
    return (half / 2 + 1 <= long_periods) ? long_factor * t_meas / 2.0 : t_meas / 2.0;
  endfunction

  always begin
    if (EN && !ckm_stopped) begin
      ckm_half++;
      #(ckm_half_period(ckm_half)) CKM = EN && !ckm_stopped ? ~CKM : 1'b0;
    end else begin
      CKM = 1'b0;
      if (!EN) ckm_half = 0;
      @(EN or ckm_stopped);
    end
  end

  // Rising CKM edges since EN rose
  int ckm_edges = 0;
  always @(posedge EN) ckm_edges = 0;
  always @(posedge CKM) ckm_edges++;

  always begin
    if (EN) #(t_ref / 2.0) CKR = EN ? ~CKR : 1'b0;
    else begin
      CKR = 1'b0;
      @(EN);
    end
  end

  int passed = 0, failed = 0, case_errors = 0;
  string case_name;

  task automatic fail(input string what);
    $display("  %s: %s", case_name, what);
    case_errors++;
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_errors = 0;
  endtask

  task automatic end_case;
    if (case_errors == 0) begin
      passed++;
      $display("case %s: pass", case_name);
    end else begin
      failed++;
      $display("case %s: FAIL", case_name);
    end
  endtask

  // Next DONE toggle, or a failure after limit_ns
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
    #1;
  endtask

  function automatic real expected(input int n);
    return (2.0 ** n) * t_meas / t_ref;
  endfunction

  task automatic check_count(input int n);
    real error;
    error = COUNT - expected(n);
    if (NC !== n[3:0]) fail($sformatf("NC %0d, window taken with N = %0d", NC, n));
    if (error > 1.0 || error < -1.0)
      fail($sformatf("COUNT %0d, expected %0.2f for N = %0d", COUNT, expected(n), n));
    if (OVF !== 1'b0) fail("OVF set on a count in range");
    if ($signed(DIFF) !== $signed({1'b0, COUNT}) - $signed({1'b0, PREV}))
      fail($sformatf("DIFF %0d is not COUNT %0d minus PREV %0d", $signed(DIFF), COUNT, PREV));
  endtask

  task automatic restart(input real meas_ns, input real ref_ns, input int n);
    START = 1'b0;
    #5000;
    t_meas = meas_ns;
    t_ref = ref_ns;
    N = n[3:0];
    #5000;
    START = 1'b1;
  endtask

  bit seen;
  logic [19:0] held_count;
  logic held_done;

  initial begin
    // Reset: every output known
    begin_case("reset_known");
    #10 RST_N = 1'b0;
    START = 1'b0;
    #100;
    if ((^{EN, COUNT, PREV, DIFF, NC, DONE, OVF, DVALID} === 1'bx))
      fail($sformatf("an output is unknown under reset: %b %h %h %h %h %b %b %b", EN, COUNT, PREV, DIFF, NC, DONE, OVF, DVALID));
    RST_N = 1'b1;
    #100;
    end_case();

    // 10 kOhm, N = 0: the window is shorter than a reference period
    begin_case("10k_n0");
    restart(280.3, 2400.7, 0);
    for (int i = 0; i < 4; i++) begin
      next_result(200000.0, seen);
      if (seen) check_count(0);
    end
    end_case();

    // 10 kOhm, N = 8: the first window waits for the reference
    begin_case("10k_n8");
    restart(280.3, 2400.7, 8);
    next_result(400000.0, seen);
    if (seen) begin
      check_count(8);
      if (DVALID !== 1'b0) fail("DVALID high on the first result after EN");
    end
    next_result(400000.0, seen);
    if (seen) begin
      check_count(8);
      if (DVALID !== 1'b1) fail("DVALID low on a second result with the same N");
    end
    end_case();

    // 50 MOhm, N = 0 and N = 2
    begin_case("50m_n0_n2");
    restart(1.4e6, 2400.7, 0);
    next_result(40.0e6, seen);
    if (seen) check_count(0);
    restart(1.4e6, 2400.7, 2);
    next_result(40.0e6, seen);
    if (seen) check_count(2);
    end_case();

    // START low in mid-window: the result after restarting is clean
    begin_case("start_low_mid_window");
    restart(28000.3, 2400.7, 2);
    next_result(2.0e6, seen);
    if (seen) check_count(2);
    held_count = COUNT;
    held_done = DONE;
    // the next window opens about three periods after DONE
    #(4.5 * 28000.3);
    START = 1'b0;
    #20000;
    if (COUNT !== held_count || DONE !== held_done) fail("result not held while EN is low");
    START = 1'b1;
    next_result(2.0e6, seen);
    if (seen) begin
      check_count(2);
      if (DVALID !== 1'b0) fail("DVALID high on the first result after EN");
    end
    next_result(2.0e6, seen);
    if (seen) check_count(2);
    end_case();

    // N changed right after DONE: NC tells which N was used, DVALID drops
    begin_case("n_change_after_done");
    restart(28000.3, 2400.7, 5);
    next_result(4.0e6, seen);
    #3000;
    N = 4'd6;
    for (int i = 0; i < 3; i++) begin
      logic [3:0] nc_before;
      nc_before = NC;
      next_result(8.0e6, seen);
      if (seen) begin
        check_count(NC);
        if (NC !== nc_before && DVALID !== 1'b0) fail("DVALID high across a change of N");
        if (NC === nc_before && DVALID !== 1'b1) fail("DVALID low with equal N");
      end
    end
    if (NC !== 4'd6) fail("N = 6 never taken");
    end_case();

    // CKM stopped for 10 ms in mid-window: OVF by range
    begin_case("ckm_stopped_10ms");
    restart(28000.3, 2400.7, 2);
    next_result(2.0e6, seen);
    // the acknowledge takes about three periods, so the next window is open by then
    #(5.5 * 28000.3);
    ckm_stopped = 1'b1;
    #10.0e6;
    ckm_stopped = 1'b0;
    next_result(2.0e6, seen);
    if (seen) begin
      if (OVF !== 1'b1) fail($sformatf("OVF low after a 10 ms stop, COUNT %0d", COUNT));
      if (DVALID !== 1'b0) fail("DVALID high on an over-range count");
    end
    next_result(2.0e6, seen);
    if (seen) begin
      check_count(2);
      if (DVALID !== 1'b0) fail("DVALID high with PREV over range");
    end
    next_result(2.0e6, seen);
    if (seen) begin
      check_count(2);
      if (DVALID !== 1'b1) fail("DVALID low after recovery");
    end
    end_case();

    // First window after EN at the skip of benzol_ctrl: periods 1 to 6 are 10 % long and the
    // window must leave them all out; it takes periods 7 to 10, so DONE comes before edge 11
    begin_case("first_window_after_en");
    START = 1'b0;
    #30000;  // CKM's last half period ends with EN low, so its periods count from the next EN
    long_periods = 6;
    restart(56000.3, 2400.7, 2);
    next_result(2.0e6, seen);
    if (seen) begin
      check_count(2);
      if (ckm_edges != 10)
        fail($sformatf("first result after CKM edge %0d, expected after edge 10", ckm_edges));
    end
    START = 1'b0;
    long_periods = 0;
    end_case();

    // RST_N clears the results
    begin_case("reset_clears");
    RST_N = 1'b0;
    #100;
    if (COUNT !== 0 || PREV !== 0 || DIFF !== 0 || NC !== 0 || OVF !== 0 || DVALID !== 0 || EN !== 0)
      fail("a result survived RST_N");
    if ((^{EN, COUNT, PREV, DIFF, NC, DONE, OVF, DVALID} === 1'bx)) fail("an output is unknown");
    end_case();

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
