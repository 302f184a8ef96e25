`timescale 1ns/1ps
// Lock detector. pfd_wide is sampled on ref_clk's rising edge: the PFD sets wide once up or dn has
// lasted longer than its lock window (about 150 ps) and clears it with a pulse 60 to 100 ps after the
// next reference rising edge (cells/pfd.md), so the rising edge sees the whole past cycle's flag, a dn
// pulse that began before the edge (fb leading) included; the falling edge would miss a flag that the
// edge's clear removed. pfd_wide is an asynchronous analog output: it passes two flops on ref_clk before
// use (WIDE_SYNC_LAT = 2 cycles of latency). A cycle is clean when its sampled flag is 0.
//
// clear (high while the sequencer is outside TRACK and LOCKED, and on entering TRACK on a new band)
// empties the run of clean cycles and arms a skip of WIDE_SYNC_LAT + PULL_IN_WAIT samples: the ones
// taken while hold still held the PFD clear, then the loop's pull-in from vmid, during which the phase
// error can pass through the lock window for a few cycles while the frequency is still off (a false
// lock, followed by a loss of lock). After the skip, run_done is high in the cycle whose sample is the
// LOCK_CLEAN-th clean one in a row. A relock by tracking (LOCKED to TRACK on a wide cycle) has no
// clear and no skip. A wide sample restarts the run. wide is the synchronised flag (the sequencer's loss-of-lock event in LOCKED).
module avrin_lock_detect (
    input  logic clk,       // ref_clk
    input  logic rst_n,     // ref_clk-domain reset
    input  logic pfd_wide,  // asynchronous
    input  logic clear,
    output logic wide,      // synchronised flag, valid once the skip is over
    output logic run_done   // this cycle's sample is the LOCK_CLEAN-th clean one in a row
);
    `include "avrin_params.svh"

    logic       s1;
    logic       s2;
    localparam int SKIP = WIDE_SYNC_LAT + PULL_IN_WAIT;
    localparam int SW   = $clog2(SKIP + 1);
    logic [SW-1:0] skip;
    logic [3:0] run;   // clean cycles in a row so far, 0 .. LOCK_CLEAN - 1

    assign wide     = s2 && (skip == '0);
    assign run_done = !s2 && (skip == '0) && (run == 4'(LOCK_CLEAN - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1   <= 1'b0;
            s2   <= 1'b0;
            skip <= SW'(SKIP);
            run  <= '0;
        end else begin
            s1 <= pfd_wide;
            s2 <= s1;
            if (clear) begin
                skip <= SW'(SKIP);
                run  <= '0;
            end else if (skip != '0) begin
                skip <= skip - 1'b1;
            end else if (s2) begin
                run <= '0;
            end else if (run != 4'(LOCK_CLEAN - 1)) begin
                run <= run + 4'd1;
            end
        end
    end
endmodule
