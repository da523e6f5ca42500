* comp: comparator and its trim

* ---- supply
vdd vdda 0 {vdd}

* ---- inputs: VCM 0.6 V +- half the differential signal, 500 ohm, 1.1 pF MIM top-plate load each
vcm cm 0 0.6
vdif dif 0 pwl(0 -10m 136.25n -10m 137.25n 0.23m 198.75n 0.23m 199.75n -0.23m 261.25n -0.23m
+ 262.25n -10m 448.75n -10m 449.75n -0.8m 475n -0.8m 5475n 0.8m 5573.75n 0.8m 5574.75n 0.9m
+ 5600n 0.9m 10600n 2.5m 10698.75n 2.5m 10699.75n -2.5m 10725n -2.5m 15725n -0.9m 15823.75n -0.9m
+ 15824.75n -1.6m 15850n -1.6m 20850n 0 20948.75n 0 20949.75n -36m 20975n -36m 25975n -20m
+ 26073.75n -20m 26074.75n 18m 26100n 18m 31100n 34m 31130n 34m 31131n 0)
rdif dif 0 1meg
epp pp cm dif 0 0.5
enn nn cm dif 0 -0.5
rsp pp inp 500
rsn nn inn 500

* ---- clock: 497 pulses at 16 MHz, 1 ns edges, through 50 ohm
vck ck 0 pulse(0 {vdd} 99.5n 1n 1n 30.25n 62.5n 497)
rck ck clkc 50

* ---- trim code (16, 17, 15, 16 with HS, 0, 31) and HS, 1 ns edges, through 50 ohm
vt4 t4s 0 pwl(0 {vdd} 10698.75n {vdd} 10699.75n 0 15823.75n 0 15824.75n {vdd} 20948.75n {vdd}
+ 20949.75n 0 26073.75n 0 26074.75n {vdd})
vt3 t3s 0 pwl(0 0 10698.75n 0 10699.75n {vdd} 15823.75n {vdd} 15824.75n 0 26073.75n 0 26074.75n {vdd})
vt2 t2s 0 pwl(0 0 10698.75n 0 10699.75n {vdd} 15823.75n {vdd} 15824.75n 0 26073.75n 0 26074.75n {vdd})
vt1 t1s 0 pwl(0 0 10698.75n 0 10699.75n {vdd} 15823.75n {vdd} 15824.75n 0 26073.75n 0 26074.75n {vdd})
vt0 t0s 0 pwl(0 0 5573.75n 0 5574.75n {vdd} 15823.75n {vdd} 15824.75n 0 26073.75n 0 26074.75n {vdd})
vhs hss 0 pwl(0 0 15823.75n 0 15824.75n {vdd} 20948.75n {vdd} 20949.75n 0)
rt4 t4s trim4 50
rt3 t3s trim3 50
rt2 t2s trim2 50
rt1 t1s trim1 50
rt0 t0s trim0 50
rhs hss hs 50

* ---- the comparator, then its loads (top-plate MIM caps, the controller's input)
xdut vdda 0 inp inn clkc q trim4 trim3 trim2 trim1 trim0 hs comp
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
* Q's load: the controller's input gate and its wire (estimate)
cq q 0 5f
aq [q] [dq] qbridge
.model qbridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)

.option method=gear reltol=1e-4 abstol=1e-13
.tran 0.113n 31.6u

.control
save q clkc vdda i(vdd)
run
let vdda = v(vdda)[0]
let vh = 0.5 * vdda
let v9 = 0.9 * vdda
let v1 = 0.1 * vdda
* ---- decision time and hold, cycles 1 (+0.23 mV) and 2 (-0.23 mV)
meas tran tck1 when v(clkc)=vh rise=2
meas tran tck2 when v(clkc)=vh rise=3
meas tran tck3 when v(clkc)=vh rise=4
let w1 = tck1 + 30n
let w2 = tck2 + 30n
let tqp = -1
let tqn = -1
meas tran tqp when v(q)=v9 rise=1 from=tck1 to=w1
meas tran tqn when v(q)=v1 fall=1 from=tck2 to=w2
meas tran qmin1 min v(q) from=tqp to=tck3
meas tran qmax2 max v(q) from=tqn to=tck3
if tqp < 0
  echo "decide: Q did not reach 90 % of VDDA within 30 ns of CLKC at +0.23 mV"
  quit 1
end
if tqn < 0
  echo "decide: Q did not reach 10 % of VDDA within 30 ns of CLKC at -0.23 mV"
  quit 1
end
let dp = (tqp - tck1) * 1e9
let dn = (tqn - tck2) * 1e9
let dw = dp
if dn > dp
  let dw = dn
