* model_cdac: capacitances of both CDAC halves with their switches and loads, by AC currents
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dac2.spice

* one dac2 and its comparator, so that every reading is of the same mismatch draw. TOP and L of
* each half are held by sources that read their currents at 1 MHz. Between readings, alterparam
* and reset set the plates on VREFBUF (d9..d0, the same code on both halves), the track (samp)
* and the one source that moves (ac magnitude 1); the run keeps its draw across them:
*   b9..b0  VREFBUF, one plate of each half on it: C_k into TOP (MSB side) or L (LSB side)
*   z       VREFBUF, no plate on it: the N half's BD, which sits on VREFBUF after the track
*   trk     VINP and VINN in the track with ST low: the MSB side and BS into TOP
*   tp, tn  TOP of one half: its whole capacitance, and the bridge into L
*   lp, ln  L of one half: its whole capacitance
.param d9=0 d8=0 d7=0 d6=0 d5=0 d4=0 d3=0 d2=0 d1=0 d0=0 samp=0
.param aref=0 ain=0 atp=0 atn=0 alp=0 aln=0
vdd vdda 0 {vdd}
vcm vcm 0 {vref / 2}
vr r 0 dc {vref} ac {aref}
vinp vinp 0 dc {vref / 2} ac {ain}
vinn vinn 0 dc {vref / 2} ac {ain}
vtp tp 0 dc {vref / 2} ac {atp}
vtn tn 0 dc {vref / 2} ac {atn}
vlp lp 0 dc 0 ac {alp}
vln ln 0 dc 0 ac {aln}
vlo lo 0 0
vhi hi 0 {vdd}
vsamp samp 0 {samp * vdd}
vd9 d9 0 {d9 * vdd}
vd8 d8 0 {d8 * vdd}
vd7 d7 0 {d7 * vdd}
vd6 d6 0 {d6 * vdd}
vd5 d5 0 {d5 * vdd}
vd4 d4 0 {d4 * vdd}
vd3 d3 0 {d3 * vdd}
vd2 d2 0 {d2 * vdd}
vd1 d1 0 {d1 * vdd}
vd0 d0 0 {d0 * vdd}
xd vdda 0 vinp vinn r vcm lo samp lo d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 lo
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 tp tn lp ln dac2
* the comparator as in analog: INP on the N half's TOP, INN on the P half's, TRIM 16
xc vdda 0 tn tp lo q hi lo lo lo lo lo comp
* Q's load: the controller's input gate and its wire (estimate)
cq q 0 5f

.control
set num_threads=1
@STEPS@
.endc
.end
