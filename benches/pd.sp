* pd: power-down current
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
