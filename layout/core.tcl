# Drawn cells: bias, ota2 (the reference core) and cdac

crashbackups stop
drc off
snap internal

set here [file dirname [file normalize [info script]]]
set out [file join [file dirname $here] build layout]
file mkdir $out

# round to the 5 nm grid
proc q {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

# one rectangle, in um
proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# a via of the kit's minimum size centred on x y, with its metal pads (kit procedures)
proc via {n x y} {
    set h [expr {[dict get {1 0.26 2 0.28 3 0.32} $n] / 2.0}]
    box values [q [expr {$x - $h}]]um [q [expr {$y - $h}]]um [q [expr {$x + $h}]]um [q [expr {$y + $h}]]um
    sky130::via${n}_draw
}

# a text label on metal, in the top cell
proc pin {name layer x y} {
    box values [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name c $layer
}

# place a device cell with its origin at x y
proc place {cell x y} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell child 0 0
}

# a kit device in a cell of its own, drawn by the kit's generator
proc gen {name dev params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] {guard 0} $params]
}

# A FET cell, gate contacts on top only, so that sources and drains fall freely below. The
# generator centres the drawing, which puts the diffusion's centre at yd. fet(NAME) keeps w l nf,
# yd, the gate contact's centre yg, the half-length of that contact's metal1, the extents above
# and below the origin, and the half-width of the diffusion.
proc fetcell {name dev w l {nf 1}} {
    gen $name $dev [list w $w l $l nf $nf topc 1 botc 0]
    set gpc [expr {[string match *pfet* $dev] ? 0.32 : 0.275}]
    set yd [expr {-($gpc + 0.035) / 2.0}]
    set yg [expr {$yd + $w / 2.0 + $gpc}]
    set gh [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set hw [expr {(($l + 0.29) * $nf + 0.29) / 2.0}]
    set ::fet($name) [list $w $l $nf $yd $yg $gh [expr {$yg + 0.165}] \
        [expr {$w / 2.0 + 0.13 - $yd}] $hw]
}

# a res_high_po_0p35 strip of length l, centred; its metal1 heads end at +-(l/2 + 2.07)
proc rescell {name l} {
    gen $name sky130_fd_pr__res_high_po_0p35 [list l $l]
    set ::res($name) $l
}

# tap bar: p+ (kind p, in the substrate) or n+ (kind n, in the n-well), 0.6 um wide, with
# licon, li, mcon and metal1 along its length
proc bar {kind x1 y1 x2 y2} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $d $x1 $y1 $x2 $y2
    set vert [expr {($x2 - $x1) < ($y2 - $y1)}]
    # inset from the long sides, and from the ends
    foreach {lay s e} [list li 0.135 0.1 $c 0.215 0.25 m1 0.13 0.1 mcon 0.215 0.25] {
        if {$vert} {
            rect $lay [expr {$x1 + $s}] [expr {$y1 + $e}] [expr {$x2 - $s}] [expr {$y2 - $e}]
        } else {
            rect $lay [expr {$x1 + $e}] [expr {$y1 + $s}] [expr {$x2 - $e}] [expr {$y2 - $s}]
        }
    }
}

# guard ring of tap bars whose outer edge is x1 y1 x2 y2, with bars across it at each of ys
proc ring {kind x1 y1 x2 y2 ys} {
    bar $kind $x1 $y1 [expr {$x1 + 0.6}] $y2
    bar $kind [expr {$x2 - 0.6}] $y1 $x2 $y2
    foreach y [concat $y1 [expr {$y2 - 0.6}] $ys] {
        bar $kind $x1 $y $x2 [expr {$y + 0.6}]
    }
}

# ---- rows and tracks ----
# Track pitch 0.8 um, metal2 0.4 um wide; a band's first track sits 0.55 um beyond the devices.
# up(NET) and dn(NET): the tracks of the current row; hits(up|dn,NET): the x of each via on them;
# spine(NET): the x of the net's metal3 spine; sy(NET): the y of each track or strap it meets.

set pitch 0.8

