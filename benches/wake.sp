* wake: the whole converter on transistors, two wakes in one run (DR6)
* Input at level 8. Wake from sleep at 150 ns; WAKE dropped at 6.2 us, in the middle of the second
* frame (the converter finishes the frame and sleeps at ~7.2 us); 2 us asleep; wake again at 9.2 us.
* wake_us (benches/codes.py) = the worse of the two times from WAKE to the first VALID from which
* every code is within 2 LSB of the level's code: the bench times a correct code, not the counter.
.param level=8
.include levels.inc
.param tw1=150n tw2=6.2u tw3=9.2u
.include gyrosar_tb.inc

.control
save v(wake) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 0.5n 14.6u
let tc = tcode
echo "$&tc" > target.txt
set wr_singlescale
set wr_vecnames
wrdata codes.dat v(wake) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
