// elbow-rail controller

module elbow_rail_ctrl (
    input  logic       clk_cap,
    input  logic       clk_upd,
    input  logic       rst_n,
    input  logic       en,
    input  logic       up,
    input  logic       droop,
    output logic [7:0] d,
    output logic       cmp_en
);

  localparam int CLIMB = 4;  // start-up climb, codes a period
  localparam int ZERO_LOAD_SQ = 7056;  // 84^2, the no-load crossing code at the smallest unit current, squared
  localparam int LIFT = 3;  // codes above a droop landing until VOUT is back at VREF
  localparam logic [3:0] RUN = 4'd3;  // the 5th sample above VREF starts a release
  localparam logic [3:0] GRACE = 4'd14;  // first run after a search: a cut at the 12th, a release at the 16th
  localparam logic [3:0] HOLD = 4'd3;  // periods a lift or a refill holds before it walks up
  localparam logic [3:0] RAISED = 4'b1000;  // droop hold: the period after a raise

  // Clock the reset release only until it completes.
  logic rst_s1, rst_s2, rst_i_n, clk_reset;
  elbow_rail_cg reset_gate (
      .clk   (clk_upd),
      .enable(!rst_s2),
      .gclk  (clk_reset)
  );
  always_ff @(posedge clk_reset or negedge rst_n) begin
    if (!rst_n) begin
      rst_s1 <= 1'b0;
      rst_s2 <= 1'b0;
    end else begin
      rst_s1 <= 1'b1;
      rst_s2 <= rst_s1;
    end
  end
  assign rst_i_n = rst_s2;

  // capture
  logic up_q, droop_q, en_s1;
  always_ff @(posedge clk_cap or negedge rst_i_n) begin
    if (!rst_i_n) begin
      up_q    <= 1'b0;
      droop_q <= 1'b0;
      en_s1   <= 1'b0;
    end else begin
      up_q    <= up;
      droop_q <= droop;
      en_s1   <= en;
    end
  end

  // Clock the enable synchroniser's later stages only while EN moves through them.
  logic en_s2, en_act, clk_enable;
  elbow_rail_cg enable_gate (
      .clk   (clk_cap),
      .enable(en_s1 != en_s2 || en_s2 != en_act),
      .gclk  (clk_enable)
  );
  always_ff @(posedge clk_enable or negedge rst_i_n) begin
    if (!rst_i_n) begin
      en_s2  <= 1'b0;
      en_act <= 1'b0;
    end else begin
      en_s2  <= en_s1;
      en_act <= en_s2;
    end
  end

  // Retime the comparator enable on the falling edge, so the gated StrongARM clock never makes a
  // runt pulse.
  logic cmp_en_q;
  always_ff @(negedge clk_cap or negedge rst_i_n) begin
    if (!rst_i_n) cmp_en_q <= 1'b0;
    else cmp_en_q <= en_s2;
  end
  assign cmp_en = cmp_en_q;

  // registered state
  localparam logic [2:0] TRACK = 3'd0, CLIMB_UP = 3'd1, DROOP_HOLD = 3'd2, LIFT_HOLD = 3'd3,
      DRAIN = 3'd4, REFILL = 3'd5, FIRST_RUN = 3'd6;

  typedef struct packed {
    logic [7:0]  code;
    logic [12:0] sum;    // codes since the interval opened, its first period at half weight
    logic [4:0]  count;  // whole periods in that sum
    logic [2:0]  mode;   // zero exactly while tracking; FIRST_RUN still settles a search
    logic [3:0]  cnt;    // samples left before a release, droop raise phase, or held periods
  } st_t;

  st_t s, nxt[4], n_s;
  logic u_prev, d_prev;

  function automatic logic [7:0] sat(input logic signed [10:0] x);
    if (x < 0) sat = 8'd0;
    else if (x > 255) sat = 8'd255;
    else sat = x[7:0];
  endfunction

  // Zero the operands of the landing, start-up and lift moves outside the modes that read them.
  // Otherwise the divider and those moves switch every period while tracking.
  logic landing, climbing, lifting;
  logic [7:0] landing_code, climb_code, lift_code, lift_sum;
  logic [12:0] landing_sum;
  logic [4:0] landing_count;
  always_comb begin
    landing       = s.mode == DROOP_HOLD || s.mode == DRAIN || s.mode == REFILL;
    climbing      = s.mode == CLIMB_UP;
    lifting       = s.mode == LIFT_HOLD;
    landing_code  = landing ? s.code : 8'd0;
    landing_sum   = landing ? s.sum : 13'd0;
    landing_count = landing ? s.count : 5'd0;
    climb_code    = climbing ? s.code : 8'd0;
    lift_code     = lifting ? s.code : 8'd0;
    lift_sum      = lifting ? s.sum[7:0] : 8'd0;
  end

  // moves from registered state
  logic signed [10:0] code_s, mean_s, landing_code_s, lift_code_s, droop_last_s;
  logic [13:0] sum_end, sum_c;
  logic [7:0] mean, land_hi, land_lo, land_up, c_sink, refill, c_refill_jump, c_start, c_start_lift, base, c_lift_land;
  logic [13:0] excess;
  logic [7:0] c_p1, c_p2, c_p4, c_m1, c_p16, c_p32, c_climb, c_lift, c_drop, c_back_up, c_back_down, c_cut;
  logic [4:0] back;
  logic [12:0] sum_acc;
  logic [4:0] count_acc;
  logic raise;
  always_comb begin
    code_s         = 11'(s.code);
    landing_code_s = 11'(landing_code);
    lift_code_s    = 11'(lift_code);

    // landing from the interval's mean
    sum_end   = 14'(landing_sum) + 14'(landing_code >> 1);
    mean      = 8'(sum_end / (14'(landing_count) + 14'd1));
    mean_s    = 11'(mean);

    // Take a droop's correction toward the code before its last raise when DROOP clears in the
    // period after that raise, because VOUT was then already on its way back and the raise
    // mostly overshoots the load.
    droop_last_s = (s.cnt == RAISED) ? landing_code_s - 11'sd32 : landing_code_s;

    // correct the mean for the VDS bias toward the interval's last code
    land_hi   = sat(mean_s - (mean_s - landing_code_s) / 4);
    // Move a mean below VREF toward the last code by more for a longer interval, because a
    // long droop is a deep one, where a unit delivers up to half as much again.
    if (landing_count >= 5'd8) land_lo = sat(mean_s + (droop_last_s - mean_s) / 2);
    else if (landing_count >= 5'd4) land_lo = sat(mean_s + (droop_last_s - mean_s) / 4);
    else if (landing_count >= 5'd2) land_lo = sat(mean_s + (droop_last_s - mean_s) / 8);
    else land_lo = mean;

    c_sink    = sat(11'(land_lo) - (landing_code_s - 11'(land_lo)) / 2);

    // a refill ends on its interval's mean
    land_up   = mean;

    // Lift a drain's landing by a quarter of its depth, because VOUT keeps falling for the
    // period before the landing takes effect. A small lift keeps the refill long enough for
    // its own balance to count.
    refill    = sat(11'(land_hi) + (11'(land_hi) - landing_code_s) / 4);
    c_refill_jump = sat(11'(refill) + 11'd32);

    c_p1      = sat(code_s + 1);
    c_p2      = sat(code_s + 2);
    c_p4      = sat(code_s + 4);
    c_m1      = sat(code_s - 1);

    // Move back at a crossing by 3, or after a walk of 8 periods or more by half the walk,
    // because a one-code walk of n periods overshoots the load by about n / 2. A walk of up to
    // 7 periods is the limit cycle's own at a fine LSB (1 mA, VIN 1.1 V), where a larger move
    // back would be a search at a constant load. While a search settles (FIRST_RUN) the half
    // walk applies from 5 periods, so the ringing after its cut dies before a release.
    back      = (s.count > 5'd7 || (s.mode == FIRST_RUN && s.count > 5'd4))
        ? 5'((6'(s.count) + 6'd3) >> 1) : 5'd3;
    c_back_up = sat(code_s + 11'(back));
    c_back_down = sat(code_s - 11'(back));
    c_p16     = sat(code_s + 16);
    c_p32     = sat(code_s + 32);
    c_cut     = sat(code_s - 11'(s.code >> 3) - 11'd1);
    c_climb   = sat(11'(climb_code) + 11'(CLIMB));
    c_lift    = sat(11'(land_lo) + 11'(LIFT));
    c_drop    = sat(lift_code_s - 11'(LIFT));

    // Cut the start-up climb by the excess it carries at the crossing. A climb from zero
    // reaches VDROOP at c with c - load about c0^2 / c, where c0 is the crossing code at no
    // load. With c0 taken at the smallest unit current the cut stays below the load.
    excess    = 14'(ZERO_LOAD_SQ) / 14'((climb_code == 8'd0) ? 8'd1 : climb_code);
    c_start   = (excess > 14'(climb_code)) ? 8'd0 : climb_code - 8'(excess);
    c_start_lift = sat(11'(c_start) + 11'(LIFT));

    // Land a lift a quarter of the way up its walk. A walk from below would reach VREF as far
    // above the load as it started below it, were VOUT at VREF when it began; it begins up to
    // 20 mV below, after a droop or a start-up cut, so it ends further above the load.
    base      = lift_sum;
    c_lift_land = 8'(9'(base) + ((9'(lift_code) - 9'(base)) >> 2));

    raise     = s.cnt[2:0] == (s.cnt[3] ? 3'd2 : 3'd1);

    // halve the sum and the count together at 32 periods
    sum_c     = 14'(s.sum) + 14'(s.code);
    if (s.count == 5'd31) begin
      sum_acc   = 13'(sum_c >> 1);
      count_acc = 5'd16;
    end else begin
      sum_acc   = 13'(sum_c);
      count_acc = s.count + 5'd1;
    end
  end

  function automatic st_t step(input logic u, input logic dr);
    st_t n;
    logic crossed, fell;
    n       = s;
    crossed = u != u_prev;
    fell    = dr && !d_prev;

    // open an interval at each VREF crossing and at each fall through VDROOP
    if (crossed || fell) begin
      n.sum   = 13'(s.code >> 1);
      n.count = 5'd0;
    end else begin
      n.sum   = sum_acc;
      n.count = count_acc;
    end

    case (s.mode)
      CLIMB_UP: begin
        if (dr) n.code = c_climb;
        else begin
          // A climb that stops between VDROOP and VREF lifts at once: holding the cut code
          // below a light load sags VOUT by 10 mV more before the walk.
          n.code = u ? c_start_lift : c_start;
          n.mode = u ? LIFT_HOLD : DRAIN;
          n.cnt  = u ? HOLD : 4'd0;
          if (u) n.sum = 13'(c_start_lift);
        end
      end

      DROOP_HOLD: begin
        if (dr) begin
          // Raise 2 periods after the jump, then every 3, because a deep droop takes a while
          // to come back through VDROOP once the code is above the load.
          if (raise) begin
            n.code = c_p32;
            n.cnt  = RAISED;
          end else n.cnt = s.cnt + 4'd1;
        end else begin
          // With VOUT already above VREF, sink below the landing by half the last code's
          // excess and drain until VREF.
          n.code = u ? c_lift : c_sink;
          n.mode = u ? LIFT_HOLD : DRAIN;
          n.cnt  = 4'd0;
          if (u) n.sum = 13'(c_lift);
        end
      end

      LIFT_HOLD: begin
        if (dr) begin
          // A lift sits just below the load, so a droop from it takes the next binary step.
          n.code = c_p16;
          n.mode = DROOP_HOLD;
          n.cnt  = 4'd0;
        end else if (!u) begin
          // Move back by the lift, or to the middle of the walk, because a walk from below
          // reaches VREF about as far above the load as it started below it.
          n.code = (lift_code == base) ? c_drop : c_lift_land;
          // A lift that reaches VREF in its first period carries VOUT on upward, so the track
          // settles with an earlier cut and a larger move back.
          n.mode = (lift_code == base && s.cnt == 4'd0) ? FIRST_RUN : TRACK;
          n.cnt  = GRACE;
        end else begin
          n.sum   = s.sum;
          n.count = s.count;
          if (s.cnt != HOLD) n.cnt = s.cnt + 4'd1;
          else n.code = c_p4;
        end
      end

      DRAIN: begin
        if (dr) begin
          // VOUT fell from above VREF through VDROOP within a period: the load rose while the
          // array was off, so the refill jumps as a droop does.
          n.code = c_refill_jump;
          n.mode = DROOP_HOLD;
          n.cnt  = 4'd0;
        end else if (u) begin
          n.code = refill;
          n.mode = REFILL;
          n.cnt  = 4'd0;
        end else if (s.cnt == 4'd3) begin
          n.code = s.code >> 1;
          n.cnt  = 4'd0;
        end else n.cnt = s.cnt + 4'd1;
      end

      REFILL: begin
        // the refill's own dip may reach VDROOP in its first two periods
        if (dr && s.cnt >= 4'd2) begin
          n.code = c_p32;
          n.mode = DROOP_HOLD;
          n.cnt  = 4'd0;
        end else if (!u) begin
          n.code = land_up;
          n.mode = TRACK;
          n.cnt  = GRACE;
        end else if (s.cnt != HOLD) n.cnt = s.cnt + 4'd1;
        else n.code = c_p2;
      end

      default: begin
        if (fell) begin
          n.code = c_p32;
          n.mode = DROOP_HOLD;
          n.cnt  = 4'd0;
        end else if (crossed) begin
          n.code = u ? c_back_up : c_back_down;
          n.mode = (s.mode == FIRST_RUN && s.count > 5'd4) ? FIRST_RUN : TRACK;
          n.cnt  = RUN;
        end else if (!u && s.cnt == 4'd0) begin
          n.code = 8'd0;
          n.mode = DRAIN;
        end else if (!u && s.mode == FIRST_RUN && s.cnt == GRACE - 4'd4) begin
          // Cut a first run that is still above VREF at its 6th sample by an eighth, and keep
          // its later cut and release.
          n.code = c_cut;
          n.cnt  = s.cnt - 4'd1;
        end else if (!u && s.cnt == RUN + 4'd1) begin
          // Cut a long first run after a search by an eighth and give it a normal run's
          // samples before a release. By then the walk has passed a landing up to 10 codes
          // high, and a drain to code 0 there dips VOUT by a period at the whole load.
          n.code = c_cut;
          n.cnt  = RUN;
        end else if (!u) begin
          n.code = c_m1;
          n.cnt  = s.cnt - 4'd1;
        end else n.code = c_p1;
      end
    endcase
    return n;
  endfunction

  always_comb begin
    nxt[0] = step(1'b0, 1'b0);
    nxt[1] = step(1'b0, 1'b1);
    nxt[2] = step(1'b1, 1'b0);
    nxt[3] = step(1'b1, 1'b1);
  end

  // select by the captured decisions; EN low re-arms the start-up
  localparam st_t S_OFF = {8'd0, 13'd0, 5'd0, CLIMB_UP, 4'd0};
  always_comb begin
    n_s = nxt[{up_q, droop_q}];
    if (!en_act) n_s = S_OFF;
  end

  // Tracking moves only the low bits of the code, sum, count and cnt. The other bits hold, and
  // they sit with d_prev behind a clock gate. Each register keeps only its own bits of the
  // state, and synthesis removes the rest.
  localparam st_t HELD = {8'hf8, 13'h1ff0, 5'h1c, 3'h7, 4'hc};
  st_t held_q, moving_q;
  assign s = (held_q & HELD) | (moving_q & ~HELD);

  // Compare each candidate with the held bits in the period before, so the captured decisions
  // only select the gate's enable, as they select the next state. Bit 0 of a candidate's index is
  // its DROOP decision, which d_prev takes next.
  logic [3:0] held_moves;
  logic held_enable, clk_held;
  always_comb begin
    for (int k = 0; k < 4; k++) held_moves[k] = ((nxt[k] ^ s) & HELD) != '0 || 1'(k) != d_prev;
    if (en_act) held_enable = held_moves[{up_q, droop_q}];
    else held_enable = ((S_OFF ^ s) & HELD) != '0 || !d_prev;
  end

  elbow_rail_cg held_gate (
      .clk   (clk_upd),
      .enable(held_enable),
      .gclk  (clk_held)
  );

  always_ff @(posedge clk_upd or negedge rst_i_n) begin
    if (!rst_i_n) begin
      moving_q <= S_OFF;
      u_prev   <= 1'b1;
    end else begin
      moving_q <= n_s;
      u_prev   <= en_act ? up_q : 1'b1;
    end
  end

  always_ff @(posedge clk_held or negedge rst_i_n) begin
    if (!rst_i_n) begin
      held_q <= S_OFF;
      d_prev <= 1'b1;
    end else begin
      held_q <= n_s;
      d_prev <= en_act ? droop_q : 1'b1;
    end
  end

  assign d = s.code;

endmodule
