# Rows of abutting MOS units and a track-and-trunk router, on top of magic_procs.tcl.
# Conventions: device terminals are the generators' m1 strips and gate pads; m2 runs horizontally
# (tracks over a row's body, gate buses beside it), m3 runs vertically (one trunk per net and column),
# m1 only in stubs from gate pads and in tap rails. All coordinates are in microns.
#
# A unit is one generated device of nf fingers, listed as {nf {strip nets, left to right} {gate nets,
# one a finger} ?{pad sides, one a finger: top bottom}? ?{more generator parameters, such as botc 0}?}. Units of one row abut: the right strip of one
# is the left strip of the next, so those two nets must agree. A finger whose gate, source and drain
# are one net is a shorted dummy, which LVS drops.
# Under l = 0.26 um the generator puts the poly contacts of neighbouring fingers on alternate sides
# (finger 0 at the bottom), and the pad sides given are ignored.

# Strips: list of {row net x}; pads: list of {row net x y side}; tracks and trunks as drawn.
set ROW_STRIPS {}
set ROW_PADS {}
set ROW_INFO [dict create]
set ROUTE_M2 {}
set ROUTE_M3 {}
set ROUTE_M1 {}
set TRUNKS {}

# Usage: mos_pitch sky130_fd_pr__nfet_01v8 0.25 2  -> finger pitch (strip to strip) in um, as the
#        generator draws it: measured once from 2- and 3-finger devices (short gates are stretched and
#        snapped to the grid, so l + 0.29 is not always right)
array set MOS_PITCH {}
proc mos_pitch {device l nf} {
    global MOS_PITCH
    if {$nf == 1} {return [expr {$l + 0.29}]}
    if {![info exists MOS_PITCH($device,$l)]} {
        set b2 [cell_bbox [make_device $device [list w 1 l $l nf 2 guard 0]]]
        set b3 [cell_bbox [make_device $device [list w 1 l $l nf 3 guard 0]]]
        set d [expr {([lindex $b3 2] - [lindex $b3 0]) - ([lindex $b2 2] - [lindex $b2 0])}]
        set MOS_PITCH($device,$l) [expr {round($d / 0.005) * 0.005}]
    }
    return $MOS_PITCH($device,$l)
}

