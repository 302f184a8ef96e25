`timescale 1ns/1ps
// avrin_ctrl: Avrin's logic, clocked from the 250 MHz reference (ref_clk). Start-up sequencer, band
// search, lock detector with loss of lock, register block. Numbers: avrin_params.svh; the rules and the
// register map: rtl/README.md.
//
// Clock domains: ref_clk for all but the fb count; fb_clk (the divided clock, asynchronous during the
// search) runs only the Gray counter and its own reset synchroniser. The Gray code is the one crossing
// (avrin_gray_sync). rst_n asserts asynchronously in both domains and releases through a two-flop
// synchroniser in each. pfd_wide (asynchronous, analog) passes two flops in avrin_lock_detect.
//
// Sequencer (one state a reference cycle):
//   OFF     en 0, hold 1                          -> BIAS once CTRL.enable is 1 (it resets to 1)
//   BIAS    en 1, hold 1; BIAS_WAIT cycles         -> SEARCH (manual: TRACK on BAND's code)
//   SEARCH  en 1, hold 1, searching; band moves    -> TRACK, or CALFAIL where no code holds the target
//   TRACK   en 1, hold 0; LOCK_CLEAN clean cycles  -> LOCKED; TRACK_TIMEOUT cycles without lock -> SEARCH
//                                                     (manual: the wait starts again on the same code)
//   LOCKED  lock 1; a wide cycle                   -> TRACK, STATUS.lol set (sticky)
//   CALFAIL en 1, hold 1, lock 0, cal_failed; stays until a retune (restart, valid ratio) or enable 0
// A retune (avrin_regs) in SEARCH, TRACK, LOCKED or CALFAIL: SEARCH from the top (manual: TRACK on
// BAND's code); in BIAS it is already on its way to a search, and in OFF there is nothing to retune.
// CTRL.enable 0 sends every state to OFF at once.
module avrin_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       pfd_wide,
    input  logic       reg_wr,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic       en,
    output logic       hold,
    output logic [3:0] band,
    output logic [3:0] m,
    output logic       lock,
    output logic       lol,
    output logic [7:0] reg_rdata
);
    `include "avrin_params.svh"

    localparam logic [2:0] S_OFF     = 3'd0;
    localparam logic [2:0] S_BIAS    = 3'd1;
    localparam logic [2:0] S_SEARCH  = 3'd2;
    localparam logic [2:0] S_TRACK   = 3'd3;
    localparam logic [2:0] S_LOCKED  = 3'd4;
    localparam logic [2:0] S_CALFAIL = 3'd5;

    localparam int TW = $clog2((BIAS_WAIT > TRACK_TIMEOUT ? BIAS_WAIT : TRACK_TIMEOUT) + 1);

    // ---- resets ----
    logic rst_ref_n;
    logic rst_fb_n;
    avrin_reset_sync u_rst_ref (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    avrin_reset_sync u_rst_fb  (.clk(fb_clk),  .rst_n(rst_n), .rst_sync_n(rst_fb_n));

    // ---- fb count: Gray counter on fb_clk, two flops a bit into ref_clk ----
    logic [7:0] fb_gray;
    logic [7:0] fb_count;
    avrin_gray_counter #(.W(8)) u_fb_cnt  (.clk(fb_clk),  .rst_n(rst_fb_n),  .gray(fb_gray));
    avrin_gray_sync    #(.W(8)) u_fb_sync (.clk(ref_clk), .rst_n(rst_ref_n), .gray_async(fb_gray),
                                           .bin(fb_count));

    // ---- registers ----
    logic       enable, manual, retune, lol_set;
    logic [3:0] band_manual;
    logic [2:0] state;

    avrin_regs u_regs (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .enable(enable), .manual(manual), .band_manual(band_manual), .ratio_m(m), .retune(retune),
        .lol(lol), .lol_set(lol_set),
        .lock(lock), .cal_failed(state == S_CALFAIL), .searching(state == S_SEARCH),
        .band_in_use(band));

    // ---- band search (owns the band register) ----
    logic srch_start, srch_abort, srch_load, srch_done, srch_failed;
    avrin_band_search u_search (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .start(srch_start), .abort(srch_abort), .load(srch_load), .load_code(band_manual),
        .cnt(fb_count), .band(band), .done(srch_done), .failed(srch_failed));

    // ---- lock detector ----
    logic ld_clear, ld_wide, ld_run_done;
    avrin_lock_detect u_lock (
        .clk(ref_clk), .rst_n(rst_ref_n), .pfd_wide(pfd_wide), .clear(ld_clear),
        .wide(ld_wide), .run_done(ld_run_done));

    // ---- sequencer ----
    logic [2:0]    state_next;
    logic [TW-1:0] timer, timer_next;
    logic          enter_track;   // entering TRACK on a (new) band: restart the lock detector
    logic          tune;          // search again (manual: track on BAND's code)

    always_comb begin
        state_next  = state;
        timer_next  = (timer != '0) ? timer - 1'b1 : timer;
        tune        = 1'b0;
        srch_start  = 1'b0;
        srch_abort  = 1'b0;
        srch_load   = 1'b0;
        lol_set     = 1'b0;
        enter_track = 1'b0;
        if (!enable) begin
            state_next = S_OFF;
            srch_abort = 1'b1;
        end else begin
            case (state)
                S_OFF: begin
                    state_next = S_BIAS;
                    timer_next = TW'(BIAS_WAIT - 1);
                end
                S_BIAS:   tune = (timer == '0);
                S_SEARCH: begin
                    if (retune) begin
                        tune = 1'b1;
                    end else if (srch_done) begin
                        state_next  = srch_failed ? S_CALFAIL : S_TRACK;
                        enter_track = !srch_failed;
                        timer_next  = TW'(TRACK_TIMEOUT - 1);
                    end
                end
                S_TRACK: begin
                    if (retune || (!ld_run_done && timer == '0)) tune = 1'b1;
                    else if (ld_run_done)                          state_next = S_LOCKED;
                end
                S_LOCKED: begin
                    if (retune) begin
                        tune = 1'b1;
                    end else if (ld_wide) begin
                        state_next = S_TRACK;
                        lol_set    = 1'b1;
                        timer_next = TW'(TRACK_TIMEOUT - 1);
                    end
                end
                default: tune = retune;  // CALFAIL stays until a retune
            endcase
            // The end of BIAS, a retune, and TRACK's time-out: a search from its start, or with
            // manual TRACK on BAND's code (in TRACK's time-out: the wait starts again on that code).
            if (tune) begin
                if (manual) begin
                    state_next  = S_TRACK;
                    srch_load   = 1'b1;
                    enter_track = 1'b1;
                    timer_next  = TW'(TRACK_TIMEOUT - 1);
                end else begin
                    state_next = S_SEARCH;
                    srch_start = 1'b1;
                end
            end
        end
        ld_clear = enter_track || !(state == S_TRACK || state == S_LOCKED);
    end

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state <= S_OFF;
            timer <= '0;
            en    <= 1'b0;
            hold  <= 1'b1;
            lock  <= 1'b0;
        end else begin
            state <= state_next;
            timer <= timer_next;
            // the analog controls are flops, decoded from the next state: no decoding glitch on them
            en    <= (state_next != S_OFF);
            hold  <= !(state_next == S_TRACK || state_next == S_LOCKED);
            lock  <= (state_next == S_LOCKED);
        end
    end
endmodule
