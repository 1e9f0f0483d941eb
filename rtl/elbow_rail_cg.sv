// elbow-rail clock gate

module elbow_rail_cg (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gclk)
  );
`else
  // latch the enable while the clock is low, so gclk never glitches
  logic enable_l;
  always_latch if (!clk) enable_l = enable;
  assign gclk = clk & enable_l;
`endif
endmodule
