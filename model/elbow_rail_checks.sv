// elbow-rail controller checks

`timescale 1ns / 1ps

module elbow_rail_checks;
  localparam real V_REF = 0.9;
  localparam real BAND = 0.020;
  localparam real RIPPLE = 0.010;
  localparam int KICK = 3;  // the track's largest move

  // expectations of the run (plusargs)
  real t_full_ns = 1.0e12, t_zero_ns = 1.0e12, t_judge_ns = 1500.0, t_first_ns = 6000.0;

  int off_code = 0, wraps = 0, held = 0, droops_late = 0, level_mean = 0, level_ripple = 0;
  int level_search = 0, levels = 0, droops = 0;

  initial begin
    void'($value$plusargs("t_full_ns=%f", t_full_ns));
    void'($value$plusargs("t_zero_ns=%f", t_zero_ns));
    void'($value$plusargs("t_judge_ns=%f", t_judge_ns));
    void'($value$plusargs("t_first_ns=%f", t_first_ns));
  end

  // code after each update, with reset and enable as the controller sees them
  logic [7:0] code_prev = 8'd0;
  int en_low_updates = 0, en_high_updates = 0;
  always @(posedge elbow_rail_loop.clk_upd) begin
    #1;
    if (!elbow_rail_loop.en) begin
      en_low_updates++;
      en_high_updates = 0;
    end else begin
      en_low_updates = 0;
      en_high_updates++;
    end

    // code 0 in reset and once EN low has passed its synchroniser
    if ((!elbow_rail_loop.rst_n || en_low_updates >= 4) && elbow_rail_loop.d != 8'd0) begin
      off_code++;
      if (off_code <= 3) $display("# off_code at %0.1f ns: code %0d", $realtime, elbow_rail_loop.d);
    end

    // no wrap between 0 and 255
    if (elbow_rail_loop.rst_n && en_high_updates > 1 &&
        (code_prev > elbow_rail_loop.d ? code_prev - elbow_rail_loop.d : elbow_rail_loop.d - code_prev) > 224) begin
      wraps++;
      $display("# wrap at %0.1f ns: %0d to %0d", $realtime, code_prev, elbow_rail_loop.d);
    end

    // saturation held
    if (($realtime > t_full_ns && elbow_rail_loop.d != 8'd255) || ($realtime > t_zero_ns && elbow_rail_loop.d != 8'd0)) begin
      held++;
      if (held <= 3) $display("# not held at %0.1f ns: code %0d", $realtime, elbow_rail_loop.d);
    end
    code_prev = elbow_rail_loop.d;
  end

  // every new droop answered by a higher code within two updates
  logic droop_seen = 1'b0;
  int enabled_caps = 0;
  always @(posedge elbow_rail_loop.clk_cap) begin
    logic [7:0] c0, cmax;
    enabled_caps = (elbow_rail_loop.en && elbow_rail_loop.rst_n) ? enabled_caps + 1 : 0;
    if (elbow_rail_loop.droop && !droop_seen && enabled_caps > 6 && $realtime < t_full_ns) begin
      droops++;
      c0 = elbow_rail_loop.d;
      cmax = c0;
      repeat (2) begin
        @(posedge elbow_rail_loop.clk_upd);
        #1;
        if (elbow_rail_loop.d > cmax) cmax = elbow_rail_loop.d;
      end
      if (cmax <= c0 && c0 != 8'd255) begin
        droops_late++;
        $display("# droop at %0.1f ns not answered: code %0d", $realtime, c0);
      end
    end
    droop_seen = elbow_rail_loop.droop;
  end

  // each load level: mean, ripple and searches over its judged window
  task automatic judge(input real a, input real b);
    real sum, vmin, vmax;
    int n, moves;
    logic [7:0] c_last;
    logic clk_last;
    sum = 0.0;
    n = 0;
    moves = 0;
    vmin = 10.0;
    vmax = -10.0;
    if (a > $realtime) #(a - $realtime);
    c_last = elbow_rail_loop.d;
    clk_last = elbow_rail_loop.clk;
    while ($realtime < b) begin
      sum += elbow_rail_loop.vout;
      n++;
      if (elbow_rail_loop.vout < vmin) vmin = elbow_rail_loop.vout;
      if (elbow_rail_loop.vout > vmax) vmax = elbow_rail_loop.vout;

      // the code at each rising CLK edge
      if (elbow_rail_loop.clk && !clk_last) begin
        if ((c_last > elbow_rail_loop.d ? c_last - elbow_rail_loop.d : elbow_rail_loop.d - c_last) > KICK) moves++;
        c_last = elbow_rail_loop.d;
      end
      clk_last = elbow_rail_loop.clk;
      #2.0;
    end
    levels++;
    if (sum / n > V_REF + BAND || sum / n < V_REF - BAND) begin
      level_mean++;
      $display("# level ending %0.1f ns: mean %0.4f V", b, sum / n);
    end
    if (vmax - vmin > RIPPLE) begin
      level_ripple++;
      $display("# level ending %0.1f ns: ripple %0.2f mV", b, 1e3 * (vmax - vmin));
    end
    if (moves > 0) begin
      level_search++;
      $display("# level ending %0.1f ns: %0d searches", b, moves);
    end
  endtask

  initial begin : levels_judged
    real start, stop;
    #2;
    start = 0.0;
    for (int k = 1; k <= elbow_rail_loop.NSTEP + 1; k++) begin
      stop = (k <= elbow_rail_loop.NSTEP && elbow_rail_loop.ts_ns[k] < elbow_rail_loop.t_end_ns)
             ? elbow_rail_loop.ts_ns[k] : elbow_rail_loop.t_end_ns;
      // a level is judged when it lasts 4 us (the first, from reset, t_first_ns)
      if (stop - start >= (k == 1 ? t_first_ns : 4000.0) - 1.0 && stop <= t_full_ns && stop <= t_zero_ns)
        judge(stop - t_judge_ns, stop - 1.0);
      if (stop >= elbow_rail_loop.t_end_ns) break;
      start = stop;
    end
  end

  final begin
    $display("levels = %0d", levels);
    $display("droops = %0d", droops);
    $display("off_code = %0d", off_code);
    $display("wraps = %0d", wraps);
    $display("saturation_lost = %0d", held);
    $display("droops_unanswered = %0d", droops_late);
    $display("level_mean = %0d", level_mean);
    $display("level_ripple = %0d", level_ripple);
    $display("level_search = %0d", level_search);
  end
endmodule
