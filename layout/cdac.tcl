# cdac layout: one half of the split array

# Units of xschem/cdac.sch, each its own device. The generator centres a MIM of side w on its
# cell: capm at x -0.73 +- w/2, its metal4 contact inside it, met3 from -0.73 - w/2 - 0.2 to
# -0.73 + w/2 + 1.66, and the bottom plate's own metal4 pad at x -0.73 + w/2 + 1.16 .. 1.64.
set wu 4.0
# bridge: (32 Cu + Cp) / 31 for the extracted load Cp on L (arithmetic in the schematic's notes)
set wcb 4.14
gen cdac_u  sky130_fd_pr__cap_mim_m3_1 [list w $wu l $wu]
gen cdac_cb sky130_fd_pr__cap_mim_m3_1 [list w $wcb l $wcb]

load cdac

# grid: 9.0 um columns leave a bottom-plate channel 3.1 um wide; 6.4 um rows leave 2.0 um
# between plates. The top dummy row sits 2 um higher, so that the TOP and L bars run 2 um from
# the top row's plates: 0.5 um away they added 0.05 fF to each of its units (B9, B8 only).
set px 9.0
set py 6.4
set topgap 2.0
set cx -0.73
proc gx {i} { return [expr {$i * $::px}] }
proc gy {j} { return [expr {$j * $::py + ($j == 5 ? $::topgap : 0)}] }

# Common centroid in 4 rows of 8, point-symmetric about the block's centre: 9..5 are B9..B5
# (LSB block: B4..B0), S is BS (LSB block: BD); B5 and BS share the centre pair.
set pattern {
    {9 9 8 9 9 8 9 9}
    {9 8 7 5 6 7 8 9}
    {9 8 7 6 S 7 8 9}
    {9 9 8 9 9 8 9 9}
}
set msbnet {9 B9 8 B8 7 B7 6 B6 5 B5 S BS}
set lsbnet {9 B4 8 B3 7 B2 6 B1 5 B0 S BD}

# columns: 0 dummies, 1..8 MSB block, 9 the bridge over dummies, 10..17 LSB block, 18 dummies;
# rows: 0 and 5 dummies, 1..4 the blocks. CB sits at the top of column 9, next to both bars.
set ncol 19
set nrow 6
array unset unit
for {set i 0} {$i < $ncol} {incr i} {
    for {set j 0} {$j < $nrow} {incr j} {
        set unit($i,$j) VSSA
    }
}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        set k [lindex $pattern $r $c]
        set unit([expr {1 + $c}],[expr {1 + $r}]) [dict get $msbnet $k]
        set unit([expr {10 + $c}],[expr {1 + $r}]) [dict get $lsbnet $k]
    }
}
set unit(9,4) CB

# ---- units ----
for {set i 0} {$i < $ncol} {incr i} {
    for {set j 0} {$j < $nrow} {incr j} {
        if {$unit($i,$j) eq "CB"} {
            place cdac_cb [gx $i] [gy $j]
        } else {
            place cdac_u [gx $i] [gy $j]
        }
    }
}

# ---- dummies: both plates on VSSA ----
# metal4 from the top contact to the bottom plate's pad, then met3 from plate to plate
set hu [expr {$wu / 2.0}]
proc dummy {i j} { return [expr {$::unit($i,$j) eq "VSSA"}] }
for {set i 0} {$i < $ncol} {incr i} {
    for {set j 0} {$j < $nrow} {incr j} {
        if {![dummy $i $j]} { continue }
        set x [gx $i]
        set y [gy $j]
        rect m4 [expr {$x + $cx + $hu - 0.4}] [expr {$y - 0.4}] [expr {$x + $cx + $hu + 1.5}] [expr {$y + 0.4}]
        if {$i + 1 < $ncol && [dummy [expr {$i + 1}] $j]} {
            rect m3 [expr {$x + $cx + $hu + 1.5}] [expr {$y - 1.0}] [expr {[gx [expr {$i + 1}]] + $cx - $hu}] [expr {$y + 1.0}]
        }
        if {$j + 1 < $nrow && [dummy $i [expr {$j + 1}]]} {
            rect m3 [expr {$x + $cx - 1.0}] [expr {$y + $hu}] [expr {$x + $cx + 1.0}] [expr {[gy [expr {$j + 1}]] - $hu}]
        }
    }
}

