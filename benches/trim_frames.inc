* trim_frames.inc: the controller, its trim and a frame read by bisection

* CLK 16 MHz, RST_N, WAKE through 50 ohm; the controller drives the analog through 0.5 ns edges
vclk clks 0 pulse(0 {vdd} 20n 1n 1n 30.25n 62.5n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 50n 0 51n {vdd})
rrst rsts rst_n 50
vwake wakes 0 pwl(0 0 150n 0 151n {vdd})
rwake wakes wake 50
aain [clk rst_n wake q] [d_clk d_rst d_wake d_q] inbridge
.model inbridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)

actl [d_clk d_rst d_wake d_q]
+ [d_pd d_samp d_st d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_clkc
+  d_t4 d_t3 d_t2 d_t1 d_t0 d_hs d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_valid] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["@VVP@"]
adac [d_pd d_samp d_st d_clkc d_t4 d_t3 d_t2 d_t1 d_t0 d_hs] [pd samp st clkc trim4 trim3 trim2 trim1 trim0 hs]
+ outbridge
.model outbridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n
+ input_load=1f)

* bisection in the first frame after the search, 3.2 to 13.2 ns after each CLKC fall with HS low for
* 100 ns (not after the search's last vote): the frame's first decision (n = 0) follows the track and
* is not used; dif moves by @SPAN@ / 2^n after decision n (1..7), down after Q = 1, then checks at
* +@CHECK@ and -@CHECK@ from where it ended (decisions 8 and 9)
abis [clkc hs] [b_ck b_hs] bisbridge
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
bstep 0 dif i = 1m * v(win) * ((v(ndec) > 0.5 && v(ndec) < 7.5 ? @S0@ * pow(2, 1 - v(ndec)) : 0)
+ * (v(q) > v(vdda) / 2 ? -1 : 1) + (abs(v(ndec) - 7) < 0.5 ? @C0@ : 0) + (abs(v(ndec) - 8) < 0.5 ? -2 * @C0@ : 0))
cdif dif 0 1n
rdif dif 0 1e12
* the input that the plates take: in each window u moves until TOPN - TOPP equals dif (tau about
* 1 ns), so that the kicks that a frame's decisions leave on the floating plates do not add up
bsrv 0 u i = v(win) * (v(dif) - v(topn) + v(topp))
cu u 0 1n
ru u 0 1e12

* tolerances: on @CHECKED@, the trim's decisions here were those at reltol 1e-5 and at 1e-6 with
* 0.25 ns steps, and the threshold within 0.07 mV of theirs; bypass keeps a device's last evaluation
* while it moves less than them
.option method=gear reltol=@RELTOL@ abstol=@ABSTOL@ vntol=@VNTOL@ bypass=@BYPASS@

.control
set wr_singlescale
set wr_vecnames
save v(clkc) v(q) v(dif) v(topn) v(topp) v(@VCM@) v(st) v(hs) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(ndec)
stop when v(ndec) > @NSTOP@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let d1 = @m.@CMP@.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]
let d2 = @m.@CMP@.xm2.msky130_fd_pr__pfet_01v8_lvt[delvto]
echo "delvto_m1 = $&d1"
echo "delvto_m2 = $&d2"
wrdata @OUT@ v(clkc) v(q) v(dif) v(topn) v(topp) v(@VCM@) v(st) v(hs) v(trim4) v(trim3) v(trim2) v(trim1)
+ v(trim0) v(ndec)
.endc
.end
