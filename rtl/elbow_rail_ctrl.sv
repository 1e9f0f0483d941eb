// elbow-rail controller: track PD, and searches that keep a bracket [lo, hi] of codes.
// sg13g2_stdcell, supplied from VIN. Plain synthesisable SystemVerilog (no initial, no delays).
// State diagram and equations: doc/controller.md.
//
// Timing (10 MHz, all edges derived from CLK, the comparators' sampling clock):
//   clk_cap = CLKD, ~4-10 ns after CLK's rising edge, past the slowest comparator decision.
//             UP and DROOP are captured here, one flop each; EN is synchronised here.
//   clk_upd = CLKU, CLKD + >= 4 ns (<= 16 ns after CLK). The code and all state update here.
//             The next state for each of the four (up, droop) pairs is computed from the
//             registered state in the ~96 ns after the previous CLKU; the captured decisions
//             only drive a 4:1 select (and EN's clear) in the CLKU - CLKD window.
//   cmp_en  = the synchronised enable, retimed on clk_cap's falling edge (CLK is low then), so
//             an AND with CLK into the comparators' StrongARM clock never makes a runt pulse.
//
// Rules, u = +1 when UP (VOUT below VREF) else -1; c0 = the code before the last update, c1 = the
// code now. The update lands 8 to 14 ns after the sampling edge, behind the comparators' 5 ns
// filter, so a decision that differs from the one before (a crossing) was caused by c0 or c1:
//   VOUT rose through VREF or VDROOP:  the load is below max(c0, c1)  (an upper bound, hi)
//   VOUT fell through VREF or VDROOP:  the load is above min(c0, c1)  (a lower bound, lo)
//   TRACK (PD): code += u + KP (u - u_prev), KP = 1: one LSB while the decisions agree, three at
//     a reversal. Crossings replace the bounds (the bracket follows the load). DROOP: the droop
//     search. VOUT above VREF with the code below lo NR periods, or NRUN periods in a row: the
//     release search, which opens [0, entry] and goes to half the code; SAR.
//   HOLD (droop search; start-up is the same search from code 0): opens [entry, 255], jumps by
//     2^S0_LOG2 and holds while DROOP stays set, raising by 2^R_LOG2 every W_DROOP periods
//     (W_HOLD at start-up), inside the bracket (at hi, hi is dropped). DROOP clearing: hi = the
//     held code; land at the middle of [lo, hi]; SAR.
//   SAR: crossings only narrow the bracket (one that contradicts a bound drops the other: the
//     load moved). VOUT rising through VREF: half way down to lo. Falling through VREF: half way
//     up to hi, at most 2 code + 2. Rising through VDROOP: keep the code (it is above the load,
//     VOUT still below VREF). DROOP: HOLD, the jump kept inside the bracket. The same decision NP
//     periods with no crossing: above VREF, to lo (at lo: lo = 0 and half the code); below VREF,
//     half way up (at most 2 code + 2; at hi: TRACK). The bracket END_W codes wide: TRACK at its
//     middle. No move leaves [lo, hi].
// The code saturates at 0 and 255 and never wraps. d[i] turns on 2^i array units.

