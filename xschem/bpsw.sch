v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bpsw: one CDAC bottom plate} -400 -560 0 0 0.4 0.4 {}
T {BP goes to VIN through an lvt transmission gate while the shared phase TN is high (TP low),
else to VREF through M45 (D = 1) or to VSSA through M46 (D = 0), enabled by EN / ENB.
The sampling gate and the enable come from one bpph for all 24 cells; the break-before-make
between the gate and the plate switches is bpph's. Here only M45 against M46 on a change of D.
One cell, sized for the largest plate (16 Cu, ~0.55 pF, 0.64 pF at cap high), serves all plates;
on the LSB side and the dummies VIN is tied to VSSA, so the TG puts the plate on VSSA while tracking.
Logic PMOS at L >= 0.25: pfet_01v8 at L = 0.15 leaks ~47 nA/um at ff_hot.} -400 -500 0 0 0.2 0.2 {}
T {input gate: D -> db -> di} -20 -120 0 0 0.2 0.2 {}
T {G1 = NAND2(di, EN) -> pg, M45's gate.
Fast rise (2 x 2/0.25 PMOS in parallel): M45 opens at once on D 1 -> 0 or EN falling.
Slow fall (two 1/0.5 NMOS in series into ~50 fF): M45 closes last on D 0 -> 1.} 480 -120 0 0 0.2 0.2 {}
T {G2 = NOR2(di, ENB) -> ng, M46's gate.
Fast fall (2 x 1/0.15 NMOS in parallel): M46 opens at once on D 0 -> 1 or ENB rising.
Slow rise (two 1/0.5 PMOS in series): M46 closes last on D 1 -> 0.} 980 -120 0 0 0.2 0.2 {}
T {M43 + M44: lvt TG (DR2). Regular devices have VTN + |VTP| ~ 1.95 V at ss_cold and leave
VIN ~ 0.9 V without a channel at 1.7 V; lvt NMOS 4/0.15 and lvt PMOS 8/0.35 (lvt PMOS minimum L)
give R_on <= 2.5 k over VIN 0 - 1.2 V at ss_cold (bpsw bench).
Kept at this size: the signal-dependent R_on x C is a sampling-time skew (0.13 - 1.6 ns).} -20 560 0 0 0.2 0.2 {}
T {M45: lvt PMOS 12/0.35 to VREF: VSG is only VREF = 1.2 V and the body sits at VDDA;
a regular 16/0.15 PMOS measures ~1.1 k at ss_cold, the lvt 12/0.35 0.69 k.
M46: regular NMOS 1/0.15 to VSSA, VGS = VDDA, ~0.95 k. Not wider: at 2/0.15 the comparator's
common-mode kickback, flowing through the floating top plates into switches of unequal resistance,
came back as a code-dependent differential error (dc level 8 at ff_hot: 998 for 1002).
Neither leaks in power-down: VREF is pulled to VSSA there, and M45's gate sits at VDDA.} 560 560 0 0 0.2 0.2 {}
T {Cw1..Cw5: estimated wire loads (schematic only; replaced by extraction once drawn).
BP: 5 fF, the plate's met3 run from the switch to the array; others 2 fF, local nets.} 1180 560 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VIN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VREF}
C {iopin.sym} -400 160 0 0 {name=p5 lab=BP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=D}
C {ipin.sym} -400 240 0 0 {name=p7 lab=TN}
C {ipin.sym} -400 280 0 0 {name=p8 lab=TP}
C {ipin.sym} -400 320 0 0 {name=p9 lab=EN}
C {ipin.sym} -400 360 0 0 {name=p10 lab=ENB}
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
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=db}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDDA}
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
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=db}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=D}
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
C {lab_pin.sym} 270 30 0 1 {name=l9 sig_type=std_logic lab=di}
C {lab_pin.sym} 230 0 0 0 {name=l10 sig_type=std_logic lab=db}
C {lab_pin.sym} 270 -30 0 1 {name=l11 sig_type=std_logic lab=VDDA}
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
C {lab_pin.sym} 270 90 0 1 {name=l13 sig_type=std_logic lab=di}
C {lab_pin.sym} 230 120 0 0 {name=l14 sig_type=std_logic lab=db}
C {lab_pin.sym} 270 150 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 270 120 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M5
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
C {lab_pin.sym} 520 30 0 1 {name=l17 sig_type=std_logic lab=pg}
C {lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=di}
C {lab_pin.sym} 520 -30 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 650 0 0 0 {name=M6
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
C {lab_pin.sym} 670 30 0 1 {name=l21 sig_type=std_logic lab=pg}
C {lab_pin.sym} 630 0 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 670 -30 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 670 0 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=M7
W=1
L=0.5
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
C {lab_pin.sym} 520 90 0 1 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} 480 120 0 0 {name=l26 sig_type=std_logic lab=di}
C {lab_pin.sym} 520 150 0 1 {name=l27 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 120 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=M8
W=1
L=0.5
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
C {lab_pin.sym} 520 210 0 1 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 480 240 0 0 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 520 270 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 240 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M9
W=1
L=0.5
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
C {lab_pin.sym} 1020 30 0 1 {name=l33 sig_type=std_logic lab=p1}
C {lab_pin.sym} 980 0 0 0 {name=l34 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 -30 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 0 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=M10
W=1
L=0.5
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
C {lab_pin.sym} 1020 150 0 1 {name=l37 sig_type=std_logic lab=ng}
C {lab_pin.sym} 980 120 0 0 {name=l38 sig_type=std_logic lab=di}
C {lab_pin.sym} 1020 90 0 1 {name=l39 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1020 120 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=M11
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
C {lab_pin.sym} 1020 210 0 1 {name=l41 sig_type=std_logic lab=ng}
C {lab_pin.sym} 980 240 0 0 {name=l42 sig_type=std_logic lab=di}
C {lab_pin.sym} 1020 270 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 240 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1150 240 0 0 {name=M12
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
C {lab_pin.sym} 1170 210 0 1 {name=l45 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1130 240 0 0 {name=l46 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1170 270 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1170 240 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M43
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
C {lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=TN}
C {lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=BP}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 400 0 0 {name=M44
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
C {lab_pin.sym} 270 430 0 1 {name=l53 sig_type=std_logic lab=BP}
C {lab_pin.sym} 230 400 0 0 {name=l54 sig_type=std_logic lab=TP}
C {lab_pin.sym} 270 370 0 1 {name=l55 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 270 400 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=M45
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
C {lab_pin.sym} 620 430 0 1 {name=l57 sig_type=std_logic lab=BP}
C {lab_pin.sym} 580 400 0 0 {name=l58 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 370 0 1 {name=l59 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 400 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 850 400 0 0 {name=M46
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
C {lab_pin.sym} 870 370 0 1 {name=l61 sig_type=std_logic lab=BP}
C {lab_pin.sym} 830 400 0 0 {name=l62 sig_type=std_logic lab=ng}
C {lab_pin.sym} 870 430 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 870 400 0 1 {name=l64 sig_type=std_logic lab=VSSA}
C {capa.sym} 1200 400 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 370 0 1 {name=l65 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1200 430 0 1 {name=l66 sig_type=std_logic lab=VSSA}
C {capa.sym} 1300 400 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 370 0 1 {name=l67 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1300 430 0 1 {name=l68 sig_type=std_logic lab=VSSA}
C {capa.sym} 1400 400 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 370 0 1 {name=l69 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1400 430 0 1 {name=l70 sig_type=std_logic lab=VSSA}
C {capa.sym} 1500 400 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 370 0 1 {name=l71 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1500 430 0 1 {name=l72 sig_type=std_logic lab=VSSA}
C {capa.sym} 1600 400 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 370 0 1 {name=l73 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1600 430 0 1 {name=l74 sig_type=std_logic lab=VSSA}
