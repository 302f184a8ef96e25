`timescale 1ns/1ps
// The fb count's crossing to ref_clk: two flops per bit of the Gray code (the first may go metastable
// and has a whole reference cycle, 4 ns, to resolve), then conversion to binary. Because the Gray code
// changes one bit at a time, the sample is the count before or after the fb edge that raced the
// reference edge. The binary result lags the fb clock by CNT_SYNC_LAT = 2 reference cycles.
module avrin_gray_sync #(
    parameter int W = 8
) (
    input  logic         clk,    // ref_clk
    input  logic         rst_n,  // ref_clk-domain reset
    input  logic [W-1:0] gray_async,
    output logic [W-1:0] bin
);
    logic [W-1:0] s1;
    logic [W-1:0] s2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1 <= '0;
            s2 <= '0;
        end else begin
            s1 <= gray_async;
            s2 <= s1;
        end
    end

    // Gray to binary: bin[i] is the xor of the Gray bits i and above.
    for (genvar i = 0; i < W; i++) begin : g_bin
        assign bin[i] = ^(s2 >> i);
    end
endmodule
