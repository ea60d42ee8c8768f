// Routed benzol_ctrl at the 1 MOhm clock rates, typical: switching activity for the power estimate.
`timescale 1ns / 1ps

module benzol_power_tb;

  // T_meas at 1 MOhm and T_ref, typical (model bench's block runs, sign-off run of commit 1b572ed)
  localparam real CKM_HALF = 14243.0;
  localparam real CKR_HALF = 1226.0;
  localparam real RELEASE = 5000.0;
  localparam real SETTLE = 400000.0;
  localparam real RECORD = 20000000.0;

  logic CKM = 1'b0, CKR = 1'b0;
  logic RST_N = 1'b0, START = 1'b1, TM = 1'b0;
  logic [3:0] N = 4'd6;
  logic [2:0] SL = 3'b111;
  logic EN, DONE, OVF, DVALID;
  logic [19:0] COUNT, PREV;
  logic [20:0] DIFF;
  logic [3:0] NC;
  int results = 0;

  benzol_ctrl dut (.*);

  always #(CKM_HALF) CKM = ~CKM;
  initial begin
    #(CKM_HALF / 3.0);
    forever #(CKR_HALF) CKR = ~CKR;
  end

  always @(DONE) if (RST_N) results++;

  // Conversions at N = 6 run back to back; activity is recorded after the first window
  initial begin
    #(RELEASE) RST_N = 1'b1;
    #(SETTLE);
    $dumpfile("power.vcd");
    $dumpvars(0, dut);
    #(RECORD);
    $dumpoff;
    $display("results = %0d", results);
    $display("count = %0d", COUNT);
    $finish;
  end

endmodule
