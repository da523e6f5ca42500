* trim_ctrl: comp trimmed by the product's controller, then its residual threshold, one mismatch sample.
* Deck template of benches/trim.py, which fills the @...@ fields; it draws the same mismatch sample
* as trim_raw.sp: the same header and seed, comp instantiated first and identically, then the same
* loads in the same order, and no other part with random parameters.
* rtl/sar_ctrl.sv runs in Icarus through d_cosim (build/rtl/sar_ctrl.vvp from `make rtl`), as in the
* converter: ins {clk, rst_n, wake, comp}, outs {pd, samp, st, dp[9:0], clkc, trim[4:0], hs, dout[9:0],
* valid}; CLKC, TRIM4..0 and HS reach the comparator through dac_bridges (0 / VDDA, 1 ns edges).
* CLK 16 MHz, RST_N released at 100 ns, WAKE up at 200 ns, all through 50 ohm with 1 ns edges. The print
* step 0.113 ns keeps the print times off the clock's breakpoints (with 0.1 ns the print time at the
* 32nd clock edge fell 1e-22 s from the breakpoint and ngspice stopped: timestep too small).
* The comparator's inputs sit at VCM through the wait and the trim search (the differential source is 0;
* ST is held and SAMP low in the controller), then conversion frames run while the differential input
* ramps @VA@ .. @VB@ V from @TR0@ to @TEND@.
.include @HEADER@
.include @NETLIST@

vdd vdda 0 {vdd}
xdut vdda 0 inp inn clkc q trim4 trim3 trim2 trim1 trim0 hs comp
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
cq q 0 5f
aq [q] [d_q] qbridge
.model qbridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)

vcm cm 0 0.6
vdif dif 0 pwl(0 0 @TR0@ 0 @TR0P@ @VA@ @TEND@ @VB@)
epp pp cm dif 0 0.5
enn nn cm dif 0 -0.5
rsp pp inp 500
rsn nn inn 500

vclk clks 0 pulse(0 {vdd} 20n 1n 1n 30.25n 62.5n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 100n 0 101n {vdd})
rrst rsts rst_n 50
vwake wakes 0 pwl(0 0 200n 0 201n {vdd})
rwake wakes wake 50
aain [clk rst_n wake] [d_clk d_rst d_wake] inbridge
.model inbridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)

actl [d_clk d_rst d_wake d_q]
+ [d_pd d_samp d_st d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_clkc
+  d_t4 d_t3 d_t2 d_t1 d_t0 d_hs d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_valid] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["@VVP@"]
adac [d_clkc d_t4 d_t3 d_t2 d_t1 d_t0 d_hs] [clkc trim4 trim3 trim2 trim1 trim0 hs] outbridge
.model outbridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
+ input_load=1f)

.option method=gear reltol=1e-4 abstol=1e-13

.control
save v(clkc) v(q) v(dif) v(hs) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 0.113n @TSTOP@
let d1 = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]
let d2 = @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[delvto]
echo "delvto_m1 = $&d1"
echo "delvto_m2 = $&d2"
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(clkc) v(q) v(dif) v(hs) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
