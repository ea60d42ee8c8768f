// Reset test of benzol_ctrl: outputs and registers unknown after RST_N in four clock orders.
`timescale 1ns / 1ps

// One power-up: every input unknown, RST_N low, START high, RST_N released; CKM and CKR start at their
// own times (a negative time: that clock never runs) and run whatever EN does.
module benzol_reset_order #(
    parameter real CKM_START = -1.0,
    parameter real CKR_START = -1.0
) (
    output logic [41:0] unknown
);

  localparam real CKM_HALF = 140.0;
  localparam real CKR_HALF = 1225.0;
  localparam real RELEASE = 2000.0;
  localparam real SETTLED = 200000.0;

  logic CKM = 1'b0, CKR = 1'b0;
  logic RST_N, START, TM;
  logic [3:0] N;
  logic [2:0] SL;
  logic EN, DONE, OVF, DVALID;
  logic [19:0] COUNT, PREV;
  logic [20:0] DIFF;
  logic [3:0] NC;

  benzol_ctrl ctrl (.*);

  initial if (CKM_START >= 0.0) begin
    #(CKM_START);
    forever #(CKM_HALF) CKM = ~CKM;
  end

  initial if (CKR_START >= 0.0) begin
    #(CKR_START);
    forever #(CKR_HALF) CKR = ~CKR;
  end

  // X and Z by reduction, as Icarus 13 gets $isunknown of a concatenation wrong
  function automatic logic [41:0] unknown_outputs();
    return {(^EN) === 1'bx, (^COUNT) === 1'bx, (^PREV) === 1'bx, (^DIFF) === 1'bx,
            (^NC) === 1'bx, (^DONE) === 1'bx, (^OVF) === 1'bx, (^DVALID) === 1'bx,
            (^ctrl.m_reset_q) === 1'bx, (^ctrl.r_reset_q) === 1'bx, (^ctrl.ready_q) === 1'bx, (^ctrl.ack_q) === 1'bx,
            (^ctrl.settings_q1) === 1'bx, (^ctrl.settings_q2) === 1'bx, (^ctrl.settings_q3) === 1'bx, (^ctrl.window_settings) === 1'bx,
            (^ctrl.state) === 1'bx, (^ctrl.period_count) === 1'bx, (^ctrl.start_toggle) === 1'bx, (^ctrl.end_toggle) === 1'bx,
            (^ctrl.void_end) === 1'bx, (^ctrl.start_q) === 1'bx, (^ctrl.end_q) === 1'bx, (^ctrl.mismatch_q) === 1'bx,
            (^ctrl.count_low) === 1'bx, (^ctrl.count_high) === 1'bx, (^ctrl.ready) === 1'bx, (^ctrl.count_enable) === 1'bx,
            (^ctrl.event_enable) === 1'bx, (^ctrl.alive_q0) === 1'bx, (^ctrl.alive_q1) === 1'bx, (^ctrl.alive_last) === 1'bx,
            (^ctrl.alive_seen) === 1'bx, (^ctrl.stalled) === 1'bx, (^ctrl.mode_sticky) === 1'bx, (^ctrl.start_last) === 1'bx,
            (^ctrl.end_last) === 1'bx, (^ctrl.counting) === 1'bx, (^ctrl.timed_out) === 1'bx, (^ctrl.ack_toggle) === 1'bx,
            (^ctrl.first_result) === 1'bx, (^ctrl.count_settings) === 1'bx};
  endfunction

  initial begin
    unknown = '0;
    #50;
    RST_N = 1'b0;
    #950;
    START = 1'b1;
    N = 4'd2;
    TM = 1'b0;
    SL = 3'b111;
    #(RELEASE - 1000.0 - 100.0);
    unknown |= unknown_outputs();
    #100;
    RST_N = 1'b1;
    #1000;
    unknown |= unknown_outputs();
    #(SETTLED - RELEASE - 1000.0);
    unknown |= unknown_outputs();
  end

endmodule

module benzol_reset_tb;

  localparam int ORDERS = 4;

  function automatic string output_name(input int index);
    case (index)
      0: return "EN";
      1: return "COUNT";
      2: return "PREV";
      3: return "DIFF";
      4: return "NC";
      5: return "DONE";
      6: return "OVF";
      7: return "DVALID";
      8: return "m_reset_q";
      9: return "r_reset_q";
      10: return "ready_q";
      11: return "ack_q";
      12: return "settings_q1";
      13: return "settings_q2";
      14: return "settings_q3";
      15: return "window_settings";
      16: return "state";
      17: return "period_count";
      18: return "start_toggle";
      19: return "end_toggle";
      20: return "void_end";
      21: return "start_q";
      22: return "end_q";
      23: return "mismatch_q";
      24: return "count_low";
      25: return "count_high";
      26: return "ready";
      27: return "count_enable";
      28: return "event_enable";
      29: return "alive_q0";
      30: return "alive_q1";
      31: return "alive_last";
      32: return "alive_seen";
      33: return "stalled";
      34: return "mode_sticky";
      35: return "start_last";
      36: return "end_last";
      37: return "counting";
      38: return "timed_out";
      39: return "ack_toggle";
      40: return "first_result";
      default: return "count_settings";
    endcase
  endfunction

  function automatic string order_name(input int index);
    case (index)
      0: return "ckm_first";
      1: return "ckr_first";
      2: return "both";
      default: return "neither";
    endcase
  endfunction

  localparam int WATCHED = 42;

  logic [WATCHED-1:0] unknown[ORDERS];

  benzol_reset_order #(.CKM_START(500.0), .CKR_START(40000.0)) ckm_first (.unknown(unknown[0]));
  benzol_reset_order #(.CKM_START(40000.0), .CKR_START(500.0)) ckr_first (.unknown(unknown[1]));
  benzol_reset_order #(.CKM_START(500.0), .CKR_START(500.0)) both (.unknown(unknown[2]));
  benzol_reset_order neither (.unknown(unknown[3]));

  initial begin
    logic [WATCHED-1:0] any;
    string listed;
    int total;
    #210000;
    any = '0;
    for (int order = 0; order < ORDERS; order++) begin
      listed = "";
      for (int bit_index = 0; bit_index < WATCHED; bit_index++)
        if (unknown[order][WATCHED-1-bit_index] !== 1'b0) listed = {listed, " ", output_name(bit_index)};
      if (listed == "") listed = " none";
      $display("reset %s:%s", order_name(order), listed);
      any |= unknown[order];
    end
    total = 0;
    for (int bit_index = 0; bit_index < WATCHED; bit_index++) if (any[bit_index] !== 1'b0) total++;
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