# ---- guard ring: p+ taps around the array, VSSA ----
set xl [expr {[gx 0] + $cx - $hu - 0.2 - 2.0}]
set xh [expr {[gx [expr {$ncol - 1}]] + $cx + $hu + 1.66 + 2.0}]
set yl [expr {[gy 0] - $hu - 0.2 - 2.0}]
set yh [expr {[gy [expr {$nrow - 1}]] + $hu + 0.2 + 2.0}]
ring p $xl $yl $xh $yh {}
# the dummies' plates down to the ring's left and right bars, one stack a row
for {set j 0} {$j < $nrow} {incr j} {
    set y [gy $j]
    set xa [expr {$xl + 0.3}]
    set xb [expr {$xh - 0.3}]
    rect m3 [expr {$xa - 0.3}] [expr {$y - 0.5}] [expr {[gx 0] + $cx - $hu}] [expr {$y + 0.5}]
    rect m3 [expr {[gx [expr {$ncol - 1}]] + $cx + $hu}] [expr {$y - 0.5}] [expr {$xb + 0.3}] [expr {$y + 0.5}]
    foreach x [list $xa $xb] {
        via 1 $x $y
        via 2 $x $y
    }
}
pin VSSA m3 [expr {$xl + 0.3}] [gy 0]

# ---- top plates: a metal4 strip up each column, from 1 um below the bottom row's plates to
# its bar in the gap above the top row ----
# TOP joins the MSB block and CB's top plate; L joins the LSB block and CB's bottom plate (its pad).
# The bottom-plate channels end below the top row, so neither bar crosses them.
set ybar [expr {[gy 4] + $hu + 0.2 + 1.0 + $topgap / 2.0}]
set ystrip0 [expr {[gy 1] - $hu - 0.2 - 1.0}]
foreach {net i0 i1} {TOP 1 9 L 10 17} {
    for {set i $i0} {$i <= $i1} {incr i} {
        set x [expr {[gx $i] + $cx}]
        if {$unit($i,1) eq "VSSA"} {
            # column 9: CB's top contact alone
            set y0 [gy 4]
        } else {
            set y0 $ystrip0
        }
        rect m4 [expr {$x - 0.6}] $y0 [expr {$x + 0.6}] [expr {$ybar + 0.5}]
    }
}
set xcbpad [expr {[gx 9] + $cx + $wcb / 2.0 + 1.16}]
rect m4 $xcbpad [gy 4] [expr {$xcbpad + 0.48}] [expr {$ybar + 0.5}]
rect m4 [expr {[gx 1] + $cx - 0.6}] [expr {$ybar - 0.5}] [expr {[gx 9] + $cx + 0.6}] [expr {$ybar + 0.5}]
rect m4 $xcbpad [expr {$ybar - 0.5}] [expr {[gx 17] + $cx + 0.6}] [expr {$ybar + 0.5}]
pin TOP m4 [expr {[gx 5] + $cx}] $ybar
pin L m4 [expr {[gx 13] + $cx}] $ybar

# ---- bottom plates: a met3 stub from each plate into the channel on its right, a via to the
# net's metal2 track there, the track down under the bottom dummies and the ring to the net's
# met3 bus below the array; at most three nets a column ----
set slots {3.25 3.85 4.45}
set bus0 [expr {$yl - 1.2}]
set buses {B9 B8 B7 B6 B5 BS B4 B3 B2 B1 B0 BD}
array unset busy
array unset busx
foreach net $buses {
    set busy($net) [expr {$bus0 - ([lsearch $buses $net] % 6) * 1.0}]
    set busx($net) {}
}
for {set i 1} {$i < $ncol - 1} {incr i} {
    set nets {}
    for {set j 1} {$j <= 4} {incr j} {
        set net $unit($i,$j)
        if {$net in {VSSA CB}} { continue }
        if {$net ni $nets} { lappend nets $net }
    }
    if {[llength $nets] > [llength $slots]} {
        error "layout: column $i holds [llength $nets] nets, more than [llength $slots] tracks"
    }
    foreach net $nets {
        set xt [expr {[gx $i] + [lindex $slots [lsearch $nets $net]]}]
        set ytop $busy($net)
        for {set j 1} {$j <= 4} {incr j} {
            if {$unit($i,$j) ne $net} { continue }
            set y [gy $j]
            rect m3 [expr {[gx $i] + 2.8}] [expr {$y - 0.25}] [expr {$xt + 0.2}] [expr {$y + 0.25}]
            via 2 $xt $y
            set ytop $y
        }
        rect m2 [expr {$xt - 0.15}] [expr {$busy($net) - 0.15}] [expr {$xt + 0.15}] [expr {$ytop + 0.15}]
        via 2 $xt $busy($net)
        lappend busx($net) $xt
    }
}
foreach net $buses {
    set xs [lsort -real $busx($net)]
    set x0 [expr {[lindex $xs 0] - 1.0}]
    rect m3 $x0 [expr {$busy($net) - 0.25}] [expr {[lindex $xs end] + 0.2}] [expr {$busy($net) + 0.25}]
    pin $net m3 [expr {$x0 + 0.3}] $busy($net)
}
