# ota2 layout rows

# device cells (sizes of xschem/ota2.sch, split into the fingers drawn)
fetcell ota2_nin  sky130_fd_pr__nfet_01v8     3   2.4
fetcell ota2_nmir sky130_fd_pr__nfet_01v8     4   2
fetcell ota2_nsw  sky130_fd_pr__nfet_01v8     1   0.15
fetcell ota2_ninv sky130_fd_pr__nfet_01v8     0.5 0.15
fetcell ota2_pmir sky130_fd_pr__pfet_01v8_lvt 6   2.5
fetcell ota2_pm4  sky130_fd_pr__pfet_01v8_lvt 6.1 2.5
fetcell ota2_pm6  sky130_fd_pr__pfet_01v8_lvt 6   1
fetcell ota2_psw  sky130_fd_pr__pfet_01v8     1   0.35
fetcell ota2_pps  sky130_fd_pr__pfet_01v8     5   0.35 20
fetcell ota2_pts  sky130_fd_pr__pfet_01v8_lvt 5   0.35 2
rescell ota2_ra 10
rescell ota2_rb 9.44
rescell ota2_rc 10.87
gen ota2_cc sky130_fd_pr__cap_mim_m3_1 {w 29.5 l 29.5}

load ota2

# guard rings' right edge, and the spine channel beyond it
set xr 42.0
channel $xr {VSSA VDDA INP INN IB PD RZT1 RZT0 tail d1 pdb pdi r1b g1 g2 n1 n2 o1 z OUT}

# Cc: one MIM, bottom plate (metal3) on OUT, top plate (metal4) on z
mim ota2_cc 16.2 17.0 15.2 14.0 OUT z

# Rz: RA, RB (5 strips in series), RC (3 in series) side by side, a dummy strip at each end
set y 33.5
set strips {ota2_ra ota2_ra ota2_rb ota2_rb ota2_rb ota2_rb ota2_rb ota2_rc ota2_rc ota2_rc ota2_rc}
set rowright 0
set top [resrow 1.2 [expr {$y + 1.0}] {
    {ota2_ra VSSA VSSA}
    {ota2_ra o1 z}
    {ota2_rb n1 -} {ota2_rb - -} {ota2_rb - -} {ota2_rb - -} {ota2_rb - z}
    {ota2_rc n2 -} {ota2_rc - -} {ota2_rc - z}
    {ota2_rc VSSA VSSA}
} {o1 n1 n2 VSSA} {z VSSA}]
jump 2 3 -1
jump 3 4 1
jump 4 5 -1
jump 5 6 1
jump 7 8 -1
jump 8 9 1
resring

# NMOS: one p+ ring, a bar between rows
set y0 $y
set rowright 0
set dm {ota2_nin VSSA {VSSA VSSA}}
# input pair, common centroid: BAAB under ABBA, dummies at the row ends
bar p 0 $y $xr [expr {$y + 0.6}]
set y [fetrow 1.2 [expr {$y + 1.0}] [list $dm \
    {ota2_nin INP {o1 tail}} {ota2_nin INN {d1 tail}} {ota2_nin INN {tail d1}} {ota2_nin INP {tail o1}} \
    $dm] {INN INP VSSA} {d1 o1 tail VSSA}]
rowgap p
set y [fetrow 1.2 [expr {$y + 1.0}] [list $dm \
    {ota2_nin INN {d1 tail}} {ota2_nin INP {o1 tail}} {ota2_nin INP {tail o1}} {ota2_nin INN {tail d1}} \
    $dm] {INN INP VSSA} {d1 o1 tail VSSA}]
rowgap p
# mirror M8 : M5 : M7 = 1 : 1 : 2, interdigitated symmetric about the centre, dummies at the ends;
# then the power-down pulls MP1 (IB) and MP4 (OUT)
set dm {ota2_nmir VSSA {VSSA VSSA}}
set y [fetrow 1.2 [expr {$y + 1.0}] [list $dm \
    {ota2_nmir IB {OUT VSSA}} {ota2_nmir IB {tail VSSA}} {ota2_nmir IB {IB VSSA}} {ota2_nmir IB {OUT VSSA}} \
    {ota2_nmir IB {VSSA OUT}} {ota2_nmir IB {VSSA IB}} {ota2_nmir IB {VSSA tail}} {ota2_nmir IB {VSSA OUT}} \
    $dm {gap 1.0} {ota2_nsw pdi {IB VSSA}} {ota2_nsw pdi {OUT VSSA}}] {IB pdi VSSA} {VSSA IB tail OUT}]
