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
per MIM, ~0.11 % per unit) puts the MSB transition at ~0.2 LSB sigma; and the VREFBUF load stays
inside 1 - 5 pF.
c0 (MIM top, capm) on the top plates TOP and L; c1 (met3) on the bottom plates, driven by bpsw.
Sampling (DR9): only the MSB side and the dummy BS (32 Cu) sample VIN; the LSB side and BD sit on
VSSA while L is tied to VSSA (an NMOS on TN in dac2), so L holds the same charge at every sample
and then moves only with its plates, from about 0 to 1.35 V at any input (cdac bench, every corner).} -400 -480 0 0 0.3 0.3 {}
T {MSB side, between TOP and B9..B5: 16 / 8 / 4 / 2 / 1 Cu (each unit its own instance, drawing its own mismatch),
and the sampling dummy BS, 1 Cu: it samples VIN with the MSB side and goes to VSSA after.} -20 -120 0 0 0.2 0.2 {}
T {LSB side, on the inner node L: B4..B0 16 / 8 / 4 / 2 / 1 Cu and the dummy BD 1 Cu, 32 Cu in all.
L is a port: its switches sit in dac2 beside the top plate's.} 980 -120 0 0 0.2 0.2 {}
T {CB: bridge (32 Cu' + Cp) / 31, Cp the load on L, so that each LSB-side unit weighs 1/32 of an MSB-side unit:
32 Cu' + Cp in series with CB' is 1 Cu'. Extracted: each unit's metal4 contact over its own plate adds 2.07-2.13 fF
(Cu' = Cu + 2.1 fF, alike on both sides), the bridge's adds 2.05 fF (CB' = CB + 2.05 fF); L has 13.9 fF to VSSA
in the cell, besides its switches in dac2. Sized from the cdac bench at tt on the extracted cell: with CB = 4.12 um
(36.47 fF) the LSB side weighed -0.895 %. That weight moves with CB' by (32 Cu' + Cp) / (CB' + 32 Cu' + Cp), about
0.97 of its relative change, so CB' = 38.52 x (1 + 0.895 / 0.97 %) = 38.87 fF and CB = 36.82 fF:
(W + dw)(L + dw) = 36.82 / 2.0 = 18.41 um2, W = L = 4.14 (a centred cell keeps W on the 10 nm grid; 4.13 would
weigh about 0.45 % less). Then Cp = 31 CB' - 32 Cu' = 37 fF, about 1.0 Cu'. Measured with 4.14 (the top bar moved 2 um off
the top row in the same step, which lowered B9 against the other bits by 0.12 %): LSB side +0.20 / +0.42 / -0.10 %,
mid-scale DNL -0.10 / -0.11 / -0.04 LSB at tt / ss_cold / ff_hot.
The sampled total (B9..B5 and BS on VIN) is 31 + 1 = 32 Cu = 1024 LSB.
Orientation: c0 (capm) on TOP, c1 (met3) on L, so that TOP touches top plates only, shielded from the substrate
by the plates under it; the bridge's bottom-plate parasitic lands on L and is part of Cp above.} 740 100 0 0 0.2 0.2 {}
T {Drawn: layout/cdac.tcl (build/layout/cdac.gds), which every bench simulates extracted (capacitance only), so
the schematic has no wire loads. MSB side (B9..B5, BS) and LSB side (B4..B0, BD) each common-centroid in 4 rows of 8,
CB between them; TOP and L each on top plates only, joined on metal4 above the blocks, away from the bottom-plate
channels (metal2, from each plate down to its met3 bus below the array). A ring of 47 dummy units (CDM) with both
plates on VSSA, and a p+ guard ring on VSSA around the array, so the substrate under it is VSSA.} -400 360 0 0 0.2 0.2 {}
C {iopin.sym} -400 520 0 0 {name=p15 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=CDM[46:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l57 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1900 30 0 1 {name=l58 sig_type=std_logic lab=VSSA}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CB model=cap_mim_m3_1 W=4.14 L=4.14 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l11 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 800 30 0 1 {name=l12 sig_type=std_logic lab=L}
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
