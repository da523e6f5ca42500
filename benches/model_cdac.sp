* model_cdac: capacitances of one CDAC half with its switches and loads, by AC currents
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dac2.spice

* each copy holds the converting state (SAMP, ST, PD low) with TOP and L held by sources that
* read their currents at 1 MHz; one thing moves in each copy:
*   xb0..xb9  VREFBUF, with the code one-hot on bit k: C_k into TOP (MSB side) or L (LSB side)
*   xtop      TOP of the P half: its whole capacitance, and the bridge into L
*   xl        L of the P half: its whole capacitance
vdd vdda 0 {vdd}
vcm vcm 0 {vref / 2}
vin vin 0 {vref / 2}
vlo lo 0 0
vhi hi 0 {vdd}
@COPIES@

.control
set num_threads=1
ac lin 1 1meg 1meg
@PRINTS@
.endc
.end