rowgap p
# logic NMOS: MI1N..MI5N (PD -> pdb -> pdi, RZT1 -> r1b -> g1, RZT0 -> g2)
set y [fetrow 1.2 [expr {$y + 1.0}] {
    {ota2_ninv PD {pdb VSSA}} {ota2_ninv pdb {pdi VSSA}} {ota2_ninv RZT1 {r1b VSSA}}
    {ota2_ninv r1b {g1 VSSA}} {ota2_ninv RZT0 {g2 VSSA}}
} {PD pdb RZT1 r1b RZT0} {VSSA pdb pdi r1b g1 g2}]
tracks [expr {$xr - 0.3}]
set y [expr {$y + 0.4}]
ring p 0 $y0 $xr [expr {$y + 0.6}] {}
set nright $rowright
set y [expr {$y + 1.8}]

# PMOS: n-well over all, one n+ ring, a bar between rows
set y0 $y
set rowright 0
# logic PMOS: MI1P..MI5P
bar n 0 $y $xr [expr {$y + 0.6}]
set y [fetrow 1.2 [expr {$y + 1.0}] {
    {ota2_psw PD {pdb VDDA}} {ota2_psw pdb {pdi VDDA}} {ota2_psw RZT1 {r1b VDDA}}
    {ota2_psw r1b {g1 VDDA}} {ota2_psw RZT0 {g2 VDDA}}
} {PD pdb RZT1 r1b RZT0} {VDDA pdb pdi r1b g1 g2}]
rowgap n
# mirror M3/M4, ABBA with dummies (M4's fingers 6.1 um against M3's 6); the power-down pulls
# MP2 (d1), MP3 (o1); Rz switches S1, S2
set dm {ota2_pmir VDDA {VDDA VDDA}}
set y [fetrow 1.2 [expr {$y + 1.0}] [list $dm \
    {ota2_pmir d1 {d1 VDDA}} {ota2_pm4 d1 {o1 VDDA}} {ota2_pm4 d1 {VDDA o1}} {ota2_pmir d1 {VDDA d1}} \
    $dm {gap 1.0} {ota2_psw pdb {d1 VDDA}} {ota2_psw pdb {o1 VDDA}} \
    {gap 1.0} {ota2_pts g1 {n1 o1 n1}} {ota2_pts g2 {n2 o1 n2}}] {d1 pdb g1 g2 VDDA} {d1 o1 VDDA n1 n2}]
rowgap n
# M6: 8 fingers of 6/1, dummies at the ends; MPS in its source
set dm {ota2_pm6 VDDA {VDDA VDDA}}
set m6 {}
for {set i 0} {$i < 8} {incr i} {
    lappend m6 [list ota2_pm6 o1 [expr {$i % 2 ? {s6 OUT} : {OUT s6}}]]
}
set mps {}
for {set j 0} {$j <= 20} {incr j} {
    lappend mps [expr {$j % 2 ? "VDDA" : "s6"}]
}
set y [fetrow 1.2 [expr {$y + 1.0}] [concat [list $dm] $m6 [list $dm {gap 1.0} [list ota2_pps pdi $mps]]] \
    {o1 pdi VDDA} {s6 OUT VDDA}]
tracks [expr {$xr - 0.3}]
set y [expr {$y + 0.4}]
ring n 0 $y0 $xr [expr {$y + 0.6}] {}
rect nwell -0.4 [expr {$y0 - 0.4}] [expr {$xr + 0.4}] [expr {$y + 1.0}]

if {max($nright, $rowright) > $xr - 1.0} {
    error "layout: ota2 rows reach x = [expr {max($nright, $rowright)}], past the ring at $xr"
}

spines {VDDA VSSA INP INN OUT IB PD RZT1 RZT0 o1 z}