proc band {yc top bot upnets dnnets} {
    global up dn hits pitch
    array unset up
    array unset dn
    array unset hits
    set k 0
    foreach n $upnets {
        set up($n) [q [expr {$yc + $top + 0.55 + $pitch * $k}]]
        set hits(up,$n) {}
        incr k
    }
    set k 0
    foreach n $dnnets {
        set dn($n) [q [expr {$yc - $bot - 0.55 - $pitch * $k}]]
        set hits(dn,$n) {}
        incr k
    }
}

# metal1 from x y up to the net's track above, and a via there
proc rise {net x y} {
    global up hits
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $up($net)
    via 1 $x $up($net)
    lappend hits(up,$net) $x
}

# metal1 from x y down to the net's track below, and a via there
proc fall {net x y} {
    global dn hits
    rect m1 [expr {$x - 0.115}] $dn($net) [expr {$x + 0.115}] $y
    via 1 $x $dn($net)
    lappend hits(dn,$net) $x
}

# a FET centred on x, y: its gate net, and one net a source/drain stripe from west to east
proc fet {cell x y gate nets} {
    lassign $::fet($cell) w l nf yd yg gh
    place $cell $x $y
    set dx [expr {$l + 0.29}]
    set x0 [expr {$x - $nf * $dx / 2.0}]
    for {set j 0} {$j <= $nf} {incr j} {
        fall [lindex $nets $j] [expr {$x0 + $j * $dx}] [expr {$y + $yd - $w / 2.0 + 0.1}]
    }
    # fingers' gate contacts joined on metal1
    if {$nf > 1} {
        rect m1 [expr {$x0 + $dx / 2.0 - $gh}] [expr {$y + $yg - 0.115}] \
            [expr {$x0 + $nf * $dx - $dx / 2.0 + $gh}] [expr {$y + $yg + 0.115}]
    }
    rise $gate $x [expr {$y + $yg - 0.1}]
}

# A row of FETs from x0, bottom edge at ybot: each item is {cell gate nets} or {gap um}; devices
# sit 0.8 um apart. Returns the y of the row's top edge.
proc fetrow {x0 ybot items upnets dnnets} {
    global pitch
    set top 0
    set bot 0
    foreach it $items {
        if {[lindex $it 0] eq "gap"} { continue }
        set top [expr {max($top, [lindex $::fet([lindex $it 0]) 6])}]
        set bot [expr {max($bot, [lindex $::fet([lindex $it 0]) 7])}]
    }
    set yc [expr {$ybot + 0.75 + $pitch * ([llength $dnnets] - 1) + $bot}]
    band $yc $top $bot $upnets $dnnets
    set x $x0
    foreach it $items {
        lassign $it cell gate nets
        if {$cell eq "gap"} {
            set x [expr {$x + $gate}]
            continue
        }
        set hw [lindex $::fet($cell) 8]
        fet $cell [expr {$x + $hw}] $yc $gate $nets
        set x [expr {$x + 2 * $hw + 0.8}]
    }
    set ::rowright [expr {max($::rowright, $x)}]
    return [expr {$yc + $top + 0.75 + $pitch * ([llength $upnets] - 1)}]
}

# A row of resistor strips from x0, 1 um apart, bottom edge at ybot: each item is
# {cell topnet bottomnet}; a net takes that head to its track, "-" leaves it to a jumper.
# Keeps the row's centre line in resy and each strip's x in resx. Returns the row's top edge.
proc resrow {x0 ybot items upnets dnnets} {
    global pitch resx resy
    set top 0
    foreach it $items {
        set top [expr {max($top, $::res([lindex $it 0]) / 2.0 + 2.08)}]
    }
    set resy [expr {$ybot + 0.75 + $pitch * ([llength $dnnets] - 1) + $top}]
    band $resy $top $top $upnets $dnnets
    set resx {}
    set x [expr {$x0 + 0.3}]
    foreach it $items {
        lassign $it cell tn bn
        set h [expr {$::res($cell) / 2.0 + 2.07}]
        place $cell $x $resy
        if {$tn ne "-"} { rise $tn $x [expr {$resy + $h - 0.1}] }
        if {$bn ne "-"} { fall $bn $x [expr {$resy - $h + 0.1}] }
        lappend resx $x
        set x [expr {$x + 1.0}]
    }
    set ::rowright [expr {max($::rowright, $x)}]
    return [expr {$resy + $top + 0.75 + $pitch * ([llength $upnets] - 1)}]
}

