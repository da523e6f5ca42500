* cdac: both halves with their switches

.csparam vref_cs = {vref}
.csparam vdd_cs = {vdd}

vdd vdda 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 100
vpd pd 0 0
* ST low: the wake boost stays off
xvcm vdda vref 0 pd 0 0 0 vcm vcm

vinps vinps 0 pwl(0 0.6 30n 0.6 31n 0.9 250n 0.9 251n 0)
rinp vinps vinp 500
vinns vinns 0 pwl(0 0.6 30n 0.6 31n 0.3 250n 0.3 251n 1.2)
rinn vinns vinn 500

* Frame 0 (the operating point): both halves track 0.6 V, TOP on VCM, L on VSSA. ST falls at
* 10 ns; SAMP falls at 20 ns with the previous code (P 1000000000, BD_P on VSSA; N the complement,
* BD_N on VREF), which leaves both TOPs at VCM.
* The inputs step to 0.9 / 0.3 V at 30 ns. Frame A: edge 0 at 60 ns, ST falls at 154 ns, SAMP at
* 185 ns. Frame B: inputs to 0 / 1.2 V at 250 ns, edge 0 at 300 ns, ST falls at 394 ns, SAMP at 425 ns.
* Every input step keeps the common mode at 0.6 V, as a differential input does, so the two halves'
* kicks on VCM cancel (the vcm cell's 60 k / 3.6 pF would take ~1 us to recover from a common one).
vst sts 0 dc 0 pwl(0 {vdd} 10n {vdd} 11n 0 60n 0 61n {vdd} 154n {vdd} 155n 0 300n 0 301n {vdd} 394n {vdd} 395n 0)
rst sts st 50
vsamp samps 0 dc 0 pwl(0 {vdd} 20n {vdd} 21n 0 60n 0 61n {vdd} 185n {vdd} 186n 0 300n 0 301n {vdd} 425n {vdd} 426n 0)
rsamp samps samp 50

* P-side codes: 1000000000 after frame 0 (the code of 0.6 / 0.6 V), 1100000000 after frame A (the code
* of 0.9 / 0.3 V), BD_P on VSSA; after frame B every P plate on VSSA, then one plate at a time on VREF,
* 250 ns apart from 550 ns
vdp9 dp9s 0 pwl(0 0 20n 0 21n {vdd} 425n {vdd} 426n 0 550n 0 551n {vdd} 675n {vdd} 676n 0)
vdp8 dp8s 0 pwl(0 0 185n 0 186n {vdd} 425n {vdd} 426n 0 800n 0 801n {vdd} 925n {vdd} 926n 0)
vdp7 dp7s 0 pwl(0 0 1050n 0 1051n {vdd} 1175n {vdd} 1176n 0)
vdp6 dp6s 0 pwl(0 0 1300n 0 1301n {vdd} 1425n {vdd} 1426n 0)
vdp5 dp5s 0 pwl(0 0 1550n 0 1551n {vdd} 1675n {vdd} 1676n 0)
vdp4 dp4s 0 pwl(0 0 1800n 0 1801n {vdd} 1925n {vdd} 1926n 0)
vdp3 dp3s 0 pwl(0 0 2050n 0 2051n {vdd} 2175n {vdd} 2176n 0)
vdp2 dp2s 0 pwl(0 0 2300n 0 2301n {vdd} 2425n {vdd} 2426n 0)
vdp1 dp1s 0 pwl(0 0 2550n 0 2551n {vdd} 2675n {vdd} 2676n 0)
vdp0 dp0s 0 pwl(0 0 2800n 0 2801n {vdd} 2925n {vdd} 2926n 0)
vdpd dpds 0 pwl(0 0 3050n 0 3051n {vdd} 3175n {vdd} 3176n 0)
rdp9 dp9s dp9 50
rdp8 dp8s dp8 50
rdp7 dp7s dp7 50
rdp6 dp6s dp6 50
rdp5 dp5s dp5 50
rdp4 dp4s dp4 50
rdp3 dp3s dp3 50
rdp2 dp2s dp2 50
rdp1 dp1s dp1 50
rdp0 dp0s dp0 50
rdpd dpds dpd 50
* N-side codes: the complements with BD_N on VREF: 0111111111, then 0011111111, then 1111111111 after
* frame B (the code of 1.2 V), so that both TOPs sit at VCM after each SAMP fall
vdn9 dn9s 0 pwl(0 0 425n 0 426n {vdd})
vdn8 dn8s 0 pwl(0 0 20n 0 21n {vdd} 185n {vdd} 186n 0 425n 0 426n {vdd})
vdnx dnxs 0 pwl(0 0 20n 0 21n {vdd})
rdn9 dn9s dn9 50
rdn8 dn8s dn8 50
rdn7 dnxs dn7 50
rdn6 dnxs dn6 50
rdn5 dnxs dn5 50
rdn4 dnxs dn4 50
rdn3 dnxs dn3 50
rdn2 dnxs dn2 50
rdn1 dnxs dn1 50
rdn0 dnxs dn0 50

* DC test current into TOP_P for the top switch's on-resistance (a measuring instrument)
itest 0 topp dc 0

* both halves as in the converter (spice/dac2.spice), PD low
xd vdda 0 vinp vinn vref vcm pd samp st dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpd
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 topp topn lp ln dac2
* comparator inputs (estimate)
ccompp topp 0 10f
ccompn topn 0 10f

.include $ROOT/spice/dac2.spice

.option reltol=1e-4 method=gear

.control
* ---- top switch on-resistance: ST and SAMP high, +-1 uA into TOP_P
alter vst dc = $&vdd_cs
alter vsamp dc = $&vdd_cs
alter itest dc = 1u
op
set p1 = $curplot
let a1 = v(topp) - v(vcm)
alter itest dc = -1u
op
let a2 = v(topp) - v(vcm)
let ron_top_kohm = abs({$p1}.a1 - a2) / 2e-6 / 1e3
echo "ron_top_kohm = $&ron_top_kohm"
alter itest dc = 0
alter vst dc = 0
alter vsamp dc = 0

save v(topp) v(topn) v(vcm) v(vref) v(vinp) v(vinn) v(lp) v(ln) v(xd.bps) v(xd.bns)
+ v(xd.bp9) v(xd.bp8) v(xd.bp7) v(xd.bp6) v(xd.bp5) v(xd.bp4) v(xd.bp3) v(xd.bp2) v(xd.bp1) v(xd.bp0) v(xd.bpd)
+ v(xd.bn9) v(xd.bn8) v(xd.bn7) v(xd.bn6) v(xd.bn5) v(xd.bn4) v(xd.bn3) v(xd.bn2) v(xd.bn1) v(xd.bn0) v(xd.bnd)
tran 0.05n 3300n 0 0.5n

* ---- frame A: errors when ST falls (its 50 % point is at 154.5 ns; read at 154 ns)
meas tran tpa find v(topp) at=154n
meas tran tna find v(topn) at=154n
meas tran vca find v(vcm) at=154n
let trk_top_mv = abs(tpa - vca)
if abs(tna - vca) > trk_top_mv
  let trk_top_mv = abs(tna - vca)
end
let trk_top_mv = trk_top_mv * 1e3
echo "trk_top_mv = $&trk_top_mv"
let ep = abs(v(xd.bp9) - v(vinp))
let ep = ep + (abs(v(xd.bp8) - v(vinp)) - ep) * (abs(v(xd.bp8) - v(vinp)) gt ep)
let ep = ep + (abs(v(xd.bp7) - v(vinp)) - ep) * (abs(v(xd.bp7) - v(vinp)) gt ep)
let ep = ep + (abs(v(xd.bp6) - v(vinp)) - ep) * (abs(v(xd.bp6) - v(vinp)) gt ep)
let ep = ep + (abs(v(xd.bp5) - v(vinp)) - ep) * (abs(v(xd.bp5) - v(vinp)) gt ep)
let ep = ep + (abs(v(xd.bp4)) - ep) * (abs(v(xd.bp4)) gt ep)
let ep = ep + (abs(v(xd.bp3)) - ep) * (abs(v(xd.bp3)) gt ep)
let ep = ep + (abs(v(xd.bp2)) - ep) * (abs(v(xd.bp2)) gt ep)
let ep = ep + (abs(v(xd.bp1)) - ep) * (abs(v(xd.bp1)) gt ep)
let ep = ep + (abs(v(xd.bp0)) - ep) * (abs(v(xd.bp0)) gt ep)
let ep = ep + (abs(v(xd.bpd)) - ep) * (abs(v(xd.bpd)) gt ep)
let ep = ep + (abs(v(xd.bps) - v(vinp)) - ep) * (abs(v(xd.bps) - v(vinp)) gt ep)
let ep = ep + (abs(v(xd.bn9) - v(vinn)) - ep) * (abs(v(xd.bn9) - v(vinn)) gt ep)
let ep = ep + (abs(v(xd.bn8) - v(vinn)) - ep) * (abs(v(xd.bn8) - v(vinn)) gt ep)
let ep = ep + (abs(v(xd.bn7) - v(vinn)) - ep) * (abs(v(xd.bn7) - v(vinn)) gt ep)
let ep = ep + (abs(v(xd.bn6) - v(vinn)) - ep) * (abs(v(xd.bn6) - v(vinn)) gt ep)
let ep = ep + (abs(v(xd.bn5) - v(vinn)) - ep) * (abs(v(xd.bn5) - v(vinn)) gt ep)
let ep = ep + (abs(v(xd.bn4)) - ep) * (abs(v(xd.bn4)) gt ep)
let ep = ep + (abs(v(xd.bn3)) - ep) * (abs(v(xd.bn3)) gt ep)
let ep = ep + (abs(v(xd.bn2)) - ep) * (abs(v(xd.bn2)) gt ep)
let ep = ep + (abs(v(xd.bn1)) - ep) * (abs(v(xd.bn1)) gt ep)
let ep = ep + (abs(v(xd.bn0)) - ep) * (abs(v(xd.bn0)) gt ep)
let ep = ep + (abs(v(xd.bnd)) - ep) * (abs(v(xd.bnd)) gt ep)
let ep = ep + (abs(v(xd.bns) - v(vinn)) - ep) * (abs(v(xd.bns) - v(vinn)) gt ep)
meas tran epa find ep at=154n
let trk_plate_mv = epa * 1e3
echo "trk_plate_mv = $&trk_plate_mv"

* ---- frame B: the top switch's charge injection when ST falls (inputs and plates at 0 V)
meas tran ti0 find v(topp) at=393n
meas tran ti1 find v(topp) at=420n
let inj_mv = (ti1 - ti0) * 1e3
echo "inj_mv = $&inj_mv"

* ---- frame B: plate weights, each step read 5 ns before its edge and 120 ns after
meas tran a9 find v(topp) at=545n
meas tran b9 find v(topp) at=670n
meas tran a8 find v(topp) at=795n
meas tran b8 find v(topp) at=920n
meas tran a7 find v(topp) at=1045n
meas tran b7 find v(topp) at=1170n
meas tran a6 find v(topp) at=1295n
meas tran b6 find v(topp) at=1420n
meas tran a5 find v(topp) at=1545n
meas tran b5 find v(topp) at=1670n
meas tran a4 find v(topp) at=1795n
meas tran b4 find v(topp) at=1920n
meas tran a3 find v(topp) at=2045n
meas tran b3 find v(topp) at=2170n
meas tran a2 find v(topp) at=2295n
meas tran b2 find v(topp) at=2420n
meas tran a1 find v(topp) at=2545n
meas tran b1 find v(topp) at=2670n
meas tran a0 find v(topp) at=2795n
meas tran b0 find v(topp) at=2920n
meas tran ad find v(topp) at=3045n
meas tran bd find v(topp) at=3170n
meas tran vr9 find v(vref) at=670n
let s9 = b9 - a9
let step_msb_v = s9
echo "step_msb_v = $&step_msb_v"
let atten_pct = (1 - s9 / (vr9 * 16 / 33)) * 100
echo "atten_pct = $&atten_pct"
let w8_lsb = 512 * (b8 - a8) / s9
let w7_lsb = 512 * (b7 - a7) / s9
let w6_lsb = 512 * (b6 - a6) / s9
let w5_lsb = 512 * (b5 - a5) / s9
let w4_lsb = 512 * (b4 - a4) / s9
let w3_lsb = 512 * (b3 - a3) / s9
let w2_lsb = 512 * (b2 - a2) / s9
let w1_lsb = 512 * (b1 - a1) / s9
let w0_lsb = 512 * (b0 - a0) / s9
let wd_lsb = 512 * (bd - ad) / s9
echo "w8_lsb = $&w8_lsb"
echo "w7_lsb = $&w7_lsb"
echo "w6_lsb = $&w6_lsb"
echo "w5_lsb = $&w5_lsb"
echo "w4_lsb = $&w4_lsb"
echo "w3_lsb = $&w3_lsb"
echo "w2_lsb = $&w2_lsb"
echo "w1_lsb = $&w1_lsb"
echo "w0_lsb = $&w0_lsb"
echo "wd_lsb = $&wd_lsb"
let err_max_lsb = abs(w8_lsb - 256)
let e = abs(w7_lsb - 128)
if e > err_max_lsb
  let err_max_lsb = e
end
let e = abs(w6_lsb - 64)
if e > err_max_lsb
  let err_max_lsb = e
end
let e = abs(w5_lsb - 32)
if e > err_max_lsb
  let err_max_lsb = e
end
let e = abs(w4_lsb - 16)
if e > err_max_lsb
  let err_max_lsb = e
end
let e = abs(w3_lsb - 8)
if e > err_max_lsb
  let err_max_lsb = e
end
let e = abs(w2_lsb - 4)
if e > err_max_lsb
  let err_max_lsb = e
end
let e = abs(w1_lsb - 2)
if e > err_max_lsb
  let err_max_lsb = e
end
let e = abs(w0_lsb - 1)
if e > err_max_lsb
  let err_max_lsb = e
end
let e = abs(wd_lsb - 1)
if e > err_max_lsb
  let err_max_lsb = e
end
echo "err_max_lsb = $&err_max_lsb"
let lo5 = w4_lsb + w3_lsb + w2_lsb + w1_lsb + w0_lsb
let dnl_b5_lsb = w5_lsb - lo5 - 1
echo "dnl_b5_lsb = $&dnl_b5_lsb"
let dnl_b9_lsb = 512 - (w8_lsb + w7_lsb + w6_lsb + w5_lsb + lo5) - 1
echo "dnl_b9_lsb = $&dnl_b9_lsb"
let lsbside_pct = ((lo5 + wd_lsb) / 32 - 1) * 100
echo "lsbside_pct = $&lsbside_pct"

* ---- node L over both frames
meas tran lpmin min v(lp)
meas tran lnmin min v(ln)
meas tran lpmax max v(lp)
meas tran lnmax max v(ln)
let l_min_v = lpmin
if lnmin < l_min_v
  let l_min_v = lnmin
end
let l_max_v = lpmax
if lnmax > l_max_v
  let l_max_v = lnmax
end
echo "l_min_v = $&l_min_v"
echo "l_max_v = $&l_max_v"
.endc
.end
