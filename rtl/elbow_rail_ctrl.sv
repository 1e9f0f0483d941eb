// elbow-rail controller: track PD + successive-approximation recursive search.
// sg13g2_stdcell, supplied from VIN. Plain synthesisable SystemVerilog (no initial, no delays).
//
// Timing (10 MHz, all edges derived from CLK, the comparators' sampling clock):
//   clk_cap = CLKD, ~4-10 ns after CLK's rising edge, past the slowest comparator decision.
//             UP and DROOP are captured here, one flop each; EN is synchronised here.
//   clk_upd = CLKU, CLKD + >= 4 ns (<= 16 ns after CLK). The code and all state update here,
//             from the captured values, so the next-state logic has CLKU - CLKD to settle.
//   cmp_en  = the synchronised enable, retimed on clk_cap's falling edge (CLK is low then), so
//             an AND with CLK into the comparators' StrongARM clock never makes a runt pulse.
//
// Loop rules (round 3, chosen on the loop model, model/; figures in docs/controller.md),
// u = +1 when UP (VOUT below VREF) else -1:
//   TRACK: code += u while the decisions agree; at a reversal code += u*max(KICK, r/2 + 1), r the
//     length of the run that ended (it crossed the load's code near its middle). No hold.
//   HOLD (droop search, start-up too; DROOP is set at enable): DROOP in TRACK, SAR or DOWN jumps
//     at once by S0 (2^SB_LOG2 at start-up) and holds while DROOP stays set; every W_HOLD
//     (start-up) or W_DROOP held periods it raises the code by 2^R_LOG2. DROOP clearing (VOUT
//     rising through the window) steps back by half the jump (2^LAND_LOG2 at start-up, S0/2),
//     then TRACK (or a SAR, LAND_SAR).
//   DOWN (release search, the downward path): N_DN decisions above VREF in a row, and 2 more than
//     the run below VREF before (at most N_DN + 2), cut the code by a quarter (FIRST_Q) or half;
//     each further W_DN periods above VREF halve it. UP back: the cuts went below the load, give
//     back 2^(msb(entry code) - GB_SH), then a SAR (step halving every period with UP's sign)
//     ends in TRACK.
// Round 4 options, all off by default (round 3's behaviour; docs/controller.md, "Round 4"):
//   BISECT (the load bracketed between the cut code and the entry code cen after a release),
//   N_LO/LO_LOG2 (a shorter release threshold at small codes), BOOT_Q (start-up lands at a quarter
//   of the code), DN_BACK (the wait between cuts doubles), ND_CAP (cap of the release threshold).
// The code saturates at 0 and 255 and never wraps. d[i] turns on 2^i array units.

