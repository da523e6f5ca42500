* refsettle: VREFBUF settling under the CDAC's worst steps

* supply, reference input, inputs at mid-scale
vdd vdda 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vrefin 1k
vinps inps 0 0.6
vinns inns 0 0.6
rinp inps vinp 500
rinn inns vinn 500

* PD low, Rz trim nominal
vpd pds 0 0
rpd pds pd 50
vrzt1 rzt1 0 0
vrzt0 rzt0 0 0

* steps on the controller's edges, after a track at mid-scale from the operating point
*   80 ns     SAMP falls, DP = 1000000000: the MSB trial
*   267.5 ns  DP = 0100000000: bit 8 after a rejected MSB
*   455 ns    DP = 1111111110, then 1111111111 at 642.5 ns (not judged)
*   830 ns    SAMP rises, DP = 0: every plate back to the track state from code 1023
* ST falls 1.5 cycles before SAMP (the sampling instant)
vst sts 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rst sts st 50
vsamp samps 0 pwl(0 {vdd} 80n {vdd} 81n 0 830n 0 831n {vdd})
rsamp samps samp 50

vdp9 dp9s 0 pwl(0 0 80n 0 81n {vdd} 267.5n {vdd} 268.5n 0 455n 0 456n {vdd} 830n {vdd} 831n 0)
vdp8 dp8s 0 pwl(0 0 267.5n 0 268.5n {vdd} 830n {vdd} 831n 0)
vdpx dpxs 0 pwl(0 0 455n 0 456n {vdd} 830n {vdd} 831n 0)
vdp0 dp0s 0 pwl(0 0 642.5n 0 643.5n {vdd} 830n {vdd} 831n 0)
rdp9 dp9s dp9 50
rdp8 dp8s dp8 50
rdp7 dpxs dp7 50
rdp6 dpxs dp6 50
rdp5 dpxs dp5 50
rdp4 dpxs dp4 50
rdp3 dpxs dp3 50
rdp2 dpxs dp2 50
rdp1 dpxs dp1 50
rdp0 dp0s dp0 50

* the analog core, its comparator idle (TRIM 16): only its inputs load the top plates; one CLKC
* pulse while the top plates sit on VCM takes its latch off the balanced operating point
vclkc clkc 0 pwl(0 0 10n 0 11n {vdd} 30n {vdd} 31n 0)
vtrim4 trim4 0 {vdd}
vtrimx trimx 0 0
vhs hs 0 0
xa vdda 0 vrefin vinp vinn rzt1 rzt0 pd samp st dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ clkc trim4 trimx trimx trimx trimx hs q topp topn analog
* Q's load: the controller's input gate and its wire (estimate)
cq q 0 5f

.include $ROOT/spice/refbuf.spice
.include $ROOT/spice/dac2.spice
.include $ROOT/spice/analog.spice

.control
set num_threads=1
save v(xa.vrefbuf) v(vrefin) v(samp) v(dp9) i(vdd)
tran 0.05n 1000n 0 0.5n

* the operating point must be the running buffer
let v0 = v(xa.vrefbuf)[0]
let voff_mv = (v0 - v(vrefin)[0]) * 1e3
* VDDA current while tracking, after the CLKC pulse
meas tran idd_avg avg i(vdd) from=40n to=50n
let idd_ua = -idd_avg * 1e6
echo "voff_mv = $&voff_mv"
echo "idd_ua = $&idd_ua"
if abs(voff_mv) > 20
  echo "refsettle: VREFBUF is $&v0 V at the operating point, not the buffered VREFIN; no figures"
  quit 1
end

* VREFBUF, SAMP and DP9 for benches/settle.py (error 125 ns after each step, in LSB)
let vb = v(xa.vrefbuf)
let samp = v(samp)
let dp9 = v(dp9)
set wr_singlescale
set wr_vecnames
wrdata refsettle.dat vb samp dp9
.endc
.end
