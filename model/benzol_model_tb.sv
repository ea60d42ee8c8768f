// Model bench: the oscillator model drives benzol_ctrl. Cases come one a line from +cases=FILE:
//   code R N        one conversion from START: prints "code R N COUNT OVF"
//   step R1 R2 N    windows at R1, then R2 from a DONE on: prints "step R1 R2 N COUNT PREV DIFF DVALID"
//   period R        the model's measurement period: prints "period R T_NS"
// +sl=S sets SL[2:0] for every case (default 7, four slices); C_SENS the sensor's capacitance.
`timescale 1ns / 1ps

module benzol_model_tb #(
    parameter real C_SENS = 0.0
);
  logic ckm, ckr, rst_n, start, en, done, ovf, dvalid;
  logic [3:0] n = 4'd0, nc;
  logic [19:0] count, prev;
  logic [20:0] diff;
  logic [2:0] sl = 3'b111;
  real r_sens = 1e6;

  benzol_osc #(.C_SENS(C_SENS)) osc (.en(en), .tm(1'b0), .sl(sl), .r_sens(r_sens), .ckm(ckm), .ckr(ckr));
  benzol_ctrl ctrl (.CKM(ckm), .CKR(ckr), .RST_N(rst_n), .START(start), .N(n), .TM(1'b0), .SL(sl),
                    .EN(en), .COUNT(count), .PREV(prev), .DIFF(diff), .NC(nc), .DONE(done),
                    .OVF(ovf), .DVALID(dvalid));

  string cases, kind;
  int file, fields, window, slices;
  real r1, r2;
  realtime edge3, edge4;

  // a result must come within 2^20 reference periods of the slowest corner and a window at 50 MOhm
  localparam realtime RESULT_TIMEOUT = 10e9;

  task automatic wait_done();
    fork
      @(done);
      begin
        #(RESULT_TIMEOUT);
        $display("error: no result within %0g ns", RESULT_TIMEOUT);
        $finish;
      end
    join_any
    disable fork;
  endtask

  initial begin
    if (!$value$plusargs("cases=%s", cases)) begin
      $display("error: no +cases=FILE");
      $finish;
    end
    if ($value$plusargs("sl=%d", slices)) begin
      if (slices < 0 || slices > 7) begin
        $display("error: +sl=%0d is not three bits", slices);
        $finish;
      end
      sl = slices[2:0];
    end
    file = $fopen(cases, "r");
    if (file == 0) begin
      $display("error: cannot open %s", cases);
      $finish;
    end
    // reset after time 0, so that every register sees the edge
    start = 1'b0;
    #10 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s", kind);
      if (fields != 1) break;
      start = 1'b0;
      #1000;
      if (kind == "code") begin
        fields = $fscanf(file, "%f %d\n", r1, window);
        r_sens = r1;
        n = window[3:0];
        start = 1'b1;
        wait_done();
        $display("code %.6e %0d %0d %0d", r1, window, count, ovf);
      end else if (kind == "step") begin
        fields = $fscanf(file, "%f %f %d\n", r1, r2, window);
        r_sens = r1;
        n = window[3:0];
        start = 1'b1;
        wait_done();
        wait_done();
        // the next window opens at least two CKM periods after DONE, so it runs wholly at R2
        r_sens = r2;
        wait_done();
        $display("step %.6e %.6e %0d %0d %0d %0d %0d", r1, r2, window, count, prev, $signed(diff), dvalid);
      end else if (kind == "period") begin
        fields = $fscanf(file, "%f\n", r1);
        r_sens = r1;
        start = 1'b1;
        repeat (3) @(posedge ckm);
        edge3 = $realtime;
        @(posedge ckm);
        edge4 = $realtime;
        $display("period %.6e %.6f", r1, edge4 - edge3);
      end else begin
        $display("error: unknown case %s", kind);
        $finish;
      end
    end
    $display("end");
    $finish;
  end
endmodule
