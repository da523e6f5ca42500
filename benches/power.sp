* power: supply power converting
.param level=5
.include levels.inc
.param tw1=150n tw2=1 tw3=2
.csparam vsup = {vdd}
.include gyrosar_tb.inc

.control
save v(valid) i(vdda)
* to just past the second VALID (7.78 us)
tran 0.5n 7.9u 0 2n
meas tran tv1 when v(valid)=0.9 rise=1
meas tran tv2 when v(valid)=0.9 rise=2
meas tran iavg avg i(vdda) from=tv1 to=tv2
let p = -iavg * vsup * 1e6
echo "avdd_uw = $&p"
* this run's CPU time, for CI's list
shell python3 $ROOT/benches/runcpu.py
.endc
.end