# metal1 jumper between the heads of strips i and j (same length), at the top (1) or bottom (-1)
proc jump {i j side} {
    global resx resy
    set x1 [lindex $resx $i]
    set x2 [lindex $resx $j]
    set cell [lindex $::strips $i]
    set y [expr {$resy + $side * ($::res($cell) / 2.0 + 1.0)}]
    rect m1 [expr {$x1 - 0.125}] [expr {$y - 0.25}] [expr {$x2 + 0.125}] [expr {$y + 0.25}]
}

# the row's tracks: from the first via to the net's spine (or to the last via, for a net of this
# row alone); where a supply track crosses a guard ring's right bar at xr, a via joins them
proc tracks {{xr {}}} {
    global up dn hits spine sy
    foreach side {up dn} {
        foreach net [array names $side] {
            set y [set ${side}($net)]
            set xs $hits($side,$net)
            if {![llength $xs]} { continue }
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
            if {[info exists spine($net)]} {
                set xb [expr {$spine($net) + 0.14}]
                via 2 $spine($net) $y
                lappend sy($net) $y
            } else {
                set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
            }
            rect m2 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
            if {$xr ne "" && $net in {VSSA VDDA}} {
                via 1 $xr $y
            }
        }
    }
}

# every spine, from its lowest to its highest track; ports and probed nets labelled at the top
proc spines {labels} {
    global spine sy
    foreach net [array names spine] {
        if {![info exists sy($net)]} {
            error "layout: spine $net meets nothing"
        }
        set ys [lsort -real $sy($net)]
        set y2 [expr {[lindex $ys end] + 0.3}]
        rect m3 [expr {$spine($net) - 0.25}] [expr {[lindex $ys 0] - 0.3}] \
            [expr {$spine($net) + 0.25}] $y2
        if {$net in $labels} {
            pin $net m3 $spine($net) [expr {$y2 - 0.2}]
        }
    }
}

# a metal4 strap from x1 (on a capacitor's terminal) to the net's spine, and the via down to it
proc strap4 {net x1 y} {
    global spine sy
    rect m4 $x1 [expr {$y - 0.3}] [expr {$spine($net) + 0.25}] [expr {$y + 0.3}]
    via 3 $spine($net) $y
    lappend sy($net) $y
}

# the spine channel right of the guard rings: one metal3 spine a net, 1 um apart
proc channel {xr nets} {
    global spine
    set k 0
    foreach net $nets {
        set spine($net) [expr {$xr + 2.0 + $k}]
        incr k
    }
}

# a MIM cell at (xm, ym), h its half height: bottom plate (metal3) to its strap at xm + xbot,
# top plate (metal4) down from its lower edge, clear of the bottom plate's contact on the right
proc mim {cell xm ym xbot h bot top} {
    place $cell $xm $ym
    strap4 $bot [expr {$xm + $xbot}] $ym
    rect m4 [expr {$xm - 1.0}] 0.45 [expr {$xm + 1.0}] [expr {$ym - $h}]
    strap4 $top [expr {$xm - 1.0}] 0.75
}

# the tracks of the row just drawn, then the tap bar above it
proc rowgap {kind} {
    global y xr
    tracks [expr {$xr - 0.3}]
    set y [expr {$y + 0.4}]
    bar $kind 0 $y $xr [expr {$y + 0.6}]
}

# the resistor row's tracks and its p+ ring; the next section starts above it
proc resring {} {
    global rowright y top
    set xres [expr {$rowright + 1.0}]
    tracks [expr {$xres - 0.3}]
    ring p 0 $y $xres [expr {$top + 1.0}] {}
    set y [expr {$top + 2.5}]
}

# ---- the cells ----
# Magic exits 0 after a script error, so an error here ends it with exit 1 (and no GDS of that cell)
foreach cell {ota2 bias cdac} {
    array unset spine
    array unset sy
    set rowright 0
    file delete [file join $out $cell.gds]
    if {[catch {
        source [file join $here $cell.tcl]
        select top cell
        puts "layout: $cell drawn, [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
        gds write [file join $out $cell.gds]
    } err]} {
        puts "layout: $cell failed: $err"
        exit 1
    }
    puts "layout: wrote [file join $out $cell.gds]"
}
quit -noprompt
