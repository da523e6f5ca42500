# bias layout rows

# device cells (sizes of xschem/bias.sch)
fetcell bias_nmir  sky130_fd_pr__nfet_01v8     8   2
fetcell bias_nk    sky130_fd_pr__nfet_01v8     2   2
fetcell bias_ns    sky130_fd_pr__nfet_01v8     1   0.5
fetcell bias_npd   sky130_fd_pr__nfet_01v8     1   0.15
fetcell bias_ninv  sky130_fd_pr__nfet_01v8     0.5 0.15
fetcell bias_nkick sky130_fd_pr__nfet_01v8     0.5 0.5
fetcell bias_pmir  sky130_fd_pr__pfet_01v8_lvt 8   2
fetcell bias_psw   sky130_fd_pr__pfet_01v8     1   0.35
fetcell bias_pkick sky130_fd_pr__pfet_01v8     1   0.5
rescell bias_rs 6.2
gen bias_cst sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}

load bias

# guard rings' right edge, and the spine channel beyond it
set xr 26.0
channel $xr {VSSA VDDA PD IB vn vp ns st kick pdb pdi}

# CST: top plate (metal4) on st, bottom plate (metal3) on kick
mim bias_cst 6.5 7.5 5.45 4.5 kick st

# RS with a dummy strip on each side
set y 14.5
set strips {bias_rs bias_rs bias_rs}
set rowright 0
set top [resrow 1.2 [expr {$y + 1.0}] {
    {bias_rs VSSA VSSA} {bias_rs ns VSSA} {bias_rs VSSA VSSA}
} {ns VSSA} {VSSA}]
resring

# NMOS: one p+ ring, a bar between rows
set y0 $y
set rowright 0
# MN2 = 4 x MN1 around MN1 in the centre, dummies at the row ends
set dm {bias_nmir VSSA {VSSA VSSA}}
bar p 0 $y $xr [expr {$y + 0.6}]
set y [fetrow 1.2 [expr {$y + 1.0}] [list $dm \
    {bias_nmir vn {vp ns}} {bias_nmir vn {ns vp}} {bias_nmir vn {vn VSSA}} \
    {bias_nmir vn {vp ns}} {bias_nmir vn {ns vp}} $dm] {vn VSSA} {vn vp ns VSSA}]
rowgap p
# start-up MK, MS; power-down MPD, MST; inverters MI1N, MI2N, MI3N
set y [fetrow 1.2 [expr {$y + 1.0}] {
    {bias_nk vn {st VSSA}} {bias_ns st {vp vn}} {bias_npd pdi {vn VSSA}} {bias_ninv pdi {st VSSA}}
    {bias_ninv PD {pdb VSSA}} {bias_ninv pdb {pdi VSSA}} {bias_nkick pdi {kick VSSA}}
} {vn st pdi PD pdb} {st VSSA vp vn pdb pdi kick}]
tracks [expr {$xr - 0.3}]
set y [expr {$y + 0.4}]
ring p 0 $y0 $xr [expr {$y + 0.6}] {}
set nright $rowright
set y [expr {$y + 1.8}]

# PMOS: n-well over all, one n+ ring, a bar between rows
set y0 $y
set rowright 0
# power-down MPU; inverters MI1P, MI2P, MI3P
bar n 0 $y $xr [expr {$y + 0.6}]
set y [fetrow 1.2 [expr {$y + 1.0}] {
    {bias_psw pdb {vp VDDA}} {bias_psw PD {pdb VDDA}} {bias_psw pdb {pdi VDDA}} {bias_pkick pdi {kick VDDA}}
} {pdb PD pdi} {vp pdb pdi kick VDDA}]
rowgap n
# mirror MP3 : MP4 : MP5 = 1 : 1 : 2, MP5 at both sides of MP3/MP4, dummies at the row ends
set dm {bias_pmir VDDA {VDDA VDDA}}
set y [fetrow 1.2 [expr {$y + 1.0}] [list $dm \
    {bias_pmir vp {IB VDDA}} {bias_pmir vp {vp VDDA}} {bias_pmir vp {VDDA vn}} {bias_pmir vp {VDDA IB}} \
    $dm] {vp VDDA} {IB vp vn VDDA}]
tracks [expr {$xr - 0.3}]
set y [expr {$y + 0.4}]
ring n 0 $y0 $xr [expr {$y + 0.6}] {}
rect nwell -0.4 [expr {$y0 - 0.4}] [expr {$xr + 0.4}] [expr {$y + 1.0}]

if {max($nright, $rowright) > $xr - 1.0} {
    error "layout: bias rows reach x = [expr {max($nright, $rowright)}], past the ring at $xr"
}

spines {VDDA VSSA PD IB}
