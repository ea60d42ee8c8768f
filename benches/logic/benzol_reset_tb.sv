// Reset test of benzol_ctrl: outputs unknown after RST_N in four clock orders.
`timescale 1ns / 1ps

// One power-up: every input unknown, RST_N low, START high, RST_N released; CKM and CKR start at their
// own times (a negative time: that clock never runs) and run whatever EN does.
module benzol_reset_order #(
    parameter real CKM_START = -1.0,
    parameter real CKR_START = -1.0
) (
    output logic [7:0] unknown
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
  function automatic logic [7:0] unknown_outputs();
    return {(^EN) === 1'bx, (^COUNT) === 1'bx, (^PREV) === 1'bx, (^DIFF) === 1'bx,
            (^NC) === 1'bx, (^DONE) === 1'bx, (^OVF) === 1'bx, (^DVALID) === 1'bx};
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
      default: return "DVALID";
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

  logic [7:0] unknown[ORDERS];

  benzol_reset_order #(.CKM_START(500.0), .CKR_START(40000.0)) ckm_first (.unknown(unknown[0]));
  benzol_reset_order #(.CKM_START(40000.0), .CKR_START(500.0)) ckr_first (.unknown(unknown[1]));
  benzol_reset_order #(.CKM_START(500.0), .CKR_START(500.0)) both (.unknown(unknown[2]));
  benzol_reset_order neither (.unknown(unknown[3]));

  initial begin
    logic [7:0] any;
    string listed;
    int total;
    #210000;
    any = '0;
    for (int order = 0; order < ORDERS; order++) begin
      listed = "";
      for (int bit_index = 0; bit_index < 8; bit_index++)
        if (unknown[order][7-bit_index] !== 1'b0) listed = {listed, " ", output_name(bit_index)};
      if (listed == "") listed = " none";
      $display("reset %s:%s", order_name(order), listed);
      any |= unknown[order];
    end
    total = 0;
    for (int bit_index = 0; bit_index < 8; bit_index++) if (any[bit_index] !== 1'b0) total++;
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
