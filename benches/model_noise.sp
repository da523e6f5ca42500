* model_noise: the comparator's input-referred noise while it integrates, and how long it does
.include @HEADER@
.include @NETLIST@
* KLU breaks .noise
.option sparse

vdd vdda 0 {vdd}
vcm cm 0 {vref / 2}

* .noise: evaluating (CLKC high), both outputs held at one level of their rise through the
* integration (@VCLAMPS@ V in turn); their currents, turned into volts by 1 V/A, are the
* output; the input is INP against INN
vin inp cm dc 0 ac 1
xn vdda 0 inp cm vdda qn vdda 0 0 0 0 0 comp
cqn qn 0 5f
vo1 xn.o1 oc 0
vo2 xn.o2 oc 0
voc oc 0 0
ho1 no1 0 vo1 1
ho2 no2 0 vo2 1

* transient: one decision at 1 mV, CLKC through 50 ohm with a 1 ns edge; the integration ends
* when the outputs' mean reaches @VEND@ V
vd inpt cm 1m
vck ck 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
rck ck clkct 50
xt vdda 0 inpt cm clkct qt vdda 0 0 0 0 0 comp
cqt qt 0 5f
.csparam vhalf = {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@NOISE_RUNS@
tran 0.01n 40n
let ocm = (v(xt.o1) + v(xt.o2)) / 2
meas tran t_clk when v(clkct) = vhalf rise=1
meas tran t_end when ocm = @VEND@ rise=1
let t_int_ns = (t_end - t_clk) * 1e9
echo "t_int_ns = $&t_int_ns"
.endc
.end
