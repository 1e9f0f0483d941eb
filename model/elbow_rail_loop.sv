// elbow-rail loop model

`timescale 1ns / 1ps

// The trace's mode column: 0 while the controller tracks, non-zero while it searches.
`ifndef MODE_PATH
`define MODE_PATH dut.s.mode
`endif

module elbow_rail_loop;
  // loop constants
  localparam real DT = 0.5;  // ns, integration step
  localparam real TCLK = 100.0;
  localparam real TAU_S = 4.95;  // comparator input filter, 9.9 kohm onto 0.5 pF
  localparam real R_ESR = 0.1;
  localparam real R_LOAD = 18.0e3;
  localparam real V_REF = 0.9;
  localparam real V_DROOP = 0.87;
  localparam real T_EDGE = 10.0;  // load step edge
  localparam real TRACE_NS = 2.0;
  localparam int NSTEP = 40;

  // run parameters (plusargs)
  real k_ua_v2 = 61.5, vov = 0.732, vin = 1.2, leak_na = 0.01;
  real t_dec = 1.8, t_cap = 3.9, t_upd = 10.3, t_drv = 1.5, off_reg_mv = 0.0, off_droop_mv = 0.0;
  real c_out_nf = 1.0;  // the output capacitor off the IP
  real phase_ns = 0.0, t_rst_ns = 200.0, t_en_ns = 500.0, t_end_ns = 20000.0;
  real t_en_off_ns = 1.0e12, t_en_on_ns = 1.0e12, t_rst_off_ns = 1.0e12, t_rst_on_ns = 1.0e12;
  string vcd = "";
  real t_vcd_ns = 0.0;
  real i0_ua = 0.0;
  real ts_ns[1:NSTEP], is_ua[0:NSTEP];
  string trace = "loop_trace.txt";
  integer fd;

  // controller and its clocks
  logic clk = 1'b0, clk_cap = 1'b0, clk_upd = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic up = 1'b0, droop = 1'b0;
  logic [7:0] d;
  logic cmp_en;
  logic [7:0] d_arr = 8'd0;

  elbow_rail_ctrl dut (
      .clk_cap(clk_cap),
      .clk_upd(clk_upd),
      .rst_n(rst_n),
      .en(en),
      .up(up),
      .droop(droop),
      .d(d),
      .cmp_en(cmp_en)
  );

  always @(clk) clk_cap <= #(t_cap) clk;
  always @(clk) clk_upd <= #(t_upd) clk;
  always @(d) d_arr <= #(t_drv) d;

  // analog state
  real vc = 0.0, vout = 0.0, vs = 0.0, i_arr = 0.0, i_ld = 0.0, i_c = 0.0, t = 0.0;

  // unit current: square law in triode, flat in saturation
  function automatic real i_unit(input real vds);
    if (vds <= 0.0) return 0.0;
    if (vds >= vov) return k_ua_v2 * 1.0e-6 * vov * vov / 2.0;
    return k_ua_v2 * 1.0e-6 * (vov - vds / 2.0) * vds;
  endfunction

  function automatic real tanh_r(input real x);
    real e;
    if (x > 20.0) return 1.0;
    if (x < -20.0) return -1.0;
    e = $exp(2.0 * x);
    return (e - 1.0) / (e + 1.0);
  endfunction

  // sink: piecewise constant with linear edges, steps in time order
  function automatic real i_sink(input real tn);
    real i;
    i = is_ua[0];
    for (int k = 1; k <= NSTEP; k++) begin
      if (tn < ts_ns[k]) break;
      i = (tn >= ts_ns[k] + T_EDGE) ? is_ua[k]
          : is_ua[k-1] + (is_ua[k] - is_ua[k-1]) * (tn - ts_ns[k]) / T_EDGE;
    end
    return i * 1.0e-6;
  endfunction

  function automatic real i_array(input real v);
    return d_arr * i_unit(vin - v) + (255 - d_arr) * leak_na * 1.0e-9;
  endfunction

  // the tanh keeps an idle array from driving VOUT negative
  function automatic real i_load(input real v, input real tn);
    return v / R_LOAD + i_sink(tn) * tanh_r(v / 0.1);
  endfunction

  // comparators decide t_dec after each rising CLK edge while enabled
  always @(posedge clk) begin
    if (cmp_en) begin
      up    <= #(t_dec) (vs < V_REF + off_reg_mv * 1.0e-3);
      droop <= #(t_dec) (vs < V_DROOP + off_droop_mv * 1.0e-3);
    end
  end

  initial begin
    void'($value$plusargs("k_ua_v2=%f", k_ua_v2));
    void'($value$plusargs("vov=%f", vov));
    void'($value$plusargs("t_dec=%f", t_dec));
    void'($value$plusargs("t_cap=%f", t_cap));
    void'($value$plusargs("t_upd=%f", t_upd));
    void'($value$plusargs("t_drv=%f", t_drv));
    void'($value$plusargs("vin=%f", vin));
    void'($value$plusargs("leak_na=%f", leak_na));
    void'($value$plusargs("off_reg_mv=%f", off_reg_mv));
    void'($value$plusargs("off_droop_mv=%f", off_droop_mv));
    void'($value$plusargs("phase_ns=%f", phase_ns));
    void'($value$plusargs("t_rst_ns=%f", t_rst_ns));
    void'($value$plusargs("t_en_ns=%f", t_en_ns));
    void'($value$plusargs("t_end_ns=%f", t_end_ns));
    void'($value$plusargs("i0_ua=%f", i0_ua));
    void'($value$plusargs("c_out_nf=%f", c_out_nf));
    void'($value$plusargs("t_en_off_ns=%f", t_en_off_ns));
    void'($value$plusargs("t_en_on_ns=%f", t_en_on_ns));
    void'($value$plusargs("t_rst_off_ns=%f", t_rst_off_ns));
    void'($value$plusargs("t_rst_on_ns=%f", t_rst_on_ns));
    void'($value$plusargs("vcd=%s", vcd));
    void'($value$plusargs("t_vcd_ns=%f", t_vcd_ns));
    is_ua[0] = i0_ua;
    for (int k = 1; k <= NSTEP; k++) begin
      string a;
      real x;
      x = 1.0e12;
      a = $sformatf("t%0d_ns=%%f", k);
      void'($value$plusargs(a, x));
      ts_ns[k] = x;
      x = is_ua[k-1];
      a = $sformatf("i%0d_ua=%%f", k);
      void'($value$plusargs(a, x));
      is_ua[k] = x;
    end
    void'($value$plusargs("trace=%s", trace));
    fd = $fopen(trace, "w");
    if (fd == 0) begin
      $display("error = cannot open %s", trace);
      $finish(1);
    end
    $fwrite(fd, "# k_ua_v2=%g vov=%g vin=%g leak_na=%g off_reg_mv=%g off_droop_mv=%g phase_ns=%g\n",
            k_ua_v2, vov, vin, leak_na, off_reg_mv, off_droop_mv, phase_ns);
    $fwrite(fd, "# t_ns vout_v code mode load_code\n");
  end

  // CLK, first rising edge at phase_ns
  initial begin
    #(phase_ns);
    forever begin
      clk = 1'b1;
      #(TCLK / 2.0);
      clk = 1'b0;
      #(TCLK / 2.0);
    end
  end

  // reset and enable, each with one optional low pulse later in the run
  initial begin
    #(t_rst_ns) rst_n = 1'b1;
    #(t_rst_off_ns - t_rst_ns) rst_n = 1'b0;
    #(t_rst_on_ns - t_rst_off_ns) rst_n = 1'b1;
  end
  initial begin
    #(t_en_ns) en = 1'b1;
    #(t_en_off_ns - t_en_ns) en = 1'b0;
    #(t_en_on_ns - t_en_off_ns) en = 1'b1;
  end

  // controller activity for the flow's power report
  initial begin
    #1;
    if (vcd != "") begin
      #(t_vcd_ns - 1.0);
      $dumpfile(vcd);
      $dumpvars(0, dut);
    end
  end

  // forward Euler on the capacitor voltage
  initial begin : integrate
    real next_trace, lsb;
    next_trace = 0.0;
    lsb = i_unit(vin - V_REF);
    while (t < t_end_ns) begin
      // R_esr g_out is about 1e-3, so one fixed-point pass is enough
      vout  = vc + R_ESR * (i_array(vout) - i_load(vout, t));
      i_arr = i_array(vout);
      i_ld  = i_load(vout, t);
      i_c   = i_arr - i_ld;
      if (t >= next_trace) begin
        $fwrite(fd, "%0.1f %0.6f %0d %0d %0.3f\n", t, vout, d_arr, `MODE_PATH, i_load(V_REF, t) / lsb);
        next_trace = next_trace + TRACE_NS;
      end
      vc = vc + DT * i_c / c_out_nf;
      vs = vs + DT * (vout - vs) / TAU_S;
      #(DT);
      t = $realtime;
    end
    $fclose(fd);
    $finish(0);
  end
endmodule
