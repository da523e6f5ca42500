* trim_raw: threshold of comp at one trim code, by bisection
.include @HEADER@
.include @NETLIST@

vdd vdda 0 {vdd}
xdut vdda 0 inp inn clkc q trim4 trim3 trim2 trim1 trim0 hs comp
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
* Q's load: the controller's input gate and its wire (estimate)
cq q 0 5f
aq [q] [dq] qbridge
.model qbridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)

* inputs: VCM +- dif/2 through 500 ohm onto the top-plate loads
vcm cm 0 0.6
epp pp cm dif 0 0.5
enn nn cm dif 0 -0.5
rsp pp inp 500
rsn nn inn 500

* CLKC 16 MHz from 100 ns (two warm-up decisions first), TRIM and HS held, through 50 ohm
vck ck 0 pulse(0 {vdd} 99.5n 1n 1n 30.25n 62.5n @NCLK@)
rck ck clkc 50
vt4 t4s 0 @T4@
vt3 t3s 0 @T3@
vt2 t2s 0 @T2@
vt1 t1s 0 @T1@
vt0 t0s 0 @T0@
vhs hss 0 @HS@
rt4 t4s trim4 50
rt3 t3s trim3 50
rt2 t2s trim2 50
rt1 t1s trim1 50
rt0 t0s trim0 50
rhs hss hs 50

* bisection (as in trim_ctrl.sp, HOLD for HS): 3.2 to 13.2 ns after each CLKC fall with HOLD low for
* 100 ns, dif moves by the step of decision n, @SPAN@ / 2^(n+1), down after Q = 1; the checks add
* @CHECK@ with the last step and -2 * @CHECK@ after the next decision. HOLD keeps the first two
* decisions out (the first one after the operating point can differ from the next ones)
vhold hold 0 pwl(0 {vdd} 140n {vdd} 141n 0)
abis [clkc hold] [b_ck b_hs] bisbridge
.model bisbridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
ab3 b_ck b_ck3 bisd3
ab13 b_ck b_ck13 bisd13
.model bisd3 d_buffer(rise_delay=3n fall_delay=3n input_load=1f)
.model bisd13 d_buffer(rise_delay=13.1n fall_delay=13.1n input_load=1f)
ahd b_hs b_hsd bisdhs
.model bisdhs d_buffer(rise_delay=0.1n fall_delay=100n input_load=1f)
an3 b_ck3 b_nck3 bisinv
anh b_hsd b_nhs bisinv
.model bisinv d_inverter(rise_delay=0.1n fall_delay=0.1n input_load=1f)
awin [b_nck3 b_ck13 b_nhs] b_win bisand
.model bisand d_and(rise_delay=0.1n fall_delay=0.1n input_load=1f)
anw b_win b_nwin bisinv
apu b_one bispu
.model bispu d_pullup(load=1f)
ac0 b_one b_nwin null null b_c0 b_c0n bistff
ac1 b_one b_c0n null null b_c1 b_c1n bistff
ac2 b_one b_c1n null null b_c2 b_c2n bistff
ac3 b_one b_c2n null null b_c3 b_c3n bistff
ac4 b_one b_c3n null null b_c4 b_c4n bistff
.model bistff d_tff(clk_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=0.1n fall_delay=0.1n
+ t_load=1f clk_load=1f set_load=1f reset_load=1f)
abd [b_win b_c0 b_c1 b_c2 b_c3 b_c4] [win c0 c1 c2 c3 c4] bisdac
.model bisdac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=0.1n t_fall=0.1n input_load=1f)
bn ndec 0 v = v(c0) + 2 * v(c1) + 4 * v(c2) + 8 * v(c3) + 16 * v(c4)
bstep 0 dif i = 1m * v(win) * ((v(ndec) < @NSTEP@ - 0.5 ? @S0@ * pow(2, -v(ndec)) : 0)
+ * (v(q) > v(vdda) / 2 ? -1 : 1) + (abs(v(ndec) - @NSTEP@ + 1) < 0.5 ? @C0@ : 0)
+ + (abs(v(ndec) - @NSTEP@) < 0.5 ? -2 * @C0@ : 0))
cdif dif 0 1n
rdif dif 0 1e12

* bypass: a device that moved less than the tolerances keeps its last evaluation; thresholds within
* the bisection's 0.029 mV bracket of the run without it, same trim codes, 36 % less CPU (trim at
* ff_hot, samples 1 and 2: raw 2.7538 / -4.5683 mV without, 2.7524 / -4.5946 with; 2026-12-26)
.option method=gear reltol=1e-4 abstol=1e-13 bypass=1

.control
set wr_singlescale
set wr_vecnames
save v(clkc) v(q) v(dif)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let d1 = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]
let d2 = @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[delvto]
echo "delvto_m1 = $&d1"
echo "delvto_m2 = $&d2"
wrdata @OUT@ v(clkc) v(q) v(dif)
.endc
.end
