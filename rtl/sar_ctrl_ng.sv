// sar_ctrl_ng: sar_ctrl as ngspice's d_cosim (Icarus, simulation="ivlng") sees it, with one packed
// input and one packed output vector (hand-written; simulation only, not synthesised).
// In the XSPICE instance, the node lists follow the vectors from their most significant bit:
//   ins  [3:0]  = {clk, rst_n, wake, comp}
//   outs [30:0] = {pd, samp, st, dp[9:0], clkc, trim[4:0], hs, dout[9:0], valid}
// dn (always ~dp) is left out: an output vector of more than 32 bits stalls ngspice 45's d_cosim
// at the first time step (seen here at 33 bits), so the N half's plate drivers invert DP in
// transistors (spice/gyrosar.spice).
`timescale 1ns / 1ps
module sar_ctrl_ng #(parameter int WAIT = 24) (
    input  logic [3:0]  ins,
    output logic [30:0] outs
);
    logic pd, samp, st, clkc, hs, valid;
    logic [9:0] dp, dn, dout;
    logic [4:0] trim;
    sar_ctrl #(.WAIT(WAIT)) u (
        .clk(ins[3]), .rst_n(ins[2]), .wake(ins[1]), .comp(ins[0]),
        .pd, .samp, .st, .dp, .dn, .clkc, .trim, .hs, .dout, .valid
    );
    assign outs = {pd, samp, st, dp, clkc, trim, hs, dout, valid};
endmodule
