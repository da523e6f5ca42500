* startup: bias start-up

* Gear integration: trapezoidal rings on the stiff, nearly idle IB node while asleep
.options method=gear

vdd vdd 0 pwl(0 0 10u {vdd})
vpd pdx 0 pwl(0 0 12u 0 12.001u {vdd} 15u {vdd} 15.001u 0)
rpd pdx pd 50

vrefin vrefx 0 {vref}
rin vrefx vrefin 1k

xbias vdd 0 pd ibb bias
vib ibb ib 0
* RZT = 00 (static), 50 ohm logic source
vrzt rztx 0 0
rrz1 rztx rzt1 50
rrz0 rztx rzt0 50
xota vdd 0 vrefin vrefbuf vrefbuf ib pd rzt1 rzt0 ota2
cref vrefbuf 0 3.7p

.control
save i(vib) i(vdd) i(vrefin) v(vdd) v(pd) v(vrefbuf)
tran 1n 17u 0 2n
meas tran ibf1 avg i(vib) from=11.8u to=12u
meas tran ibf2 avg i(vib) from=16.8u to=17u
* current asleep (bias + ota2 from the supply, and from VREFIN), from the transient
meas tran isl avg i(vdd) from=13u to=15u
meas tran isl_ref avg i(vrefin) from=13u to=15u
let isleep_na = -isl * 1e9
let isleep_ref_na = abs(isl_ref) * 1e9
echo "isleep_na = $&isleep_na"
echo "isleep_ref_na = $&isleep_ref_na"
let ibf1u = ibf1 * 1e6
let ibf2u = ibf2 * 1e6
echo "ib_ramp_ua = $&ibf1u"
echo "ib_pd_ua = $&ibf2u"
if (ibf1 < 5e-6) | (ibf2 < 5e-6)
  echo "startup: IB never reached its operating current; no start_us"
  quit 1
end
let dev1 = abs(i(vib) - ibf1)
let thr1 = 0.1 * ibf1
meas tran tin1 when dev1=$&thr1 cross=last from=0 to=12u
let dev2 = abs(i(vib) - ibf2)
let thr2 = 0.1 * ibf2
meas tran tin2 when dev2=$&thr2 cross=last from=15u to=17u
let t_ramp_us = (tin1 - 10u) * 1e6
if t_ramp_us < 0
  let t_ramp_us = 0
end
let t_pd_us = (tin2 - 15.0005u) * 1e6
let start_us = t_pd_us
if t_ramp_us > t_pd_us
  let start_us = t_ramp_us
end
let ramp_in_band_us = tin1 * 1e6
echo "ramp_in_band_us = $&ramp_in_band_us"
echo "t_ramp_us = $&t_ramp_us"
echo "t_pd_us = $&t_pd_us"
echo "start_us = $&start_us"
.endc
.end
