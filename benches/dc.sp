* dc: the whole converter on transistors, controller in the loop, at one DC level
* Reset, wake at 150 ns, WAIT, offset trim, one frame: the first code against the level's code.
* Prints code and err_lsb (benches/codes.py reads the DOUT and VALID waveforms).
.param level=1
.include levels.inc
.param tw1=150n tw2=1 tw3=2
.include gyrosar_tb.inc

.control
save v(wake) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 0.5n 5.5u
let tc = tcode
echo "$&tc" > target.txt
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(wake) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
