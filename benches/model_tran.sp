* model_tran: DC levels in turn after one wake, whole circuit on transistors
.include @HEADER@
.include @NETLIST@
.param vdiff=0 tw1=150n tw2=1 tw3=2
.include @BENCH@

.control
set num_threads=1
* the input steps 20 ns after each VALID, in the track before the next sampling instant
alter @vinp[pwl] = [ @PWLP@ ]
alter @vinn[pwl] = [ @PWLN@ ]
save v(wake) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* steps up to 2 ns between edges: the edges set the step (codes as with 0.5 ns, model bench, 2026-12-25)
tran 0.5n @TSTOP@ 0 2n
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(wake) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* the run's CPU time, to @CPU@ in the run's folder
shell python3 @ROOT@/benches/runcpu.py @CPU@
.endc
.end
