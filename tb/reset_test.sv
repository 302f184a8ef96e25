`timescale 1ns/1ps
// Reset test of avrin_ctrl (Icarus, -g2012; compile with rtl/*.sv and -I rtl).
// A reset is asserted in each state (off, bias, search, track, locked, calfail) and at power-up. After
// each assertion every output bit (en, hold, band[3:0], m[3:0], lock, lol, reg_rdata[7:0]: 20 bits) is
// sampled just after the assertion and 1 ns after each reference rising edge: RESET_LOW_EDGES edges
// while rst_n is low and the first AFTER_EDGES edges after its release; reg_addr steps through 0..3
// from edge to edge so that every register's read is sampled. Each sampled bit that is x or z counts
// as an unknown. Prints `reset_unknowns = N` and `reset_samples = N` (bits sampled) and ends with
// $finish. Where a state is not reached within its watchdog (a count of reference cycles) the test
// cannot do its work: it prints `reset_test_error` and no figures, and stops with $fatal.
//
// The states are reached through the ports only: a divided clock whose rate follows band and m
// (f = F_BAND0 x BAND_STEP^band / 2m, with `slow` scaling it below every band for calfail), pfd_wide
// held high (no lock: track) or low (lock), CTRL.enable written 0 (off). No loop model.
module reset_test;
    `include "avrin_params.svh"

    localparam int    RESET_LOW_EDGES = 3;
    localparam int    AFTER_EDGES     = 16;
    localparam int    NBITS           = 20;
    // Watchdog: the longest way to a state is a full bias wait, five search windows, one TRACK
    // timeout, with room (cycles of the 4 ns reference).
    localparam int    WATCHDOG = BIAS_WAIT + 5 * (SEARCH_SETTLE + CNT_SYNC_LAT + SEARCH_WINDOW + 2)
                                 + TRACK_TIMEOUT + 200;
    localparam real   F_BAND0   = 2.0e9;  // Hz, band 0 at vmid (a simple table: 8 % a band)
    localparam real   BAND_STEP = 1.08;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b1;
    logic       fb_clk  = 1'b0;
    logic       pfd_wide = 1'b0;
    logic       reg_wr  = 1'b0;
    logic [1:0] reg_addr = 2'd3;
    logic [7:0] reg_wdata = 8'd0;
    logic       en, hold, lock, lol;
    logic [3:0] band, m;
    logic [7:0] reg_rdata;

    avrin_ctrl dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .fb_clk(fb_clk), .pfd_wide(pfd_wide),
        .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .en(en), .hold(hold), .band(band), .m(m), .lock(lock), .lol(lol), .reg_rdata(reg_rdata));

    always #2.0 ref_clk = ~ref_clk;  // 250 MHz

    // The divided clock: runs while en is 1 and band and m are known.
    real scale = 1.0;
    real half_ns;
    initial forever begin
        if (en === 1'b1 && !$isunknown(band) && !$isunknown(m) && m != 4'd0) begin
            half_ns = 0.5e9 * 2.0 * m / (F_BAND0 * scale * (BAND_STEP ** band));
            #(half_ns) fb_clk = ~fb_clk;
        end else begin
            #1.0;
        end
    end

    int unknowns = 0;
    int samples  = 0;
    int cycles   = 0;
    always @(posedge ref_clk) cycles++;

    task automatic sample(input string where);
        logic [NBITS-1:0] v;
        int n;
        v = {en, hold, band, m, lock, lol, reg_rdata};
        n = 0;
        for (int i = 0; i < NBITS; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
        if (n != 0) $display("unknown outputs: %0d at %0t ps (%s): en=%b hold=%b band=%b m=%b lock=%b lol=%b rdata=%b (addr %0d)",
                             n, $time, where, en, hold, band, m, lock, lol, reg_rdata, reg_addr);
        unknowns += n;
        samples  += NBITS;
    endtask

    // Assert rst_n between reference edges, sample, release between edges, sample.
    task automatic reset_and_sample(input string where);
        @(posedge ref_clk); #1.3;
        rst_n = 1'b0;
        #0.2 sample({where, ", at assertion"});
        for (int k = 0; k < RESET_LOW_EDGES + AFTER_EDGES; k++) begin
            @(posedge ref_clk);
            if (k == RESET_LOW_EDGES - 1) begin
                // released 1.7 ns after this edge, after its sample
                #1.0 sample({where, ", rst_n low"});
                #0.7 rst_n = 1'b1;
            end else begin
                #1.0 sample({where, k < RESET_LOW_EDGES ? ", rst_n low" : ", after release"});
            end
            reg_addr = reg_addr + 2'd1;
        end
        reg_addr = 2'd3;  // STATUS, to watch the state between resets
    endtask

    task automatic write_reg(input logic [1:0] a, input logic [7:0] d);
        @(negedge ref_clk); reg_wr = 1'b1; reg_addr = a; reg_wdata = d;
        @(negedge ref_clk); reg_wr = 1'b0; reg_addr = 2'd3;
    endtask

    int missed = 0;
    // Wait (by reference cycles) until cond's state is seen; name it for the report.
    task automatic wait_state(input string name, input int which);
        int start;
        bit seen;
        start = cycles;
        seen  = 1'b0;
        while (!seen && cycles - start < WATCHDOG) begin
            @(posedge ref_clk); #1.0;
            case (which)
                0: seen = (en === 1'b0);                                       // off
                1: seen = (en === 1'b1 && hold === 1'b1 && reg_rdata[4] === 1'b0
                           && reg_rdata[2] === 1'b0);                          // bias
                2: seen = (reg_rdata[4] === 1'b1);                             // search
                3: seen = (en === 1'b1 && hold === 1'b0 && lock === 1'b0);     // track
                4: seen = (lock === 1'b1);                                     // locked
                5: seen = (reg_rdata[2] === 1'b1);                             // calfail
                default: seen = 1'b0;
            endcase
        end
        if (!seen) begin
            $display("reset_test_error: state %s not reached within %0d reference cycles", name, WATCHDOG);
            missed++;
        end else begin
            $display("state %s reached at %0t ps (band %0d)", name, $time, band);
        end
    endtask

    initial begin
        // power-up: rst_n falls at 0.5 ns
        #0.5 rst_n = 1'b0;
        #0.2 sample("power-up, at assertion");
        for (int k = 0; k < RESET_LOW_EDGES + AFTER_EDGES; k++) begin
            @(posedge ref_clk);
            #1.0 sample(k < RESET_LOW_EDGES ? "power-up, rst_n low" : "power-up, after release");
            if (k == RESET_LOW_EDGES - 1) #0.7 rst_n = 1'b1;
            reg_addr = reg_addr + 2'd1;
        end
        reg_addr = 2'd3;

        // off: CTRL.enable written 0
        write_reg(2'd0, 8'h00);
        wait_state("off", 0);
        reset_and_sample("off");

        // bias: a few cycles after en rises
        wait_state("bias", 1);
        repeat (10) @(posedge ref_clk);
        reset_and_sample("bias");

        // search: divided clock near the target in the middle bands
        scale    = 1.0;
        pfd_wide = 1'b0;
        wait_state("search", 2);
        repeat (100) @(posedge ref_clk);
        reset_and_sample("search");

        // track: pfd_wide high, so no lock
        pfd_wide = 1'b1;
        wait_state("track", 3);
        repeat (20) @(posedge ref_clk);
        reset_and_sample("track");

        // locked: pfd_wide low
        pfd_wide = 1'b0;
        wait_state("locked", 4);
        repeat (5) @(posedge ref_clk);
        reset_and_sample("locked");

        // calfail: every band too slow
        scale = 0.3;
        wait_state("calfail", 5);
        repeat (5) @(posedge ref_clk);
        reset_and_sample("calfail");

        if (missed != 0) begin
            $display("reset_test_error: %0d state(s) not reached; no figures", missed);
            $fatal(1, "reset test could not reach every state");
        end
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_samples = %0d", samples);
        $finish;
    end
endmodule
