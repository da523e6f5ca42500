* bufregions: ota2's operating regions at unity gain

* supply, PD low, Rz trim nominal
vdd vdda 0 {vdd}
vpd pd 0 0
vrzt1 rzt1 0 0
vrzt0 rzt0 0 0

* VREFIN at {vref} through 1 kohm
vrefs vrefs 0 {vref}
rref vrefs vrefin 1k

* bias and ota2 as in refbuf: OUT on INN, the vcm divider as its DC load
xbias vdda 0 pd ib bias
xdut vdda 0 vrefin out out ib pd rzt1 rzt0 ota2
* ST low: the wake boost stays off
xvcm vdda out 0 pd 0 0 0 vcm vcm

.control
set num_threads=1
op
let voff_mv = (v(out) - v(vrefin)) * 1e3
echo "voff_mv = $&voff_mv"
if abs(voff_mv) > 20
  echo "bufregions: OUT does not follow VREFIN at the operating point; no figures"
  quit 1
end

* VDS - VDSAT in mV, magnitudes (PMOS: VSD - |VDSAT|); schematic device names
let m1 = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2 = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let m3 = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m4 = abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m5 = abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let m6 = abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m7 = abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let sat_m1_mv = m1 * 1e3
let sat_m2_mv = m2 * 1e3
let sat_m3_mv = m3 * 1e3
let sat_m4_mv = m4 * 1e3
let sat_m5_mv = m5 * 1e3
let sat_m6_mv = m6 * 1e3
let sat_m7_mv = m7 * 1e3
echo "sat_m1_mv = $&sat_m1_mv"
echo "sat_m2_mv = $&sat_m2_mv"
echo "sat_m3_mv = $&sat_m3_mv"
echo "sat_m4_mv = $&sat_m4_mv"
echo "sat_m5_mv = $&sat_m5_mv"
echo "sat_m6_mv = $&sat_m6_mv"
echo "sat_m7_mv = $&sat_m7_mv"

* the least of the pair, the mirror and M6
let sat_min_mv = sat_m1_mv
if sat_m2_mv < sat_min_mv
  let sat_min_mv = sat_m2_mv
end
if sat_m3_mv < sat_min_mv
  let sat_min_mv = sat_m3_mv
end
if sat_m4_mv < sat_min_mv
  let sat_min_mv = sat_m4_mv
end
if sat_m6_mv < sat_min_mv
  let sat_min_mv = sat_m6_mv
end
echo "sat_min_mv = $&sat_min_mv"

* pair drains and the stage-one output
let vd1_v = v(xdut.d1)
let vo1_v = v(xdut.o1)
echo "vd1_v = $&vd1_v"
echo "vo1_v = $&vo1_v"
.endc
.end
