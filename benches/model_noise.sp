* model_noise: the comparator's noise while it integrates, at held levels of its two phases
.include @HEADER@
.include @NETLIST@
* KLU breaks .noise
.option sparse

vdd vdda 0 {vdd}
vcm cm 0 {vref / 2}

* evaluating (CLKC high) with the integrating nodes held by sources; the output is the difference
* of the currents into them (1 Mohm: 1 V for 1 uA), the input INP against INN
* X phase: the pair's drains X held at @XLEVELS@ V in turn, the outputs O at VSSA
vina ina cm dc 0 ac 1
xa vdda 0 ina cm vdda qa vdda 0 0 0 0 0 comp
cqa qa 0 5f
vxa1 xa.x1 xha 0
vxa2 xa.x2 xha 0
vxha xha 0 0
voa1 xa.o1 0 0
voa2 xa.o2 0 0
fxa1 0 noa vxa1 1
foa1 0 noa voa1 1
fxa2 noa 0 vxa2 1
foa2 noa 0 voa2 1
rnoa noa 0 1meg

* O phase: the outputs held at @OLEVELS@ V in turn, X free
vinb inb cm dc 0 ac 1
xb vdda 0 inb cm vdda qb vdda 0 0 0 0 0 comp
cqb qb 0 5f
vob1 xb.o1 ohb 0
vob2 xb.o2 ohb 0
vohb ohb 0 0
fob1 0 nob vob1 1
fob2 nob 0 vob2 1
rnob nob 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@NOISE_RUNS@
.endc
.end
