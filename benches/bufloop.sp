* bufloop: reference buffer loop gain

* supply: one source at {vdd}, two 0 V ammeters (bias, ota2)
vdd vdd 0 {vdd}
vmb vdd vdda_b 0
vmo vdd vdda_o 0

* PD held low through a 50 ohm logic source
vpd pdx 0 0
rpd pdx pd 50

* RZT from {rz}: 0.8 -> RZT1 RZT0 = 01, 1.0 -> 00, 1.2 -> 10, through 50 ohm
vr1 rzt1x 0 {rz > 1.1 ? vdd : 0}
rr1 rzt1x rzt1 50
vr0 rzt0x 0 {rz < 0.9 ? vdd : 0}
rr0 rzt0x rzt0 50
* rz as a node voltage, so that the control block can refuse an unknown setting
vrz rzn 0 {rz}

* VREFIN at {vref} through 1 kohm
vrefin vrefx 0 {vref}
rin vrefx inp 1k

* bias feeds ota2's IB diode through a 0 V ammeter
xbias vdda_b 0 pd ibb bias
vib ibb ib 0

xdut vdda_o 0 inp inn out ib pd rzt1 rzt0 ota2
cl out 0 {cload}

* loop break
lbrk out inn 1T
cbrk inn acs 1
vac acs 0 dc 0 ac 1

.control
save v(out) v(inn) v(inp) v(rzn) v(xdut.o1) v(xdut.z) i(vib) i(vmo) i(vmb)
op
let rzset = v(rzn)
if (abs(rzset - 0.8) > 1e-3) & (abs(rzset - 1.0) > 1e-3) & (abs(rzset - 1.2) > 1e-3)
  echo "bufloop: rz must be 0.8, 1.0 or 1.2; no figures"
  quit 1
end
let ib_ua = i(vib) * 1e6
let iota_ua = i(vmo) * 1e6
let ibias_ua = i(vmb) * 1e6
let itot_ua = iota_ua + ibias_ua
let verr_mv = (v(out) - v(inp)) * 1e3
echo "ib_ua = $&ib_ua"
echo "iota_ua = $&iota_ua"
echo "ibias_ua = $&ibias_ua"
echo "itot_ua = $&itot_ua"
echo "verr_mv = $&verr_mv"

ac dec 50 10 2G
let t = -v(out) / v(inn)
let tre = real(t)
let tim = imag(t)
let gmag = abs(t)
* the sweep starts at 10 Hz, well below the dominant pole (a few kHz)
let dc_gain_db = 20 * log10(gmag[0])
echo "dc_gain_db = $&dc_gain_db"
set wr_singlescale
set wr_vecnames
wrdata bufloop_t.dat tre tim

* Rz x Cc from the voltages across Rz and across Cc (their currents are the same), at this setting
ac lin 1 100k 100k
let hz = abs((v(xdut.o1) - v(xdut.z)) / (v(xdut.z) - v(out)))
let rzcc_set = hz / (2 * pi * 1e5)
set rzcc_set = "$&rzcc_set"
* and at RZT = 00 (x1.0)
alter vr1 dc=0
alter vr0 dc=0
op
ac lin 1 100k 100k
let hz0 = abs((v(xdut.o1) - v(xdut.z)) / (v(xdut.z) - v(out)))
let rzcc_nom = hz0 / (2 * pi * 1e5)
let rzcc_s = $rzcc_set
let rz_ratio = rzcc_s / rzcc_nom
let rzcc_ns = rzcc_s * 1e9
echo "rzcc_ns = $&rzcc_ns"
echo "rz_ratio = $&rz_ratio"
.endc
.end
