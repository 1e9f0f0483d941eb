// Icarus self-checking bench of rtl/elbow_rail_ctrl.sv (default parameters): DROOP (VOUT below
// the window) must raise the code at once in every mode but HOLD, and within W_DROOP periods in
// HOLD after a droop in regulation. Round one's RTL ramped +1 a period outside its track mode and
// VOUT collapsed to 0.35 V on transistors (tt, VIN 1.1 V, loadreg, 1 mA level).
//
// Stimulus: fixed-seed random segments of the comparator decisions (VOUT above VREF, in the
// window, below the window), 1 to 12 periods each, so that every mode is visited. At each CLKU
// edge the state before it is compared with the code after it (start-up excluded: there the jump
// is 2^SB_LOG2 and the wait W_HOLD):
//   DROOP captured, mode not HOLD        -> code = min(code + 2^S0_LOG2, 255)
//   DROOP captured, HOLD, not start-up,
//   W_DROOP - 1 periods already held     -> code = min(code + 2^R_LOG2, 255)
// Prints checked_<mode> = N for each mode, and droop_misses = N (0 when every check held).
`timescale 1ns / 1ps
module ctrl_droop_tb;
  integer S0, RR, W_DROOP;  // from the RTL's parameters (its defaults)
  logic clk = 1'b0, clk_cap, clk_upd, rst_n = 1'b0, en = 1'b0, up = 1'b1, droop = 1'b1;
  logic [7:0] d;
  logic cmp_en;
  integer misses = 0, k, seg, kind, seed = 7;
  integer checked[0:3];
  logic [7:0] code_p;
  logic [1:0] mode_p;
  logic droop_p, boot_p, en_p;
  logic [4:0] wcnt_p;

  elbow_rail_ctrl dut (.clk_cap(clk_cap), .clk_upd(clk_upd), .rst_n(rst_n), .en(en), .up(up),
                       .droop(droop), .d(d), .cmp_en(cmp_en));

  always #50 clk = ~clk;
  assign #6 clk_cap = clk;
  assign #12 clk_upd = clk;

  // state just before each CLKU edge
  always @(posedge clk_upd) begin
    code_p  = dut.code;
    mode_p  = dut.mode;
    droop_p = dut.droop_q;
    boot_p  = dut.boot;
    wcnt_p  = dut.wcnt;
    en_p    = dut.en_act;
    #1;
    if (en_p && droop_p && mode_p != 2'd2 && !boot_p) begin
      checked[mode_p] = checked[mode_p] + 1;
      if (d != ((code_p + S0 > 255) ? 8'd255 : 8'(code_p + S0))) begin
        misses = misses + 1;
        if (misses <= 5) $display("miss at %0t ns: mode %0d, code %0d -> %0d", $time, mode_p, code_p, d);
      end
    end else if (en_p && droop_p && mode_p == 2'd2 && !boot_p && wcnt_p >= W_DROOP - 1) begin
      checked[2] = checked[2] + 1;
      if (d != ((code_p + RR > 255) ? 8'd255 : 8'(code_p + RR))) begin
        misses = misses + 1;
        if (misses <= 5) $display("miss at %0t ns: HOLD, code %0d -> %0d", $time, code_p, d);
      end
    end
  end

  initial begin
    for (k = 0; k < 4; k = k + 1) checked[k] = 0;
    S0 = 1 << dut.S0_LOG2;
    RR = 1 << dut.R_LOG2;
    W_DROOP = dut.W_DROOP;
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
    $display("checked_down = %0d", checked[3]);
    $display("droop_misses = %0d", misses);
    $finish;
  end
endmodule
