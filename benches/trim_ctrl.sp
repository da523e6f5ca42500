* trim_ctrl: comp trimmed by the controller beside its own neighbours
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/refbuf.spice

vdd vdda 0 {vdd}

* reference input 1.2 V through 1 kohm; Rz trim nominal
vrefs vrefs 0 {vref}
rref vrefs vrefin 1k
vrzt1 rzt1 0 0
vrzt0 rzt0 0 0

* reference buffer, VCM, top switches, both CDAC halves on the top plates, comparator
xref vdda 0 pd vrefin vrefbuf rzt1 rzt0 refbuf
* VREFBUF wire, analog's estimate
cw_vref vrefbuf 0 60f
xvcm vdda vrefbuf 0 pd st samp hs vcm vcm
xtp topp vcm st 0 vdda topsw
xtn topn vcm st 0 vdda topsw
xcdp topp lp bp bp bp bp bp bp bp bp bp bp bp bp 0 cdac
xcdn topn ln bn bn bn bn bn bn bn bn bn bn bn bn 0 cdac
* L on VSSA asleep, as in dac2 (its DC path)
xlpd lp 0 pd 0 vdda topsw
xlnd ln 0 pd 0 vdda topsw
xcmp vdda 0 topn topp clkc q trim4 trim3 trim2 trim1 trim0 hs comp
* Q's load: the controller's input gate and its wire (estimate)
cq q 0 5f

* plates' bottom side: 0.6 V, stepped by -+u/2 (trim_frames.inc) from each frame's first trial edge
* (SAMP's fall) to its next track, through 100 ohm (the bottom-plate switches in parallel)
bbp bps 0 v = 0.6 - 0.5 * v(u) * (1 - v(samp) / v(vdda))
bbn bns 0 v = 0.6 + 0.5 * v(u) * (1 - v(samp) / v(vdda))
rbp bps bp 100
rbn bns bn 100

