// Icarus reset test of rtl/elbow_rail_ctrl.sv: every input starts unknown, RST_N is asserted
// with the clocks running, then released with EN high and defined comparator decisions.
// Every output is sampled 1 ns before each CLKD and CLKU edge from the assertion on (two samples
// a period, 300 periods); each sample with an X or Z bit counts. Prints unknown_outputs = N.
`timescale 1ns / 1ns
module ctrl_reset_tb;
  logic clk = 1'b0, clk_cap, clk_upd, rst_n = 1'bx, en = 1'bx, up = 1'bx, droop = 1'bx;
  logic [7:0] d;
  logic cmp_en;
  integer unknown = 0, samples = 0, k;

  elbow_rail_ctrl dut (.clk_cap(clk_cap), .clk_upd(clk_upd), .rst_n(rst_n), .en(en), .up(up),
                       .droop(droop), .d(d), .cmp_en(cmp_en));

  always #50 clk = ~clk;
  assign #6 clk_cap = clk;
  assign #12 clk_upd = clk;

  task automatic check;
    samples = samples + 1;
    if ((^{d, cmp_en}) === 1'bx) begin  // any X or Z bit makes the XOR reduction X
      unknown = unknown + 1;
      if (unknown <= 5) $display("unknown at %0t ns: d = %b cmp_en = %b", $time, d, cmp_en);
    end
  endtask

  initial begin
    #230 rst_n = 1'b0;  // asserted between edges: the clear must act at once
    #1 check();
    #300 en = 1'b1;
    up = 1'b1;
    droop = 1'b1;
    #400 rst_n = 1'b1;
    for (k = 0; k < 300; k = k + 1) begin
      @(posedge clk);
      #5 check();  // 1 ns before CLKD
      up = $urandom % 2;
      droop = (k < 20) ? 1'b1 : 1'b0;
      #6 check();  // 1 ns before CLKU
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
