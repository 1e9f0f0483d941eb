// d_cosim wrapper of the elbow-rail controller for ngspice (Verilator library built by vlnggen).
// vlnggen reorders ports, so the wrapper has one input vector and one output vector.
// In the d_cosim instance the first node of each vector is its most significant bit:
//   i = {droop, up, en, rst_n, clk_upd, clk_cap}   ->  [DROOP UP EN RST_N CLKU CLKD]
//   o = {cmp_en, d[7:0]}                            ->  [CMP_EN D7 D6 D5 D4 D3 D2 D1 D0]
module elbow_rail_cosim (
    input  [5:0] i,
    output [8:0] o
);
  wire [7:0] d;
  wire       cmp_en;

  elbow_rail_ctrl u_ctrl (
      .clk_cap(i[0]),
      .clk_upd(i[1]),
      .rst_n  (i[2]),
      .en     (i[3]),
      .up     (i[4]),
      .droop  (i[5]),
      .d      (d),
      .cmp_en (cmp_en)
  );

  assign o = {cmp_en, d};
endmodule