module elbow_rail_ctrl #(
    parameter int W_HOLD  = 16,  // start-up: held periods with DROOP set before raising again
    parameter int W_DROOP = 2,   // the same in a droop search in regulation
    parameter int S0_LOG2 = 6,   // droop jump 2^S0_LOG2 (start-up too)
    parameter int R_LOG2  = 5,   // raise after the wait: 2^R_LOG2
    parameter int NP      = 2,   // SAR: periods of one decision with no crossing before a move
    parameter int NR      = 2,   // TRACK: periods above VREF below lo that start the release search
    parameter int NRUN    = 4,   // TRACK: periods above VREF in a row that start it anyway
    parameter int END_W   = 8    // SAR ends (TRACK) when hi - lo <= END_W
) (
    input  logic       clk_cap,
    input  logic       clk_upd,
    input  logic       rst_n,
    input  logic       en,
    input  logic       up,
    input  logic       droop,
    output logic [7:0] d,
    output logic       cmp_en
);

  // ---------------- reset: asserted at once, released through two flops on clk_upd -------------
  logic rst_s1, rst_s2;
  always_ff @(posedge clk_upd or negedge rst_n) begin
    if (!rst_n) begin
      rst_s1 <= 1'b0;
      rst_s2 <= 1'b0;
    end else begin
      rst_s1 <= 1'b1;
      rst_s2 <= rst_s1;
    end
  end
  logic rst_i_n;  // internal reset: low at once with rst_n, high two clk_upd edges after it
  assign rst_i_n = rst_s2;

  // ---------------- capture and enable synchroniser, clk_cap -----------------------------------
  logic up_q, droop_q;  // the decisions of the last sampling edge
  logic en_s1, en_s2;  // two-flop synchroniser
  logic en_act;  // en_s2 one period later: the first decision taken after cmp_en rose
  always_ff @(posedge clk_cap or negedge rst_i_n) begin
    if (!rst_i_n) begin
      up_q    <= 1'b0;
      droop_q <= 1'b0;
      en_s1   <= 1'b0;
      en_s2   <= 1'b0;
      en_act  <= 1'b0;
    end else begin
      up_q    <= up;
      droop_q <= droop;
      en_s1   <= en;
      en_s2   <= en_s1;
      en_act  <= en_s2;
    end
  end

  logic cmp_en_q;
  always_ff @(negedge clk_cap or negedge rst_i_n) begin
    if (!rst_i_n) cmp_en_q <= 1'b0;
    else cmp_en_q <= en_s2;
  end
  assign cmp_en = cmp_en_q;

  // ---------------- code and search state, clk_upd --------------------------------------------
  localparam logic [1:0] TRACK = 2'd0, SAR = 2'd1, HOLD = 2'd2;

  // the state that the next-state function reads and writes (u_prev and d_prev, the decisions of
  // the period before, and cprev, the code before, are written straight from the captured
  // decisions and the code)
  typedef struct packed {
    logic [7:0] code;
    logic [7:0] lo;
    logic [7:0] hi;
    logic [1:0] mode;
    logic [3:0] pcnt;  // periods held (HOLD) or of one decision with no crossing (SAR, TRACK)
    logic       boot;  // from enable until DROOP first clears (start-up's longer wait)
  } st_t;

  st_t s, nxt[4], n_s;
  logic [7:0] cprev;
  logic u_prev, d_prev;

  function automatic logic [7:0] sat(input logic signed [9:0] x);
    if (x < 0) sat = 8'd0;
    else if (x > 255) sat = 8'd255;
    else sat = x[7:0];
  endfunction

  // ---- everything the next state needs that does not depend on this period's decisions ----
  logic [7:0] cmax, cmin;  // the codes that could have caused a crossing seen now
  logic [7:0] c_p1, c_m1, c_p3, c_m3, c_jump, c_raise;  // track moves, droop jump and raise
  logic [7:0] a_lo, a_0;  // half way down: to lo, to 0
  logic [7:0] b_hi, b_ff;  // half way up: to hi, to 255
  logic [7:0] up2, b_win;  // half way up to hi, at most 2 code + 2
  logic [7:0] c_jhi, c_rhi;  // jump and raise, at most hi
  logic [7:0] m_lh;  // the middle of the bracket
  logic c_lt_lo, c_le_lo, c_ge_hi, cmax_lt_hi, cmax_le_lo, cmin_gt_lo, cmin_ge_hi, narrow;
  logic p_np, p_nr, p_run, p_wd;
  always_comb begin
    cmax       = (s.code > cprev) ? s.code : cprev;
    cmin       = (s.code < cprev) ? s.code : cprev;
    c_p1       = sat(10'(s.code) + 10'sd1);
    c_m1       = sat(10'(s.code) - 10'sd1);
    c_p3       = sat(10'(s.code) + 10'sd3);
    c_m3       = sat(10'(s.code) - 10'sd3);
    c_jump     = sat(10'(s.code) + (10'sd1 <<< S0_LOG2));
    c_raise    = sat(10'(s.code) + (10'sd1 <<< R_LOG2));
    a_lo       = 8'(({1'b0, s.lo} + {1'b0, s.code}) >> 1);
    a_0        = s.code >> 1;
    b_hi       = 8'(({1'b0, s.code} + {1'b0, s.hi} + 9'd1) >> 1);
    // below VREF but above VDROOP, an upward move at most doubles the code (+2): a light load
    // drains an overshoot only at I_load / 1 nF, so the search climbs toward hi on a log scale
    up2        = (s.code[7:6] != 2'b00) ? 8'd255 : {s.code[6:0], 1'b0} + 8'd2;
    b_win      = (b_hi > up2) ? up2 : b_hi;
    c_jhi      = (c_jump > s.hi) ? s.hi : c_jump;
    c_rhi      = (c_raise > s.hi) ? s.hi : c_raise;
    b_ff       = 8'(({1'b0, s.code} + 9'd256) >> 1);
    m_lh       = 8'(({1'b0, s.lo} + {1'b0, s.hi}) >> 1);
    c_lt_lo    = s.code < s.lo;
    c_le_lo    = s.code <= s.lo;
    c_ge_hi    = s.code >= s.hi;
    cmax_lt_hi = cmax < s.hi;
    cmax_le_lo = cmax <= s.lo;
    cmin_gt_lo = cmin > s.lo;
    cmin_ge_hi = cmin >= s.hi;
    narrow     = ({1'b0, s.hi} - {1'b0, s.lo}) <= 9'(END_W);
    p_np       = s.pcnt >= 4'(NP - 1);
    p_nr       = s.pcnt >= 4'(NR - 1);
    p_run      = s.pcnt >= 4'(NRUN - 1);
    p_wd       = s.pcnt >= (s.boot ? 4'(W_HOLD - 1) : 4'(W_DROOP - 1));
  end

  // next state for one pair of decisions (u: VOUT below VREF; dr: VOUT below VDROOP): only
  // selections among the values above
  function automatic st_t step(input logic u, input logic dr);
    st_t n;
    logic rise_ref, rise_dr, fall, rise;
    n        = s;
    rise_ref = u_prev & ~u;
    rise_dr  = d_prev & ~dr;
    fall     = (~u_prev & u) | (~d_prev & dr);
    rise     = rise_ref | rise_dr;
    n.pcnt   = 4'd0;
    case (s.mode)
      TRACK: begin
        if (dr) begin
          // droop search: [entry, 255], jump, hold (start-up: from code 0)
          n.lo   = s.boot ? 8'd0 : cmin;
          n.hi   = 8'd255;
          n.code = c_jump;
          n.mode = HOLD;
        end else if (!u && ((c_lt_lo && !(rise && cmax_le_lo) && p_nr) || p_run)) begin
          // release search, [0, entry]: VOUT still above VREF NR periods with the code below
          // lo, or NRUN periods in all (the track's own swings reverse within two)
          n.lo   = 8'd0;
          n.hi   = s.code;
          n.code = a_0;
          n.mode = SAR;
        end else begin
          // PD: u + (u - u_prev); the track's crossings replace the bounds
          n.code = u ? (u_prev ? c_p1 : c_p3) : (u_prev ? c_m3 : c_m1);
          if (rise) begin
            n.hi = cmax;
            if (cmax_le_lo) n.lo = 8'd0;
          end
          if (fall) begin
            n.lo = cmin;
            if (cmin_ge_hi) n.hi = 8'd255;
          end
          if (!u) n.pcnt = s.pcnt + 4'd1;  // periods above VREF in a row
        end
      end
      HOLD: begin
        if (dr) begin
          if (p_wd) begin
            // bounded wait: DROOP still set, raise within the bracket; at hi, hi is dropped
            if (c_ge_hi) n.hi = 8'd255;
            n.code = c_ge_hi ? c_raise : c_rhi;
          end else begin
            n.pcnt = s.pcnt + 4'd1;
          end
        end else begin
          // DROOP cleared: VOUT rose through VDROOP at the held code; land in the middle
          n.hi   = s.code;
          n.code = a_lo;
          n.mode = SAR;
          n.boot = 1'b0;
        end
      end
      default: begin  // SAR
        // crossings narrow the bracket; one that contradicts a bound drops the other
        if (rise && cmax_le_lo) begin
          n.lo = 8'd0;
          n.hi = cmax;
        end else if (rise && cmax_lt_hi) n.hi = cmax;
        if (fall && cmin_ge_hi) begin
          n.hi = 8'd255;
          n.lo = cmin;
        end else if (fall && cmin_gt_lo) n.lo = cmin;
        if (dr) begin
          // DROOP: the droop search's hold, its jump kept inside the bracket
          n.code = c_ge_hi ? s.code : c_jhi;
          n.mode = HOLD;
        end else if (narrow) begin
          n.code = m_lh;  // the bracket is END_W codes or less: the track's
          n.mode = TRACK;
        end else if (rise_ref) begin
          n.code = cmax_le_lo ? a_0 : a_lo;  // VOUT rose through VREF: half way down
        end else if (fall) begin
          n.code = cmin_ge_hi ? b_ff : b_win;  // VOUT fell through VREF: half way up
        end else if (rise_dr) begin
          n.code = s.code;  // VOUT rose into the window: above the load, keep it until VREF
        end else if (p_np) begin
          // one decision NP periods with no crossing: above VREF, to lo (a code that let VOUT
          // fall), and at lo, lo is dropped and the code halves; below VREF, half way to hi,
          // and at hi, the track's
          if (!u) begin
            if (c_le_lo) n.lo = 8'd0;
            n.code = c_le_lo ? a_0 : s.lo;
          end else begin
            n.code = b_win;
            if (c_ge_hi) n.mode = TRACK;
          end
        end else begin
          n.pcnt = s.pcnt + 4'd1;
        end
      end
    endcase
    return n;
  endfunction

  // the four candidates, from registered state only
  always_comb begin
    nxt[0] = step(1'b0, 1'b0);
    nxt[1] = step(1'b0, 1'b1);
    nxt[2] = step(1'b1, 1'b0);
    nxt[3] = step(1'b1, 1'b1);
  end

  // the captured decisions select; EN low (synchronised): array off, search re-armed from code 0
  // {code, lo, hi, mode, pcnt, boot}
  localparam st_t S_OFF = {8'd0, 8'd0, 8'd255, TRACK, 4'd0, 1'b1};
  always_comb begin
    n_s = nxt[{up_q, droop_q}];
    if (!en_act) n_s = S_OFF;
  end

  always_ff @(posedge clk_upd or negedge rst_i_n) begin
    if (!rst_i_n) begin
      s      <= S_OFF;
      cprev  <= 8'd0;
      u_prev <= 1'b1;
      d_prev <= 1'b1;
    end else begin
      s      <= n_s;
      cprev  <= en_act ? s.code : 8'd0;
      u_prev <= en_act ? up_q : 1'b1;
      d_prev <= en_act ? droop_q : 1'b1;
    end
  end

  assign d = s.code;

endmodule
