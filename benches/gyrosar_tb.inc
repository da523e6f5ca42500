* gyrosar_tb.inc: bench around the converter

* The decks step at most 2 ns (tran ... 0 2n), where 0.5 ns was the step before: the same codes
* for two thirds of the CPU (first at ff_hot, code 2: 3 either way, 107.9 and 71.0 CPU-s; code
* 1021 with 2 ns steps: 1019, as with 0.5 ns before; dc at tt, level 5: 592 either way, 72.6 and
* 55.1 CPU-s; signoff sim and ngspice on its deck, 2026-12-26). Device
* bypass (.option bypass=1) is left off: it cut the CPU by another 28 % at tt but moved the first
* code at ff_hot, code 2, from 3 to 4 (the same runs).

* supply and reference
vdda vdda 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vrefin 1k
* input: common mode 0.6 V, each side through 500 ohm; one-point PWL sources, so that a deck
* can step them (alter @vinp[pwl])
vinp inps 0 pwl(0 {0.6 + vdiff / 2})
vinn inns 0 pwl(0 {0.6 - vdiff / 2})
rinp inps vinp 500
rinn inns vinn 500
* clock 16 MHz, reset released at 100 ns, wake as the deck sets
vclk clks 0 pulse(0 {vdd} 20n 1n 1n 30.25n 62.5n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 100n 0 101n {vdd})
rrst rsts rst_n 50
vwake wakes 0 pwl(0 0 {tw1} 0 {tw1 + 1n} {vdd} {tw2} {vdd} {tw2 + 1n} 0 {tw3} 0 {tw3 + 1n} {vdd})
rwake wakes wake 50
* Rz trim nominal
vrzt1 rzt1 0 0
vrzt0 rzt0 0 0

xdut vdda 0 vrefin vinp vinn clk wake rst_n rzt1 rzt0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid gyrosar
cl9 dout9 0 10f
cl8 dout8 0 10f
cl7 dout7 0 10f
cl6 dout6 0 10f
cl5 dout5 0 10f
cl4 dout4 0 10f
cl3 dout3 0 10f
cl2 dout2 0 10f
cl1 dout1 0 10f
cl0 dout0 0 10f
clv valid 0 10f

.include $ROOT/spice/refbuf.spice
.include $ROOT/spice/dac2.spice
.include $ROOT/spice/analog.spice
.include $ROOT/spice/gyrosar.spice
