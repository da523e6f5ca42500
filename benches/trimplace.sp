* trimplace: comp trimmed by the controller in place
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/refbuf.spice
.include @ROOT@/spice/dac2.spice
.include @ROOT@/spice/analog.spice

vdd vdda 0 {vdd}

* reference input 1.2 V through 1 kohm; both inputs at the common mode through 500 ohm; Rz nominal
vrefs vrefs 0 {vref}
rref vrefs vrefin 1k
vinps inps 0 0.6
vinns inns 0 0.6
rinp inps vinp 500
rinn inns vinn 500
vrzt1 rzt1 0 0
vrzt0 rzt0 0 0

* the analog core, its top plates brought out
xa vdda 0 vrefin vinp vinn rzt1 rzt0 pd samp st dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ clkc trim4 trim3 trim2 trim1 trim0 hs q topp topn analog
* Q's load: the controller's input gate and its wire (estimate)
cq q 0 5f

* the input: 20 fF onto each top plate from a source that moves 60 x -+u/2 from each frame's first
* trial edge (SAMP's fall) to its next track, so that the plates take about +-u/2 (u: trim_frames.inc)
cinp topp injp 20f
cinn topn injn 20f
binp injp 0 v = -30 * v(u) * (1 - v(samp) / v(vdda))
binn injn 0 v = 30 * v(u) * (1 - v(samp) / v(vdda))

* the bottom plates: the controller's DP through the search, then the bit 9 trial (mid-scale) held
* through the frames, so that the comparator sees the input alone
ahsb d_hs d_hsb dpinv
ash d_one d_hs null null d_sh null dpff
afr d_sh d_hsb null null d_fr d_frb dpff
apu1 d_one dppu
adb9 [d_dp9 d_fr] d_b9 dpor
adb8 [d_dp8 d_frb] d_b8 dpand
adb7 [d_dp7 d_frb] d_b7 dpand
adb6 [d_dp6 d_frb] d_b6 dpand
adb5 [d_dp5 d_frb] d_b5 dpand
adb4 [d_dp4 d_frb] d_b4 dpand
adb3 [d_dp3 d_frb] d_b3 dpand
adb2 [d_dp2 d_frb] d_b2 dpand
adb1 [d_dp1 d_frb] d_b1 dpand
adb0 [d_dp0 d_frb] d_b0 dpand
.model dpinv d_inverter(rise_delay=0.1n fall_delay=0.1n input_load=1f)
.model dpff d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n ic=0 rise_delay=0.1n fall_delay=0.1n)
.model dppu d_pullup(load=1f)
.model dpor d_or(rise_delay=0.1n fall_delay=0.1n input_load=1f)
.model dpand d_and(rise_delay=0.1n fall_delay=0.1n input_load=1f)
adp [d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] [dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0] outbridge
