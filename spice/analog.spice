* analog: the converter's analog core
* TOPP, TOPN: the top plates, brought out for benches that reach them; the converter leaves them open
.subckt analog VDDA VSSA VREFIN VINP VINN RZT1 RZT0 PD SAMP ST DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ CLKC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HS Q TOPP TOPN

* reference buffer and VCM
xref VDDA VSSA pd VREFIN vrefbuf RZT1 RZT0 refbuf
xvcm VDDA vrefbuf VSSA pd st samp hs vcm vcm
* VREFBUF wire to the 24 plate switches and the VCM divider (estimate)
cw_vref vrefbuf VSSA 60f

* N half's plate codes: DN = not DP
xdn9 VDDA VSSA dp9 dn9 dinv
xdn8 VDDA VSSA dp8 dn8 dinv
xdn7 VDDA VSSA dp7 dn7 dinv
xdn6 VDDA VSSA dp6 dn6 dinv
xdn5 VDDA VSSA dp5 dn5 dinv
xdn4 VDDA VSSA dp4 dn4 dinv
xdn3 VDDA VSSA dp3 dn3 dinv
xdn2 VDDA VSSA dp2 dn2 dinv
xdn1 VDDA VSSA dp1 dn1 dinv
xdn0 VDDA VSSA dp0 dn0 dinv

* both halves; BD of the P half stays on VSSA
xd VDDA VSSA VINP VINN vrefbuf vcm pd samp st dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 VSSA
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 topp topn lp ln dac2

* comparator: INP on TOP_N, INN on TOP_P, so Q = 1 keeps a trial bit
xcmp VDDA VSSA topn topp clkc q trim4 trim3 trim2 trim1 trim0 hs comp
.ends analog
