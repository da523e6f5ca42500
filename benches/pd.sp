* pd: power-down current of the whole converter (row at 85 C and 1.9 V, every corner)
* Reset released at 100 ns, WAKE held low, the clock running: the converter sleeps with PD high.
* idd_ua = mean of I(VDDA) + I(VREFIN) over 1 us after 3 us asleep, from a transient (an operating
* point could hide a metastable latch).
.param vdiff=0
.param tw1=1 tw2=2 tw3=3
.include gyrosar_tb.inc

.control
save i(vdda) i(vrefs)
tran 0.5n 4u
meas tran ia avg i(vdda) from=3u to=4u
meas tran ir avg i(vrefs) from=3u to=4u
let idd = -(ia + ir) * 1e6
echo "idd_ua = $&idd"
.endc
.end
