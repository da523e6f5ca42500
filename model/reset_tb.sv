// reset_tb: unknown outputs of sar_ctrl around reset
`timescale 1ns / 1ps

// sar_ctrl alone from Icarus's all-unknown start: RST_N unknown at time 0, asserted (low) at 5 ns
// with the clock running and WAKE, COMP known, released at 300 ns; then WAKE raised and the
// controller run to its first code. Every output bit is sampled 1 ns after the assertion and each
// half cycle, 15 ns after the edge, to the end of the run; a bit unknown (X or Z) at any sample
// counts once. The bits unknown before the assertion are printed, not counted.
// Prints "x_outputs = N" and the end marker "reset_tb: end".
module reset_tb;
    localparam real TCLK = 62.5;
    localparam real T_ASSERT = 5.0;
    localparam real T_RELEASE = 300.0;
    localparam int NBITS = 41;             // pd samp st dp dn clkc trim hs dout valid

    logic clk;
    logic rst_n = 1'bx, wake = 1'b0, comp = 1'b0;
    logic pd, samp, st, clkc, hs, valid;
    logic [9:0] dp, dn, dout;
    logic [4:0] trim;

    sar_ctrl u (
        .clk, .rst_n, .wake, .comp, .pd, .samp, .st, .dp, .dn, .clkc, .trim, .hs, .dout, .valid
    );

    // clock: first rising edge at 20.5 ns
    bench_clock u_clk (.clk);

    function automatic logic [NBITS-1:0] outs();
        return {pd, samp, st, dp, dn, clkc, trim, hs, dout, valid};
    endfunction

    function automatic string names(input logic [NBITS-1:0] m);
        string s, n;
        s = "";
        for (int k = NBITS - 1; k >= 0; k--) if (m[k]) begin
            if (k == 40) n = "pd";
            else if (k == 39) n = "samp";
            else if (k == 38) n = "st";
            else if (k >= 28) n = $sformatf("dp[%0d]", k - 28);
            else if (k >= 18) n = $sformatf("dn[%0d]", k - 18);
            else if (k == 17) n = "clkc";
            else if (k >= 12) n = $sformatf("trim[%0d]", k - 12);
            else if (k == 11) n = "hs";
            else if (k >= 1) n = $sformatf("dout[%0d]", k - 1);
            else n = "valid";
            s = {s, " ", n};
        end
        return s;
    endfunction

    // unknown bits of one sample
    function automatic logic [NBITS-1:0] unknown(input logic [NBITS-1:0] v);
        logic [NBITS-1:0] m;
        for (int k = 0; k < NBITS; k++) m[k] = (v[k] !== 1'b0 && v[k] !== 1'b1);
        return m;
    endfunction

    function automatic int count(input logic [NBITS-1:0] m);
        int n;
        n = 0;
        for (int k = 0; k < NBITS; k++) if (m[k] === 1'b1) n++;
        return n;
    endfunction

    logic [NBITS-1:0] in_reset = '0, after = '0, first = '0;
    int nreset = 0, nafter = 0, ncodes = 0;
    bit sampling = 1'b0;

    // one sample: in reset or after it
    task automatic take();
        if (rst_n === 1'b0) begin
            in_reset |= unknown(outs());
            nreset++;
        end else begin
            after |= unknown(outs());
            nafter++;
        end
    endtask

    // from the assertion on
    always @(clk) if (sampling) begin
        #15;
        take();
    end
    always @(posedge valid) ncodes++;

    initial begin
        int n;
        // before the assertion
        #(T_ASSERT - 1.0);
        first = unknown(outs());
        $display("reset_tb: not counted: %0d output bits unknown at %.1f ns, before RST_N is asserted",
                 count(first), $realtime);
        #1.0 rst_n = 1'b0;
        #1.0 take();
        sampling = 1'b1;
        #(T_RELEASE - T_ASSERT - 1.0) rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #20 wake = 1'b1;
        // to the first code: WAIT + 2 + 45 + 32 cycles
        for (n = 0; n < 200 && ncodes == 0; n++) @(posedge clk);
        repeat (4) @(posedge clk);
        #20;
        $display("reset_tb: %0d samples in reset, %0d after its release, codes %0d", nreset, nafter, ncodes);
        if (nreset < 4 || nafter < 150) $display("FAIL samples: too few samples");
        if (ncodes == 0) $display("FAIL code: no VALID after the wake");
        if (in_reset) $display("FAIL in reset: unknown:%s", names(in_reset));
        if (after) $display("FAIL after reset: unknown:%s", names(after));
        $display("x_outputs = %0d", count(in_reset | after));
        if (nreset >= 4 && nafter >= 150 && ncodes > 0) $display("reset_tb: end");
        $finish;
    end
endmodule
