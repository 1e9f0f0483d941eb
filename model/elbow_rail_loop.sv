// elbow-rail loop model: real-number SystemVerilog around the controller RTL (rtl/elbow_rail_ctrl.sv,
// unchanged). Runs in Icarus (iverilog -g2012). Time unit 1 ns.
//
// The loop's equations, per fixed step DT (forward Euler on the capacitor voltage vc):
//   Vov        = VIN - 0.45 V                                  (unit PMOS overdrive, hand-entered)
//   I_unit(v)  = LSB * (Vov - v/2) * v / ((Vov - 0.1) * 0.2)  for v = VIN - VOUT < Vov (triode);
//              = LSB * Vov^2 / 2 / ((Vov - 0.1) * 0.2)          for v >= Vov (saturation)
//                so one unit gives LSB at VDS = 0.2 V (DR-5)
//   I_array    = code * I_unit(VIN - VOUT) + (255 - code) * I_leak
//   I_load     = VOUT / 18 kohm + I_sink(t) * tanh(VOUT / 0.1 V)   (DR-4)
//   i_c        = I_array - I_load,   VOUT = vc + R_esr * i_c,   vc += DT * i_c / C
// Comparators sample VOUT at each rising CLK edge while cmp_en is high:
//   UP = (VOUT < VREF + off_reg), DROOP = (VOUT < VDROOP + off_droop), valid T_DEC later.
// The controller captures at clk_cap = CLK + T_CAP and updates at clk_upd = CLK + T_UPD; the code
// reaches the array T_DRV after clk_upd.
//
// Plusargs (reals unless said): lsb_ua vin leak_na off_reg_mv off_droop_mv phase_ns t_rst_ns t_en_ns
//   t_end_ns i0_ua (sink before the first step) t1_ns i1_ua (first step) t2_ns i2_ua (second step)
//   trace=<file> (written every TRACE_NS: t_ns vout_v code mode gain_exp)

