* refbuf: reference buffer
.subckt refbuf VDDA VSSA PD VREFIN VREFBUF RZT1 RZT0
* beta-multiplier bias with its start-up; sources IB (20 uA at tt) into ota2's NMOS diode
xbias VDDA VSSA PD ib bias
* two-stage Miller op-amp as a unity-gain buffer: INN tied to OUT at the VREFBUF node
xota VDDA VSSA VREFIN VREFBUF VREFBUF ib PD RZT1 RZT0 ota2
* VREFBUF decap: two 27 x 27 um cap_mim_m3_1 (about 2 x 1.47 pF = 2.95 pF at tt, +-12 % over the
* cap corners), top plate (capm) on VREFBUF, bottom plate (met3) on VSSA. It bounds the CDAC's charge
* kick (DR7). The node's whole capacitance, with the CDAC, its switches and the vcm cell, is not yet
* measured (pending: refsettle).
* mult=2 so that the two units draw their mismatch as two, not one (the kit's model knows no MF)
xcdec VREFBUF VSSA sky130_fd_pr__cap_mim_m3_1 W=27 L=27 mult=2 m=2
* estimated wire loads (replaced by extraction once drawn): IB between the cells, VREFBUF to the CDAC
cw1 ib VSSA 5f
cw2 VREFBUF VSSA 20f
.ends refbuf
