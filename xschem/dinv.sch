v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dinv: logic inverter between the controller and the analog blocks (hand-written schematic).
Used twice in series as the input buffer of CLK, WAKE and RST_N (a real gate on each pin), and once
per bit to make DN = not DP for the N half's plate drivers.} -40 -300 0 0 0.3 0.3 {}
T {M1: W/L 0.65/0.15 nfet_01v8, the size of a standard cell's x1 inverter: it drives one plate
driver's input gate (a few fF) in well under 1 ns.} 120 -60 0 0 0.2 0.2 {}
T {M2: W/L 1/0.15 pfet_01v8_hvt: the hvt PMOS keeps the off-state leakage of 16 such gates
in the nA range at ff_hot (power-down budget 0.5 uA for the whole converter).} 120 -200 0 0 0.2 0.2 {}
T {Cw: estimated wire load on the output (schematic only).} 120 60 0 0 0.2 0.2 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=A}
C {opin.sym} -200 -40 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 -160 0 0 {name=M2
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
C {lab_pin.sym} 80 -190 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 40 -160 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 80 -130 0 1 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 -160 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 60 -40 0 0 {name=M1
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
C {lab_pin.sym} 80 -70 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 40 -40 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 80 -10 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 80 -40 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {capa.sym} -80 60 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -80 30 0 1 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} -80 90 0 1 {name=l10 sig_type=std_logic lab=VSSA}
