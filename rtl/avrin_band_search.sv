`timescale 1ns/1ps
// Band search and the band register. Rule and numbers: avrin_params.svh (SEARCH_WINDOW, SEARCH_SETTLE,
// BAND_REACH_DOWN_PCT, BAND_REACH_UP_PCT, BAND_DOWN_PCT, BAND_UP_PCT).
//
// Each measured code: the band moves, then SEARCH_SETTLE + CNT_SYNC_LAT reference cycles pass (so the
// counted window starts SEARCH_SETTLE cycles after the band moved, the synchronised count lagging by
// CNT_SYNC_LAT), then the synchronised fb count is sampled at the start and SEARCH_WINDOW cycles later;
// C is their difference mod 256. A code is slow when C < SEARCH_WINDOW.
// Successive approximation over the four bits, most significant first: trial = kept | bit; a slow
// trial is kept. At the end kept = k_s, the highest slow code. Only two counts are stored: that of
// the last kept trial (which is k_s, so C_lo) and that of the last refused trial (which is k_s + 1,
// so C_hi: the last refusal is at k_s's lowest zero bit, with every lower bit 0). Where every trial was
// refused, code 0 is measured too (the fifth window): slow gives k_lo = 0 and k_hi = 1 (the last
// refusal), fast leaves k_hi = 0 alone. Where every trial was kept, k_lo = 15 alone. No code is
// measured twice; at most five windows.
// Choice: the candidate with the larger margin left to its end of the control range, the reach from
// vmid (BAND_REACH_DOWN_PCT below, BAND_REACH_UP_PCT above, % of the target) less its error, each count
// taken at the middle of its step (a fast count C_hi stands for C_hi + 1/2, a slow C_lo for C_lo + 1/2):
// k_hi iff (e_lo - e_hi - 1) x 100 >= (BAND_REACH_UP_PCT - BAND_REACH_DOWN_PCT) x W, with e_hi = C_hi - W
// and e_lo = W - C_lo. It holds the target iff (C_hi - W) x 100 < BAND_DOWN_PCT x W (k_hi) or
// (W - C_lo) x 100 < BAND_UP_PCT x W (k_lo); otherwise failed is raised with done.
//
// start (a one-cycle pulse) begins a search at once: band = 8 on the same edge. load (a one-cycle
// pulse) sets the band to load_code (the manual code) and stops any search. abort stops a search and
// leaves the band as it is.
module avrin_band_search (
    input  logic       clk,        // ref_clk
    input  logic       rst_n,      // ref_clk-domain reset
    input  logic       start,
    input  logic       abort,
    input  logic       load,
    input  logic [3:0] load_code,
    input  logic [7:0] cnt,        // synchronised fb count (binary), avrin_gray_sync
    output logic [3:0] band,       // the band in use (a flop)
    output logic       done,       // one cycle: the search has ended (band holds the choice)
    output logic       failed      // with done: no code holds the target
);
    `include "avrin_params.svh"

    localparam int SETTLE_CYCLES = SEARCH_SETTLE + CNT_SYNC_LAT;
    localparam int W             = SEARCH_WINDOW;

    localparam logic [1:0] P_IDLE   = 2'd0;
    localparam logic [1:0] P_SETTLE = 2'd1;
    localparam logic [1:0] P_COUNT  = 2'd2;
    localparam logic [1:0] P_DECIDE = 2'd3;

    logic [1:0] phase;
    logic [7:0] timer;
    logic [1:0] bitpos;     // the bit under trial, 3 .. 0
    logic [3:0] kept;       // the SAR's kept code so far
    logic       kept_any;
    logic       refused_any;
    logic       zero_pass;  // measuring code 0 (every trial refused)
    logic [7:0] c_start;
    logic [7:0] c_kept;     // count of the last kept trial
    logic [7:0] c_refused;  // count of the last refused trial
    logic [7:0] c_zero;     // count of code 0 (zero_pass)

    logic [7:0] c_now;
    logic       slow_now;
    logic [3:0] kept_next;

    assign c_now     = cnt - c_start;  // mod 256
    assign slow_now  = (c_now < 8'(W));
    assign kept_next = slow_now ? band : kept;

    // The choice from the stored counts (used in P_DECIDE).
    logic       have_hi, have_lo;
    logic [3:0] k_hi, k_lo;
    logic [7:0] c_hi, c_lo;
    logic       pick_hi;
    logic       holds;
    // e_hi = C_hi - W and e_lo = W - C_lo, in counts: C_hi is a fast code's (>= W) and C_lo a slow
    // code's (< W), so both are 0 .. 255 unsigned; 16 bits hold them times any percentage up to 100.
    logic [7:0]  e_hi, e_lo;
    // (e_lo - e_hi - 1) x 100 in 18 signed bits: -256 x 100 .. 254 x 100 fit; PICK_RHS is
    // (BAND_REACH_UP_PCT - BAND_REACH_DOWN_PCT) x W, a constant of either sign.
    logic signed [17:0] pick_lhs;
    localparam int PICK_RHS = (BAND_REACH_UP_PCT - BAND_REACH_DOWN_PCT) * W;
    // e x 100 < P x W holds, for whole e >= 0, exactly when e < ceil(P x W / 100): the limits in counts
    localparam logic [7:0] HI_LIMIT = 8'((BAND_DOWN_PCT * W + 99) / 100);
    localparam logic [7:0] LO_LIMIT = 8'((BAND_UP_PCT * W + 99) / 100);

    always_comb begin
        have_hi = 1'b0; have_lo = 1'b0;
        k_hi = 4'd0; k_lo = 4'd0; c_hi = 8'd0; c_lo = 8'd0;
        if (zero_pass) begin
            if (c_zero < 8'(W)) begin          // code 0 slow: k_lo = 0, k_hi = 1
                have_lo = 1'b1; k_lo = 4'd0; c_lo = c_zero;
                have_hi = 1'b1; k_hi = 4'd1; c_hi = c_refused;
            end else begin                     // code 0 already fast: k_hi = 0 alone
                have_hi = 1'b1; k_hi = 4'd0; c_hi = c_zero;
            end
        end else if (!refused_any) begin       // every code slow: k_lo = 15 alone
            have_lo = 1'b1; k_lo = 4'd15; c_lo = c_kept;
        end else begin
            have_lo = 1'b1; k_lo = kept;        c_lo = c_kept;
            have_hi = 1'b1; k_hi = kept + 4'd1; c_hi = c_refused;
        end
        e_hi = c_hi - 8'(W);
        e_lo = 8'(W) - c_lo;
        pick_lhs = (18'sd0 + $signed({10'd0, e_lo}) - $signed({10'd0, e_hi}) - 18'sd1) * 18'sd100;
        if (have_hi && have_lo) pick_hi = (pick_lhs >= $signed(18'(PICK_RHS)));
        else                    pick_hi = have_hi;
        if (pick_hi) holds = (e_hi < HI_LIMIT);
        else         holds = (e_lo < LO_LIMIT);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= P_IDLE;
            timer       <= '0;
            bitpos      <= 2'd3;
            kept        <= '0;
            kept_any    <= 1'b0;
            refused_any <= 1'b0;
            zero_pass   <= 1'b0;
            c_start     <= '0;
            c_kept      <= '0;
            c_refused   <= '0;
            c_zero      <= '0;
            band        <= '0;
            done        <= 1'b0;
            failed      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (load) begin
                phase  <= P_IDLE;
                band   <= load_code;
                failed <= 1'b0;
            end else if (start) begin
                phase       <= P_SETTLE;
                timer       <= 8'(SETTLE_CYCLES - 1);
                bitpos      <= 2'd3;
                kept        <= '0;
                kept_any    <= 1'b0;
                refused_any <= 1'b0;
                zero_pass   <= 1'b0;
                band        <= 4'b1000;
                failed      <= 1'b0;
            end else if (abort) begin
                phase <= P_IDLE;
            end else begin
                case (phase)
                    P_SETTLE: begin
                        if (timer == 8'd0) begin
                            c_start <= cnt;
                            timer   <= 8'(W - 1);
                            phase   <= P_COUNT;
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end
                    P_COUNT: begin
                        if (timer != 8'd0) begin
                            timer <= timer - 8'd1;
                        end else if (zero_pass) begin
                            c_zero <= c_now;
                            phase  <= P_DECIDE;
                        end else begin
                            kept <= kept_next;
                            if (slow_now) begin
                                c_kept   <= c_now;
                                kept_any <= 1'b1;
                            end else begin
                                c_refused   <= c_now;
                                refused_any <= 1'b1;
                            end
                            if (bitpos != 2'd0) begin
                                bitpos <= bitpos - 2'd1;
                                band   <= kept_next | (4'b0001 << (bitpos - 2'd1));
                                timer  <= 8'(SETTLE_CYCLES - 1);
                                phase  <= P_SETTLE;
                            end else if (!kept_any && !slow_now) begin
                                zero_pass <= 1'b1;       // every trial refused: measure code 0
                                band      <= 4'd0;
                                timer     <= 8'(SETTLE_CYCLES - 1);
                                phase     <= P_SETTLE;
                            end else begin
                                phase <= P_DECIDE;
                            end
                        end
                    end
                    P_DECIDE: begin
                        band   <= pick_hi ? k_hi : k_lo;
                        failed <= !holds;
                        done   <= 1'b1;
                        phase  <= P_IDLE;
                    end
                    default: ;
                endcase
            end
        end
    end
endmodule
