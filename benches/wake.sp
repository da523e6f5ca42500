* wake: two wakes in one run
.param level=8
.include levels.inc
.param tw1=150n tw2=6.6u tw3=9.85u
.include gyrosar_tb.inc

.control
save v(wake) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* to just past the second wake's first VALID (15.48 to 15.55 us)
tran 0.5n 15.6u 0 2n
let tc = tcode
echo "$&tc" > target.txt
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(wake) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* this run's CPU time, for CI's list
shell python3 $ROOT/benches/runcpu.py
.endc
.end
