v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta-multiplier reference for the buffer (hand-written schematic). MN1 is a diode, MN2 = 4 x MN1 with RS
in its source, MP3 (diode) and MP4 close the loop; 10 uA in each branch. MP5 = 2 x MP3 sources IB = 20 uA (tt)
out of the IB pin into ota2's NMOS diode M8. In strong inversion I = 2 (1 - 1/sqrt(K))^2 / (beta1 RS^2), so IB
follows 1/(mu RS^2): simulated (bufloop op) 19.9 uA tt, 14.1 uA ss_cold (0.71 x), 27.5 uA ff_hot (1.38 x).
The NMOS gm tracks 1/RS, the same res_high_po as ota2's Rz, so gm.Rz holds over the corners and the buffer's
loop scales in frequency instead of losing its zero placement.
Start-up (MS, CST, MK, MST, MI3): a kick that conducts only while the core is off. PD (active high) cuts
every branch; zero static current asleep (leakage only).} -460 -900 0 0 0.2 0.2 {}
T {MN1: 8/2 diode, 10 uA; MN2: 8/2 x4 (K = 4), VGS1 - VGS2 = I.RS ~ 0.07 V at 10 uA.
L = 2: channel-length modulation would move the current with VDDA.
RS: res_high_po_0p35, 6.2 um, 7.1 k at tt, set for IB = 20 uA.} -300 -125 0 0 0.15 0.15 {}
T {MP3/MP4/MP5: pfet_01v8_lvt 8/2 (MP5 x2). At ss_cold, 1.7 V, a regular PMOS
(|VTP| ~1.1 V cold) stacked on MN1's VGS (~0.8 V) leaves no headroom.
Op at tt: vp = 1.02 V, vn = 0.69 V; the core holds its current from VDDA ~1.1 V
(16.7 uA at 1.08 V on the ramp, startup bench at tt).} -460 -420 0 0 0.15 0.15 {}
T {Start-up: MI3 (PMOS 1/0.5, NMOS 0.5/0.5) drives 'kick' high 1 to 2 ns after pdi
falls (PD release) or as VDDA rises with PD low (power-up). CST (MIM 10 x 10 um,
0.2 pF) lifts st, MS (1/0.5) injects from vp into vn and the loop takes over; the
core's own copy MK (2/2 on vn) then discharges st, so MS is off whenever the core
runs and nothing is left on. MST holds st low while asleep.
startup bench: IB within 10 % 30 to 39 ns after PD release; ramps of 1 us to 1 ms
(ss_cold, ff_hot, design runs) all start.} 1100 -420 0 0 0.15 0.15 {}
T {PD: own inverters MI1 (PD -> pdb), MI2 (pdb -> pdi), so the PD pin meets only inverter
gates. Asleep: MPU pulls vp to VDDA (MP3/MP4/MP5 off), MPD pulls vn to VSSA (MN1/MN2/MK off),
MST pulls st low (MS off); IB is pulled low by ota2. PMOS at L >= 0.35 (a regular PMOS at
L = 0.15 leaks 45 nA/um at ff_hot, 85 C, 1.9 V). Left: lvt MP4/MP5 leakage, ~8 nA at ff_hot.} 500 260 0 0 0.15 0.15 {}
T {No estimated wire loads: the drawn cell (layout/bias.tcl) carries its own, from extraction.} -220 680 0 0 0.15 0.15 {}
C {iopin.sym} -420 -240 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -420 -200 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -420 -160 0 0 {name=p3 lab=PD}
C {opin.sym} -420 -120 0 0 {name=p4 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
W=8
L=2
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2
W=8
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=vp}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=vn}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=ns}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 150 0 0 {name=RS
L=6.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 120 0 1 {name=l9 sig_type=std_logic lab=ns}
C {lab_pin.sym} 200 180 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 180 150 0 0 {name=l11 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MP3
W=8
L=2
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
C {lab_pin.sym} 220 -230 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 -200 0 0 {name=l13 sig_type=std_logic lab=vp}
C {lab_pin.sym} 220 -170 0 1 {name=l14 sig_type=std_logic lab=vp}
C {lab_pin.sym} 220 -200 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP4
W=8
L=2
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
C {lab_pin.sym} 20 -230 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -200 0 0 {name=l17 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 -170 0 1 {name=l18 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 -200 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MP5
W=8
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 -200 0 0 {name=l21 sig_type=std_logic lab=vp}
C {lab_pin.sym} 420 -170 0 1 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 -200 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPU
W=1
L=0.35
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
C {lab_pin.sym} 620 -230 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 -200 0 0 {name=l25 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 -170 0 1 {name=l26 sig_type=std_logic lab=vp}
C {lab_pin.sym} 620 -200 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MPD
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
C {lab_pin.sym} 620 -30 0 1 {name=l28 sig_type=std_logic lab=vn}
C {lab_pin.sym} 580 0 0 0 {name=l29 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 620 30 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 0 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MS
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
C {lab_pin.sym} 820 -130 0 1 {name=l32 sig_type=std_logic lab=vp}
C {lab_pin.sym} 780 -100 0 0 {name=l33 sig_type=std_logic lab=st}
C {lab_pin.sym} 820 -70 0 1 {name=l34 sig_type=std_logic lab=vn}
C {lab_pin.sym} 820 -100 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CST model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 1 {name=l36 sig_type=std_logic lab=st}
C {lab_pin.sym} 1000 -70 0 1 {name=l37 sig_type=std_logic lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MK
W=2
L=2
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
C {lab_pin.sym} 820 70 0 1 {name=l38 sig_type=std_logic lab=st}
C {lab_pin.sym} 780 100 0 0 {name=l39 sig_type=std_logic lab=vn}
C {lab_pin.sym} 820 130 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 100 0 1 {name=l41 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MST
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
C {lab_pin.sym} 1020 70 0 1 {name=l42 sig_type=std_logic lab=st}
C {lab_pin.sym} 980 100 0 0 {name=l43 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 1020 130 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 100 0 1 {name=l45 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MI1P
W=1
L=0.35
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
C {lab_pin.sym} 20 270 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 300 0 0 {name=l47 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 330 0 1 {name=l48 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 300 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 430 0 0 {name=MI1N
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
C {lab_pin.sym} 20 400 0 1 {name=l50 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 430 0 0 {name=l51 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 460 0 1 {name=l52 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 430 0 1 {name=l53 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MI2P
W=1
L=0.35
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
C {lab_pin.sym} 220 270 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 300 0 0 {name=l55 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 220 330 0 1 {name=l56 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 220 300 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 430 0 0 {name=MI2N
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
C {lab_pin.sym} 220 400 0 1 {name=l58 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 180 430 0 0 {name=l59 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 220 460 0 1 {name=l60 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 430 0 1 {name=l61 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MI3P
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
C {lab_pin.sym} 420 270 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 300 0 0 {name=l63 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 420 330 0 1 {name=l64 sig_type=std_logic lab=kick}
C {lab_pin.sym} 420 300 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 430 0 0 {name=MI3N
W=0.5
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
C {lab_pin.sym} 420 400 0 1 {name=l66 sig_type=std_logic lab=kick}
C {lab_pin.sym} 380 430 0 0 {name=l67 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 420 460 0 1 {name=l68 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 420 430 0 1 {name=l69 sig_type=std_logic lab=VSSA}
