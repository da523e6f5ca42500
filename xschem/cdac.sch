v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac: one half of the split array} -400 -540 0 0 0.4 0.4 {}
T {Unit Cu: cap_mim_m3_1 W = L = 4 um. The kit's MIM is (W + dw)(L + dw) x Ca with dw = 0.15 um,
Ca = 2 fF/um2 nominal: Cu = 34.4 fF (tt), 40.2 fF (cap high), 29.3 fF (cap low).
Why 4 x 4 um: the sampled capacitance per side is 32 Cu = 1.10 pF, kT/C = 61 uV per side and
87 uV differential (0.09 mV, budget 1.21 mV rms with quantisation); matching (kit: 0.47 % / sqrt(um2)
per MIM, ~0.11 % per unit) puts the MSB transition at ~0.2 LSB sigma; the unit stays ~3x the
estimated parasitic of the LSB-side node L; and the VREFBUF load stays inside 1 - 5 pF.
c0 (MIM top, capm) on the top plates TOP and L; c1 (met3) on the bottom plates, driven by bpsw.
Sampling (DR9): only the MSB side and the dummy BS (32 Cu) sample VIN; the LSB side and BD sit on
VSSA while L is tied to VSSA (an NMOS on TN in dac2), so L holds the same charge at every sample
and then moves only with its plates, from about 0 to 1.35 V at any input (cdac bench, every corner).} -400 -480 0 0 0.3 0.3 {}
T {MSB side, between TOP and B9..B5: 16 / 8 / 4 / 2 / 1 Cu (each unit its own instance, drawing its own mismatch),
and the sampling dummy BS, 1 Cu: it samples VIN with the MSB side and goes to VSSA after.} -20 -120 0 0 0.2 0.2 {}
T {LSB side, on the inner node L: B4..B0 16 / 8 / 4 / 2 / 1 Cu and the dummy BD 1 Cu, 32 Cu in all.
L is a port: its switches sit in dac2 beside the top plate's.} 980 -120 0 0 0.2 0.2 {}
T {CB: bridge (32 Cu + Cp) / 31, Cp the load on L, so that each LSB-side unit weighs 1/32 of an
MSB-side unit: 32 Cu + Cp in series with CB is 1 Cu. Cp ~ 0.86 Cu (~29 fF: Cw2, the L switch
with its dummy and the PD switch in dac2), read from the cdac bench at tt (LSB side -1.01 % with
CB = 1.049 Cu). CB = 32.86 / 31 = 1.060 Cu: (W + dw)(L + dw) = 1.060 x 4.15^2 = 18.25 um2, W = L = 4.12.
With dw at its corners (0.055 / 0.245 um) the ratio moves by +0.13 % / -0.02 %: < 0.05 LSB.
The sampled total (B9..B5 and BS on VIN) is 31 + 1 = 32 Cu = 1024 LSB.
Orientation: c1 (met3) on TOP, c0 (capm) on L, so the bridge's bottom-plate parasitic lands on TOP,
where it only scales all weights alike, and not on L, where it would shrink the LSB-side weights.} 740 100 0 0 0.2 0.2 {}
T {Cw1..Cw14: estimated wire loads (schematic only; replaced by extraction once drawn), to the substrate
(node 0: the cell has no supply pin).
Cw1 TOP 20 fF: 32 MSB-side top plates joined on met4 (~100 um at ~0.08 fF/um), the run to the comparator
input and the top switch (~100 um), the bridge's met3 plate (~1 fF). A load on TOP scales every weight
alike and the sampled charge with them: it lowers the comparator's signal by ~2 %, not the code.
Cw2 L 10 fF: 32 LSB-side top plates joined on met4 (~150 um over the met3 bottom plates).
A load Cp on L is the one that counts: CB is sized for it (above).
Cw3..Cw14: bottom-plate runs from the switches (met3 plate to substrate included), 4 fF on the 16 Cu plates,
2 fF on the others.} -400 360 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=L}
C {iopin.sym} -400 40 0 0 {name=p2 lab=B9}
C {iopin.sym} -400 80 0 0 {name=p3 lab=B8}
C {iopin.sym} -400 120 0 0 {name=p4 lab=B7}
C {iopin.sym} -400 160 0 0 {name=p5 lab=B6}
C {iopin.sym} -400 200 0 0 {name=p6 lab=B5}
C {iopin.sym} -400 240 0 0 {name=p7 lab=B4}
C {iopin.sym} -400 280 0 0 {name=p8 lab=B3}
C {iopin.sym} -400 320 0 0 {name=p9 lab=B2}
C {iopin.sym} -400 360 0 0 {name=p10 lab=B1}
C {iopin.sym} -400 400 0 0 {name=p11 lab=B0}
C {iopin.sym} -400 440 0 0 {name=p12 lab=BD}
C {iopin.sym} -400 480 0 0 {name=p14 lab=BS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C9[15:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=B9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=C8[7:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 -30 0 1 {name=l3 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 150 30 0 1 {name=l4 sig_type=std_logic lab=B8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C7[3:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 300 30 0 1 {name=l6 sig_type=std_logic lab=B7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=C6[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -30 0 1 {name=l7 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 450 30 0 1 {name=l8 sig_type=std_logic lab=B6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C5 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l9 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 600 30 0 1 {name=l10 sig_type=std_logic lab=B5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 0 0 0 {name=CS model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l53 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 680 30 0 1 {name=l54 sig_type=std_logic lab=BS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CB model=cap_mim_m3_1 W=4.12 L=4.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l11 sig_type=std_logic lab=L}
C {lab_pin.sym} 800 30 0 1 {name=l12 sig_type=std_logic lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C4[15:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 sig_type=std_logic lab=L}
C {lab_pin.sym} 1000 30 0 1 {name=l14 sig_type=std_logic lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 0 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 -30 0 1 {name=l15 sig_type=std_logic lab=L}
C {lab_pin.sym} 1150 30 0 1 {name=l16 sig_type=std_logic lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=L}
C {lab_pin.sym} 1300 30 0 1 {name=l18 sig_type=std_logic lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 0 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 -30 0 1 {name=l19 sig_type=std_logic lab=L}
C {lab_pin.sym} 1450 30 0 1 {name=l20 sig_type=std_logic lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C0 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l21 sig_type=std_logic lab=L}
C {lab_pin.sym} 1600 30 0 1 {name=l22 sig_type=std_logic lab=B0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 0 0 0 {name=CD model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1750 -30 0 1 {name=l23 sig_type=std_logic lab=L}
C {lab_pin.sym} 1750 30 0 1 {name=l24 sig_type=std_logic lab=BD}
C {capa.sym} 0 200 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 170 0 1 {name=l25 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 0 230 0 1 {name=l26 sig_type=std_logic lab=0}
C {capa.sym} 100 200 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 170 0 1 {name=l27 sig_type=std_logic lab=L}
C {lab_pin.sym} 100 230 0 1 {name=l28 sig_type=std_logic lab=0}
C {capa.sym} 200 200 0 0 {name=Cw3 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 170 0 1 {name=l29 sig_type=std_logic lab=B9}
C {lab_pin.sym} 200 230 0 1 {name=l30 sig_type=std_logic lab=0}
C {capa.sym} 300 200 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 170 0 1 {name=l31 sig_type=std_logic lab=B8}
C {lab_pin.sym} 300 230 0 1 {name=l32 sig_type=std_logic lab=0}
C {capa.sym} 400 200 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 170 0 1 {name=l33 sig_type=std_logic lab=B7}
C {lab_pin.sym} 400 230 0 1 {name=l34 sig_type=std_logic lab=0}
C {capa.sym} 500 200 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 170 0 1 {name=l35 sig_type=std_logic lab=B6}
C {lab_pin.sym} 500 230 0 1 {name=l36 sig_type=std_logic lab=0}
C {capa.sym} 600 200 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 170 0 1 {name=l37 sig_type=std_logic lab=B5}
C {lab_pin.sym} 600 230 0 1 {name=l38 sig_type=std_logic lab=0}
C {capa.sym} 1000 200 0 0 {name=Cw8 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 170 0 1 {name=l39 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1000 230 0 1 {name=l40 sig_type=std_logic lab=0}
C {capa.sym} 1100 200 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 170 0 1 {name=l41 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1100 230 0 1 {name=l42 sig_type=std_logic lab=0}
C {capa.sym} 1200 200 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 170 0 1 {name=l43 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1200 230 0 1 {name=l44 sig_type=std_logic lab=0}
C {capa.sym} 1300 200 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 170 0 1 {name=l45 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1300 230 0 1 {name=l46 sig_type=std_logic lab=0}
C {capa.sym} 1400 200 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 170 0 1 {name=l47 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1400 230 0 1 {name=l48 sig_type=std_logic lab=0}
C {capa.sym} 1500 200 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 170 0 1 {name=l49 sig_type=std_logic lab=BD}
C {lab_pin.sym} 1500 230 0 1 {name=l50 sig_type=std_logic lab=0}
C {capa.sym} 700 200 0 0 {name=Cw14 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 170 0 1 {name=l55 sig_type=std_logic lab=BS}
C {lab_pin.sym} 700 230 0 1 {name=l56 sig_type=std_logic lab=0}
