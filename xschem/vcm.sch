v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcm: common-mode reference VREF/2} -40 -360 0 0 0.4 0.4 {}
T {Common-mode reference VCM = VREF/2 for the CDAC top plates.
Divider of two equal res_high_po strings, gated by one lvt PMOS so that PD cuts the only branch.
I = 1.2 V / 240 k = 5 uA (budget 5 uA): the most current the budget allows, for the fastest wake. Passive: no loop, nothing to start.} -40 -300 0 0 0.3 0.3 {}
T {M1: lvt PMOS switch; VSG = 1.2 V when PD is low (lvt |VTP| < 0.7 V at ss_cold),
off with PD at VDDA. W/L 2/0.5: Ron ~ 2 k, 10 mV of drop at 5 uA, a common-mode shift only.
Bulk on VREF: the switch sits at the top, so VCM falls to VSSA through R2 while asleep.} 120 -200 0 0 0.2 0.2 {}
T {R1, R2: 120 um x 0.35 um res_high_po each (~1 k/um, about 120 k); equal strings,
so VCM tracks VREF/2 over corners and temperature (the ratio, not the value, counts).} 120 -40 0 0 0.2 0.2 {}
T {C1, C2: the decap split as a capacitive divider of VREF, so that VCM follows VREF/2 at once when
VREFBUF rises at wake, and the 60 k Thevenin only trims what is left (a single 1 pF decap to VSSA
left VCM near 0.33 x VREFBUF and 16-25 mV short of VREF/2 after 1.5 us at ss_cold). While ST is high
(asleep, WAIT, trim) the top plates load VCM too: TOP_N has 32 Cu on VREF, TOP_P 33 Cu and both BS
1 Cu on VSSA, plus ~0.1 pF of comparator input and wire: about 0.12 pF more to VSSA than to VREF.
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
