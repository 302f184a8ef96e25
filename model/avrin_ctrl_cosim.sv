`timescale 1ns/1ps
// avrin_ctrl in ngspice: the top module for d_cosim with Icarus (simulation="ivlng"). d_cosim takes the
// top module's ports in order (inputs, then outputs); one input vector and one output vector keep that
// order fixed. d_cosim's first node of a vector is its most significant bit, so the node lists of a deck
// follow the concatenations below from left to right:
//   din  (15 bits): ref_clk rst_n fb_clk pfd_wide reg_wr reg_addr[1] reg_addr[0] reg_wdata[7] .. reg_wdata[0]
//   dout (20 bits): en hold band[3] .. band[0] m[3] .. m[0] lock lol reg_rdata[7] .. reg_rdata[0]
// Compile with this module as the only top:
//   iverilog -g2012 -I rtl -s avrin_ctrl_cosim -o avrin_ctrl_cosim.vvp model/avrin_ctrl_cosim.sv rtl/*.sv
// and give the .vvp file (path from ngspice's working folder) as sim_args.
//
// rst_n: d_cosim sets every input to 0 before the simulation starts, so a deck that starts with rst_n
// low gives the logic no falling edge, and its asynchronous reset would then act only at ref_clk's
// edges (the fb_clk side, whose clock stands still with en low, would stay unknown). rst_start holds the
// logic's rst_n high at the very start and lets go at time zero after the processes have started, which
// gives a deck's low rst_n its falling edge; from then on the logic sees rst_n exactly as the deck
// drives it. The logic itself is avrin_ctrl, unchanged.
module avrin_ctrl_cosim (
    input  logic [14:0] din,
    output logic [19:0] dout
);
    logic       ref_clk, rst_n, fb_clk, pfd_wide, reg_wr;
    logic [1:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       en, hold, lock, lol;
    logic [3:0] band, m;
    logic [7:0] reg_rdata;

    logic rst_start = 1'b1;
    initial #0 rst_start = 1'b0;

    assign {ref_clk, rst_n, fb_clk, pfd_wide, reg_wr, reg_addr, reg_wdata} = din;
    assign dout = {en, hold, band, m, lock, lol, reg_rdata};

    avrin_ctrl u_ctrl (
        .ref_clk(ref_clk), .rst_n(rst_n || rst_start), .fb_clk(fb_clk), .pfd_wide(pfd_wide),
        .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .en(en), .hold(hold), .band(band), .m(m), .lock(lock), .lol(lol), .reg_rdata(reg_rdata));
endmodule
