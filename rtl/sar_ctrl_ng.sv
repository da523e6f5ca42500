// sar_ctrl_ng: sar_ctrl as d_cosim sees it
`timescale 1ns / 1ps
module sar_ctrl_ng #(parameter int WAIT = 10) (
    // node lists follow the vectors from their most significant bit
    input  logic [3:0]  ins,             // {clk, rst_n, wake, comp}
    // dn left out: ngspice 45's d_cosim stalls on an output vector over 32 bits
    output logic [30:0] outs             // {pd, samp, st, dp[9:0], clkc, trim[4:0], hs, dout[9:0], valid}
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
