// gyrosar_model: real-number model of the converter
`timescale 1ns / 1ps

// Analog core: bottom-plate sampling, split CDAC, reference, comparator.
// Every value is set by a plusarg from the block run named beside it (benches/model.py); the
// defaults are round design values, used by the controller's own bench, and by the mismatch bench
// (benches/mismatch.py) for the reference and the comparator's thresholds.
module gyrosar_analog (
    input  real        vinp,           // V, at the input pins
    input  real        vinn,
    input  logic       pd,             // high = asleep
    input  logic       samp,           // bottom plates on VIN
    input  logic       st,             // top plates on VCM; falling edge = sampling instant
    input  logic [9:0] dp,             // P plates: 1 = VREFBUF, 0 = VSSA; N plates take ~dp
    input  logic       clkc,           // rising edge = decision
    input  logic [4:0] trim,
    input  logic       hs,
    output logic       q
);
    localparam real KB = 1.380649e-23;

    // CDAC, each half as drawn, F (cdac run: AC currents at the corner); index 0 = P, 1 = N
    real c [0:1][0:9];                 // c[h][9..5] MSB side 16..1 Cu, c[h][4..0] LSB side 16..1 Cu
    real cs [0:1];                     // MSB-side sampling dummy on TOP
    real cd [0:1];                     // LSB-side dummy on L (the N half's sits on VREFBUF)
    real cb [0:1];                     // bridge
    real cpt [0:1];                    // TOP to ground: wiring, top switch, comparator input
    real cpl [0:1];                    // L to ground: wiring, L's switches
    // reference (refsettle run)
    real vref = 1.2;                   // VREFBUF, V: VREFIN plus the buffer's offset
    real ref_err_msb = 0.0;            // VREFBUF error 125 ns after the MSB trial from mid-scale, V
    real kref = 0.0;                   // error per charge drawn, V/C, from ref_err_msb
    // comparator (trim_raw runs and the noise run)
    real thr16 = 0.0;                  // threshold at TRIM 16, HS 0, V at its inputs (TOPN - TOPP)
    real step = 1.6e-3;                // threshold change per trim code, V
    real hs_shift = -0.8e-3;           // threshold change with HS on, V
    real sigma_n = 0.35e-3;            // input-referred noise, V rms (.noise estimate)
    real temp_k = 300.15;              // kT/C
    real vcm = 0.6;                    // VCM = VREFBUF / 2
    integer seed = 1;
    bit noise = 1'b1;                  // 0: no kT/C and no comparator noise

    // charge of TOP and L of each half, from the sampling instant to the last decision
    real qtp, qtn, qlp, qln;

    function automatic real gauss(input real sigma);
        // seeded: the same seed gives the same record
        return noise ? sigma * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
    endfunction

    function automatic real sum_c(input int h, input int hi, input int lo);
        real s = 0.0;
        for (int k = lo; k <= hi; k++) s += c[h][k];
        return s;
    endfunction

    // whole capacitance of TOP and of L
    function automatic real c_top(input int h);
        return sum_c(h, 9, 5) + cs[h] + cb[h] + cpt[h];
    endfunction

    function automatic real c_l(input int h);
        return sum_c(h, 4, 0) + cd[h] + cb[h] + cpl[h];
    endfunction

    // TOP (want_l = 0) or L (want_l = 1) of half h from its charges and its code, the plates
    // on VREFBUF at vr or on VSSA, BD on vr when bd_on; two node equations:
    //   (CT) T - cb L = QT + sum_MSB c_k B_k
    //   -cb T + (CL) L = QL + sum_LSB c_k B_k + cd BD
    function automatic real node(input int h, input bit want_l, input real qt, input real ql,
                                 input logic [9:0] d, input real vr, input bit bd_on);
        real ct, cl, rt, rl, det;
        ct = c_top(h);
        cl = c_l(h);
        rt = qt;
        rl = ql + (bd_on ? cd[h] * vr : 0.0);
        for (int k = 5; k <= 9; k++) if (d[k]) rt += c[h][k] * vr;
        for (int k = 0; k <= 4; k++) if (d[k]) rl += c[h][k] * vr;
        det = ct * cl - cb[h] * cb[h];
        return want_l ? (rl * ct + cb[h] * rt) / det : (rt * cl + cb[h] * rl) / det;
    endfunction

    // charges at the sampling instant: TOP on VCM, MSB plates and the dummy on VIN, L on VSSA
    function automatic real top_charge(input int h, input real vin);
        return (sum_c(h, 9, 5) + cs[h]) * (vcm - vin) + (cb[h] + cpt[h]) * vcm;
    endfunction

    // charge that one half draws from VREFBUF at a code edge a -> b; from the track (plates of the
    // MSB side on VIN, the LSB side and BD on VSSA, TOP on VCM, L on VSSA) when track is set.
    // bd_on: the half's BD sits on VREFBUF after the track.
    function automatic real drawn(input int h, input real qt, input real ql, input logic [9:0] a,
                                  input logic [9:0] b, input bit bd_on, input bit track, input real vin);
        real ta, la, tb, lb, ba, bda, q;
        if (track) begin
            ta = vcm;
            la = 0.0;
        end else begin
            ta = node(h, 0, qt, ql, a, vref, bd_on);
            la = node(h, 1, qt, ql, a, vref, bd_on);
        end
        tb = node(h, 0, qt, ql, b, vref, bd_on);
        lb = node(h, 1, qt, ql, b, vref, bd_on);
        q = 0.0;
        for (int k = 0; k <= 9; k++) if (b[k]) begin
            if (track) ba = (k >= 5) ? vin : 0.0;
            else ba = a[k] ? vref : 0.0;
            q += c[h][k] * ((vref - ((k >= 5) ? tb : lb)) - (ba - ((k >= 5) ? ta : la)));
        end
        bda = (bd_on && !track) ? vref : 0.0;
        if (bd_on) q += cd[h] * ((vref - lb) - (bda - la));
        return q;
    endfunction

    // kref from the refsettle step: the MSB trial from mid-scale (both inputs at VCM)
    task automatic set_kref();
        real q0;
        q0 = drawn(0, top_charge(0, vcm), -cb[0] * vcm, 10'd0, 10'b1000000000, 1'b0, 1'b1, vcm)
           + drawn(1, top_charge(1, vcm), -cb[1] * vcm, 10'd0, 10'b0111111111, 1'b1, 1'b1, vcm);
        kref = (q0 != 0.0) ? ref_err_msb / q0 : 0.0;
    endtask

    // half h's capacitance NAME from +p_NAME= or +n_NAME=, else def
    function automatic real cap_arg(input int h, input string name, input real def);
        real v;
        if ($value$plusargs($sformatf("%s_%s=%%f", h ? "n" : "p", name), v)) return v;
        return def;
    endfunction

    initial begin
        for (int h = 0; h <= 1; h++) begin
            for (int k = 0; k <= 9; k++) c[h][k] = cap_arg(h, $sformatf("c%0d", k), 35e-15 * (1 << (k % 5)));
            cs[h] = cap_arg(h, "cs", c[h][5]);
            cd[h] = cap_arg(h, "cd", c[h][0]);
            cb[h] = cap_arg(h, "cb", 37e-15);
            cpt[h] = cap_arg(h, "cpt", 60e-15);
            cpl[h] = cap_arg(h, "cpl", 30e-15);
        end
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("ref_err_msb=%f", ref_err_msb));
        void'($value$plusargs("thr16=%f", thr16));
        void'($value$plusargs("step=%f", step));
        void'($value$plusargs("hs_shift=%f", hs_shift));
        void'($value$plusargs("sigma_n=%f", sigma_n));
        void'($value$plusargs("temp_k=%f", temp_k));
        void'($value$plusargs("seed=%d", seed));
        if ($test$plusargs("no_noise")) noise = 1'b0;
        vcm = vref / 2;
        set_kref();
        q = 1'b0;
    end

    // sampling instant: TOP lets go of VCM with its kT/C charge. With SAMP low (the trim) the
    // bottom plates keep their code, so both inputs stay at VCM through the comparison.
    bit held = 1'b1;
    always @(negedge st) if (!pd) begin
        held = !samp;
        qtp = top_charge(0, vinp) + gauss($sqrt(KB * temp_k * c_top(0)));
        qtn = top_charge(1, vinn) + gauss($sqrt(KB * temp_k * c_top(1)));
    end

    // end of the track: L lets go of VSSA with its kT/C charge
    always @(negedge samp) if (!pd) begin
        qlp = -cb[0] * vcm + gauss($sqrt(KB * temp_k * c_l(0)));
        qln = -cb[1] * vcm + gauss($sqrt(KB * temp_k * c_l(1)));
    end

    // decision: Q = 1 when TOPN - TOPP lies above the trimmed threshold. VREFBUF carries the error
    // left by the code edge since the last decision (from the track at a frame's first decision).
    logic [9:0] d_last;
    bit track = 1'b1;
    always @(posedge samp) track = 1'b1;

    always @(posedge clkc) begin
        real tp, tn, vd, thr, e;
        if (pd) begin
            q <= #1 1'b0;
        end else begin
            if (st || held) begin
                vd = 0.0;                               // both inputs at VCM (the trim)
            end else begin
                e = kref * (drawn(0, qtp, qlp, d_last, dp, 1'b0, track, vinp)
                          + drawn(1, qtn, qln, ~d_last, ~dp, 1'b1, track, vinn));
                track = 1'b0;
                d_last = dp;
                tp = node(0, 0, qtp, qlp, dp, vref + e, 1'b0);
                tn = node(1, 0, qtn, qln, ~dp, vref + e, 1'b1);
                vd = tn - tp;
            end
            thr = thr16 + (int'(trim) - 16) * step + (hs ? hs_shift : 0.0);
            q <= #1 (vd - thr + gauss(sigma_n) > 0.0);
        end
    end
endmodule

// The converter: the controller (rtl/sar_ctrl.sv) around the analog core
module gyrosar_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       wake,
    input  logic       rst_n,
    output logic [9:0] dout,
    output logic       valid
);
    logic pd, samp, st, clkc, hs, q;
    logic [9:0] dp, dn;
    logic [4:0] trim;

    // WAIT as set in rtl/sar_ctrl.sv
    sar_ctrl u_ctrl (
        .clk, .rst_n, .wake, .comp(q), .pd, .samp, .st, .dp, .dn, .clkc, .trim, .hs, .dout, .valid
    );
    gyrosar_analog u_ana (
        .vinp, .vinn, .pd, .samp, .st, .dp, .clkc, .trim, .hs, .q
    );
endmodule
