v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bpsw: one CDAC bottom plate (hand-written schematic). BP goes to VIN through an lvt transmission gate
while SAMP is high, else to VREF through M45 (D = 1) or to VSSA through M46 (D = 0).
One cell, sized for the largest plate (16 Cu, ~0.55 pF, 0.64 pF at cap high), serves all 22 plates.
Break-before-make by handshake, not by delay: the TG may close only when both plate switches are seen off
(pgb low, ng low: G1), and a plate switch may close only when SAMP is low and the TG PMOS gate tp is
high (G2), and only when the other plate switch is seen off (G3 / G4 take ng and pgb from the real gate nets).
SAMP falls and a new D arrives on the same edge: the plate switch waits for tp. D 1 -> 0: M45 opens before M46
closes, so VREF never sees a path to VSSA. Static CMOS throughout: no current when idle.
Logic PMOS at L = 0.25: pfet_01v8 at L = 0.15 leaks ~47 nA/um at ff_hot (85 C, 1.9 V, VGS = 0),
~4 pA/um at L = 0.25 (kit models, DC sweep); logic NMOS ~45 pA/um at L = 0.15.
bpsw bench: gaps of 0.28 - 0.60 ns between the 50 % crossings of the switch gates at every corner;
idle supply current <= 0.41 nA per cell at ff_hot over the four static (SAMP, D) states.} -440 -420 0 0 0.3 0.3 {}
T {Input gates: SAMP and D each drive one small inverter of the cell (the XSPICE bridge sees ~2 fF).} -20 -120 0 0 0.2 0.2 {}
T {G1 = NOR3(sb, pgb, ng) -> tnp: TG enable.
High only when SAMP is high AND M45 is off (pg high, pgb low)
AND M46 is off (ng low). PMOS stack 3 x 2/0.25.} 780 -130 0 0 0.2 0.2 {}
T {TG gate drivers: tnp -> tnb -> tn (M15/M16, 2/1) drives the lvt NMOS (~8 fF);
tn -> tp (M17/M18, 3/1.5) drives the lvt PMOS (~30 fF). tp rises after tn falls,
so tp high means the whole TG is off; the plate switches wait for tp.} 1480 -130 0 0 0.2 0.2 {}
T {G2 = NAND2(sb, tp) -> enb: the plate switches are enabled (enb low)
only while SAMP is low AND the TG is off (tp high).
On SAMP rising enb rises at once through sb, before the TG can close.} -20 460 0 0 0.2 0.2 {}
T {G3 = NOR3(enb, ng, dbar) -> pgp, M29/M30 (4/2) -> pg: M45 closes (pg low) for D = 1,
enabled, and M46 seen off (ng low). pg drives the lvt PMOS switch (~45 fF).
M31/M32: pgb = not pg, the state of M45 as seen at its own gate.} 580 460 0 0 0.2 0.2 {}
T {G4 = NOR3(enb, pgb, di) -> ngp -> ngn -> ng: M46 closes (ng high) for D = 0,
enabled, and M45 seen off (pgb low). ng drives M46 (~5 fF) and the inputs of G1, G3.} -20 1060 0 0 0.2 0.2 {}
T {M43 + M44: lvt TG (DR2). Regular devices have VTN + |VTP| ~ 1.95 V at ss_cold and leave
VIN ~ 0.9 V without a channel at 1.7 V; lvt NMOS 4/0.15 and lvt PMOS 8/0.35 (lvt PMOS minimum L)
give R_on <= 2.5 k over VIN 0 - 1.2 V at ss_cold (worst at VIN ~0.92 V, bpsw bench):
R_on x C(16 Cu, 643 fF at cap high) = 1.6 ns against 11.7 ns; 0.6 ns at tt, 0.34 ns at ff_hot.
Kept at this size, not smaller: the signal-dependent R_on x C is a sampling-time skew (0.13 - 1.6 ns).
Off state: tp = VDDA puts VGS = +0.5..1.9 V on the lvt PMOS (its VGS = 0 leakage, ~0.4 uA/um
at ff_hot, never occurs); tn = VSSA.} -20 1880 0 0 0.2 0.2 {}
T {M45: lvt PMOS 12/0.35 to VREF: VSG is only VREF = 1.2 V and the body sits at VDDA;
a regular 16/0.15 PMOS measures ~1.1 k at ss_cold, the lvt 12/0.35 0.69 k (0.77 k at ss, 85 C).
The 16 Cu plate settles to 0.5 mV of VREF in 7 ns of the 125 ns at ss_cold.
M46: regular NMOS 1/0.15 to VSSA, VGS = VDDA: 0.94 k at ss_cold, 0.97 k at tt, 0.96 k at ff_hot (bpsw bench).
Not wider: at 2/0.15 (0.44 k at ss_cold) the comparator's common-mode kickback, flowing through the
floating top plates into switches of unequal resistance, came back as a code-dependent differential
error (dc level 8 at ff_hot: 998 for 1002); at 1/0.15, 1001.
Neither leaks in power-down: VREF is pulled to VSSA there, and M45's gate sits at VDDA.} 560 1640 0 0 0.2 0.2 {}
T {Cw1..Cw7: estimated wire loads (schematic only; replaced by extraction once drawn).
BP: 5 fF, the plate's met3 run from the switch to the array; others 2 fF, local nets.} 1180 1880 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VIN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VREF}
C {iopin.sym} -400 160 0 0 {name=p5 lab=BP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=SAMP}
C {ipin.sym} -400 240 0 0 {name=p7 lab=D}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=1
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SAMP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=SAMP}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=M3
W=1
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 270 -30 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 230 0 0 0 {name=l10 sig_type=std_logic lab=D}
C {lab_pin.sym} 270 30 0 1 {name=l11 sig_type=std_logic lab=dbar}
C {lab_pin.sym} 270 0 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 250 120 0 0 {name=M4
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 270 90 0 1 {name=l13 sig_type=std_logic lab=dbar}
C {lab_pin.sym} 230 120 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 270 150 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 270 120 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M5
W=1
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=dbar}
C {lab_pin.sym} 520 30 0 1 {name=l19 sig_type=std_logic lab=di}
C {lab_pin.sym} 520 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=M6
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 90 0 1 {name=l21 sig_type=std_logic lab=di}
C {lab_pin.sym} 480 120 0 0 {name=l22 sig_type=std_logic lab=dbar}
C {lab_pin.sym} 520 150 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 120 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M7
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=sb}
C {lab_pin.sym} 820 30 0 1 {name=l27 sig_type=std_logic lab=t1}
C {lab_pin.sym} 820 0 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 80 0 0 {name=M8
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 50 0 1 {name=l29 sig_type=std_logic lab=t1}
C {lab_pin.sym} 780 80 0 0 {name=l30 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 820 110 0 1 {name=l31 sig_type=std_logic lab=t2}
C {lab_pin.sym} 820 80 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=M9
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 130 0 1 {name=l33 sig_type=std_logic lab=t2}
C {lab_pin.sym} 780 160 0 0 {name=l34 sig_type=std_logic lab=ng}
C {lab_pin.sym} 820 190 0 1 {name=l35 sig_type=std_logic lab=tnp}
C {lab_pin.sym} 820 160 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M10
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 1 {name=l37 sig_type=std_logic lab=tnp}
C {lab_pin.sym} 780 300 0 0 {name=l38 sig_type=std_logic lab=sb}
C {lab_pin.sym} 820 330 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 300 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M11
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 1 {name=l41 sig_type=std_logic lab=tnp}
C {lab_pin.sym} 980 300 0 0 {name=l42 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 1020 330 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 300 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M12
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 1 {name=l45 sig_type=std_logic lab=tnp}
C {lab_pin.sym} 1180 300 0 0 {name=l46 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1220 330 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 300 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M13
W=1
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 0 0 0 {name=l50 sig_type=std_logic lab=tnp}
C {lab_pin.sym} 1520 30 0 1 {name=l51 sig_type=std_logic lab=tnb}
C {lab_pin.sym} 1520 0 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 120 0 0 {name=M14
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 90 0 1 {name=l53 sig_type=std_logic lab=tnb}
C {lab_pin.sym} 1480 120 0 0 {name=l54 sig_type=std_logic lab=tnp}
C {lab_pin.sym} 1520 150 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1520 120 0 1 {name=l56 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=M15
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 -30 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1730 0 0 0 {name=l58 sig_type=std_logic lab=tnb}
C {lab_pin.sym} 1770 30 0 1 {name=l59 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1770 0 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1750 120 0 0 {name=M16
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1770 90 0 1 {name=l61 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1730 120 0 0 {name=l62 sig_type=std_logic lab=tnb}
C {lab_pin.sym} 1770 150 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1770 120 0 1 {name=l64 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M17
W=3
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1980 0 0 0 {name=l66 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2020 30 0 1 {name=l67 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2020 0 0 1 {name=l68 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 120 0 0 {name=M18
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 90 0 1 {name=l69 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1980 120 0 0 {name=l70 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2020 150 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2020 120 0 1 {name=l72 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M19
W=1
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l73 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=M20
W=1
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 270 570 0 1 {name=l77 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 230 600 0 0 {name=l78 sig_type=std_logic lab=tp}
C {lab_pin.sym} 270 630 0 1 {name=l79 sig_type=std_logic lab=enb}
C {lab_pin.sym} 270 600 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M21
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 720 0 1 {name=l81 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 750 0 0 {name=l82 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 780 0 1 {name=l83 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 750 0 1 {name=l84 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=M22
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 820 0 1 {name=l85 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 850 0 0 {name=l86 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 880 0 1 {name=l87 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 850 0 1 {name=l88 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M23
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 1 {name=l89 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 600 0 0 {name=l90 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 630 0 1 {name=l91 sig_type=std_logic lab=p1}
C {lab_pin.sym} 620 600 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 680 0 0 {name=M24
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 650 0 1 {name=l93 sig_type=std_logic lab=p1}
C {lab_pin.sym} 580 680 0 0 {name=l94 sig_type=std_logic lab=ng}
C {lab_pin.sym} 620 710 0 1 {name=l95 sig_type=std_logic lab=p2}
C {lab_pin.sym} 620 680 0 1 {name=l96 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 760 0 0 {name=M25
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 730 0 1 {name=l97 sig_type=std_logic lab=p2}
C {lab_pin.sym} 580 760 0 0 {name=l98 sig_type=std_logic lab=dbar}
C {lab_pin.sym} 620 790 0 1 {name=l99 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 620 760 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M26
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 870 0 1 {name=l101 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 580 900 0 0 {name=l102 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 930 0 1 {name=l103 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 900 0 1 {name=l104 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M27
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 870 0 1 {name=l105 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 780 900 0 0 {name=l106 sig_type=std_logic lab=ng}
C {lab_pin.sym} 820 930 0 1 {name=l107 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 900 0 1 {name=l108 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=M28
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 870 0 1 {name=l109 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 980 900 0 0 {name=l110 sig_type=std_logic lab=dbar}
C {lab_pin.sym} 1020 930 0 1 {name=l111 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 900 0 1 {name=l112 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=M29
W=4
L=0.25
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 570 0 1 {name=l113 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 600 0 0 {name=l114 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 1320 630 0 1 {name=l115 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 600 0 1 {name=l116 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1300 720 0 0 {name=M30
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 690 0 1 {name=l117 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 720 0 0 {name=l118 sig_type=std_logic lab=pgp}
C {lab_pin.sym} 1320 750 0 1 {name=l119 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1320 720 0 1 {name=l120 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1550 600 0 0 {name=M31
W=1
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1570 570 0 1 {name=l121 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1530 600 0 0 {name=l122 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1570 630 0 1 {name=l123 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 1570 600 0 1 {name=l124 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1550 720 0 0 {name=M32
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1570 690 0 1 {name=l125 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 1530 720 0 0 {name=l126 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1570 750 0 1 {name=l127 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1570 720 0 1 {name=l128 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M33
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 1 {name=l129 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 1200 0 0 {name=l130 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1230 0 1 {name=l131 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 1200 0 1 {name=l132 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=M34
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1250 0 1 {name=l133 sig_type=std_logic lab=q1}
C {lab_pin.sym} -20 1280 0 0 {name=l134 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 20 1310 0 1 {name=l135 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 1280 0 1 {name=l136 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 1360 0 0 {name=M35
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1330 0 1 {name=l137 sig_type=std_logic lab=q2}
C {lab_pin.sym} -20 1360 0 0 {name=l138 sig_type=std_logic lab=di}
C {lab_pin.sym} 20 1390 0 1 {name=l139 sig_type=std_logic lab=ngp}
C {lab_pin.sym} 20 1360 0 1 {name=l140 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M36
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1470 0 1 {name=l141 sig_type=std_logic lab=ngp}
C {lab_pin.sym} -20 1500 0 0 {name=l142 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1530 0 1 {name=l143 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 1500 0 1 {name=l144 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=M37
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1470 0 1 {name=l145 sig_type=std_logic lab=ngp}
C {lab_pin.sym} 180 1500 0 0 {name=l146 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 220 1530 0 1 {name=l147 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 1500 0 1 {name=l148 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=M38
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1470 0 1 {name=l149 sig_type=std_logic lab=ngp}
C {lab_pin.sym} 380 1500 0 0 {name=l150 sig_type=std_logic lab=di}
C {lab_pin.sym} 420 1530 0 1 {name=l151 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 420 1500 0 1 {name=l152 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=M39
W=1
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1170 0 1 {name=l153 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 1200 0 0 {name=l154 sig_type=std_logic lab=ngp}
C {lab_pin.sym} 720 1230 0 1 {name=l155 sig_type=std_logic lab=ngn}
C {lab_pin.sym} 720 1200 0 1 {name=l156 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 700 1320 0 0 {name=M40
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1290 0 1 {name=l157 sig_type=std_logic lab=ngn}
C {lab_pin.sym} 680 1320 0 0 {name=l158 sig_type=std_logic lab=ngp}
C {lab_pin.sym} 720 1350 0 1 {name=l159 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 1320 0 1 {name=l160 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 950 1200 0 0 {name=M41
W=2
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 970 1170 0 1 {name=l161 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 930 1200 0 0 {name=l162 sig_type=std_logic lab=ngn}
C {lab_pin.sym} 970 1230 0 1 {name=l163 sig_type=std_logic lab=ng}
C {lab_pin.sym} 970 1200 0 1 {name=l164 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 950 1320 0 0 {name=M42
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 970 1290 0 1 {name=l165 sig_type=std_logic lab=ng}
C {lab_pin.sym} 930 1320 0 0 {name=l166 sig_type=std_logic lab=ngn}
C {lab_pin.sym} 970 1350 0 1 {name=l167 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 970 1320 0 1 {name=l168 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=M43
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 1 {name=l169 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 1800 0 0 {name=l170 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 1830 0 1 {name=l171 sig_type=std_logic lab=BP}
C {lab_pin.sym} 20 1800 0 1 {name=l172 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1800 0 0 {name=M44
W=8
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 1770 0 1 {name=l173 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 1800 0 0 {name=l174 sig_type=std_logic lab=tp}
C {lab_pin.sym} 320 1830 0 1 {name=l175 sig_type=std_logic lab=BP}
C {lab_pin.sym} 320 1800 0 1 {name=l176 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1800 0 0 {name=M45
W=12
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 1770 0 1 {name=l177 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 580 1800 0 0 {name=l178 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 1830 0 1 {name=l179 sig_type=std_logic lab=BP}
C {lab_pin.sym} 620 1800 0 1 {name=l180 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=M46
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1770 0 1 {name=l181 sig_type=std_logic lab=BP}
C {lab_pin.sym} 880 1800 0 0 {name=l182 sig_type=std_logic lab=ng}
C {lab_pin.sym} 920 1830 0 1 {name=l183 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 1800 0 1 {name=l184 sig_type=std_logic lab=VSSA}
C {capa.sym} 1200 1800 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 1770 0 1 {name=l185 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1200 1830 0 1 {name=l186 sig_type=std_logic lab=VSSA}
C {capa.sym} 1300 1800 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 1770 0 1 {name=l187 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1300 1830 0 1 {name=l188 sig_type=std_logic lab=VSSA}
C {capa.sym} 1400 1800 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 1770 0 1 {name=l189 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1400 1830 0 1 {name=l190 sig_type=std_logic lab=VSSA}
C {capa.sym} 1500 1800 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 1770 0 1 {name=l191 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1500 1830 0 1 {name=l192 sig_type=std_logic lab=VSSA}
C {capa.sym} 1600 1800 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 1770 0 1 {name=l193 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1600 1830 0 1 {name=l194 sig_type=std_logic lab=VSSA}
C {capa.sym} 1700 1800 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 1770 0 1 {name=l195 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1700 1830 0 1 {name=l196 sig_type=std_logic lab=VSSA}
C {capa.sym} 1800 1800 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 1770 0 1 {name=l197 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1800 1830 0 1 {name=l198 sig_type=std_logic lab=VSSA}
