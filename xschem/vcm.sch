v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcm: common-mode reference VREF/2, boosted at the wake} -40 -360 0 0 0.4 0.4 {}
T {Common-mode reference VCM = VREF/2 for the CDAC top plates.
Divider of two equal res_high_po strings, gated by one lvt PMOS so that PD cuts the only branch.
I = 1.2 V / 240 k = 5 uA (budget 5 uA): the most current the budget allows, for the fastest wake. Passive: no loop, nothing to start.} -40 -300 0 0 0.3 0.3 {}
T {M1: lvt PMOS switch; VSG = 1.2 V when PD is low (lvt |VTP| < 0.7 V at ss_cold),
off with PD at VDDA. W/L 2/0.5. With it, VCM sits 14-15 mV below VREFBUF/2 (first bench at ss_cold
and ff_hot, 2026-12-26): about 29 mV across M1 at 5 uA; a common-mode shift only.
Bulk on VREF: the switch sits at the top, so VCM falls to VSSA through R2 while asleep.} 120 -200 0 0 0.2 0.2 {}
T {R1, R2: 120 um x 0.35 um res_high_po each (~1 k/um, about 120 k); equal strings,
so VCM tracks VREF/2 over corners and temperature (the ratio, not the value, counts).} 120 -40 0 0 0.2 0.2 {}
T {C1, C2: the decap split as a capacitive divider of VREF, so that VCM follows a step of VREFBUF at
once and the 60 k Thevenin only trims what is left (a single 1 pF decap to VSSA left VCM near
0.33 x VREFBUF and 16-25 mV short of VREF/2 after 1.5 us at ss_cold). It does not hold through the
wake's ramp: the top plates on VCM carry more to VSSA than to VREF while the N half's PMOS plate
switches are still off (VCM 0.22 V at VREFBUF 0.80 V, 0.3 us after PD falls at ss_cold); the boost
below takes that back. While ST is high (asleep, WAIT, trim) the top plates load VCM too: TOP_N has
32 Cu on VREF, TOP_P 33 Cu and both BS 1 Cu on VSSA, plus ~0.1 pF of comparator input and wire.
C1 16.4 x 16.4 um (0.55 pF) VCM to VREF, C2 14.8 x 14.8 um (0.45 pF) VCM to VSSA, bottom plates
(met3) on VREF and VSSA. Both MIM, so the ratio holds over the cap corners.
Thevenin 120 k || 120 k = 60 k on ~3.2 pF: tau ~ 0.2 us at tt, ~0.25 us at ss_cold (res high).} 120 120 0 0 0.2 0.2 {}
T {Cw: estimated wire loads (schematic only; replaced by extraction once drawn).} 120 240 0 0 0.2 0.2 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VREF}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=PD}
C {opin.sym} -200 -40 0 0 {name=p4 lab=VCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -160 0 0 {name=M1
W=2
L=0.5
nf=1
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
C {lab_pin.sym} 80 -190 0 1 {name=l1 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 40 -160 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 80 -130 0 1 {name=l3 sig_type=std_logic lab=ntop}
C {lab_pin.sym} 80 -160 0 1 {name=l4 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 -40 0 0 {name=R1
L=120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 80 -70 0 1 {name=l5 sig_type=std_logic lab=ntop}
C {lab_pin.sym} 80 -10 0 1 {name=l6 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 60 -40 0 0 {name=l7 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 60 0 0 {name=R2
L=120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 80 30 0 1 {name=l8 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 80 90 0 1 {name=l9 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 60 60 0 0 {name=l10 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 160 0 0 {name=C1 model=cap_mim_m3_1 W=16.4 L=16.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 130 0 1 {name=l11 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 40 190 0 1 {name=l12 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 300 0 0 {name=C2 model=cap_mim_m3_1 W=14.8 L=14.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 270 0 1 {name=l17 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 40 330 0 1 {name=l18 sig_type=std_logic lab=VSSA}
C {capa.sym} -80 160 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -80 130 0 1 {name=l13 sig_type=std_logic lab=ntop}
C {lab_pin.sym} -80 190 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {capa.sym} -20 160 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} -20 130 0 1 {name=l15 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 190 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=VDDA}
C {ipin.sym} -200 0 0 0 {name=p6 lab=ST}
C {ipin.sym} -200 40 0 0 {name=p7 lab=SAMP}
C {ipin.sym} -200 80 0 0 {name=p8 lab=HS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -160 0 0 {name=M2
W=6
L=0.35
nf=1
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
C {lab_pin.sym} 620 -130 0 1 {name=l100 sig_type=std_logic lab=nbt}
C {lab_pin.sym} 580 -160 0 0 {name=l101 sig_type=std_logic lab=BSTB}
C {lab_pin.sym} 620 -190 0 1 {name=l102 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 -160 0 1 {name=l103 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -40 0 0 {name=R3
L=16
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 -70 0 1 {name=l104 sig_type=std_logic lab=nbt}
C {lab_pin.sym} 620 -10 0 1 {name=l105 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 600 -40 0 0 {name=l106 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 60 0 0 {name=R4
L=16
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 30 0 1 {name=l107 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 90 0 1 {name=l108 sig_type=std_logic lab=nbb}
C {lab_pin.sym} 600 60 0 0 {name=l109 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 160 0 0 {name=M3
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 1 {name=l110 sig_type=std_logic lab=nbb}
C {lab_pin.sym} 580 160 0 0 {name=l111 sig_type=std_logic lab=BST}
C {lab_pin.sym} 620 190 0 1 {name=l112 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 160 0 1 {name=l113 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -200 0 0 {name=M11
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -170 0 1 {name=l114 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 980 -200 0 0 {name=l115 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1020 -230 0 1 {name=l116 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 -200 0 1 {name=l117 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -100 0 0 {name=M12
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -70 0 1 {name=l118 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 980 -100 0 0 {name=l119 sig_type=std_logic lab=SAMP}
C {lab_pin.sym} 1020 -130 0 1 {name=l120 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1020 -100 0 1 {name=l121 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=M13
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 1 {name=l122 sig_type=std_logic lab=nr}
C {lab_pin.sym} 980 0 0 0 {name=l123 sig_type=std_logic lab=HS}
C {lab_pin.sym} 1020 -30 0 1 {name=l124 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 1020 0 0 1 {name=l125 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M14
W=0.42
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
C {lab_pin.sym} 1220 -230 0 1 {name=l126 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1180 -200 0 0 {name=l127 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 -170 0 1 {name=l128 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 -200 0 1 {name=l129 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M15
W=0.42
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
C {lab_pin.sym} 1220 -130 0 1 {name=l130 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1180 -100 0 0 {name=l131 sig_type=std_logic lab=SAMP}
C {lab_pin.sym} 1220 -70 0 1 {name=l132 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 -100 0 1 {name=l133 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M16
W=0.42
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
C {lab_pin.sym} 1220 -30 0 1 {name=l134 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1180 0 0 0 {name=l135 sig_type=std_logic lab=HS}
C {lab_pin.sym} 1220 30 0 1 {name=l136 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 0 0 1 {name=l137 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -200 0 0 {name=M17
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -170 0 1 {name=l138 sig_type=std_logic lab=BSTB}
C {lab_pin.sym} 1380 -200 0 0 {name=l139 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1420 -230 0 1 {name=l140 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 -200 0 1 {name=l141 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -100 0 0 {name=M18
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -70 0 1 {name=l142 sig_type=std_logic lab=BSTB}
C {lab_pin.sym} 1380 -100 0 0 {name=l143 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1420 -130 0 1 {name=l144 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 -100 0 1 {name=l145 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M19
W=0.65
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
C {lab_pin.sym} 1620 -230 0 1 {name=l146 sig_type=std_logic lab=BSTB}
C {lab_pin.sym} 1580 -200 0 0 {name=l147 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1620 -170 0 1 {name=l148 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 1620 -200 0 1 {name=l149 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M20
W=0.65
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
C {lab_pin.sym} 1620 -130 0 1 {name=l150 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 1580 -100 0 0 {name=l151 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1620 -70 0 1 {name=l152 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1620 -100 0 1 {name=l153 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 100 0 0 {name=M21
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1420 130 0 1 {name=l154 sig_type=std_logic lab=BST}
C {lab_pin.sym} 1380 100 0 0 {name=l155 sig_type=std_logic lab=BSTB}
C {lab_pin.sym} 1420 70 0 1 {name=l156 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 100 0 1 {name=l157 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M22
W=0.65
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
C {lab_pin.sym} 1620 70 0 1 {name=l158 sig_type=std_logic lab=BST}
C {lab_pin.sym} 1580 100 0 0 {name=l159 sig_type=std_logic lab=BSTB}
C {lab_pin.sym} 1620 130 0 1 {name=l160 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1620 100 0 1 {name=l161 sig_type=std_logic lab=VSSA}
T {Boost at the wake (DR12, DR19): M2, R3, R4, M3 form a second VREF/2 divider, 2 x 16 k (R3, R4
16 um x 0.35 um res_high_po), on only while the controller waits after PD falls. Thevenin 8 k on
~3.2 pF: tau ~ 26 ns (30 ns at ss_cold), against 0.2-0.25 us for the 60 k divider. M2 sources from
VREFBUF, so the boost conducts once VREFBUF passes about 0.7 V; at ss_cold VREFBUF is within 1 mV
0.45 us after PD falls and VCM within 0.1 mV of the boosted level 0.5 us after it (first bench,
2026-12-26), so WAIT is 10 cycles with the boost on for the first 9. It draws 1.2 V / 32 k = 37 uA
from VREFBUF for 0.56 us a wake, and nothing while converting or asleep.
Letting go of 37 uA kicks VREFBUF up 36-46 mV (VCM 17-22 mV): with the boost ending on the trim's
first trial, the first comparison still saw 3.2 mV of it at ss_cold (-0.22 mV between the top
plates, against -0.04 at the others). So HS rises a cycle before the first trial (sar_ctrl), and
the boost lets go of VREFBUF two cycles before the first CLKC.
M2 lvt PMOS 6/0.35 (the lvt PMOS's shortest length) and M3 lvt NMOS 2/0.15, a few hundred ohm
each, under 3 % of an arm: the boosted level lies 1.2 mV (ss_cold) from the main divider's. In the
trim, VCM is set more by the comparator's kick at each CLKC edge (it walks 24 mV at ss_cold and
96 mV at ff_hot over the eleven decisions) than by either divider; both top plates see it alike.} 560 240 0 0 0.2 0.2 {}
T {Decoder: BST = ST and not (PD or SAMP or HS). Only the controller's wait has PD low, ST high,
SAMP low and HS low: asleep PD is high, in the trim HS is high, and in a frame ST is high only
while SAMP is. NOR3 of PD, SAMP, HS (M11-M16), NAND2 with ST (M17-M20) gives BSTB for M2, an
inverter (M21, M22) gives BST for M3. Where two of these inputs change on one clock edge (HS falls
as SAMP rises after the trim; SAMP and ST rise together at edge 32; PD and ST at the sleep), the
gate may pass a pulse of well under 1 ns: the boost is then on for that long, and pulls VCM
towards the same VREF/2. Minimum-size hvt PMOS and regular NMOS, as in dinv: leakage in the nA
range at ff_hot (power-down budget 0.5 uA).} 960 240 0 0 0.2 0.2 {}
