// logic_tb: self-checking bench of sar_ctrl
`timescale 1ns / 1ps

// sar_ctrl around the model's analog core, its noise off in all groups but one. A reference
// written here from the controller's timing predicts every output at each half cycle from RST_N,
// WAKE and the comparator's decisions; end-to-end checks compare each code with the ideal code of
// the input at the sampling instant, each trim code with the nearest one of the model's
// thresholds, and the times of PD, HS and VALID with the cycle counts of the timing.
// Prints "FAIL <name>: ..." for each failed check (the first MAXPRINT of a name), a line for each
// group, then "failures = N" and the end marker "logic_tb: end".
module logic_tb;
    localparam real TCLK = 62.5;           // ns, 16 MHz
    localparam real LSB = 2.4 / 1024;      // V
    localparam int NTRIM = 45;             // 15 comparisons of 3 cycles, the first not counted
    localparam logic [9:0] MID = 10'b1000000000;   // DP through WAITING and the trim
    localparam int NFRAME = 32;
    localparam int MAXPRINT = 10;
    localparam real LIMIT_NS = 5.0e6;      // watchdog

    logic clk;
    logic rst_n = 1'b1, wake = 1'b0;
    real vd = 0.0, vinp = 0.6, vinn = 0.6;
    logic pd, samp, st, clkc, hs, valid, comp;
    logic [9:0] dp, dn, dout;
    logic [4:0] trim;
    int wait_n;                            // the controller's own WAIT

    sar_ctrl u_ctrl (
        .clk, .rst_n, .wake, .comp, .pd, .samp, .st, .dp, .dn, .clkc, .trim, .hs, .dout, .valid
    );
    gyrosar_analog u_ana (
        .vinp, .vinn, .pd, .samp, .st, .dp, .clkc, .trim, .hs, .q(comp)
    );

    // clock: first rising edge at 20.5 ns
    bench_clock u_clk (.clk);

    // ---------------------------------------------------------------- failures
    int failures = 0;
    string fname [0:63];
    int fcount [0:63];
    int nnames = 0;

    task automatic fail(input string name, input string msg);
        int k;
        for (k = 0; k < nnames; k++) if (fname[k] == name) break;
        if (k == nnames && nnames < 64) begin
            fname[k] = name;
            fcount[k] = 0;
            nnames++;
        end
        failures++;
        if (k < 64) begin
            fcount[k]++;
            if (fcount[k] <= MAXPRINT) $display("FAIL %s: %.3f ns: %s", name, $realtime, msg);
        end
    endtask

    // ---------------------------------------------------------------- reference
    // Expected outputs. The reference keeps WAKE as the controller must see it (two flops) and
    // reads the comparator at the same rising edges as the controller.
    logic       e_pd, e_samp, e_st, e_clkc, e_hs, e_valid;
    logic [9:0] e_dp, e_dout;
    logic [4:0] e_trim;
    logic       h0, h1, seen, r_comp;
    string      r_phase = "reset";

    task ref_reset_values;
        e_pd = 1'b1;
        e_samp = 1'b0;
        e_st = 1'b1;
        e_dp = '0;
        e_clkc = 1'b0;
        e_trim = 5'd16;
        e_hs = 1'b0;
        e_dout = '0;
        e_valid = 1'b0;
        h0 = 1'b0;
        h1 = 1'b0;
        seen = 1'b0;
        r_phase = "reset";
    endtask

    // next rising edge: WAKE two edges back, the comparator now; VALID lasts one cycle
    task ref_tick;
        @(posedge clk);
        seen = h1;
        h1 = h0;
        h0 = wake;
        r_comp = comp;
        e_valid = 1'b0;
    endtask

    task ref_clkc_fall;
        @(negedge clk);
        e_clkc = 1'b0;
    endtask

    // CLKC up one edge after the trial, decision at the edge after that
    task ref_decide(output logic d);
        ref_tick;
        e_clkc = 1'b1;
        ref_tick;
        d = r_comp;
    endtask

    // trim comparison: ST up at its first edge for half a cycle (held from WAITING on the first),
    // CLKC up at the second, the decision at the third; CLKC falls at the caller's ref_clkc_fall
    task ref_trim_compare(output logic d);
        ref_tick;
        e_st = 1'b1;
        @(negedge clk) e_st = 1'b0;
        ref_decide(d);
    endtask

    // trim, from the edge that enters TRIM to the edge that starts the first frame: one comparison
    // not counted, a 5-bit search gives T, then three rounds of three votes walk from T (a round
    // wins with 2 of 3)
    logic [4:0] r_t, r_found, r_won;
    int r_i, r_j, r_round, r_nv;
    int nsplit = 0;                        // searches whose votes split in any round
    bit r_up, r_end, r_split;
    logic r_d;
    task ref_trim;
        r_phase = "trim";
        e_hs = 1'b1;
        r_found = 5'd0;
        e_trim = 5'd16;
        // the first comparison, at 16, is not counted
        ref_trim_compare(r_d);
        ref_clkc_fall;
        for (r_i = 0; r_i < 5; r_i++) begin
            ref_trim_compare(r_d);
            if (r_d) r_found = e_trim;
            e_trim = (r_i < 4) ? (r_found | (5'd16 >> (r_i + 1))) : r_found;
            ref_clkc_fall;
        end
        r_t = r_found;
        r_won = r_t;
        r_end = 1'b0;
        r_split = 1'b0;
        for (r_round = 0; r_round < 3; r_round++) begin
            r_nv = 0;
            for (r_j = 0; r_j < 3; r_j++) begin
                ref_trim_compare(r_d);
                r_nv += r_d;
                if (r_j == 2) begin
                    if (r_nv % 3 != 0) r_split = 1'b1;
                    // the round's result at its last decision edge; a found code stays
                    if (!r_end) begin
                        if (r_round == 0) r_up = (r_nv >= 2);
                        if (r_up && r_nv >= 2) begin
                            // up: the highest code that won, to 31 or the last round
                            r_won = e_trim;
                            if (e_trim == 5'd31 || r_round == 2) r_end = 1'b1;
                            else e_trim = e_trim + 5'd1;
                        end else if (r_up) begin
                            r_end = 1'b1;
                            e_trim = r_won;
                        end else if (r_nv >= 2 || e_trim == 5'd0) begin
                            // down: the first code that won, or 0
                            r_end = 1'b1;
                        end else begin
                            // down: after the last round, the code below the last loser
                            e_trim = e_trim - 5'd1;
                        end
                    end
                end
                if (r_round < 2 || r_j < 2) ref_clkc_fall;
            end
        end
        if (r_split) nsplit++;
        // last decision edge: HS off, DP to 0, the first track
        e_hs = 1'b0;
        e_samp = 1'b1;
        e_st = 1'b1;
        e_dp = '0;
    endtask

    // one frame, from its edge 0 (track) to its edge 32 (code out); more = WAKE still seen
    logic [9:0] r_code;
    int r_b;
    task ref_frame(output logic more);
        r_phase = "frame";
        ref_clkc_fall;
        ref_tick;                          // edge 1
        @(negedge clk) e_st = 1'b0;        // sampling instant
        ref_tick;                          // edge 2: SAMP falls, bit 9 on trial
        e_samp = 1'b0;
        r_code = '0;
        for (r_b = 9; r_b >= 0; r_b--) begin
            e_dp = r_code | (10'd1 << r_b);
            if (r_b < 9) ref_clkc_fall;
            ref_tick;
            ref_decide(r_d);
            r_code[r_b] = r_d;
        end
        // edge 32
        e_dout = r_code;
        e_valid = 1'b1;
        e_dp = '0;
        e_st = 1'b1;
        more = seen;
        if (seen) begin
            e_samp = 1'b1;
        end else begin
            e_pd = 1'b1;
            e_trim = 5'd16;
            r_phase = "sleep";
            ref_clkc_fall;
        end
    endtask

    logic r_awake, r_more;
    int r_n;
    initial ref_reset_values;
    always begin : ref_run
        wait (rst_n === 1'b1);
        forever begin
            r_phase = "sleep";
            do ref_tick; while (!seen);
            e_pd = 1'b0;
            e_dp = MID;
            r_phase = "waiting";
            r_awake = 1'b1;
            for (r_n = 0; r_n < wait_n && r_awake; r_n++) begin
                ref_tick;
                if (!seen) begin
                    e_pd = 1'b1;
                    e_hs = 1'b0;
                    e_dp = '0;
                    r_awake = 1'b0;
                end else if (r_n == wait_n - 2) begin
                    e_hs = 1'b1;
                end
            end
            if (r_awake) begin
                ref_trim;
                do ref_frame(r_more); while (r_more);
            end
        end
    end

    always @(negedge rst_n) begin
        disable ref_run;
        ref_reset_values;
    end

    // ---------------------------------------------------------------- checks of every output
    int nsamples = 0;
    task check_outputs;
        string w;
        w = $sformatf("(%s)", r_phase);
        if (pd !== e_pd) fail("cycle_pd", $sformatf("expected %b, got %b %s", e_pd, pd, w));
        if (samp !== e_samp) fail("cycle_samp", $sformatf("expected %b, got %b %s", e_samp, samp, w));
        if (st !== e_st) fail("cycle_st", $sformatf("expected %b, got %b %s", e_st, st, w));
        if (dp !== e_dp) fail("cycle_dp", $sformatf("expected %b, got %b %s", e_dp, dp, w));
        if (dn !== ~e_dp) fail("cycle_dn", $sformatf("expected %b, got %b %s", ~e_dp, dn, w));
        if (clkc !== e_clkc) fail("cycle_clkc", $sformatf("expected %b, got %b %s", e_clkc, clkc, w));
        if (trim !== e_trim) fail("cycle_trim", $sformatf("expected %0d, got %0d %s", e_trim, trim, w));
        if (hs !== e_hs) fail("cycle_hs", $sformatf("expected %b, got %b %s", e_hs, hs, w));
        if (dout !== e_dout) fail("cycle_dout", $sformatf("expected %0d, got %0d %s", e_dout, dout, w));
        if (valid !== e_valid) fail("cycle_valid", $sformatf("expected %b, got %b %s", e_valid, valid, w));
        nsamples++;
    endtask

    // each half cycle, 15 ns after the edge; and 1 ns into each reset
    always @(clk) begin
        #15;
        check_outputs;
    end
    always @(negedge rst_n) begin
        #1;
        check_outputs;
    end

    // outputs move only at a clock edge or at RST_N's fall
    realtime t_clk = -1.0, t_rst = -1.0;
    always @(clk) t_clk = $realtime;
    always @(negedge rst_n) t_rst = $realtime;
    always @(pd or samp or st or dp or dn or clkc or trim or hs or dout or valid)
        if ($realtime > 0 && $realtime != t_clk && $realtime != t_rst)
            fail("edge_aligned", "an output moved between clock edges");

    // ---------------------------------------------------------------- timing from the counts
    // HS rises WAIT - 1 edges after PD's fall (a cycle before the first trial); the first VALID
    // WAIT + NTRIM + NFRAME edges after PD's fall,
    // each next VALID NFRAME edges after the last
    int ncyc = 0, c_pd = -1, c_valid = -1;
    always @(posedge clk) ncyc = ncyc + 1;
    always @(negedge pd) begin
        c_pd = ncyc;
        c_valid = -1;
    end
    always @(negedge rst_n) begin
        c_pd = -1;
        c_valid = -1;
    end
    always @(posedge hs)
        if (c_pd < 0 || ncyc - c_pd != wait_n - 1)
            fail("wait_count", $sformatf("HS rose %0d edges after PD fell, WAIT is %0d",
                                         ncyc - c_pd, wait_n));
    always @(posedge valid) begin
        if (c_valid < 0) begin
            if (c_pd < 0 || ncyc - c_pd != wait_n + NTRIM + NFRAME)
                fail("wake_latency", $sformatf("first VALID %0d edges after PD fell, %0d expected",
                                               ncyc - c_pd, wait_n + NTRIM + NFRAME));
        end else if (ncyc - c_valid != NFRAME) begin
            fail("frame_period", $sformatf("VALID %0d edges after the last, %0d expected",
                                           ncyc - c_valid, NFRAME));
        end
        c_valid = ncyc;
    end

    // ---------------------------------------------------------------- codes
    // Tolerance 0. With the default CDAC a trial code D's decision level lies within
    // vref * |cb / cl - 1/32| of -1.2 V + D LSB: cl, the LSB side with cpl and the bridge, is
    // 1187 fF, where 37.1 fF would make the ratio 1/32 (0.095 mV, 0.040 LSB at worst); cpt scales
    // the input and the DAC alike, and the threshold at trim 16 is thr16 = 0. An input at a code's
    // centre, or 0.1 LSB inside one of its edges, converts exactly.
    function automatic int ideal_code(input real v);
        real x;
        x = (v + 1.2) / LSB;
        if (x < 0.0) return 0;
        if (x >= 1023.0) return 1023;
        return $rtoi(x);
    endfunction

    bit code_check_on = 1'b0;              // this frame's code is checked
    bit have_s = 1'b0, chk_s;
    real vd_s;
    logic [9:0] trials [0:9];
    int ntr = 0, ncodes = 0;

    // the sampling instant: ST's fall in the track (the trim's falls come with SAMP low)
    always @(negedge st) if (pd === 1'b0 && samp === 1'b1) begin
        vd_s = vd;
        have_s = 1'b1;
        chk_s = code_check_on;
        ntr = 0;
    end
    always @(negedge rst_n) have_s = 1'b0;
    always @(dp) if (have_s && dp !== '0) begin
        if (ntr < 10) trials[ntr] = dp;
        ntr++;
    end

    always @(posedge valid) begin
        int c;
        logic [9:0] want;
        #1;
        if (!have_s) begin
            fail("valid_sample", "VALID with no sampling instant since the last code");
        end else if (chk_s) begin
            c = ideal_code(vd_s);
            if (dout !== 10'(c))
                fail("code", $sformatf("vd %.6f V: code %0d, ideal %0d", vd_s, dout, c));
            // trial of bit b: the ideal bits above b, then b set
            if (ntr != 10) fail("trials", $sformatf("%0d trials in the frame, 10 expected", ntr));
            else for (int b = 9; b >= 0; b--) begin
                want = ((10'(c) >> (b + 1)) << (b + 1)) | (10'd1 << b);
                if (trials[9 - b] !== want)
                    fail("trials", $sformatf("code %0d, bit %0d: trial %b, %b expected",
                                             c, b, trials[9 - b], want));
            end
            ncodes++;
        end
        have_s = 1'b0;
    end

    // ---------------------------------------------------------------- stimulus helpers
    task set_vd(input real v);
        vd = v;
        vinp = 0.6 + v / 2;
        vinn = 0.6 - v / 2;
    endtask

    function automatic real centre(input int c);
        return -1.2 + (c + 0.5) * LSB;
    endfunction

    // n rising edges on, then 20 ns into the cycle (clear of both edges)
    task edges(input int n);
        repeat (n) @(posedge clk);
        #20;
    endtask

    // what "": none expected, no failure without one
    task wait_valid(input int max, input string what, output bit ok);
        ok = 1'b0;
        for (int n = 0; n < max && !ok; n++) begin
            @(posedge clk);
            #1;
            if (valid === 1'b1) ok = 1'b1;
        end
        if (!ok && what != "") fail({"timeout_", what}, $sformatf("no VALID in %0d cycles", max));
    endtask

    // to the edge of the trim's first trial: HS rises one edge before it
    task wait_hs(input int max, output bit ok);
        ok = 1'b0;
        for (int n = 0; n < max && !ok; n++) begin
            @(posedge clk);
            #1;
            if (hs === 1'b1) ok = 1'b1;
        end
        if (!ok) fail("timeout_hs", $sformatf("HS did not rise in %0d cycles", max));
        else begin
            @(posedge clk);
            #1;
        end
    endtask

    // WAKE low until PD is high, then a few cycles asleep; a reset if it does not sleep
    task sleep_now;
        int n;
        wake = 1'b0;
        for (n = 0; n < 140 && pd !== 1'b1; n++) @(posedge clk);
        if (pd !== 1'b1) begin
            fail("timeout_sleep", "PD not high 140 cycles after WAKE fell");
            #20 rst_n = 1'b0;
            #(3 * TCLK) rst_n = 1'b1;
        end
        edges(4);
    endtask

    task reset_pulse(input int ncycles);
        bit bad;
        #5 rst_n = 1'b0;                   // 25 ns into the cycle
        #1;
        bad = pd !== 1'b1 || samp !== 1'b0 || st !== 1'b1 || dp !== '0 || dn !== '1 || clkc !== 1'b0
            || trim !== 5'd16 || hs !== 1'b0 || dout !== '0 || valid !== 1'b0;
        if (bad) fail("reset_values", "outputs not at their reset values 1 ns into RST_N low");
        edges(ncycles);
        rst_n = 1'b1;
    endtask

    int g_fail;
    string g_name;
    task group_begin(input string name);
        g_name = name;
        g_fail = failures;
        $display("logic_tb: group %s", name);
    endtask
    task group_end(input string what);
        if (failures == g_fail) $display("logic_tb: %s passed: %s", g_name, what);
        else $display("logic_tb: %s: %0d failed checks (%s)", g_name, failures - g_fail, what);
    endtask

    // ---------------------------------------------------------------- trim cases
    real step;
    int ntrim = 0;

    // threshold at HS off of trim code t, its distance from zero
    function automatic real off(input real thr, input int t);
        real d;
        d = thr + (t - 16) * step;
        return d < 0.0 ? -d : d;
    endfunction

    // code nearest to zero threshold (the lower of a tie)
    function automatic int nearest(input real thr);
        int best;
        best = 0;
        for (int k = 1; k < 32; k++) if (off(thr, k) < off(thr, best)) best = k;
        return best;
    endfunction

    task trim_case(input real thr);
        bit ok;
        int best;
        u_ana.thr16 = thr;
        best = nearest(thr);
        wake = 1'b1;
        wait_valid(wait_n + NTRIM + NFRAME + 10, "trim", ok);
        if (ok) begin
            // a tie (within 1e-6 step) takes either code
            if ($isunknown(trim) || off(thr, trim) > off(thr, best) + step * 1.0e-6)
                fail("trim_nearest", $sformatf("thr16 %+.4f mV (%+.4f steps): trim %0d, nearest %0d",
                                               thr * 1e3, thr / step, trim, best));
            ntrim++;
        end
        sleep_now;
    endtask

    // Votes: the search runs on one threshold, then the threshold moves before each trim
    // comparison (v_thr). Counted comparison i's trial is set at edge 3 (i + 1) from the one that
    // enters TRIM (the comparison not counted comes first), CLKC rises at 3 (i + 1) + 2; v_at holds
    // TRIM at each round's first vote.
    real v_thr [0:13];
    logic [4:0] v_at [0:2];
    task vote_run(output bit ok);
        u_ana.thr16 = v_thr[0];
        wake = 1'b1;
        wait_hs(wait_n + 10, ok);
        if (ok) begin
            #14;
            #(3 * TCLK);
            for (int i = 0; i < 14; i++) begin
                u_ana.thr16 = v_thr[i];
                if (i >= 5 && (i - 5) % 3 == 0) v_at[(i - 5) / 3] = trim;
                #(3 * TCLK);
            end
        end
    endtask

    // threshold at which code x, HS on, keeps (a quarter step below zero) or loses (above)
    function automatic real thr_at(input int x, input bit keep);
        return (16 - x) * step - u_ana.hs_shift + (keep ? -0.25 : 0.25) * step;
    endfunction

    // The search on thr16 at t0's centre ends on t0; the rounds vote at t0, t1, t2 as vt says
    // (round 1 in vt[8:6], its first vote highest); want the walk's result.
    int nvote = 0;
    task vote_case(input int t0, input int t1, input int t2, input bit [8:0] vt, input int want);
        bit ok;
        int x [0:2];
        string w;
        x = '{t0, t1, t2};
        for (int i = 0; i < 5; i++) v_thr[i] = (16 - t0) * step;
        for (int i = 0; i < 9; i++) v_thr[5 + i] = thr_at(x[i / 3], vt[8 - i]);
        vote_run(ok);
        if (ok) begin
            w = $sformatf("votes %b at %0d, %b at %0d, %b at %0d", vt[8:6], t0, vt[5:3], t1, vt[2:0], t2);
            for (int r = 0; r < 3; r++)
                if (v_at[r] !== 5'(x[r]))
                    fail("votes_walk", $sformatf("%s: round %0d at %0d, %0d expected", w, r + 1, v_at[r], x[r]));
            if (trim !== 5'(want))
                fail("votes", $sformatf("%s: trim %0d, %0d expected", w, trim, want));
            nvote++;
        end
        u_ana.thr16 = 0.0;
        sleep_now;
    endtask

    // The search on thr_s, the votes on thr_v; want the walk's result: thr_v's nearest code within
    // the walk's reach from the search's T (T - 3 to T + 2), else the end of that reach
    int ndrift = 0;
    task drift_case(input real thr_s, input real thr_v, input int want);
        bit ok;
        for (int i = 0; i < 14; i++) v_thr[i] = (i < 5) ? thr_s : thr_v;
        vote_run(ok);
        if (ok) begin
            if (v_at[0] !== 5'(nearest(thr_s)))
                fail("drift_search", $sformatf("thr16 %+.2f steps: search on %0d, nearest %0d",
                                               thr_s / step, v_at[0], nearest(thr_s)));
            if (trim !== 5'(want))
                fail("drift", $sformatf("search on %0d, votes on thr16 %+.2f steps (nearest %0d): trim %0d, %0d expected",
                                        v_at[0], thr_v / step, nearest(thr_v), trim, want));
            ndrift++;
        end
        u_ana.thr16 = 0.0;
        sleep_now;
    endtask

    // ---------------------------------------------------------------- the run
    int edge_codes [0:6] = '{1, 255, 256, 511, 512, 767, 1022};
    int half_steps [0:8] = '{-16, -15, -9, -1, 0, 1, 8, 15, 16};

    initial begin
        bit ok;
        int c, n0;
        real lst [$];
        #1 rst_n = 1'b0;                   // a falling edge: every flop of the controller resets
        wait_n = u_ctrl.WAIT;
        u_ana.noise = 1'b0;
        u_ana.thr16 = 0.0;
        step = u_ana.step;
        $display("logic_tb: sar_ctrl WAIT %0d, model step %.3f mV, HS shift %.3f mV, noise off",
                 wait_n, step * 1e3, u_ana.hs_shift * 1e3);
        #99 rst_n = 1'b1;                  // 100 ns

        // codes: every 8th code centre and both ends, 0.1 LSB inside a few edges, beyond the range
        group_begin("codes");
        for (c = 0; c < 1024; c += 8) lst.push_back(centre(c));
        lst.push_back(centre(1023));
        lst.push_back(centre(1));
        lst.push_back(centre(1022));
        for (int k = 0; k < 7; k++) begin
            c = edge_codes[k];
            lst.push_back(-1.2 + (c + 0.1) * LSB);
            lst.push_back(-1.2 + (c + 0.9) * LSB);
        end
        lst.push_back(-1.25);
        lst.push_back(1.25);
        code_check_on = 1'b1;
        set_vd(lst[0]);
        edges(1);
        wake = 1'b1;
        n0 = ncodes;
        wait_valid(wait_n + NTRIM + NFRAME + 10, "codes", ok);
        for (int k = 1; k < lst.size() && ok; k++) begin
            #14 set_vd(lst[k]);            // in the track, before ST falls
            wait_valid(NFRAME + 2, "codes", ok);
        end
        sleep_now;
        // the frame after the last VALID converts the last input once more
        if (ncodes - n0 < lst.size())
            fail("codes_count", $sformatf("%0d codes checked of %0d", ncodes - n0, lst.size()));
        group_end($sformatf("%0d codes and their trial sequences", ncodes - n0));

        // trim: thr16 at k steps, k steps +- half a step +- 5 %, within the reach and beyond
        group_begin("trim");
        code_check_on = 1'b0;
        for (int k = -20; k <= 20; k++) begin
            if (k < -18 && k != -20 || k > 18 && k != 20) continue;
            trim_case(k * step);
        end
        for (int i = 0; i < 9; i++) begin
            c = half_steps[i];
            trim_case((c + 0.5) * step);
            trim_case((c + 0.45) * step);
            trim_case((c + 0.55) * step);
            trim_case((c - 0.45) * step);
            trim_case((c - 0.55) * step);
        end
        trim_case(0.0);
        group_end($sformatf("%0d trim searches", ntrim));

        // walk: split votes (2 of 3 and 1 of 3) in every round, up and down, both clamps
        group_begin("votes");
        // up
        vote_case(16, 17, 18, 9'b011_101_110, 18);
        vote_case(16, 17, 18, 9'b110_011_011, 18);
        vote_case(16, 17, 18, 9'b101_110_101, 18);
        vote_case(16, 17, 18, 9'b101_011_001, 17);
        vote_case(16, 17, 18, 9'b111_110_010, 17);
        vote_case(7, 8, 9, 9'b110_101_100, 8);
        vote_case(16, 17, 16, 9'b110_100_111, 16);
        vote_case(16, 17, 16, 9'b011_010_000, 16);
        vote_case(23, 24, 23, 9'b011_001_101, 23);
        vote_case(24, 25, 24, 9'b011_000_000, 24);
        // down
        vote_case(16, 15, 14, 9'b100_010_001, 13);
        vote_case(16, 15, 14, 9'b010_010_100, 13);
        vote_case(16, 15, 14, 9'b010_100_110, 14);
        vote_case(16, 15, 14, 9'b001_001_101, 14);
        vote_case(16, 15, 14, 9'b100_000_011, 14);
        vote_case(16, 15, 15, 9'b001_011_000, 15);
        vote_case(16, 15, 15, 9'b000_101_010, 15);
        vote_case(9, 8, 8, 9'b001_110_111, 8);
        // clamp at 31
        vote_case(31, 31, 31, 9'b111_000_000, 31);
        vote_case(31, 31, 31, 9'b011_001_100, 31);
        vote_case(30, 31, 31, 9'b110_101_000, 31);
        vote_case(29, 30, 31, 9'b101_011_110, 31);
        vote_case(31, 30, 30, 9'b001_011_100, 30);
        // clamp at 0
        vote_case(0, 0, 0, 9'b000_111_110, 0);
        vote_case(1, 0, 0, 9'b010_100_110, 0);
        vote_case(2, 1, 0, 9'b000_001_010, 0);
        vote_case(0, 1, 2, 9'b101_110_100, 1);
        vote_case(0, 0, 0, 9'b100_011_001, 0);
        // search on the nearest code, 1 and 2 codes too high or too low: the walk ends on the nearest
        for (int k = -2; k <= 2; k++) begin
            drift_case(0.0, (k + 0.3) * step, nearest((k + 0.3) * step));
            drift_case(0.0, (k - 0.3) * step, nearest((k - 0.3) * step));
        end
        drift_case(-15.0 * step, -13.0 * step, 29);
        drift_case(-14.0 * step, -16.0 * step, 31);
        drift_case(16.0 * step, 14.0 * step, 2);
        drift_case(15.0 * step, 17.0 * step, 0);
        // 3 too high ends on T - 3, the nearest; beyond the reach, 3 too low on T + 2, 4 too high on T - 3
        drift_case(0.0, 3.0 * step, 13);
        drift_case(0.0, -3.0 * step, 18);
        drift_case(0.0, 4.0 * step, 13);
        group_end($sformatf("%0d vote patterns, %0d searches with the threshold moved", nvote, ndrift));

        // comparator noise on (seed 1), thresholds half a step from a code: the votes split, and
        // the reference follows the decisions
        group_begin("noise");
        u_ana.noise = 1'b1;
        n0 = nsplit;
        for (int i = 0; i < 16; i++) begin
            u_ana.thr16 = (i - 8 + 0.5) * step;
            wake = 1'b1;
            wait_valid(wait_n + NTRIM + NFRAME + 10, "noise", ok);
            sleep_now;
        end
        u_ana.noise = 1'b0;
        u_ana.thr16 = 0.0;
        if (nsplit - n0 == 0) fail("noise_split", "no search with split votes");
        group_end($sformatf("16 searches, %0d with split votes", nsplit - n0));

        // mode changes
        group_begin("modes");
        code_check_on = 1'b1;
        u_ana.thr16 = 0.0;
        n0 = ncodes;

        // WAKE dropped mid-frame: the frame ends, then sleep; raised again: a full wake
        set_vd(centre(300));
        wake = 1'b1;
        wait_valid(wait_n + NTRIM + NFRAME + 10, "modes", ok);
        edges(12);
        wake = 1'b0;
        wait_valid(NFRAME + 2, "modes", ok);
        if (ok && (pd !== 1'b1 || trim !== 5'd16))
            fail("sleep_at_frame_end", $sformatf("PD %b, trim %0d with the code after WAKE fell", pd, trim));
        wait_valid(100, "", ok);
        if (ok) fail("asleep", "VALID while asleep");
        set_vd(centre(700));
        edges(1);
        wake = 1'b1;
        wait_valid(wait_n + NTRIM + NFRAME + 10, "modes", ok);

        // dropped after edge 30 of a frame: first sampled at edge 31, seen after edge 32: a frame more
        edges(30);
        wake = 1'b0;
        wait_valid(NFRAME + 2, "modes", ok);
        if (ok && pd !== 1'b0) fail("late_drop", "asleep at the frame end after WAKE fell at edge 31");
        wait_valid(NFRAME + 2, "modes", ok);
        if (ok && pd !== 1'b1) fail("late_drop", "not asleep a frame after WAKE fell");
        sleep_now;

        // WAKE dropped mid-trim: the search ends, one frame, then sleep
        set_vd(centre(12));
        wake = 1'b1;
        wait_hs(wait_n + 10, ok);
        edges(4);
        wake = 1'b0;
        wait_valid(NTRIM + NFRAME + 4, "modes", ok);
        if (ok && pd !== 1'b1)
            fail("sleep_after_trim", "not asleep at the first code after WAKE fell in the trim");
        wait_valid(100, "", ok);
        if (ok) fail("asleep", "VALID while asleep");
        // dropped mid-trim and raised again: converts on
        set_vd(centre(1011));
        wake = 1'b1;
        wait_hs(wait_n + 10, ok);
        edges(3);
        wake = 1'b0;
        edges(5);
        wake = 1'b1;
        wait_valid(NTRIM + NFRAME + 4, "modes", ok);
        if (ok && pd !== 1'b0) fail("wake_again_in_trim", "asleep at the first code with WAKE high again");
        #14 set_vd(centre(1010));
        wait_valid(NFRAME + 2, "modes", ok);
        sleep_now;

        // RST_N pulsed in the trim, then a normal wake (WAKE stays high)
        set_vd(centre(513));
        wake = 1'b1;
        wait_hs(wait_n + 10, ok);
        edges(5);
        reset_pulse(3);
        wait_valid(wait_n + NTRIM + NFRAME + 10, "modes", ok);
        // in a frame
        edges(14);
        reset_pulse(2);
        set_vd(centre(100));
        wait_valid(wait_n + NTRIM + NFRAME + 10, "modes", ok);
        // in WAITING, and asleep
        sleep_now;
        wake = 1'b1;
        edges(10);
        if (pd !== 1'b0 || hs !== 1'b0) fail("reset_in_wait", "not in WAITING when RST_N falls");
        reset_pulse(1);
        wait_valid(wait_n + NTRIM + NFRAME + 10, "modes", ok);
        sleep_now;
        reset_pulse(2);
        edges(20);
        if (pd !== 1'b1) fail("asleep_after_reset", "PD low after a reset with WAKE low");

        // WAKE in WAITING: raised again while high; low at one edge; low at no edge; low for good
        set_vd(centre(901));
        wake = 1'b1;
        edges(6);
        wake = 1'b1;
        edges(3);
        wake = 1'b0;                       // seen at one edge: asleep at once, then awake again
        edges(1);
        wake = 1'b1;
        edges(9);
        wake = 1'b0;                       // a glitch between edges, never sampled
        #10 wake = 1'b1;
        wait_valid(wait_n + NTRIM + NFRAME + 10, "modes", ok);
        sleep_now;
        wake = 1'b1;
        edges(8);
        wake = 1'b0;
        edges(4);
        if (pd !== 1'b1) fail("sleep_in_wait", "PD low after WAKE fell in WAITING");
        wait_valid(wait_n + NTRIM + NFRAME, "", ok);
        if (ok) fail("asleep", "VALID after WAKE fell in WAITING");
        group_end($sformatf("%0d codes across the mode changes", ncodes - n0));

        // summary
        $display("logic_tb: %0d half-cycle samples of every output", nsamples);
        for (int k = 0; k < nnames; k++)
            if (fcount[k] > MAXPRINT)
                $display("logic_tb: %s failed %0d times (%0d printed)", fname[k], fcount[k], MAXPRINT);
            else
                $display("logic_tb: %s failed %0d times", fname[k], fcount[k]);
        $display("failures = %0d", failures);
        $display("logic_tb: end");
        $finish;
    end

    initial begin
        #(LIMIT_NS);
        fail("watchdog", "the run did not end");
        $fatal(1, "logic_tb: watchdog");
    end
endmodule
