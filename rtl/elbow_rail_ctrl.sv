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
// Loop rules (chosen on the loop model, model/; figures in docs/controller.md):
//   One PD law with an adaptive gain G = 2^g LSB, u = +1 when UP (VOUT below VREF) else -1:
//     decisions agree: code += u*G;  reversal: g -= 1, then code += KICK*u*G.
//     With G = 1 this is track: u_n + kp*(u_n - u_{n-1}), KICK = 1 + 2*kp. No hold on reversal.
//   Run search (either direction; the downward path after a load release): N_RUN equal decisions
//     in a row from track (2*N_RUN inside a search) raise g by one, up to G_MAX.
//   Droop search (upward; start-up too, DROOP is set at enable): in track, DROOP set jumps the
//     code by S0 and holds while DROOP stays set; after W_HOLD held periods it jumps by S0 again.
//     DROOP clearing is the derivative (VOUT rising through the window): the code moves back by
//     S0/2 and the PD takes over with G = S0/4, halving at each reversal down to track's 1 LSB.
//   The decision after the jump is not skipped by default (SKIP_STALE): with the code at the
//     array 14 ns after CLK, the next sample already shows the new current.
// The code saturates at 0 and 255 and never wraps. d[i] turns on 2^i array units.

module elbow_rail_ctrl #(
    parameter int KICK       = 3,    // move at a reversal, 1 + 2*kp gain steps (3: kp = 1)
    parameter int N_RUN      = 5,    // equal UP decisions in a row that double the gain
    parameter int G_MAX      = 3,    // largest PD gain exponent reached by runs (8 LSB)
    parameter int W_HOLD     = 8,    // held periods with DROOP set before raising again
    parameter int S0_LOG2    = 6,    // droop jump S0 = 2^S0_LOG2
    parameter bit SKIP_STALE = 1'b0  // skip the decision that follows the jump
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
  localparam logic [1:0] TRACK = 2'd0, SKIP = 2'd1, HOLD = 2'd2;

  logic [7:0] code, n_code;
  logic [1:0] mode, n_mode;
  logic [2:0] gexp, n_gexp;  // PD gain = 2^gexp LSB (0: plain track; > 0: the search's steps)
  logic [4:0] wcnt, n_wcnt;  // held periods
  logic [3:0] run, n_run;  // equal UP decisions in a row
  logic u_prev, n_u_prev;  // last UP decision

  logic signed [9:0] delta;  // code move this period
  logic signed [10:0] sum;
  logic signed [9:0] u;  // +1 / -1 from UP
  logic [2:0] g;  // gain exponent used for this period's move

  always_comb begin
    n_code   = code;
    n_mode   = mode;
    n_gexp   = gexp;
    n_wcnt   = wcnt;
    n_run    = run;
    n_u_prev = u_prev;
    delta    = 10'sd0;
    u        = up_q ? 10'sd1 : -10'sd1;
    g        = gexp;

    case (mode)
      TRACK: begin
        if (droop_q && (gexp == 3'd0)) begin
          // DROOP in track (VOUT below the window): jump up by S0 and hold. At enable the code
          // is 0 and DROOP is set: start-up is the same search.
          n_mode = SKIP_STALE ? SKIP : HOLD;
          n_wcnt = 5'd0;
          n_run  = 4'd0;
          delta  = 10'sd1 <<< S0_LOG2;
        end else if (up_q != u_prev) begin
          // Reversal: the gain halves, then the proportional kick.
          g        = (gexp == 3'd0) ? 3'd0 : gexp - 3'd1;
          n_gexp   = g;
          delta    = 10'(KICK) * (u <<< g);
          n_run    = 4'd1;
          n_u_prev = up_q;
        end else if (run >= ((gexp == 3'd0) ? 4'(N_RUN - 1) : 4'(2 * N_RUN - 1))) begin
          // N equal decisions in a row from track (2N within a search, so a search cannot
          // settle into a cycle of N up, N down): the gain doubles. This is the search's entry
          // in either direction (the downward path after a load release).
          g        = (gexp >= 3'(G_MAX)) ? gexp : gexp + 3'd1;
          n_gexp   = g;
          delta    = u <<< g;
          n_run    = 4'd1;
        end else begin
          delta = u <<< g;
          n_run = run + 4'd1;
        end
      end
      SKIP: begin
        // The decision after a jump was sampled before VOUT answered: ignore it.
        n_mode = HOLD;
        n_wcnt = 5'd0;
      end
      HOLD: begin
        if (droop_q) begin
          if (wcnt >= 5'(W_HOLD - 1)) begin
            // Bounded wait: DROOP still set after W periods, raise the code again by S0.
            delta  = 10'sd1 <<< S0_LOG2;
            n_mode = SKIP_STALE ? SKIP : HOLD;
            n_wcnt = 5'd0;
          end else begin
            n_wcnt = wcnt + 5'd1;
          end
        end else begin
          // DROOP cleared: VOUT rises through the window (the derivative), so the jump exceeds
          // the load: move back by S0/2 and hand over to the PD with gain S0/4, halving at
          // each reversal.
          delta    = -(10'sd1 <<< (S0_LOG2 - 1));
          n_gexp   = 3'(S0_LOG2 - 2);
          n_mode   = TRACK;
          n_u_prev = 1'b0;
          n_run    = 4'd1;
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
      n_run    = 4'd0;
      n_u_prev = 1'b1;
    end
  end

  always_ff @(posedge clk_upd or negedge rst_i_n) begin
    if (!rst_i_n) begin
      code   <= 8'd0;
      mode   <= TRACK;
      gexp   <= 3'd0;
      wcnt   <= 5'd0;
      run    <= 4'd0;
      u_prev <= 1'b1;
    end else begin
      code   <= n_code;
      mode   <= n_mode;
      gexp   <= n_gexp;
      wcnt   <= n_wcnt;
      run    <= n_run;
      u_prev <= n_u_prev;
    end
  end

  assign d = code;

endmodule
