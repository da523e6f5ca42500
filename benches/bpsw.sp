* bpsw: one bottom-plate switch

.param vin_tr = 0.2
.csparam vdd_cs = {vdd}
.csparam vref_cs = {vref}
.csparam vin_cs = {vin_tr}

vdd vdda 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vrefp 100
vvin vins 0 dc {vin_tr}
rin vins vinp 500
vcm vcm 0 0.6
* logic: 1 ns edges, 50 ohm. SAMP high and D low while tracking; the two move on one edge.
vsamp samps 0 dc 0 pwl(0 {vdd} 10n {vdd} 11n 0 385n 0 386n {vdd} 3400n {vdd} 3401n 0)
rsamp samps samp 50
vd ds 0 dc 0 pwl(0 0 10n 0 11n {vdd} 135n {vdd} 136n 0 260n 0 261n {vdd} 385n {vdd} 386n 0
+ 1900n 0 1901n {vdd} 4900n {vdd} 4901n 0)
rd ds d 50
* DC test current for the on-resistances (a measuring instrument, +-1 uA)
itest 0 bp dc 0

xph vdda 0 samp tn tp en enb bpph
* the other 23 cells that bpph drives in the converter, D low, each on a 100 fF plate
x2 vdda 0 vinp vrefp bpx2 0 tn tp en enb bpsw
cx2 bpx2 0 100f
x3 vdda 0 vinp vrefp bpx3 0 tn tp en enb bpsw
cx3 bpx3 0 100f
x4 vdda 0 vinp vrefp bpx4 0 tn tp en enb bpsw
cx4 bpx4 0 100f
x5 vdda 0 vinp vrefp bpx5 0 tn tp en enb bpsw
cx5 bpx5 0 100f
x6 vdda 0 vinp vrefp bpx6 0 tn tp en enb bpsw
cx6 bpx6 0 100f
x7 vdda 0 vinp vrefp bpx7 0 tn tp en enb bpsw
cx7 bpx7 0 100f
x8 vdda 0 vinp vrefp bpx8 0 tn tp en enb bpsw
cx8 bpx8 0 100f
x9 vdda 0 vinp vrefp bpx9 0 tn tp en enb bpsw
cx9 bpx9 0 100f
x10 vdda 0 vinp vrefp bpx10 0 tn tp en enb bpsw
cx10 bpx10 0 100f
x11 vdda 0 vinp vrefp bpx11 0 tn tp en enb bpsw
cx11 bpx11 0 100f
x12 vdda 0 vinp vrefp bpx12 0 tn tp en enb bpsw
cx12 bpx12 0 100f
x13 vdda 0 vinp vrefp bpx13 0 tn tp en enb bpsw
cx13 bpx13 0 100f
x14 vdda 0 vinp vrefp bpx14 0 tn tp en enb bpsw
cx14 bpx14 0 100f
x15 vdda 0 vinp vrefp bpx15 0 tn tp en enb bpsw
cx15 bpx15 0 100f
x16 vdda 0 vinp vrefp bpx16 0 tn tp en enb bpsw
cx16 bpx16 0 100f
x17 vdda 0 vinp vrefp bpx17 0 tn tp en enb bpsw
cx17 bpx17 0 100f
x18 vdda 0 vinp vrefp bpx18 0 tn tp en enb bpsw
cx18 bpx18 0 100f
x19 vdda 0 vinp vrefp bpx19 0 tn tp en enb bpsw
cx19 bpx19 0 100f
x20 vdda 0 vinp vrefp bpx20 0 tn tp en enb bpsw
cx20 bpx20 0 100f
x21 vdda 0 vinp vrefp bpx21 0 tn tp en enb bpsw
cx21 bpx21 0 100f
x22 vdda 0 vinp vrefp bpx22 0 tn tp en enb bpsw
cx22 bpx22 0 100f
x23 vdda 0 vinp vrefp bpx23 0 tn tp en enb bpsw
cx23 bpx23 0 100f
x24 vdda 0 vinp vrefp bpx24 0 tn tp en enb bpsw
cx24 bpx24 0 100f
x1 vdda 0 vinp vrefp bp d tn tp en enb bpsw
* the 16 Cu plate: bottom (c1, met3) on BP, top (c0, capm) on VCM
xcp vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 mult=16 m=16

* gear: trapezoidal integration rings on the supply current and spoils the idle mean
.option reltol=1e-4 method=gear

.control
* ---- TG on-resistance, SAMP high, D low, VIN swept 0 to 1.2 V with +1 uA and -1 uA into BP
* (each analysis makes a new plot: results are read back through the plot's name)
alter vsamp dc = $&vdd_cs
alter vd dc = 0
alter itest dc = 1u
dc vvin 0 1.2 0.01
set pa = $curplot
let dv1 = v(bp) - v(vinp)
let vpin = v(vinp)
alter itest dc = -1u
dc vvin 0 1.2 0.01
set pb = $curplot
let dv2 = v(bp) - v(vinp)
let rtg = abs({$pa}.dv1 - dv2) / 2e-6
let k = 0
let imax = 0
let n = length(rtg)
while k < n
  if rtg[k] > rtg[imax]
    let imax = k
  end
  let k = k + 1
end
let ronmax = rtg[imax]
let ron_max_kohm = ronmax / 1e3
let vin_at_max_v = {$pa}.vpin[imax]
echo "ron_max_kohm = $&ron_max_kohm"
echo "vin_at_max_v = $&vin_at_max_v"
let ron_min_kohm = vecmin(rtg) / 1e3
echo "ron_min_kohm = $&ron_min_kohm"

* ---- the plate's capacitance at this corner (the kit's MIM value, m = 16), and R_on * C
op
let c_plate = @c.xcp.c1[capacitance]
let c_plate_ff = c_plate * 1e15
let rc_ns = {$pb}.ronmax * c_plate * 1e9
echo "c_plate_ff = $&c_plate_ff"
echo "rc_ns = $&rc_ns"

