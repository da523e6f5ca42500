v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bpph: bottom-plate switch phases} -400 -560 0 0 0.4 0.4 {}
T {One cell for the 24 bottom-plate switches (bpsw) of both halves, from SAMP:
TN high / TP low closes their sampling gates; EN high / ENB low lets their plate switches follow D.
Break-before-make by handshake on the shared nets themselves:
SAMP falls: tge falls at once, TN falls, TP rises; EN rises only once TP is high (G1).
SAMP rises: e1 rises at once, EN falls, ENB rises; the gates close only after ENB has passed
three more inverters (x1..x3, about the delay of a cell's NAND / NOR to open its plate switch) (G2).
Logic PMOS at L >= 0.25 for ff_hot leakage.} -400 -500 0 0 0.2 0.2 {}
T {input gate: SAMP -> sb} -20 -120 0 0 0.2 0.2 {}
T {G1 = NAND2(sb, TP) -> e1; e1 -> EN -> ENB drive 24 gate inputs each (~70 fF with wire).} 480 -120 0 0 0.2 0.2 {}
T {x1..x3: ENB delayed and inverted. G2 = NOR2(sb, x3) -> tge: the gates may close.} 980 -120 0 0 0.2 0.2 {}
T {TN: 4/0.25 + 2/0.15 into 24 lvt NMOS 4/0.15 and the two L switches 8/0.15 of dac2
(~0.25 pF with the TP driver and wire).
TP: 12/0.25 + 6/0.15 into 24 lvt PMOS 8/0.35 and the two L dummies 4/0.15 (~0.75 pF): edges of
~1-2 ns; TP follows TN, so TP high means every gate and L's switch are off, and EN waits for it (G1).} -20 560 0 0 0.2 0.2 {}
T {Cw1..Cw4: estimated wire loads (schematic only): TN, TP, EN, ENB each run past both halves' 12
switch cells (~300 um of met2 at ~0.08 fF/um).} 800 560 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 80 0 0 {name=p3 lab=SAMP}
C {opin.sym} -400 120 0 0 {name=p5 lab=TN}
C {opin.sym} -400 160 0 0 {name=p6 lab=TP}
C {opin.sym} -400 200 0 0 {name=p7 lab=EN}
C {opin.sym} -400 240 0 0 {name=p8 lab=ENB}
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
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SAMP}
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
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=SAMP}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3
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
C {lab_pin.sym} 520 30 0 1 {name=l9 sig_type=std_logic lab=e1}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=sb}
C {lab_pin.sym} 520 -30 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 650 0 0 0 {name=M4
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
C {lab_pin.sym} 670 30 0 1 {name=l13 sig_type=std_logic lab=e1}
C {lab_pin.sym} 630 0 0 0 {name=l14 sig_type=std_logic lab=TP}
C {lab_pin.sym} 670 -30 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 670 0 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=M5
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
C {lab_pin.sym} 520 90 0 1 {name=l17 sig_type=std_logic lab=e1}
C {lab_pin.sym} 480 120 0 0 {name=l18 sig_type=std_logic lab=sb}
C {lab_pin.sym} 520 150 0 1 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 120 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=M6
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
C {lab_pin.sym} 520 210 0 1 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 480 240 0 0 {name=l22 sig_type=std_logic lab=TP}
C {lab_pin.sym} 520 270 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 240 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 750 120 0 0 {name=M7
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
C {lab_pin.sym} 770 150 0 1 {name=l25 sig_type=std_logic lab=EN}
C {lab_pin.sym} 730 120 0 0 {name=l26 sig_type=std_logic lab=e1}
C {lab_pin.sym} 770 90 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 770 120 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 750 240 0 0 {name=M8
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
C {lab_pin.sym} 770 210 0 1 {name=l29 sig_type=std_logic lab=EN}
C {lab_pin.sym} 730 240 0 0 {name=l30 sig_type=std_logic lab=e1}
C {lab_pin.sym} 770 270 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 770 240 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 850 120 0 0 {name=M9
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
C {lab_pin.sym} 870 150 0 1 {name=l33 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 830 120 0 0 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} 870 90 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 870 120 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 850 240 0 0 {name=M10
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
C {lab_pin.sym} 870 210 0 1 {name=l37 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 830 240 0 0 {name=l38 sig_type=std_logic lab=EN}
C {lab_pin.sym} 870 270 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 870 240 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M11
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
C {lab_pin.sym} 1020 30 0 1 {name=l41 sig_type=std_logic lab=x1}
C {lab_pin.sym} 980 0 0 0 {name=l42 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 -30 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 0 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=M12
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
C {lab_pin.sym} 1020 90 0 1 {name=l45 sig_type=std_logic lab=x1}
C {lab_pin.sym} 980 120 0 0 {name=l46 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 150 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 120 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M13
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
C {lab_pin.sym} 1120 30 0 1 {name=l49 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1080 0 0 0 {name=l50 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1120 -30 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 0 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=M14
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
C {lab_pin.sym} 1120 90 0 1 {name=l53 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1080 120 0 0 {name=l54 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1120 150 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1120 120 0 1 {name=l56 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M15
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
C {lab_pin.sym} 1220 30 0 1 {name=l57 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1180 0 0 0 {name=l58 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1220 -30 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 0 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=M16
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
C {lab_pin.sym} 1220 90 0 1 {name=l61 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1180 120 0 0 {name=l62 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1220 150 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 120 0 1 {name=l64 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=M17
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
C {lab_pin.sym} 1370 30 0 1 {name=l65 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1330 0 0 0 {name=l66 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1370 -30 0 1 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1370 0 0 1 {name=l68 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1350 120 0 0 {name=M18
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
C {lab_pin.sym} 1370 150 0 1 {name=l69 sig_type=std_logic lab=tge}
C {lab_pin.sym} 1330 120 0 0 {name=l70 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1370 90 0 1 {name=l71 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1370 120 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1350 240 0 0 {name=M19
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
C {lab_pin.sym} 1370 210 0 1 {name=l73 sig_type=std_logic lab=tge}
C {lab_pin.sym} 1330 240 0 0 {name=l74 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1370 270 0 1 {name=l75 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1370 240 0 1 {name=l76 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 240 0 0 {name=M20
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
C {lab_pin.sym} 1520 210 0 1 {name=l77 sig_type=std_logic lab=tge}
C {lab_pin.sym} 1480 240 0 0 {name=l78 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1520 270 0 1 {name=l79 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1520 240 0 1 {name=l80 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M21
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
C {lab_pin.sym} 20 430 0 1 {name=l81 sig_type=std_logic lab=tnb}
C {lab_pin.sym} -20 400 0 0 {name=l82 sig_type=std_logic lab=tge}
C {lab_pin.sym} 20 370 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 400 0 1 {name=l84 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M22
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
C {lab_pin.sym} 20 490 0 1 {name=l85 sig_type=std_logic lab=tnb}
C {lab_pin.sym} -20 520 0 0 {name=l86 sig_type=std_logic lab=tge}
C {lab_pin.sym} 20 550 0 1 {name=l87 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 520 0 1 {name=l88 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 250 400 0 0 {name=M23
W=4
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
C {lab_pin.sym} 270 430 0 1 {name=l89 sig_type=std_logic lab=TN}
C {lab_pin.sym} 230 400 0 0 {name=l90 sig_type=std_logic lab=tnb}
C {lab_pin.sym} 270 370 0 1 {name=l91 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 270 400 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 250 520 0 0 {name=M24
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
C {lab_pin.sym} 270 490 0 1 {name=l93 sig_type=std_logic lab=TN}
C {lab_pin.sym} 230 520 0 0 {name=l94 sig_type=std_logic lab=tnb}
C {lab_pin.sym} 270 550 0 1 {name=l95 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 270 520 0 1 {name=l96 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=M25
W=12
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
C {lab_pin.sym} 520 430 0 1 {name=l97 sig_type=std_logic lab=TP}
C {lab_pin.sym} 480 400 0 0 {name=l98 sig_type=std_logic lab=TN}
C {lab_pin.sym} 520 370 0 1 {name=l99 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 400 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 520 0 0 {name=M26
W=6
L=0.15
nf=2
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
C {lab_pin.sym} 520 490 0 1 {name=l101 sig_type=std_logic lab=TP}
C {lab_pin.sym} 480 520 0 0 {name=l102 sig_type=std_logic lab=TN}
C {lab_pin.sym} 520 550 0 1 {name=l103 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 520 0 1 {name=l104 sig_type=std_logic lab=VSSA}
C {capa.sym} 800 400 0 0 {name=Cw1 m=1 value=25f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 370 0 1 {name=l105 sig_type=std_logic lab=TN}
C {lab_pin.sym} 800 430 0 1 {name=l106 sig_type=std_logic lab=VSSA}
C {capa.sym} 900 400 0 0 {name=Cw2 m=1 value=25f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 370 0 1 {name=l107 sig_type=std_logic lab=TP}
C {lab_pin.sym} 900 430 0 1 {name=l108 sig_type=std_logic lab=VSSA}
C {capa.sym} 1000 400 0 0 {name=Cw3 m=1 value=25f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 370 0 1 {name=l109 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1000 430 0 1 {name=l110 sig_type=std_logic lab=VSSA}
C {capa.sym} 1100 400 0 0 {name=Cw4 m=1 value=25f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 370 0 1 {name=l111 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1100 430 0 1 {name=l112 sig_type=std_logic lab=VSSA}
