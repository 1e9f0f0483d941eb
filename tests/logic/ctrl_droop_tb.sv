// Icarus self-checking bench of rtl/elbow_rail_ctrl.sv (default parameters): DROOP (VOUT below
// the window) must never lower the code, and must raise it: at once in TRACK (the droop jump); in
// HOLD every W_DROOP held periods after a droop in regulation; in SAR at once when DROOP sets below hi (a
// crossing: the code goes half way to hi) and after NP periods when it persists (at hi, hi is dropped). Round one's RTL
// ramped +1 a period outside its track mode and VOUT collapsed to 0.35 V on transistors (tt,
// VIN 1.1 V, loadreg, 1 mA level); a SAR that went to the middle of its bracket on DROOP could
// move the code down.
//
// Stimulus: fixed-seed random segments of the comparator decisions (VOUT above VREF, in the
// window, below the window), 1 to 12 periods each, so that every mode is visited. At each CLKU
// edge the state before it is compared with the code after it (start-up excluded):
//   DROOP captured, TRACK                 -> code = min(code + 2^S0_LOG2, 255)
//   DROOP captured, HOLD, W_DROOP - 1
//   periods already held                  -> code = min(code + 2^R_LOG2, hi), or
//                                            min(code + 2^R_LOG2, 255) when the code is at hi
//   DROOP captured, SAR                   -> code not lower; higher (or 255) when DROOP was not
//                                            set the period before and the code is below hi
//                                            (no move leaves the bracket), or NP - 1 periods held
// Prints checked_<mode> = N for each mode, and droop_misses = N (0 when every check held).
`timescale 1ns / 1ps
module ctrl_droop_tb;
  integer S0, RR, W_DROOP, NP;  // from the RTL's parameters (its defaults)
  logic clk = 1'b0, clk_cap, clk_upd, rst_n = 1'b0, en = 1'b0, up = 1'b1, droop = 1'b1;
  logic [7:0] d;
  logic cmp_en;
  integer misses = 0, k, seg, kind, seed = 7;
  integer checked[0:2];
  logic [7:0] code_p, hi_p;
  logic [1:0] mode_p;
  logic droop_p, boot_p, en_p, dprev_p;
  logic [4:0] wcnt_p;

  elbow_rail_ctrl dut (.clk_cap(clk_cap), .clk_upd(clk_upd), .rst_n(rst_n), .en(en), .up(up),
                       .droop(droop), .d(d), .cmp_en(cmp_en));

  always #50 clk = ~clk;
  assign #6 clk_cap = clk;
  assign #12 clk_upd = clk;

  // state just before each CLKU edge
  always @(posedge clk_upd) begin
    code_p  = dut.s.code;
    hi_p    = dut.s.hi;
    mode_p  = dut.s.mode;
    droop_p = dut.droop_q;
    dprev_p = dut.d_prev;
    boot_p  = dut.s.boot;
    wcnt_p  = dut.s.pcnt;
    en_p    = dut.en_act;
    #1;
    if (en_p && droop_p && !boot_p) begin
      if (mode_p == 2'd0) begin
        checked[0] = checked[0] + 1;
        if (d != ((code_p + S0 > 255) ? 8'd255 : 8'(code_p + S0))) miss("TRACK");
      end else if (mode_p == 2'd2 && wcnt_p >= W_DROOP - 1) begin
        // the raise stays inside the bracket; at hi, hi is dropped and the raise is full
        checked[2] = checked[2] + 1;
        if (d != ((code_p + RR > ((code_p >= hi_p) ? 255 : hi_p)) ? ((code_p >= hi_p) ? 8'd255 : hi_p)
                  : 8'(code_p + RR))) miss("HOLD");
      end else if (mode_p == 2'd1) begin
        checked[1] = checked[1] + 1;
        if (d < code_p) miss("SAR, lowered");
        else if ((wcnt_p >= NP - 1 || (!dprev_p && code_p < hi_p)) && d == code_p && code_p != 8'd255)
          miss("SAR, held");
      end
    end
  end

  task automatic miss(input string what);
    misses = misses + 1;
    if (misses <= 5) $display("miss at %0t ns: %s, code %0d -> %0d", $time, what, code_p, d);
  endtask

  initial begin
    for (k = 0; k < 3; k = k + 1) checked[k] = 0;
    S0 = 1 << dut.S0_LOG2;
    RR = 1 << dut.R_LOG2;
    W_DROOP = dut.W_DROOP;
    NP = dut.NP;
    #230 rst_n = 1'b1;
    #300 en = 1'b1;
    // start-up: DROOP until the first jump has been held, then random segments
    repeat (20) @(posedge clk);
    for (k = 0; k < 3000; k = k + seg) begin
      seg  = 1 + ($urandom(seed) % 12);
      kind = $urandom(seed) % 3;  // 0: above VREF, 1: in the window, 2: below the window
      repeat (seg) begin
        @(posedge clk);
        #2;  // the comparators decide 2 ns after CLK
        up    = (kind != 0);
        droop = (kind == 2);
      end
    end
    $display("checked_track = %0d", checked[0]);
    $display("checked_sar = %0d", checked[1]);
    $display("checked_hold = %0d", checked[2]);
    $display("droop_misses = %0d", misses);
    $finish;
  end
endmodule
