* power: analog supply power of the whole converter converting at 500 kS/s (typical, 1.8 V, 27 C)
* Input at level 5. Wake at 150 ns; the mean VDDA current over the whole frame that follows the
* first VALID (VALID to VALID: the track, ten bit cycles, the buffer and the comparator).
* avdd_uw = vdd * mean I(VDDA). The controller's own power is the digital supply's (it runs in
* d_cosim); the bridges' drive of the leaf cells' input gates is counted there too.
.param level=5
.include levels.inc
.param tw1=150n tw2=1 tw3=2
.csparam vsup = {vdd}
.include gyrosar_tb.inc

.control
save v(valid) i(vdda)
tran 0.5n 7.4u
meas tran tv1 when v(valid)=0.9 rise=1
meas tran tv2 when v(valid)=0.9 rise=2
meas tran iavg avg i(vdda) from=tv1 to=tv2
let p = -iavg * vsup * 1e6
echo "avdd_uw = $&p"
.endc
.end
