* trim_raw: the raw threshold of comp (TRIM = 16, HS = 0) for one mismatch sample.
* Deck template of benches/trim.py, which fills the @...@ fields; it draws the same mismatch sample
* as trim_ctrl.sp: the same header and seed, comp instantiated first and identically, then the same
* loads in the same order, and no other part with random parameters.
* Inputs: VCM = 0.6 V +- half the differential ramp, 500 ohm, a 1.1 pF cap_mim_m3_1 on each input
* (the CDAC top plate). CLKC 16 MHz, TRIM4..0 and HS static, all through 50 ohm with 1 ns edges.
* Q into an adc_bridge (the controller's input) and 5 fF. The print step 0.113 ns keeps the print times
* off the clock's breakpoints (with 0.1 ns one of them fell 1e-22 s from a breakpoint and ngspice
* stopped: timestep too small). The ramp @VA@ .. @VB@ V rises linearly
* from the first CLKC rise (100 ns) to the last one.
.include @HEADER@
.include @NETLIST@

vdd vdda 0 {vdd}
xdut vdda 0 inp inn clkc q trim4 trim3 trim2 trim1 trim0 hs comp
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
cq q 0 5f
aq [q] [dq] qbridge
.model qbridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)

vcm cm 0 0.6
vdif dif 0 pwl(0 @VA@ 100n @VA@ @TEND@ @VB@)
epp pp cm dif 0 0.5
enn nn cm dif 0 -0.5
rsp pp inp 500
rsn nn inn 500

vck ck 0 pulse(0 {vdd} 99.5n 1n 1n 30.25n 62.5n @NCLK@)
rck ck clkc 50
vt4 t4s 0 {vdd}
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
vhs hss 0 0
rt4 t4s trim4 50
rt3 t3s trim3 50
rt2 t2s trim2 50
rt1 t1s trim1 50
rt0 t0s trim0 50
rhs hss hs 50

.option method=gear reltol=1e-4 abstol=1e-13

.control
save v(clkc) v(q) v(dif)
tran 0.113n @TSTOP@
let d1 = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]
let d2 = @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[delvto]
echo "delvto_m1 = $&d1"
echo "delvto_m2 = $&d2"
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(clkc) v(q) v(dif)
.endc
.end
