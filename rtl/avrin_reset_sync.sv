`timescale 1ns/1ps
// Reset synchroniser: rst_n asserts the output at once (asynchronously) and releases it two rising
// edges of clk after rst_n rises, so that every flop of the domain leaves reset on the same edge.
// One is used on ref_clk, one on fb_clk.
module avrin_reset_sync (
    input  logic clk,
    input  logic rst_n,      // asynchronous, active low
    output logic rst_sync_n  // asserts with rst_n, releases synchronously to clk
);
    logic meta_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta_n     <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            meta_n     <= 1'b1;
            rst_sync_n <= meta_n;
        end
    end
endmodule