`timescale 1ns / 1ps

module elbow_rail_loop #(
    parameter int KICK       = 3,
    parameter int N_RUN      = 5,
    parameter int G_MAX      = 3,
    parameter int W_HOLD     = 8,
    parameter int S0_LOG2    = 6,
    parameter bit SKIP_STALE = 1'b0
);
  // ---- fixed constants of the loop ----
  localparam real DT = 0.5;  // ns, integration step
  localparam real TCLK = 100.0;  // ns, 10 MHz
  localparam real T_DEC = 3.0;  // ns, comparator decision after CLK (slow corner ~4 ns)
  localparam real T_CAP = 6.0;  // ns, CLKD after CLK
  localparam real T_UPD = 10.0;  // ns, CLKU after CLK
  localparam real T_DRV = 4.0;  // ns, driver chain: the code reaches the gates at CLK + 14 ns
  localparam real C_OUT = 1.0e-9;  // F
  localparam real R_ESR = 0.1;  // ohm
  localparam real R_LOAD = 18.0e3;  // ohm
  localparam real V_REF = 0.9;
  localparam real V_DROOP = 0.87;
  localparam real T_EDGE = 10.0;  // ns, load step edge
  localparam real TRACE_NS = 2.0;

  // ---- run parameters ----
  real lsb_ua = 10.0, vin = 1.2, leak_na = 2.0, off_reg_mv = 0.0, off_droop_mv = 0.0;
  real phase_ns = 0.0, t_rst_ns = 200.0, t_en_ns = 500.0, t_end_ns = 20000.0;
  real i0_ua = 0.0, t1_ns = 1.0e12, i1_ua = 0.0, t2_ns = 1.0e12, i2_ua = 0.0;
  string trace = "loop_trace.txt";
  integer fd;

  // ---- controller and its clocks ----
  logic clk = 1'b0, clk_cap = 1'b0, clk_upd = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic up = 1'b0, droop = 1'b0;
  logic [7:0] d;
  logic cmp_en;
  logic [7:0] d_arr = 8'd0;  // the code as the array sees it

  elbow_rail_ctrl #(
      .KICK(KICK),
      .N_RUN(N_RUN),
      .G_MAX(G_MAX),
      .W_HOLD(W_HOLD),
      .S0_LOG2(S0_LOG2),
      .SKIP_STALE(SKIP_STALE)
  ) dut (
      .clk_cap(clk_cap),
      .clk_upd(clk_upd),
      .rst_n(rst_n),
      .en(en),
      .up(up),
      .droop(droop),
      .d(d),
      .cmp_en(cmp_en)
  );

  always @(clk) clk_cap <= #(T_CAP) clk;
  always @(clk) clk_upd <= #(T_UPD) clk;
  always @(d) d_arr <= #(T_DRV) d;

  // ---- analog state ----
  real vc = 0.0, vout = 0.0, i_arr = 0.0, i_ld = 0.0, i_c = 0.0, t = 0.0;

  function automatic real i_unit(input real vds);
    real vov, norm;
    vov  = vin - 0.45;
    norm = (vov - 0.1) * 0.2;
    if (vds >= vov) return lsb_ua * 1.0e-6 * vov * vov / 2.0 / norm;
    else return lsb_ua * 1.0e-6 * (vov - vds / 2.0) * vds / norm;
  endfunction

  function automatic real tanh_r(input real x);
    real e;
    if (x > 20.0) return 1.0;
    if (x < -20.0) return -1.0;
    e = $exp(2.0 * x);
    return (e - 1.0) / (e + 1.0);
  endfunction

  function automatic real i_sink(input real tn);
    real i;
    i = i0_ua;
    if (tn >= t1_ns) i = (tn >= t1_ns + T_EDGE) ? i1_ua : i0_ua + (i1_ua - i0_ua) * (tn - t1_ns) / T_EDGE;
    if (tn >= t2_ns) i = (tn >= t2_ns + T_EDGE) ? i2_ua : i1_ua + (i2_ua - i1_ua) * (tn - t2_ns) / T_EDGE;
    return i * 1.0e-6;
  endfunction

  function automatic real i_array(input real v);
    return d_arr * i_unit(vin - v) + (255 - d_arr) * leak_na * 1.0e-9;
  endfunction

  function automatic real i_load(input real v, input real tn);
    return v / R_LOAD + i_sink(tn) * tanh_r(v / 0.1);
  endfunction

  // ---- comparators: decide at each rising CLK edge when their clock is enabled ----
  always @(posedge clk) begin
    if (cmp_en) begin
      up    <= #(T_DEC) (vout < V_REF + off_reg_mv * 1.0e-3);
      droop <= #(T_DEC) (vout < V_DROOP + off_droop_mv * 1.0e-3);
    end
  end

  initial begin
    void'($value$plusargs("lsb_ua=%f", lsb_ua));
    void'($value$plusargs("vin=%f", vin));
    void'($value$plusargs("leak_na=%f", leak_na));
    void'($value$plusargs("off_reg_mv=%f", off_reg_mv));
    void'($value$plusargs("off_droop_mv=%f", off_droop_mv));
    void'($value$plusargs("phase_ns=%f", phase_ns));
    void'($value$plusargs("t_rst_ns=%f", t_rst_ns));
    void'($value$plusargs("t_en_ns=%f", t_en_ns));
    void'($value$plusargs("t_end_ns=%f", t_end_ns));
    void'($value$plusargs("i0_ua=%f", i0_ua));
    void'($value$plusargs("t1_ns=%f", t1_ns));
    void'($value$plusargs("i1_ua=%f", i1_ua));
    void'($value$plusargs("t2_ns=%f", t2_ns));
    void'($value$plusargs("i2_ua=%f", i2_ua));
    void'($value$plusargs("trace=%s", trace));
    fd = $fopen(trace, "w");
    if (fd == 0) begin
      $display("error = cannot open %s", trace);
      $finish(1);
    end
    $fwrite(fd, "# lsb_ua=%g vin=%g leak_na=%g off_reg_mv=%g off_droop_mv=%g phase_ns=%g\n", lsb_ua,
            vin, leak_na, off_reg_mv, off_droop_mv, phase_ns);
    $fwrite(fd, "# t_ns vout_v code mode gain_exp\n");
  end

  // CLK: first rising edge at phase_ns, then every TCLK.
  initial begin
    #(phase_ns);
    forever begin
      clk = 1'b1;
      #(TCLK / 2.0);
      clk = 1'b0;
      #(TCLK / 2.0);
    end
  end

  initial begin
    #(t_rst_ns) rst_n = 1'b1;
  end
  initial begin
    #(t_en_ns) en = 1'b1;
  end

  // ---- fixed-step integration (forward Euler) ----
  initial begin : integrate
    real next_trace;
    next_trace = 0.0;
    while (t < t_end_ns) begin
      // VOUT = vc + R_esr * i_c; one fixed-point pass (R_esr * g_out ~ 1e-3).
      vout  = vc + R_ESR * (i_array(vout) - i_load(vout, t));
      i_arr = i_array(vout);
      i_ld  = i_load(vout, t);
      i_c   = i_arr - i_ld;
      if (t >= next_trace) begin
        $fwrite(fd, "%0.1f %0.6f %0d %0d %0d\n", t, vout, d_arr, dut.mode, dut.gexp);
        next_trace = next_trace + TRACE_NS;
      end
      vc = vc + DT * 1.0e-9 * i_c / C_OUT;
      #(DT);
      t = $realtime;
    end
    $fclose(fd);
    $finish(0);
  end
endmodule