module elbow_rail_ctrl #(
    parameter int KICK      = 3,   // move at a reversal, 1 + 2*kp gain steps (3: kp = 1)
    parameter int N_RUN     = 5,   // UP decisions in a row that double the upward gain
    parameter int G_MAX     = 0,   // largest upward PD gain exponent reached by runs (0: off)
    parameter int W_HOLD    = 16,  // start-up: held periods with DROOP set before raising again
    parameter int W_DROOP   = 2,   // the same after a droop in regulation
    parameter int S0_LOG2   = 6,   // droop jump S0 = 2^S0_LOG2 (in regulation)
    parameter int SB_LOG2   = 6,   // the start-up jump (the first DROOP after enable)
    parameter int R_LOG2    = 5,   // re-raise after W_HOLD: 2^R_LOG2
    parameter int LAND_LOG2 = 5,   // step back when DROOP first clears at start-up: 2^LAND_LOG2
    parameter int N_DN      = 3,   // decisions above VREF in a row that start the release cut
    parameter int W_DN      = 1,   // periods after a cut, still above VREF, before the next
    parameter bit LAND_SAR  = 1'b0,// after the landing step: SAR (1) or track at once (0)
    parameter bit FIRST_Q   = 1'b1,// the release's first cut: a quarter of the code (1) or half
    parameter int GB_SH     = 3,   // UP back in DOWN: give back 2^(msb(entry code) - GB_SH), then
                                   // a SAR from half of it (0: half the last cut, round 2)
    parameter bit DN_JUMP   = 1'b1,// DROOP in DOWN: jump by S0 and hold at once (0: give the last
                                   // cut back and track, round 2)
    parameter int BS_SAR    = 0,   // after the middle: SAR from span / 2^BS_SAR (0: track at once)
    parameter bit DN_BACK   = 1'b0,// DOWN: the wait between cuts doubles after each cut (0: W_DN)
    parameter int DN_BMAX   = 3,   // ... up to 2^DN_BMAX periods
    parameter int ND_CAP    = 2,   // the release threshold is at most N_DN + ND_CAP
    parameter bit BOOT_Q    = 1'b0,// start-up: DROOP clearing lands at a quarter of the code
    parameter int N_LO      = 0,   // release threshold below code 2^LO_LOG2 (0: as above it)
    parameter int LO_LOG2   = 6,
    parameter bit BISECT    = 1'b0 // round 4: after a release cut the load lies between the code and
                                   // the entry code cen: UP back goes to their middle, DROOP in DOWN
                                   // or in the SAR after it goes back to cen (0: round 3's rules)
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
  // TRACK: PD, with the upward gain rise. HOLD: droop search, waiting for DROOP to clear.
  // SAR: step s halves every period with UP's sign, down to 1, then TRACK. DOWN: release search.
  localparam logic [1:0] TRACK = 2'd0, SAR = 2'd1, HOLD = 2'd2, DOWN = 2'd3;

  logic [7:0] code, n_code;
  logic [1:0] mode, n_mode;
  logic [2:0] gexp, n_gexp;  // TRACK: PD gain 2^gexp LSB; SAR: step 2^gexp
  logic [4:0] wcnt, n_wcnt;  // periods held (HOLD) or since the last cut (DOWN)
  logic [4:0] run, n_run;  // equal UP decisions in a row (saturates at 31)
  logic [4:0] back;  // reversal move: max(KICK, run/2 + 1) LSB
  logic [4:0] prun, n_prun;  // length of the previous run (the other direction)
  logic [4:0] ndn;  // release threshold: max(N_DN, prun + 2)
  logic u_prev, n_u_prev;  // last UP decision
  logic [7:0] cut, n_cut;  // DOWN: the last cut
  logic [7:0] cen, n_cen;  // DOWN: the code when the release search began (above the load)
  logic [2:0] gb;  // log2 of the give-back when UP returns in DOWN
  logic boot, n_boot;  // start-up: from enable until DROOP first clears (the long bounded wait)
  logic brk, n_brk;  // a release search went to the middle of its bracket, VOUT not yet back above VREF
  logic [2:0] lnd, n_lnd;  // HOLD: log2 of the step back when DROOP clears (half the jump made)
  logic [7:0] span;  // cen - code when cen is above the code, else 0 (the bracket of the load)
  logic [2:0] smsb;  // log2 of the largest power of two <= span

  logic signed [9:0] delta;  // code move this period
  logic signed [10:0] sum;
  logic signed [9:0] u;  // +1 / -1 from UP
  logic [2:0] g;  // gain exponent used for this period's move
  logic [7:0] half;  // code - code/2 (the cut of a halving)

  // log2 of the largest power of two <= x/2 (the SAR's first step back after a cut of x), >= 0
  function automatic logic [2:0] half_log2(input logic [7:0] x);
    half_log2 = 3'd0;
    for (int k = 1; k < 8; k++) if (x[k]) half_log2 = 3'(k - 1);
  endfunction

  // log2 of the largest power of two <= x / 2^GB_SH, >= 0 (the give-back after a release)
  function automatic logic [2:0] gb_log2(input logic [7:0] x);
    gb_log2 = 3'd0;
    for (int k = GB_SH + 1; k < 8; k++) if (x[k]) gb_log2 = 3'(k - GB_SH);
  endfunction

  // position of the top set bit of x (0 for x = 0 or 1)
  function automatic logic [2:0] msb8(input logic [7:0] x);
    msb8 = 3'd0;
    for (int k = 1; k < 8; k++) if (x[k]) msb8 = 3'(k);
  endfunction

  // Some comparisons are constant for some parameter values (G_MAX = 0, W_DN = 1).
  /* verilator lint_off UNSIGNED */
  always_comb begin
    n_code   = code;
    n_mode   = mode;
    n_gexp   = gexp;
    n_wcnt   = wcnt;
    n_run    = run;
    n_u_prev = up_q;
    n_cut    = cut;
    n_boot   = boot;
    n_cen    = cen;
    n_lnd    = lnd;
    n_brk    = brk;
    gb       = gb_log2(cen);
    span     = (cen > code) ? cen - code : 8'd0;
    smsb     = msb8(span);
    delta    = 10'sd0;
    u        = up_q ? 10'sd1 : -10'sd1;
    g        = gexp;
    half     = code >> 1;
    back     = ((run >> 1) + 5'd1 > 5'(KICK)) ? (run >> 1) + 5'd1 : 5'(KICK);
    n_prun   = prun;
    // A light load (code below 2^LO_LOG2) drains a release's charge slowly: cut after N_LO
    // periods above VREF. A heavy one drains it fast, and its track swings are longer.
    if (code < 8'(1 << LO_LOG2) && N_LO > 0) ndn = 5'(N_LO);
    else ndn = (prun + 5'd2 > 5'(N_DN + ND_CAP)) ? 5'(N_DN + ND_CAP)
             : (prun + 5'd2 > 5'(N_DN)) ? prun + 5'd2 : 5'(N_DN);

    case (mode)
      TRACK: begin
        if (droop_q) begin
          // DROOP (VOUT below the window): jump up by S0 and hold. At enable the code is 0 and
          // DROOP is set: start-up is the same search.
          n_mode = HOLD;
          n_wcnt = 5'd0;
          n_run  = 5'd0;
          n_gexp = 3'd0;
          delta  = boot ? 10'sd1 <<< SB_LOG2 : 10'sd1 <<< S0_LOG2;
          n_lnd  = boot ? 3'(LAND_LOG2) : 3'(S0_LOG2 - 1);
          n_brk  = 1'b0;
          if (BISECT && brk && span >= 8'd2) begin
            // Since the middle of a release's bracket VOUT has not been back above VREF: the
            // middle was below the load. Go back to the entry code, not up by S0.
            delta = 10'(signed'({2'b00, span}));
            n_lnd = smsb - 3'd1;
          end
        end else if (up_q != u_prev) begin
          // Reversal: the gain halves, then the proportional kick, at least half the run: a
          // run of r one-LSB moves crossed the load's code near its middle (VOUT's extremum),
          // so moving back by r/2 lands on it and the slow track cycle dies in one swing.
          g      = (gexp == 3'd0) ? 3'd0 : gexp - 3'd1;
          n_gexp = g;
          delta  = 10'(back) * (u <<< g);
          n_run  = 5'd1;
          if (!up_q) n_brk = 1'b0;  // VOUT back above VREF: the bracket is spent
          n_prun = run;
        end else if (!up_q && run >= ndn - 5'd1 && code != 8'd0) begin
          // N_DN decisions of VOUT above VREF in a row, and 2 more than the run below VREF
          // before (a track swing is about as long as the one before it): the current exceeds
          // the load (a release). Cut the code by half at once and wait in DOWN.
          n_mode = DOWN;
          n_cen  = code;
          n_cut  = FIRST_Q ? (code >> 2) + {7'd0, code[1]} : code - half;
          delta  = FIRST_Q ? -10'(signed'({2'b00, (code >> 2) + {7'd0, code[1]}}))
                           : -10'(signed'({2'b00, code - half}));
          n_wcnt = 5'd0;
          n_run  = 5'd0;
          n_gexp = 3'd0;
        end else if (up_q && (gexp < 3'(G_MAX)) && run >= 5'(N_RUN - 1 + 2 * N_RUN * gexp)) begin
          // N_RUN UP decisions in a row (VOUT between the window and VREF): the gain doubles,
          // then again after 2 N_RUN more (so it cannot settle into a cycle of N up, N down).
          g      = gexp + 3'd1;
          n_gexp = g;
          delta  = u <<< g;
          n_run  = run + 5'd1;
        end else begin
          delta = u <<< g;
          n_run = (run == 5'h1f) ? run : run + 5'd1;
        end
      end
      HOLD: begin
        n_u_prev = 1'b1;
        if (droop_q) begin
          if (wcnt >= (boot ? 5'(W_HOLD - 1) : 5'(W_DROOP - 1))) begin
            // Bounded wait: DROOP still set after W_HOLD periods, raise the code again.
            delta  = 10'sd1 <<< R_LOG2;
            n_wcnt = 5'd0;
          end else begin
            n_wcnt = wcnt + 5'd1;
          end
        end else begin
          // DROOP cleared: VOUT rises through the window (the derivative), so the current
          // exceeds the load. Step back by 2^LAND_LOG2, then track (or SAR from half that).
          // The step back is half the jump: 2^LAND_LOG2 at start-up, S0 / 2 in regulation (a
          // step back as large as the jump would return to the code that let VOUT droop).
          n_boot = 1'b0;
          if (boot && BOOT_Q) delta = -10'(signed'({2'b00, code - (code >> 2)}));
          else if (BISECT) delta = -(10'sd1 <<< lnd);
          else delta = boot ? -(10'sd1 <<< LAND_LOG2) : -(10'sd1 <<< (S0_LOG2 - 1));  // round 3
          n_mode = LAND_SAR ? SAR : TRACK;
          n_gexp = LAND_SAR ? 3'(LAND_LOG2 - 1) : 3'd0;
          n_u_prev = 1'b0;
          n_run    = 5'd1;
        end
      end
      SAR: begin
        if (droop_q && BISECT && span >= 8'd2) begin
          // The SAR after a release: the middle of the bracket was below the load. Go back to
          // the entry code (above it) and hold; DROOP clearing steps back half the distance.
          n_mode = HOLD;
          n_wcnt = 5'd0;
          n_gexp = 3'd0;
          delta  = 10'(signed'({2'b00, span}));
          n_lnd  = smsb - 3'd1;
        end else if (droop_q) begin
          // Fell through the window again: the search restarts (jump by S0).
          n_mode = HOLD;
          n_wcnt = 5'd0;
          n_gexp = 3'd0;
          delta  = 10'sd1 <<< S0_LOG2;
          n_lnd  = 3'(S0_LOG2 - 1);
        end else begin
          delta = u <<< gexp;
          if (gexp == 3'd0) begin
            n_mode = TRACK;
            n_run  = 5'd1;
          end else begin
            n_gexp = gexp - 3'd1;
          end
        end
      end
      DOWN: begin
        if (droop_q && BISECT && span >= 8'd2) begin
          // VOUT fell through the window while the code was being cut: the load lies between the
          // code and the entry code. Go back to the entry code and hold; DROOP clearing steps
          // back by half the distance (a light load needs tens of uA here, not S0's 1 mA).
          n_mode = HOLD;
          n_wcnt = 5'd0;
          n_gexp = 3'd0;
          n_run  = 5'd0;
          n_prun = 5'd0;
          delta  = 10'(signed'({2'b00, span}));
          n_lnd  = smsb - 3'd1;
        end else if (droop_q && DN_JUMP) begin
          // VOUT fell through the window while the code was being cut: the cuts went below the
          // load (or the load rose meanwhile). Jump by S0 and hold, as from TRACK, with no
          // period lost in TRACK first.
          n_mode = HOLD;
          n_wcnt = 5'd0;
          n_gexp = 3'd0;
          n_run  = 5'd0;
          n_prun = 5'd0;
          delta  = 10'sd1 <<< S0_LOG2;
          n_lnd  = 3'(S0_LOG2 - 1);
        end else if (droop_q) begin
          // The last cut took VOUT through the window: give it back and track.
          delta  = 10'(signed'({2'b00, cut}));
          n_mode = TRACK;
          n_run  = 5'd1;
          n_prun = 5'd0;
        end else if (up_q && BISECT && span >= 8'd4) begin
          // VOUT fell back below VREF: the cuts went below the load, which lies between the code
          // and the entry code. Go to the middle, then a SAR from a quarter of the distance.
          delta  = 10'(signed'({3'b000, span[7:1]}));
          n_brk  = 1'b1;
          n_mode = (BS_SAR > 0 && smsb > 3'(BS_SAR)) ? SAR : TRACK;
          n_gexp = (BS_SAR > 0 && smsb > 3'(BS_SAR)) ? smsb - 3'(BS_SAR) : 3'd0;
          n_run  = 5'd1;
          n_prun = 5'd0;
        end else if (up_q && GB_SH > 0) begin
          // VOUT fell back below VREF. The cuts were made while the release's charge still held
          // VOUT above VREF, so they went below the load, often to 0; the load's code lies
          // between here and the entry code. Give back 2^(msb(entry) - GB_SH), then a SAR from
          // half of that.
          delta  = 10'sd1 <<< gb;
          n_mode = (gb == 3'd0) ? TRACK : SAR;
          n_gexp = (gb == 3'd0) ? 3'd0 : gb - 3'd1;
          n_run  = 5'd1;
          n_prun = 5'd0;
        end else if (up_q) begin
          // VOUT fell below VREF: the last cut went below the load. Give back half of it and
          // finish with the SAR.
          n_gexp = half_log2(cut);
          delta  = 10'(signed'({2'b00, cut >> 1}));
          n_mode = (half_log2(cut) == 3'd0) ? TRACK : SAR;
          n_gexp = (half_log2(cut) == 3'd0) ? 3'd0 : half_log2(cut) - 3'd1;
          n_run  = 5'd1;
          n_prun = 5'd0;
        end else if (DN_BACK ? (wcnt >= ((5'd1 << gexp) - 5'd1)) : (wcnt >= 5'(W_DN - 1))) begin
          // Still above VREF W_DN periods after the cut: halve again. DN_BACK: the wait doubles
          // after each cut (1, 2, 4, 8 periods): VOUT, still above VREF after a cut, is draining
          // the release's charge, and halving every period ran below the load.
          n_cut  = (code == 8'd0) ? cut : code - half;
          delta  = -10'(signed'({2'b00, code - half}));
          n_wcnt = 5'd0;
          n_gexp = (gexp == 3'(DN_BMAX)) ? gexp : gexp + 3'd1;
        end else begin
          n_wcnt = wcnt + 5'd1;
        end
      end
      default: n_mode = TRACK;
    endcase

    // Saturate at 0 and 255, never wrap.
    sum = 11'(signed'({3'b000, code})) + 11'(delta);
    if (sum < 11'sd0) n_code = 8'd0;
    else if (sum > 11'sd255) n_code = 8'd255;
    else n_code = 8'(sum);

    // EN low (synchronised): array off, search re-armed from code 0.
    if (!en_act) begin
      n_code   = 8'd0;
      n_mode   = TRACK;
      n_gexp   = 3'd0;
      n_wcnt   = 5'd0;
      n_run    = 5'd0;
      n_u_prev = 1'b1;
      n_cut    = 8'd0;
      n_prun   = 5'd0;
      n_boot   = 1'b1;
      n_cen    = 8'd0;
      n_lnd    = 3'(LAND_LOG2);
      n_brk    = 1'b0;
    end
  end
  /* verilator lint_on UNSIGNED */

  always_ff @(posedge clk_upd or negedge rst_i_n) begin
    if (!rst_i_n) begin
      code   <= 8'd0;
      mode   <= TRACK;
      gexp   <= 3'd0;
      wcnt   <= 5'd0;
      run    <= 5'd0;
      u_prev <= 1'b1;
      cut    <= 8'd0;
      prun   <= 5'd0;
      boot   <= 1'b1;
      cen    <= 8'd0;
      lnd    <= 3'(LAND_LOG2);
      brk    <= 1'b0;
    end else begin
      code   <= n_code;
      mode   <= n_mode;
      gexp   <= n_gexp;
      wcnt   <= n_wcnt;
      run    <= n_run;
      u_prev <= n_u_prev;
      cut    <= n_cut;
      prun   <= n_prun;
      boot   <= n_boot;
      cen    <= n_cen;
      lnd    <= n_lnd;
      brk    <= n_brk;
    end
  end

  assign d = code;

endmodule
