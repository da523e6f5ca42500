* pd: power-down current
.param vdiff=0
.param tw1=1 tw2=2 tw3=3
.include gyrosar_tb.inc

.control
save i(vdda) i(vrefs)
* asleep from the reset at 0.1 us; the current is settled within about 1.5 us (node discharges of
* up to 0.4 us time constant), then averaged over 16 clock periods. Steps up to 2 ns: nothing
* moves but the clock pin's inverters, whose 1 ns edges set their own steps.
tran 0.5n 3u 0 2n
meas tran ia avg i(vdda) from=2u to=3u
meas tran ir avg i(vrefs) from=2u to=3u
let idd = -(ia + ir) * 1e6
echo "idd_ua = $&idd"
* this run's CPU time, for CI's list
shell python3 $ROOT/benches/runcpu.py
.endc
.end
