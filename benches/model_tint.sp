* model_tint: how long the comparator integrates, in its two phases
.include @HEADER@
.include @NETLIST@

* one decision at 1 mV, CLKC through 50 ohm with a 1 ns edge. The tail turns on through clkb, then
* the pair charges its drains X from VSSA, then M3/M4 pass its current on to the outputs O, until
* their mean reaches @VEND@ V, where regeneration takes over
vdd vdda 0 {vdd}
vcm cm 0 {vref / 2}
vd inpt cm 1m
vck ck 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
rck ck clkct 50
xt vdda 0 inpt cm clkct qt vdda 0 0 0 0 0 comp
cqt qt 0 5f

.control
set num_threads=1
tran 0.005n 30n
let xcm = (v(xt.x1) + v(xt.x2)) / 2
let ocm = (v(xt.o1) + v(xt.o2)) / 2
* X phase: X's mean from @VSTART@ V to O's mean at @VSTART@ V; O phase: on to @VEND@ V
meas tran t_x0 when xcm = @VSTART@ rise=1
meas tran t_o0 when ocm = @VSTART@ rise=1
meas tran t_end when ocm = @VEND@ rise=1
meas tran x_at_o0 find xcm at=t_o0
let t_x_ns = (t_o0 - t_x0) * 1e9
let t_o_ns = (t_end - t_o0) * 1e9
echo "t_x_ns = $&t_x_ns"
echo "t_o_ns = $&t_o_ns"
echo "x_at_o0 = $&x_at_o0"
.endc
.end
