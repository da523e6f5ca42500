v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {topsw: CDAC top plate to VCM while ST is high (hand-written schematic); also node L to VSSA asleep.
ST falls half a cycle before SAMP: this switch opening is the sampling instant (bottom-plate sampling).
Chosen: one lvt NMOS (M7) with a half-size dummy (M8), not a TG. At VCM = 0.6 V a TG's PMOS
has VSG = 0.6 V, below |VTP| of the lvt PMOS at ss_cold: it carries almost no channel, so its charge
cannot cancel the NMOS's, and it would only add overlap and junction capacitance to TOP.
The NMOS has VGS = VDDA - 0.6 >= 1.1 V at every corner.} -420 -420 0 0 0.3 0.3 {}
T {ST drives one small inverter of the cell (M1/M2).
M3/M4 (2/1) drive the switch gate stm; M5/M6 drive the dummy gate std = not stm,
so the dummy closes one gate delay AFTER the switch opens: its channel then draws
its charge from the floating TOP, cancelling the switch's injection (the order matters:
a dummy that closed first would draw its charge from VCM through the switch).
Logic PMOS at L = 0.25 for ff_hot leakage (pfet_01v8 L = 0.15 leaks ~47 nA/um there).} -20 -220 0 0 0.2 0.2 {}
T {M7: lvt NMOS 2/0.15, VCM side on D. R_on 1.07 k at ss_cold (VGS = 1.1 V; with VSB = 0.6 V its
VT rises to ~0.82 V there), 0.76 k at tt, 0.66 k at ff_hot (cdac bench): with ~1.15 pF of top plate,
tau ~1.2 ns against the 94 ns track.
Injection: with M8 removed, TOP steps by -1.33 mV when ST falls (cdac bench at tt, input 0 V),
over one LSB at the top plate (1.17 mV); with M8, -0.05 mV at tt, ss_cold and ff_hot.
The step is common to both halves; only its P/N mismatch reaches the comparator.
M8: lvt NMOS 1/0.15 (half of M7) with D and S on TOP: the same VGS, half the channel,
the same total overlap (2 x W/2) as M7's TOP-side overlap plus its channel share.
Off state: gate at VSSA, TOP within VCM +-0.6 V, so VDS is small in the late bits.} -20 360 0 0 0.2 0.2 {}
T {Cw1..Cw3: estimated wire loads (schematic only; replaced by extraction once drawn), local nets, 2 fF.
TOP's own wire load is counted in cdac.} -20 760 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VCM}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ST}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSSA}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDA}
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
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ST}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=stb}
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
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=stb}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=ST}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=M3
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
C {lab_pin.sym} 270 -30 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 230 0 0 0 {name=l10 sig_type=std_logic lab=stb}
C {lab_pin.sym} 270 30 0 1 {name=l11 sig_type=std_logic lab=stm}
C {lab_pin.sym} 270 0 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 250 120 0 0 {name=M4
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
C {lab_pin.sym} 270 90 0 1 {name=l13 sig_type=std_logic lab=stm}
C {lab_pin.sym} 230 120 0 0 {name=l14 sig_type=std_logic lab=stb}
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
C {lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=stm}
C {lab_pin.sym} 520 30 0 1 {name=l19 sig_type=std_logic lab=std}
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
C {lab_pin.sym} 520 90 0 1 {name=l21 sig_type=std_logic lab=std}
C {lab_pin.sym} 480 120 0 0 {name=l22 sig_type=std_logic lab=stm}
C {lab_pin.sym} 520 150 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 520 120 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M7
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
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=stm}
C {lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=M8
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 1 {name=l29 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 280 300 0 0 {name=l30 sig_type=std_logic lab=std}
C {lab_pin.sym} 320 330 0 1 {name=l31 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 320 300 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {capa.sym} 600 300 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 270 0 1 {name=l33 sig_type=std_logic lab=stm}
C {lab_pin.sym} 600 330 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {capa.sym} 700 300 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 270 0 1 {name=l35 sig_type=std_logic lab=std}
C {lab_pin.sym} 700 330 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {capa.sym} 800 300 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 270 0 1 {name=l37 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 800 330 0 1 {name=l38 sig_type=std_logic lab=VSSA}