# Usage: mos_pad_offset sky130_fd_pr__pfet_01v8 10  -> distance from the device centre to a gate pad's centre
proc mos_pad_offset {device w} {
    set gtp [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
    return [expr {$w / 2.0 + $gtp}]
}

# Usage: row r1 sky130_fd_pr__pfet_01v8 10 1 -40 30 $units  -> places the units from the strip at x -40,
#        centred on y 30; returns the x of the last strip
proc row {name device w l x0 y0 units} {
    global ROW_STRIPS ROW_PADS ROW_INFO
    set xs $x0
    set padoff [mos_pad_offset $device $w]
    set k 0
    foreach unit $units {
        lassign $unit nf nets gates sides extra
        if {[llength $nets] != $nf + 1 || [llength $gates] != $nf} {error "row $name: unit $k $unit"}
        if {$k > 0 && [lindex $nets 0] ne $last} {error "row $name: unit $k starts on [lindex $nets 0], not $last"}
        set last [lindex $nets end]
        set p [mos_pitch $device $l $nf]
        set intc [expr {$nf > 1 && $l < 0.26}]
        set cx [expr {$xs + $nf * $p / 2.0}]
        place_device $device [dict merge [list w $w l $l nf $nf guard 0] $extra] $cx $y0 0 "${name}_u$k"
        for {set s 0} {$s <= $nf} {incr s} {
            set x [expr {$xs + $s * $p}]
            if {$s > 0 || $k == 0} {lappend ROW_STRIPS [list $name [lindex $nets $s] $x]}
        }
        set topc [expr {[dict exists $extra topc] ? [dict get $extra topc] : 1}]
        set botc [expr {[dict exists $extra botc] ? [dict get $extra botc] : 1}]
        for {set f 0} {$f < $nf} {incr f} {
            set x [expr {$xs + ($f + 0.5) * $p}]
            if {$intc} {
                set side [expr {$f % 2 == 0 ? "bottom" : "top"}]
            } else {
                set side [lindex $sides $f]
                if {$side eq ""} {set side top}
                if {($side eq "top" && !$topc) || ($side eq "bottom" && !$botc)} {error "row $name: unit $k has no $side pad"}
            }
            set y [expr {$side eq "top" ? $y0 + $padoff : $y0 - $padoff}]
            lappend ROW_PADS [list $name [lindex $gates $f] $x $y $side]
        }
        set xs [expr {$xs + $nf * $p}]
        incr k
    }
    dict set ROW_INFO $name [list $device $w $l $x0 $xs $y0]
    return $xs
}

# Usage: row_span r1  -> {x_first_strip x_last_strip y_centre w}
proc row_span {name} {
    global ROW_INFO
    lassign [dict get $ROW_INFO $name] device w l x0 x1 y0
    return [list $x0 $x1 $y0 $w]
}

# Usage: strips_to_track r1 tail 31.5 0.6  -> via1 on every tail strip of row r1 at y 31.5, joined by an m2 track
proc strips_to_track {name net y width} {
    global ROW_STRIPS ROUTE_M2
    set xs {}
    foreach s $ROW_STRIPS {
        lassign $s r n x
        if {$r eq $name && $n eq $net} {lappend xs $x}
    }
    if {$xs eq {}} {error "strips_to_track: no $net strip in $name"}
    set xs [lsort -real -unique $xs]
    foreach x $xs {via_stack m1 m2 $x $y}
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    wire m2 $x1 $y $x2 $y $width
    lappend ROUTE_M2 [list $net $x1 $x2 $y $width]
    return [list $x1 $x2]
}

# Usage: pads_to_bus r1 vbp top 37 0.4  -> m1 stub from each top vbp pad of row r1 to y 37, via1, m2 bus
proc pads_to_bus {name net side y width} {
    global ROW_PADS ROUTE_M2 ROUTE_M1
    set xs {}
    foreach p $ROW_PADS {
        lassign $p r n x py s
        if {$r eq $name && $n eq $net && $s eq $side} {
            wire m1 $x $py $x $y 0.23
            lappend ROUTE_M1 [list $net $x $x [expr {min($py, $y)}] [expr {max($py, $y)}]]
            via_stack m1 m2 $x $y
            lappend xs $x
        }
    }
    if {$xs eq {}} {error "pads_to_bus: no $side $net pad in $name"}
    set xs [lsort -real $xs]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    wire m2 $x1 $y $x2 $y $width
    lappend ROUTE_M2 [list $net $x1 $x2 $y $width]
    return [list $x1 $x2]
}

# Usage: strips_down_to_track r4 gncp -52 0.3  -> m1 from each gncp strip's lower end down to y -52,
#        via1 there, joined by an m2 track (the row's units need botc 0 so that no pad is in the way)
proc strips_down_to_track {name net y width} {
    global ROW_STRIPS ROUTE_M2 ROUTE_M1
    lassign [row_span $name] x0 x1 y0 w
    set bottom [expr {$y0 - $w / 2.0}]
    set xs {}
    foreach s $ROW_STRIPS {
        lassign $s r n x
        if {$r eq $name && $n eq $net} {lappend xs $x}
    }
    if {$xs eq {}} {error "strips_down_to_track: no $net strip in $name"}
    set xs [lsort -real -unique $xs]
    foreach x $xs {
        paint_rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $bottom
        lappend ROUTE_M1 [list $net $x $x $y $bottom]
        via_stack m1 m2 $x $y
    }
    set xa [lindex $xs 0]
    set xb [lindex $xs end]
    wire m2 $xa $y $xb $y $width
    lappend ROUTE_M2 [list $net $xa $xb $y $width]
    return [list $xa $xb]
}

# Usage: strips_down_to_rail r4 vss -58.6  -> m1 from each vss strip's lower end down to the m1 rail at y -58.6
proc strips_down_to_rail {name net y} {
    global ROW_STRIPS ROUTE_M1
    lassign [row_span $name] x0 x1 y0 w
    set bottom [expr {$y0 - $w / 2.0}]
    set n 0
    foreach s $ROW_STRIPS {
        lassign $s r sn x
        if {$r eq $name && $sn eq $net} {
            paint_rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $bottom
            lappend ROUTE_M1 [list $net $x $x $y $bottom]
            incr n
        }
    }
    if {$n == 0} {error "strips_down_to_rail: no $net strip in $name"}
}

# Usage: mirror_units $units {foldp foldn srcp srcn}  -> the units of the mirror-image row (order and
#        strips reversed, nets renamed pairwise both ways), for the other half circuit
proc mirror_units {units swaps} {
    set map {}
    foreach {a b} $swaps {lappend map $a $b $b $a}
    set out {}
    foreach unit [lreverse $units] {
        lassign $unit nf nets gates sides extra
        set rn [lmap n [lreverse $nets] {expr {[dict exists $map $n] ? [dict get $map $n] : $n}}]
        set rg [lmap n [lreverse $gates] {expr {[dict exists $map $n] ? [dict get $map $n] : $n}}]
        lappend out [list $nf $rn $rg [lreverse $sides] $extra]
    }
    return $out
}

# Usage: row_width sky130_fd_pr__nfet_01v8 0.25 $units  -> distance from the first strip to the last
proc row_width {device l units} {
    set total 0.0
    foreach unit $units {
        set nf [lindex $unit 0]
        set total [expr {$total + $nf * [mos_pitch $device $l $nf]}]
    }
    return $total
}

# Usage: pads_to_rail r1 vdd bottom 22.6  -> m1 stub from each bottom vdd pad of row r1 to the m1 rail at y 22.6
proc pads_to_rail {name net side y} {
    global ROW_PADS ROUTE_M1
    set n 0
    foreach p $ROW_PADS {
        lassign $p r pn x py s
        if {$r eq $name && $pn eq $net && $s eq $side} {
            wire m1 $x $py $x $y 0.23
            lappend ROUTE_M1 [list $net $x $x [expr {min($py, $y)}] [expr {max($py, $y)}]]
            incr n
        }
    }
    if {$n == 0} {error "pads_to_rail: no $side $net pad in $name"}
}

# Usage: rail ntap vdd -50 50 22.6  -> tap strip with its m1, recorded as an m1 track of vdd
proc rail {kind net x1 x2 y} {
    global ROUTE_M1
    tap_strip $kind $x1 $x2 $y
    lappend ROUTE_M1 [list $net $x1 $x2 [expr {$y - 0.17}] [expr {$y + 0.17}] rail $y]
}

# Usage: trunk vdd 5 0.8  -> declares an m3 trunk of vdd at x 5, 0.8 um wide; drawn by route_trunks
proc trunk {net x width {ends {}}} {
    global TRUNKS
    lappend TRUNKS [list $net $x $width $ends]
}

# Usage: route_trunks  -> joins every m2 track and m1 rail to the nearest trunk of its net: extends the
#        track to the trunk, drops a via, and draws each trunk over the span it serves (plus its ends,
#        a list of y values such as a port's edge)
proc route_trunks {} {
    global TRUNKS ROUTE_M2 ROUTE_M1 ROUTE_M3
    set spans [dict create]
    set k 0
    foreach t $TRUNKS {dict set spans $k [lindex $t 3]; incr k}
    set pieces {}
    foreach track $ROUTE_M2 {lappend pieces [list m2 {*}$track]}
    foreach r $ROUTE_M1 {
        if {[lindex $r 5] eq "rail"} {lappend pieces [list m1 [lindex $r 0] [lindex $r 1] [lindex $r 2] [lindex $r 6] 0.34]}
    }
    foreach piece $pieces {
        lassign $piece layer net x1 x2 y width
        set best -1
        set bestd 1e9
        set k 0
        foreach t $TRUNKS {
            lassign $t tn tx
            if {$tn eq $net} {
                set d [expr {$tx < $x1 ? $x1 - $tx : ($tx > $x2 ? $tx - $x2 : 0)}]
                if {$d < $bestd} {set bestd $d; set best $k}
            }
            incr k
        }
        if {$best < 0} {
            puts "ROUTE: no trunk for $net ($layer at y $y)"
            continue
        }
        set tx [lindex $TRUNKS $best 1]
        if {$bestd > 0} {
            wire $layer $x1 $y $tx $y $width
            if {$layer eq "m2"} {
                lappend ROUTE_M2 [list $net [expr {min($x1, $tx)}] [expr {max($x2, $tx)}] $y $width ext]
            } else {
                lappend ROUTE_M1 [list $net [expr {min($x1, $tx)}] [expr {max($x2, $tx)}] [expr {$y - 0.17}] [expr {$y + 0.17}] ext]
            }
        }
        via_stack $layer m3 $tx $y
        dict lappend spans $best $y
    }
    set k 0
    foreach t $TRUNKS {
        lassign $t net x width
        set ys [dict get $spans $k]
        if {[llength $ys] == 0} {
            puts "ROUTE: trunk $net at $x serves nothing"
        } else {
            set y1 [tcl::mathfunc::min {*}$ys]
            set y2 [tcl::mathfunc::max {*}$ys]
            wire m3 $x $y1 $x $y2 $width
            lappend ROUTE_M3 [list $net $x $y1 $y2 $width]
        }
        incr k
    }
}

# Usage: route_check  -> prints every pair of m2 tracks or m3 trunks of different nets closer than
#        the layer's spacing (via pads included); returns the number of conflicts
proc route_check {} {
    global ROUTE_M2 ROUTE_M3 ROUTE_M1
    set conflicts 0
    set rects {}
    foreach t $ROUTE_M2 {
        lassign $t net x1 x2 y w
        set h [expr {max($w, 0.37) / 2.0}]
        lappend rects [list m2 $net [expr {$x1 - 0.2}] [expr {$y - $h}] [expr {$x2 + 0.2}] [expr {$y + $h}] 0.14]
    }
    foreach t $ROUTE_M3 {
        lassign $t net x y1 y2 w
        set h [expr {max($w, 0.5) / 2.0}]
        lappend rects [list m3 $net [expr {$x - $h}] [expr {$y1 - 0.25}] [expr {$x + $h}] [expr {$y2 + 0.25}] 0.3]
    }
    foreach t $ROUTE_M1 {
        lassign $t net x1 x2 y1 y2
        lappend rects [list m1 $net [expr {$x1 - 0.16}] [expr {$y1 - 0.16}] [expr {$x2 + 0.16}] [expr {$y2 + 0.16}] 0.14]
    }
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] la na ax1 ay1 ax2 ay2 sp
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] lb nb bx1 by1 bx2 by2
            if {$la ne $lb || $na eq $nb} continue
            if {$ax1 - $sp < $bx2 && $bx1 < $ax2 + $sp && $ay1 - $sp < $by2 && $by1 < $ay2 + $sp} {
                puts "CONFLICT $la: $na ($ax1 $ay1 $ax2 $ay2) with $nb ($bx1 $by1 $bx2 $by2)"
                incr conflicts
            }
        }
    }
    puts "ROUTE CONFLICTS $conflicts"
    return $conflicts
}

# Usage: crossing_check {outp outn} {inp inn}  -> prints every routed piece (m1 stubs and rails, m2
#        tracks, m3 trunks) of the first nets that overlaps one of the second nets in plan view, on
#        any layer; returns the count
proc crossing_check {first second} {
    global ROUTE_M1 ROUTE_M2 ROUTE_M3
    set boxes {}
    foreach t $ROUTE_M1 {lassign $t net x1 x2 y1 y2; lappend boxes [list $net m1 $x1 $y1 $x2 $y2]}
    foreach t $ROUTE_M2 {
        lassign $t net x1 x2 y w
        lappend boxes [list $net m2 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]]
    }
    foreach t $ROUTE_M3 {
        lassign $t net x y1 y2 w
        lappend boxes [list $net m3 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2]
    }
    set count 0
    foreach a $boxes {
        lassign $a na la ax1 ay1 ax2 ay2
        if {$na ni $first} continue
        foreach b $boxes {
            lassign $b nb lb bx1 by1 bx2 by2
            if {$nb ni $second} continue
            if {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2} {
                puts "CROSSING $na ($la) over $nb ($lb)"
                incr count
            }
        }
    }
    puts "CROSSINGS $count"
    return $count
}