end
echo "decide_p_ns = $&dp"
echo "decide_n_ns = $&dn"
echo "decide_ns = $&dw"
* Q after +0.23 mV must stay above 90 % until cycle 3, after -0.23 mV below 10 % (qmax2 runs to cycle 3)
meas tran qmin1b min v(q) from=tqp to=tck2
let hold = 0
if qmin1b > v9
  if qmax2 < v1
    let hold = 1
  end
end
echo "q_hold = $&hold"
* ---- thresholds from the ramps: segment start cycle c, ramp va -> vb over 80 decisions; each flip
*      time is set to -1 before its meas, so a meas that finds nothing stops the run
let t0c = 100n
let tc = 62.5n
let c = 6
let ta = t0c + c * tc + 10n
let tb = t0c + (c + 80) * tc + 40n
let tf16 = -1
meas tran tf16 when v(q)=vh rise=1 from=ta to=tb
let j = floor((tf16 - t0c) / tc) - c
if j < 1
  echo "thr16: the ramp starts above the threshold"
  quit 1
end
let thr16 = -0.8 + (j - 0.5) * 1.6 / 80
let c = 88
let ta = t0c + c * tc + 10n
let tb = t0c + (c + 80) * tc + 40n
let tf17 = -1
meas tran tf17 when v(q)=vh rise=1 from=ta to=tb
let j = floor((tf17 - t0c) / tc) - c
if j < 1
  echo "thr17: the ramp starts above the threshold"
  quit 1
end
let thr17 = 0.9 + (j - 0.5) * 1.6 / 80
let c = 170
let ta = t0c + c * tc + 10n
let tb = t0c + (c + 80) * tc + 40n
let tf15 = -1
meas tran tf15 when v(q)=vh rise=1 from=ta to=tb
let j = floor((tf15 - t0c) / tc) - c
if j < 1
  echo "thr15: the ramp starts above the threshold"
  quit 1
end
let thr15 = -2.5 + (j - 0.5) * 1.6 / 80
let c = 252
let ta = t0c + c * tc + 10n
let tb = t0c + (c + 80) * tc + 40n
let tf16h = -1
meas tran tf16h when v(q)=vh rise=1 from=ta to=tb
let j = floor((tf16h - t0c) / tc) - c
if j < 1
  echo "thr16hs: the ramp starts above the threshold"
  quit 1
end
let thr16hs = -1.6 + (j - 0.5) * 1.6 / 80
let c = 334
let ta = t0c + c * tc + 10n
let tb = t0c + (c + 80) * tc + 40n
let tf0 = -1
meas tran tf0 when v(q)=vh rise=1 from=ta to=tb
let j = floor((tf0 - t0c) / tc) - c
if j < 1
  echo "thr0: the ramp starts above the threshold"
  quit 1
end
let thr0 = -36 + (j - 0.5) * 16 / 80
let c = 416
let ta = t0c + c * tc + 10n
let tb = t0c + (c + 80) * tc + 40n
let tf31 = -1
meas tran tf31 when v(q)=vh rise=1 from=ta to=tb
let j = floor((tf31 - t0c) / tc) - c
if j < 1
  echo "thr31: the ramp starts above the threshold"
  quit 1
end
let thr31 = 18 + (j - 0.5) * 16 / 80
echo "thr16_mv = $&thr16"
echo "thr17_mv = $&thr17"
echo "thr15_mv = $&thr15"
echo "thr16hs_mv = $&thr16hs"
echo "thr0_mv = $&thr0"
echo "thr31_mv = $&thr31"
let step = thr17 - thr16
let steplo = thr16 - thr15
let stepavg = (thr31 - thr0) / 31
let hsmv = thr16 - thr16hs
echo "step_mv = $&step"
echo "step_lo_mv = $&steplo"
echo "step_avg_mv = $&stepavg"
echo "hs_mv = $&hsmv"
* ---- supply current: clocked (cycles 6-86, 16 MHz) and idle (CLKC low, inputs at VCM)
let ta = t0c + 6 * tc
let tb = t0c + 86 * tc
meas tran iclk avg i(vdd) from=ta to=tb
meas tran ioff avg i(vdd) from=31.3u to=31.6u
let i16 = -iclk * 1e6
let qdec = -iclk * tc * 1e15
let iconv = qdec * 5e6 * 1e-15 * 1e6
let ioffn = -ioff * 1e9
echo "idd_16m_ua = $&i16"
echo "q_dec_fc = $&qdec"
echo "idd_conv_ua = $&iconv"
echo "idd_off_na = $&ioffn"
.endc
.end
