// model_tb: a record of codes from the model
`timescale 1ns / 1ps

// +n=N codes after the first VALID, written as "time_ns code" to +out=FILE.
// Input, differential about VCM 0.6 V: a tone (+amp=V peak, +fin=Hz), a ramp (+start=V,
// +slope=V/s) or steps read from +steps=FILE ("time_ns vdiff" lines, each held until the next).
module model_tb;
    localparam real TCLK = 62.5;        // ns, 16 MHz
    localparam real T_RST = 100.0;      // reset released, as in the transistor benches
    localparam real T_WAKE = 150.0;     // WAKE raised

    logic clk;
    logic rst_n = 1'b0, wake = 1'b0;
    real vinp = 0.6, vinn = 0.6, vd = 0.0;
    logic [9:0] dout;
    logic valid;
    real amp = 0.0, fin = 0.0, start = 0.0, slope = 0.0;
    integer n = 16, got = 0, fo, fs, nsteps = 0;
    string out_name = "codes.txt", steps_name = "";
    real st_t [0:63];
    real st_v [0:63];

    gyrosar_model u (.vinp, .vinn, .clk, .wake, .rst_n, .dout, .valid);

    // clock: first rising edge at 20.5 ns
    bench_clock u_clk (.clk);

    initial begin
        void'($value$plusargs("n=%d", n));
        void'($value$plusargs("amp=%f", amp));
        void'($value$plusargs("fin=%f", fin));
        void'($value$plusargs("start=%f", start));
        void'($value$plusargs("slope=%f", slope));
        void'($value$plusargs("out=%s", out_name));
        if ($value$plusargs("steps=%s", steps_name)) begin
            fs = $fopen(steps_name, "r");
            if (fs == 0) begin
                $display("model_tb: can't read %s", steps_name);
                $fatal(1);
            end
            while (nsteps < 64 && $fscanf(fs, "%f %f\n", st_t[nsteps], st_v[nsteps]) == 2)
                nsteps++;
            $fclose(fs);
            if (nsteps == 0) begin
                $display("model_tb: no steps in %s", steps_name);
                $fatal(1);
            end
        end
        fo = $fopen(out_name, "w");
        if (fo == 0) begin
            $display("model_tb: can't write %s", out_name);
            $fatal(1);
        end
        #(T_RST) rst_n = 1'b1;
        #(T_WAKE - T_RST) wake = 1'b1;
    end

    // input at each clock edge; the sampling instant (ST's fall) comes after it in the same step
    function automatic real vdiff(input real t_ns);
        real v;
        if (slope != 0.0) return start + slope * t_ns * 1e-9;
        if (nsteps == 0) return amp * $sin(2.0 * 3.14159265358979 * fin * t_ns * 1e-9);
        v = st_v[0];
        for (int k = 0; k < nsteps; k++) if (t_ns >= st_t[k]) v = st_v[k];
        return v;
    endfunction

    always @(clk) begin
        vd = vdiff($realtime);
        vinp = 0.6 + vd / 2;
        vinn = 0.6 - vd / 2;
    end

    // codes
    always @(posedge clk) if (valid) begin
        if (got == 0) $display("model_tb: trim code %0d at the first code", u.u_ctrl.trim);
        $fdisplay(fo, "%.3f %0d", $realtime, dout);
        got++;
        if (got == n) begin
            $fclose(fo);
            $display("model_tb: %0d codes in %s", got, out_name);
            $finish;
        end
    end
endmodule
