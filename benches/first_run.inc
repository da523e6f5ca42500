* first_run.inc: wake, trim and one frame of dc and first
.param tw1=150n tw2=1 tw3=2
.include gyrosar_tb.inc

.control
save v(wake) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.xa.lp) v(xdut.xa.ln) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
+ v(xdut.xa.vrefbuf) v(vrefin)
* to just past the first VALID (5.78 to 5.85 us); steps up to 2 ns (gyrosar_tb.inc says why)
tran 0.5n 5.9u 0 2n
let tc = tcode
echo "$&tc" > target.txt
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(wake) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
wrdata nodes.dat v(xdut.xa.lp) v(xdut.xa.ln) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
+ v(xdut.xa.vrefbuf) v(vrefin)
* this run's CPU time, for CI's list
shell python3 $ROOT/benches/runcpu.py
.endc