* ---- plate switches, SAMP low: D = 1 (to VREF), D = 0 (to VSSA)
alter vsamp dc = 0
alter vd dc = $&vdd_cs
alter itest dc = 1u
op
set p1 = $curplot
let a1 = v(bp) - v(vrefp)
alter itest dc = -1u
op
let a2 = v(bp) - v(vrefp)
let ron_vref_kohm = abs({$p1}.a1 - a2) / 2e-6 / 1e3
echo "ron_vref_kohm = $&ron_vref_kohm"
alter vd dc = 0
alter itest dc = 1u
op
set p2 = $curplot
let b1 = v(bp)
alter itest dc = -1u
op
let b2 = v(bp)
let ron_vssa_kohm = abs({$p2}.b1 - b2) / 2e-6 / 1e3
echo "ron_vssa_kohm = $&ron_vssa_kohm"

* ---- transient: the edges of a conversion, then the static states
alter itest dc = 0
alter vsamp dc = 0
alter vd dc = 0
save v(bp) v(vinp) v(vrefp) i(vdd) i(vrefs) v(tn) v(tp) v(x1.pg) v(x1.ng)
tran 0.01n 6400n 0 0.1n
let half = vdd_cs / 2
let eref = abs(v(bp) - v(vrefp))
let egnd = abs(v(bp))
let etrk = abs(v(bp) - vin_cs)
* settling: the last time the error leaves the 0.5 mV band inside each window
meas tran tx_ref when eref=0.5m fall=last from=11n to=135n
meas tran tx_gnd when egnd=0.5m fall=last from=136n to=260n
meas tran tx_trk when etrk=0.5m fall=last from=386n to=530n
let t_vref_ns = (tx_ref - 10n) * 1e9
let t_vssa_ns = (tx_gnd - 135n) * 1e9
let t_track_ns = (tx_trk - 385n) * 1e9
echo "t_vref_ns = $&t_vref_ns"
echo "t_vssa_ns = $&t_vssa_ns"
echo "t_track_ns = $&t_track_ns"
* break-before-make, 50 % crossings of the real gate nets
* SAMP falls (D rises): TG off (tp up) before M45 on (pg down)
meas tran s1 when v(tp)=$&half rise=1 from=10n to=60n
meas tran s2 when v(x1.pg)=$&half fall=1 from=10n to=60n
* D falls: M45 off (pg up) before M46 on (ng up)
meas tran s3 when v(x1.pg)=$&half rise=1 from=135n to=185n
meas tran s4 when v(x1.ng)=$&half rise=1 from=135n to=185n
* D rises: M46 off (ng down) before M45 on (pg down)
meas tran s5 when v(x1.ng)=$&half fall=1 from=260n to=310n
meas tran s6 when v(x1.pg)=$&half fall=1 from=260n to=310n
* SAMP rises (D falls): M45 off (pg up) before the TG on (tn up)
meas tran s7 when v(x1.pg)=$&half rise=1 from=385n to=435n
meas tran s8 when v(tn)=$&half rise=1 from=385n to=435n
let bbm_sampfall_ns = (s2 - s1) * 1e9
let bbm_dfall_ns = (s4 - s3) * 1e9
let bbm_drise_ns = (s6 - s5) * 1e9
let bbm_samprise_ns = (s8 - s7) * 1e9
echo "bbm_sampfall_ns = $&bbm_sampfall_ns"
echo "bbm_dfall_ns = $&bbm_dfall_ns"
echo "bbm_drise_ns = $&bbm_drise_ns"
echo "bbm_samprise_ns = $&bbm_samprise_ns"
let bbm_min_ns = bbm_sampfall_ns
if bbm_dfall_ns < bbm_min_ns
  let bbm_min_ns = bbm_dfall_ns
end
if bbm_drise_ns < bbm_min_ns
  let bbm_min_ns = bbm_drise_ns
end
if bbm_samprise_ns < bbm_min_ns
  let bbm_min_ns = bbm_samprise_ns
end
echo "bbm_min_ns = $&bbm_min_ns"
* charge from VREF (the source delivers -i(vrefs))
meas tran qa integ i(vrefs) from=134n to=200n
meas tran qb integ i(vrefs) from=384n to=450n
meas tran qc integ i(vrefs) from=259n to=325n
let q_short_fc = abs(qa) * 1e15
if abs(qb) * 1e15 > q_short_fc
  let q_short_fc = abs(qb) * 1e15
end
let q_plate_fc = abs(qc) * 1e15
echo "q_short_fc = $&q_short_fc"
echo "q_plate_fc = $&q_plate_fc"
* idle supply current in the four static states (SAMP, D) = (1,0) (1,1) (0,1) (0,0), each held
* 1.5 us: the last 0.3 us of each, after the floating stack nodes have leaked to rest
meas tran w1 avg i(vdd) from=1600n to=1900n
meas tran w2 avg i(vdd) from=3100n to=3400n
meas tran w3 avg i(vdd) from=4600n to=4900n
meas tran w4 avg i(vdd) from=6100n to=6400n
let idle_na = abs(w1)
if abs(w2) > idle_na
  let idle_na = abs(w2)
end
if abs(w3) > idle_na
  let idle_na = abs(w3)
end
if abs(w4) > idle_na
  let idle_na = abs(w4)
end
let idle_na = idle_na * 1e9
echo "idle_na = $&idle_na"
.endc
.end
