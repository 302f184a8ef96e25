`timescale 1ns/1ps
// Gray counter on fb_clk: counts the divided clock's rising edges. The binary count and its Gray code
// are both flops; the Gray flops are the only fb_clk-domain signals that cross to ref_clk, and one of
// their bits changes on each fb_clk edge, so a ref_clk sample sees the old or the new count.
// Timed at fb_clk's fastest: about 0.93 GHz (1.07 ns) in the top band at ff_cold, N = 10.
module avrin_gray_counter #(
    parameter int W = 8
) (
    input  logic         clk,    // fb_clk
    input  logic         rst_n,  // fb_clk-domain reset (avrin_reset_sync on fb_clk)
    output logic [W-1:0] gray
);
    logic [W-1:0] bin;
    logic [W-1:0] bin_next;

    assign bin_next = bin + 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bin  <= '0;
            gray <= '0;
        end else begin
            bin  <= bin_next;
            gray <= bin_next ^ (bin_next >> 1);
        end
    end
endmodule
