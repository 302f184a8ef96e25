`timescale 1ns/1ps
// Register block. reg_wr is sampled on ref_clk's rising edge; reg_rdata is the combinational read of
// reg_addr. Unused bits read 0.
//   0 CTRL   [0] enable (reset 1), [1] restart (write 1: restart the search; reads 0), [2] manual (reset 0)
//   1 RATIO  [3:0] M (reset 8, N = 16); a write of any byte outside 5..9 is refused: M is kept and
//            STATUS.bad_ratio set. A valid write, even of the same value, retunes.
//   2 BAND   write: the manual code (reset 0); read: the band in use. A write while manual is 1 retunes.
//   3 STATUS [0] lock, [1] lol (sticky), [2] cal_failed, [3] bad_ratio (sticky), [4] searching; a write
//            clears lol and bad_ratio where the written bit is 1. A set and a clear in the same cycle: set wins.
// retune is a one-cycle pulse in the cycle after the write that asks for it (a valid RATIO write,
// restart, a change of manual, a BAND write while manual), when the registers already hold the
// written values: the sequencer then searches again, or with manual tracks on the manual code.
module avrin_regs (
    input  logic       clk,        // ref_clk
    input  logic       rst_n,      // ref_clk-domain reset
    input  logic       reg_wr,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    // to the sequencer
    output logic       enable,
    output logic       manual,
    output logic [3:0] band_manual,
    output logic [3:0] ratio_m,
    output logic       retune,
    output logic       lol,        // sticky STATUS.lol
    // from the sequencer
    input  logic       lol_set,    // a wide cycle in LOCKED
    input  logic       lock,
    input  logic       cal_failed,
    input  logic       searching,
    input  logic [3:0] band_in_use
);
    localparam logic [1:0] A_CTRL   = 2'd0;
    localparam logic [1:0] A_RATIO  = 2'd1;
    localparam logic [1:0] A_BAND   = 2'd2;
    localparam logic [1:0] A_STATUS = 2'd3;

    logic bad_ratio;
    logic ratio_ok;
    logic retune_req;
    logic wr_restart, wr_manual, wr_clr_lol, wr_clr_bad;

    assign wr_restart = reg_wdata[1];
    assign wr_manual  = reg_wdata[2];
    assign wr_clr_lol = reg_wdata[1];
    assign wr_clr_bad = reg_wdata[3];

    assign ratio_ok = (reg_wdata >= 8'd5) && (reg_wdata <= 8'd9);

    always_comb begin
        retune_req = 1'b0;
        if (reg_wr) begin
            case (reg_addr)
                A_CTRL:  retune_req = wr_restart || (wr_manual != manual);
                A_RATIO: retune_req = ratio_ok;
                A_BAND:  retune_req = manual;
                default: retune_req = 1'b0;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b1;
            manual      <= 1'b0;
            band_manual <= 4'd0;
            ratio_m     <= 4'd8;
            retune      <= 1'b0;
            lol         <= 1'b0;
            bad_ratio   <= 1'b0;
        end else begin
            retune <= retune_req;
            if (reg_wr && reg_addr == A_CTRL) begin
                enable <= reg_wdata[0];
                manual <= reg_wdata[2];
            end
            if (reg_wr && reg_addr == A_RATIO && ratio_ok) ratio_m <= reg_wdata[3:0];
            if (reg_wr && reg_addr == A_BAND) band_manual <= reg_wdata[3:0];
            // sticky bits: set wins over a clear in the same cycle
            if (lol_set)                                             lol <= 1'b1;
            else if (reg_wr && reg_addr == A_STATUS && wr_clr_lol) lol <= 1'b0;
            if (reg_wr && reg_addr == A_RATIO && !ratio_ok)          bad_ratio <= 1'b1;
            else if (reg_wr && reg_addr == A_STATUS && wr_clr_bad) bad_ratio <= 1'b0;
        end
    end

    always_comb begin
        case (reg_addr)
            A_CTRL:   reg_rdata = {5'd0, manual, 1'b0, enable};
            A_RATIO:  reg_rdata = {4'd0, ratio_m};
            A_BAND:   reg_rdata = {4'd0, band_in_use};
            A_STATUS: reg_rdata = {3'd0, searching, bad_ratio, cal_failed, lol, lock};
            default:  reg_rdata = 8'd0;
        endcase
    end
endmodule
