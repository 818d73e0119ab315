# chronosettle MDAC switches (spice/switches.sp)
set here [file dirname [file normalize [info script]]]
source [file join $here lib magic_procs.tcl]

set NFET sky130_fd_pr__nfet_01v8
set PFET sky130_fd_pr__pfet_01v8

# Generated device cells are made once for each set of parameters.
array set MADE {}
array set DEV {}

# Usage: mos xa1 n 2 -3.0 -4.5 bottom ?0.15?  -> single-finger device centred on (x, y); pads: top, bottom, both
proc mos {name kind w x y pads {l 0.15}} {
    global MADE DEV NFET PFET
    set device [expr {$kind eq "n" ? $NFET : $PFET}]
    set topc [expr {$pads in {top both}}]
    set botc [expr {$pads in {bottom both}}]
    set params [list w $w l $l nf 1 guard 0 topc $topc botc $botc]
    set key "$device $params"
    if {![info exists MADE($key)]} {set MADE($key) [make_device $device $params]}
    # With one gate pad the generator centres the cell, not the device, which
    # then sits 0.155 um (nfet) or 0.18 um (pfet) away from the pad.
    set shift [expr {$topc == $botc ? 0.0 : ($kind eq "n" ? 0.155 : 0.18) * ($topc ? -1 : 1)}]
    place_cell $MADE($key) $x [expr {$y - $shift}] 0 $name
    set DEV($name) [list $kind $w $l $x $y]
}

# Usage: sx xa1 left  -> x of the device's left or right source/drain strip
proc sx {name side} {
    lassign $::DEV($name) kind w l x y
    set d [expr {($l + 0.29) / 2.0}]
    return [expr {$side eq "left" ? $x - $d : $x + $d}]
}

# Usage: py xa1 bottom  -> y of the device's top or bottom gate pad
proc py {name side} {
    lassign $::DEV($name) kind w l x y
    set g [expr {$kind eq "n" ? 0.275 : 0.32}]
    return [expr {$side eq "top" ? $y + $w / 2.0 + $g : $y - $w / 2.0 - $g}]
}

# Usage: sy xa1 top  -> y of the top or bottom end of the device's strips
proc sy {name side} {
    lassign $::DEV($name) kind w l x y
    return [expr {$side eq "top" ? $y + $w / 2.0 : $y - $w / 2.0}]
}

proc dy {name} {lindex $::DEV($name) 4}

proc hwire {layer y x1 x2 {width 0.3}} {wire $layer $x1 $y $x2 $y $width}
proc vwire {layer x y1 y2 {width 0.3}} {wire $layer $x $y1 $x $y2 $width}

# Routed pieces by net, for the spacing check at the end: {layer net x1 y1 x2 y2}
set PIECES {}

# Usage: track m2 vinp -3.7 -31.5 -1.1  -> horizontal wire, recorded
proc track {layer net y x1 x2 {width ""}} {
    global PIECES
    if {$width eq ""} {set width [expr {$layer eq "m2" ? 0.37 : 0.3}]}
    hwire $layer $y $x1 $x2 $width
    set h [expr {$width / 2.0}]
    lappend PIECES [list $layer $net [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]]
}

# Usage: column m3 gpp1 -33.4 -17.1 -30.0  -> vertical wire, recorded
proc column {layer net x y1 y2 {width ""}} {
    global PIECES
    if {$width eq ""} {set width [expr {$layer eq "m2" ? 0.37 : 0.3}]}
    vwire $layer $x $y1 $y2 $width
    set h [expr {$width / 2.0}]
    lappend PIECES [list $layer $net [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]]
}

# Usage: drop m1 m3 gpp1 -33.4 -17.1  -> via stack, its pads recorded
proc drop {from to net x y} {
    global PIECES
    via_stack $from $to $x $y
    # one 0.37 um metal2 pad for both via kinds, so that wires of that width meet it flush
    if {"m2" in [list $from $to] || ($from eq "m1" && $to in {m3 m4}) || ($from eq "li" && $to ne "m1")} {
        paint_rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    }
    array set half {m1 0.16 m2 0.185 m3 0.25 m4 0.25}
    set order {li m1 m2 m3 m4}
    foreach layer [lrange $order [lsearch $order $from] [lsearch $order $to]] {
        if {$layer eq "li"} continue
        set h $half($layer)
        lappend PIECES [list $layer $net [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    }
}

# Usage: spacing_check  -> number of pairs of recorded pieces of different nets that break a layer's spacing
proc spacing_check {} {
    global PIECES
    array set space {m1 0.14 m2 0.14 m3 0.3 m4 0.3}
    set n [llength $PIECES]
    set bad 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $PIECES $i] la na ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $PIECES $j] lb nb bx1 by1 bx2 by2
            if {$la ne $lb || $na eq $nb} continue
            set s $space($la)
            if {$ax1 - $s < $bx2 && $bx1 < $ax2 + $s && $ay1 - $s < $by2 && $by1 < $ay2 + $s} {
                puts "SPACING $la: $na ($ax1 $ay1 $ax2 $ay2) and $nb ($bx1 $by1 $bx2 $by2)"
                incr bad
            }
        }
    }
    puts "SPACING CONFLICTS $bad"
    return $bad
}

start_cell switches

# Slices under the capacitor array's bottom-plate pins. The array's pins leave
# its bottom edge on metal2, two per column (the lower unit first), at these
# x positions; the pins here line up with them so the two blocks can abut.
set COLS {-31.58 -22.98 -14.38 -5.78}
array set UNIT {0,0 f 1,0 1 2,0 3 3,0 5 0,1 2 1,1 4 2,1 6 3,1 f}
set SLICES {}
for {set c 0} {$c < 4} {incr c} {
    set colx [lindex $COLS $c]
    foreach r {1 0} dx {0.1 4.4} pin {1.95 2.55} {
        set index $UNIT($c,$r)
        if {$index eq "f"} {
            set kind [expr {$c == 0 ? "flip" : "plain"}]
        } else {
            set kind dac
        }
        lappend SLICES [list $index [expr {$colx + $dx}] [expr {$colx + $pin}] $kind]
    }
}

# Slice rows (y of device centres), tracks and taps
set yI -3.2
set yD -7.4
set yP -13.8
set yJog -1.2
set yBfp -1.8
set yVin -3.7
set yGate [expr {$yI - 1.0 - 0.275 - 0.045}]
set yVrefn $yD
set yVrefp -14.0
set yFgate -9.0
set yVres -10.5
set yPtap1 -5.6
set yNtap -9.95
set yPtap2 -18.4

foreach side {p n} sg {-1 1} {
    set inner [expr {-$sg}]
    set outer $sg
    set vin vin$side
    set gate [expr {$side eq "p" ? "gatep" : "gaten"}]
    set srcs {}
    set gates {}
    foreach slice $SLICES {
        lassign $slice index xs pinx kind
        set x [expr {$side eq "p" ? $xs : -$xs}]
        set pin [expr {$side eq "p" ? $pinx : -$pinx}]
        set net [expr {$index eq "f" ? "bf$side" : "b$side$index"}]
        set xn [expr {$x + $inner * 0.22}]
        set xsrc [expr {$x - $inner * 0.22}]
        set tag [expr {$index eq "f" ? "f[expr {$kind eq "flip" ? 1 : 2}]" : $index}]

        # input switch
        mos xs$side$tag n 2 $x $yI bottom
        paint_rect m1 [expr {$xn - 0.115}] [sy xs$side$tag top] [expr {$xn + 0.115}] $yJog
        drop m1 m2 $net $xn $yJog
        track m2 $net $yJog $xn $pin
        column m2 $net $pin $yJog 0.0
        port_label $net m2 $pin -0.1
        drop m1 m2 $vin $xsrc $yVin
        lappend srcs $xsrc
        drop m1 m2 $gate $x $yGate
        lappend gates $x
        if {$index eq "f"} {
            drop m1 m2 $net $xn $yBfp
            lappend bfx($side) $xn
        }

        if {$kind eq "dac"} {
            # DAC switch to vrefn
            mos xdn$side$index n 1.5 $x $yD bottom
            drop m1 m3 $net $xn [expr {[sy xdn$side$index top] - 0.2}]
            drop m1 m2 vrefn $xsrc $yVrefn
            set xg [expr {$x + $outer * 1.1}]
            set yg [py xdn$side$index bottom]
            paint_rect m1 $x [expr {$yg - 0.115}] $xg [expr {$yg + 0.115}]
            drop m1 m3 [expr {$side eq "p" ? "gpn$index" : "gnn$index"}] $xg $yg
            set GATEWIRE([expr {$side eq "p" ? "gpn$index" : "gnn$index"}]) [list $xg $yg]

            # DAC switch to vrefp
            mos xdp$side$index p 6 $x $yP bottom
            set ytop [expr {[sy xdp$side$index top] - 0.5}]
            drop m1 m3 $net $xn $ytop
            column m3 $net $xn [expr {$yI + 0.6}] $ytop
            drop m1 m2 vrefp $xsrc $yVrefp
            set xg [expr {$x + $outer * 2.0}]
            set yg [py xdp$side$index bottom]
            paint_rect m1 $x [expr {$yg - 0.115}] $xg [expr {$yg + 0.115}]
            drop m1 m3 [expr {$side eq "p" ? "gpp$index" : "gnp$index"}] $xg $yg
            set GATEWIRE([expr {$side eq "p" ? "gpp$index" : "gnp$index"}]) [list $xg $yg]
            drop m1 m3 $net $xn [expr {$yI + 0.6}]
        } elseif {$kind eq "flip"} {
            # flip-around switch, residue side outwards
            mos xff$side n 2 $x $yD bottom
            drop m1 m3 $net $xn [expr {[sy xff$side top] - 0.25}]
            drop m1 m3 $net $xn [expr {$yI + 0.6}]
            column m3 $net $xn [expr {$yI + 0.6}] [expr {[sy xff$side top] - 0.25}]
            set xr [expr {$x + $outer * 0.9}]
            drop m1 m2 vres$side $xsrc -7.95
            track m2 vres$side -7.95 $xsrc $xr
            column m2 vres$side $xr -7.95 $yVres
            set FLIP($side) [list $xr [expr {$x + $outer * 1.6}]]
            set yg [py xff$side bottom]
            set xg [expr {$x + $outer * 1.6}]
            paint_rect m1 $x [expr {$yg - 0.115}] $xg [expr {$yg + 0.115}]
            drop m1 m2 [expr {$side eq "p" ? "fgatep" : "fgaten"}] $xg $yg
            column m2 [expr {$side eq "p" ? "fgatep" : "fgaten"}] $xg $yg $yFgate
        }
    }
    set SRCS($side) $srcs
    set GATES($side) $gates
}

# bfp and bfn each join their two units
foreach side {p n} {
    set xs [lsort -real $bfx($side)]
    track m2 bf$side $yBfp [lindex $xs 0] [lindex $xs end]
}

# Corridor columns on metal3 at each outer edge, x for the p side (mirrored for n)
# with vss shields between the switch gates and the inputs that couple into them
array set EDGE {topgate -48.3 sh1 -49.2 gate -50.1 sh2 -51.0 vin -51.9 sh3 -52.8 fgate -53.7 sh4 -54.6 vres -55.5 vss -56.7 vdd -57.9}
proc edge {name side} {
    set x $::EDGE($name)
    return [expr {$side eq "p" ? $x : -$x}]
}
set CORRIDOR {}
set SUMS {}

foreach side {p n} sg {-1 1} {
    set inner [expr {-$sg}]
    set gate [expr {$side eq "p" ? "gatep" : "gaten"}]
    set fgate [expr {$side eq "p" ? "fgatep" : "fgaten"}]

    # Input-switch sources and gates out to the corridor. They step down
    # inside the corner switch and pass under it, so that the gate line never
    # crosses the summing-node strip.
    foreach net [list vin$side $gate] list [list $SRCS($side) $GATES($side)] y [list $yVin $yGate] \
            xd {-36.5 -35.6} yd {-11.1 -9.7} corridor {vin gate} {
        set xs [lsort -real $list]
        set far [expr {$side eq "p" ? [lindex $xs end] : [lindex $xs 0]}]
        set xd [expr {$side eq "p" ? $xd : -$xd}]
        track m2 $net $y $far $xd
        drop m2 m3 $net $xd $y
        column m3 $net $xd $y $yd
        drop m2 m3 $net $xd $yd
        track m2 $net $yd $xd [edge $corridor $side]
        drop m2 m3 $net [edge $corridor $side] $yd
        lappend CORRIDOR [list $net [edge $corridor $side] $yd]
    }

    # flip-around gate and residue
    lassign $FLIP($side) xr xg
    track m2 vres$side $yVres $xr [edge vres $side]
    drop m2 m3 vres$side [edge vres $side] $yVres
    lappend CORRIDOR [list vres$side [edge vres $side] $yVres]
    track m2 $fgate $yFgate $xg [edge fgate $side]
    drop m2 m3 $fgate [edge fgate $side] $yFgate
    lappend CORRIDOR [list $fgate [edge fgate $side] $yFgate]

    # Top-plate switch at the outer corner, summing node straight up to its
    # pin so that no clock line comes near it
    set x [expr {$side eq "p" ? -37.5 : 37.5}]
    set name [expr {$side eq "p" ? "xtn" : "xtp"}]
    set sum [expr {$side eq "p" ? "sumn" : "sump"}]
    mos $name n 6 $x -4.5 bottom
    set xin [expr {$x + $inner * 0.22}]
    set xout [expr {$x - $inner * 0.22}]
    paint_rect m1 [expr {$xin - 0.115}] [sy $name top] [expr {$xin + 0.115}] -0.7
    drop m1 m2 $sum $xin -0.7
    column m2 $sum $xin -0.7 0.0
    port_label $sum m2 $xin -0.1
    drop m1 m4 vcmi $xout -5.5
    set yg [py $name bottom]
    set xg [edge topgate $side]
    paint_rect m1 $x [expr {$yg - 0.115}] $xg [expr {$yg + 0.115}]
    drop m1 m3 topgate $xg $yg
    lappend CORRIDOR [list topgate $xg $yg]

    lappend SUMS [list $sum [expr {$xin - 0.115}] [sy $name bottom] [expr {$xin + 0.115}] 0.0]

    # substrate tap under the corner switch, tied to the vss corridor
    tap_strip ptap [expr {$x - 1.0}] [expr {$x + 1.0}] -8.7
    paint_rect m1 [expr {$x - 0.9}] -8.87 [edge vss $side] -8.53
    drop m1 m3 vss [edge vss $side] -8.7
    lappend CORRIDOR [list vss [edge vss $side] -8.7]
}

# references across both sides, ports at the p-side ends
foreach net {vrefn vrefp} y [list $yVrefn $yVrefp] {
    track m2 $net $y -35.0 35.0
    port_label $net m2 -34.9 $y
}
track m4 vcmi -5.5 -37.72 37.72
port_label vcmi m4 -37.0 -5.5

# taps and the n-well of the DAC PMOS row
tap_strip ptap -35.0 35.0 $yPtap1
tap_strip ntap -35.0 35.0 $yNtap
paint_rect nwell -35.5 -9.45 35.5 -17.7
tap_strip ptap -35.0 35.0 $yPtap2
foreach y [list $yPtap1 $yPtap2] {drop m1 m3 vss 0.0 $y}
paint_rect m1 -58.1 [expr {$yNtap - 0.17}] 58.1 [expr {$yNtap + 0.17}]
foreach side {p n} {
    drop m1 m3 vdd [edge vdd $side] $yNtap
    lappend CORRIDOR [list vdd [edge vdd $side] $yNtap]
}

# Logic gates on a row whose vss rail is at yb and vdd rail at yt. NMOS sit on
# the vss side, PMOS on the vdd side, the input columns join their gate pads in
# between. s = 1 puts the second input column left of x0, s = -1 mirrors.
# Each returns its pins as {net x y}, inputs at y_in and the output at y_out.
# Pin levels follow the row's widest NMOS (set by logic_row).
array set ROW_WN {}
proc row_levels {yb yt} {
    set d [expr {$yt > $yb ? 1 : -1}]
    set wn [expr {[info exists ::ROW_WN($yb)] ? $::ROW_WN($yb) : 0.84}]
    set yin [expr {$yb + $d * ($wn + 1.29)}]
    return [list $d $yin [expr {$yin + $d * 0.8}]]
}

proc nmos_at {name x yb yt w {l 0.15}} {
    lassign [row_levels $yb $yt] d
    mos $name n $w $x [expr {$yb + $d * (0.6 + $w / 2.0)}] [expr {$d > 0 ? "top" : "bottom"}] $l
}
proc pmos_at {name x yb yt w {l 0.15}} {
    lassign [row_levels $yb $yt] d
    mos $name p $w $x [expr {$yt - $d * (0.6 + $w / 2.0)}] [expr {$d > 0 ? "bottom" : "top"}] $l
}

# strip x of a device on the row's left (s = 1) or right side
proc near {name s} {return [sx $name [expr {$s > 0 ? "left" : "right"}]]}
proc far {name s} {return [sx $name [expr {$s > 0 ? "right" : "left"}]]}

# m1 from a strip's rail-side end to the rail
proc to_rail {name side rail} {
    set x [sx $name $side]
    set kind [lindex $::DEV($name) 0]
    set top [sy $name top]
    set bottom [sy $name bottom]
    set y [expr {abs($rail - $top) < abs($rail - $bottom) ? $top : $bottom}]
    paint_rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $rail
}

# m1 column joining an NMOS gate pad to a PMOS gate pad, and its stub to the pin
proc gate_column {nname pname yb yt x xpin net} {
    lassign [row_levels $yb $yt] d yin
    set a [py $nname [expr {$d > 0 ? "top" : "bottom"}]]
    set b [py $pname [expr {$d > 0 ? "bottom" : "top"}]]
    paint_rect m1 [expr {$x - 0.115}] $a [expr {$x + 0.115}] $b
    paint_rect m1 $x [expr {$yin - 0.115}] $xpin [expr {$yin + 0.115}]
    drop m1 m3 $net $xpin $yin
    return [list $net $xpin $yin]
}

# The output column may stand off from the strips (by ::OUT_OFFSET, outwards
# from the input column) to keep it from running over the input's metal1.
set OUT_OFFSET 0.0
proc output_column {net x yn yp yout {s 1}} {
    set xc [expr {$x + $s * $::OUT_OFFSET}]
    drop m1 m2 $net $x $yn
    drop m1 m2 $net $x $yp
    if {$xc != $x} {
        track m2 $net $yn $x $xc
        track m2 $net $yp $x $xc
    }
    column m2 $net $xc $yn $yp
    drop m2 m3 $net $xc $yout
    return [list $net $xc $yout]
}

proc inv {name x0 s yb yt in out {wn 0.42} {wp 0.84} {stub 0.6}} {
    lassign [row_levels $yb $yt] d yin yout
    nmos_at ${name}n $x0 $yb $yt $wn
    pmos_at ${name}p $x0 $yb $yt $wp
    to_rail ${name}n [expr {$s > 0 ? "left" : "right"}] $yb
    to_rail ${name}p [expr {$s > 0 ? "left" : "right"}] $yt
    set pins {}
    lappend pins [gate_column ${name}n ${name}p $yb $yt $x0 [expr {$x0 - $s * $stub}] $in]
    lappend pins [output_column $out [far ${name}n $s] [dy ${name}n] [dy ${name}p] $yout $s]
    return $pins
}

# a drives the device on the output side of the NMOS stack, b the one on the vss side
proc nand2 {name x0 s yb yt a b out {wn 0.84} {wp 0.84}} {
    lassign [row_levels $yb $yt] d yin yout
    set x1 [expr {$x0 - $s * 1.05}]
    nmos_at ${name}na $x0 $yb $yt $wn
    nmos_at ${name}nb $x1 $yb $yt $wn
    pmos_at ${name}pa $x0 $yb $yt $wp
    pmos_at ${name}pb $x1 $yb $yt $wp
    set yn [dy ${name}na]
    set yp [dy ${name}pa]
    to_rail ${name}nb [expr {$s > 0 ? "left" : "right"}] $yb
    to_rail ${name}pb [expr {$s > 0 ? "left" : "right"}] $yt
    to_rail ${name}pa [expr {$s > 0 ? "left" : "right"}] $yt
    paint_rect m1 [far ${name}nb $s] [expr {$yn - 0.115}] [near ${name}na $s] [expr {$yn + 0.115}]
    drop m1 m2 $out [far ${name}pb $s] $yp
    track m2 $out $yp [far ${name}pb $s] [far ${name}pa $s]
    set pins {}
    lappend pins [gate_column ${name}na ${name}pa $yb $yt $x0 [expr {$x0 - $s * 0.6}] $a]
    lappend pins [gate_column ${name}nb ${name}pb $yb $yt $x1 [expr {$x0 - $s * 1.6}] $b]
    lappend pins [output_column $out [far ${name}na $s] $yn $yp $yout $s]
    return $pins
}

# a drives the PMOS on the vdd side of the stack (second column), b the one on the output side
proc nor2 {name x0 s yb yt a b out {wn 0.42} {wp 1.68}} {
    lassign [row_levels $yb $yt] d yin yout
    set x1 [expr {$x0 - $s * 1.05}]
    nmos_at ${name}nb $x0 $yb $yt $wn
    nmos_at ${name}na $x1 $yb $yt $wn
    pmos_at ${name}pb $x0 $yb $yt $wp
    pmos_at ${name}pa $x1 $yb $yt $wp
    set yn [dy ${name}nb]
    set yp [dy ${name}pb]
    to_rail ${name}na [expr {$s > 0 ? "left" : "right"}] $yb
    to_rail ${name}nb [expr {$s > 0 ? "left" : "right"}] $yb
    to_rail ${name}pa [expr {$s > 0 ? "left" : "right"}] $yt
    paint_rect m1 [far ${name}pa $s] [expr {$yp - 0.115}] [near ${name}pb $s] [expr {$yp + 0.115}]
    drop m1 m2 $out [far ${name}na $s] $yn
    track m2 $out $yn [far ${name}na $s] [far ${name}nb $s]
    set pins {}
    lappend pins [gate_column ${name}nb ${name}pb $yb $yt $x0 [expr {$x0 - $s * 0.6}] $b]
    lappend pins [gate_column ${name}na ${name}pa $yb $yt $x1 [expr {$x0 - $s * 1.6}] $a]
    lappend pins [output_column $out [far ${name}nb $s] $yn $yp $yout $s]
    return $pins
}

# Usage: logic_row -25.2 -19.6 -36 36  -> rails, taps and n-well of a logic row
proc logic_row {yb yt x1 x2 {wn 0.84}} {
    set ::ROW_WN($yb) $wn
    lassign [row_levels $yb $yt] d
    tap_strip ptap $x1 $x2 $yb
    tap_strip ntap $x1 $x2 $yt
    set wa [expr {$yb + $d * ($wn + 1.6)}]
    set wb [expr {$yt + $d * 0.45}]
    paint_rect nwell [expr {$x1 - 0.5}] [expr {min($wa, $wb)}] [expr {$x2 + 0.5}] [expr {max($wa, $wb)}]
}

# Channel bookkeeping: every pin or link lands on its net's track in a channel.
# CHAN(name,net) is a list of x positions; the track spans them.
array set CHAN {}
array set TRACK_Y {}
proc land {chan net x y} {
    global CHAN TRACK_Y
    lappend CHAN($chan,$net) $x
    set ty $TRACK_Y($chan,$net)
    if {abs($ty - $y) > 1e-6} {column m3 $net $x $y $ty}
    drop m2 m3 $net $x $ty
}
# Every signal track has a vss shield track beside it, against coupling
# between clock lines on the ff corner's thin margin to the 1.95 V limit.
set SHIELDS {}
proc tracks {chan first pitch nets} {
    global TRACK_Y SHIELDS
    set y $first
    foreach net $nets {
        set TRACK_Y($chan,$net) $y
        set y [expr {$y - $pitch}]
        lappend SHIELDS $y
        set y [expr {$y - $pitch}]
    }
}
proc draw_tracks {chan} {
    global CHAN TRACK_Y
    foreach key [array names CHAN "$chan,*"] {
        set net [lindex [split $key ,] 1]
        set xs [lsort -real $CHAN($key)]
        if {[llength $xs] > 1 && [lindex $xs 0] != [lindex $xs end]} {
            track m2 $net $TRACK_Y($key) [lindex $xs 0] [lindex $xs end]
        }
    }
}

# ---------------------------------------------------------------- DAC logic
# Row L1 (NAND, PMOS gates) and row L2 (NOR, NMOS gates) under the slices,
# each output right under its own gate wire so that it rises straight up.
# Rows and channels from the top down are L1, C12, L2, C2, K, Kd, B1, B2 and Bd.
proc channel_end {first n} {return [expr {$first - (2 * $n - 1) * 0.6}]}
set yt1 -19.6
set yb1 -25.2
set yt2 [expr {[channel_end [expr {$yb1 - 0.8}] 13] - 0.8}]
set yb2 [expr {$yt2 - 5.6}]
logic_row $yb1 $yt1 -35.8 35.8
logic_row $yb2 $yt2 -35.8 46.5

set SELS {}
set SELBS {}
foreach k {1 2 3 4 5 6} {lappend SELS sel$k; lappend SELBS selb$k}
tracks c12 [expr {$yb1 - 0.8}] 0.6 [concat ph2 $SELS $SELBS]
tracks c2 [expr {$yb2 - 0.8}] 0.6 [concat ph2b $SELS $SELBS ph2]

# MOS load on the series node mid<gate> of a DAC gate, strapped along the stack from the
# inner device's diffusion and dropped beside the gate; returns the load's x
proc stack_load {gate x0 s offset outer inner kind yb yt w l rail pad} {
    set mid mid$gate
    set xm [expr {$x0 - $s * 0.525}]
    set xc [expr {$x0 - $s * $offset}]
    set y [dy xg${gate}$inner]
    set xa [far xg${gate}$outer $s]
    set xb [near xg${gate}$inner $s]
    paint_rect m1 [expr {min($xa, $xb) - 0.115}] [expr {$y - 0.16}] [expr {max($xa, $xb) + 0.115}] [expr {$y + 0.16}]
    drop m1 m2 $mid $xm $y
    track m2 $mid $y $xm $xc
    ${kind}_at xg${gate}c $xc $yb $yt $w $l
    to_rail xg${gate}c left $rail
    to_rail xg${gate}c right $rail
    set ypad [py xg${gate}c $pad]
    column m2 $mid $xc $y $ypad
    drop m1 m2 $mid $xc $ypad
    return $xc
}

foreach side {p n} {
    set s [expr {$side eq "p" ? 1 : -1}]
    foreach slice $SLICES {
        lassign $slice k xs pinx kind
        if {$kind ne "dac"} continue
        set x [expr {$side eq "p" ? $xs : -$xs}]
        set sel [expr {$side eq "p" ? "sel$k" : "selb$k"}]
        set up [expr {$side eq "p" ? "gpp$k" : "gnp$k"}]
        set dn [expr {$side eq "p" ? "gpn$k" : "gnn$k"}]

        set x0 [expr {$x - $s * 2.22}]
        set pins [nand2 xg${up} $x0 $s $yb1 $yt1 ph2 $sel $up]
        foreach pin [lrange $pins 0 1] {land c12 {*}$pin}
        lassign [lindex $pins 2] net px pyy
        column m3 $net $px $pyy [lindex $GATEWIRE($net) 1]

        # stack-node load, a PMOS beside the vss-side end
        set xc [stack_load $up $x0 $s 2.68 nb na pmos $yb1 $yt1 2.2 1 $yt1 bottom]
        paint_rect nwell [expr {$xc - 1.3}] [expr {$yb1 + 2.44}] [expr {$xc + 1.3}] [expr {$yt1 + 0.45}]

        set x0 [expr {$x - $s * 1.32}]
        set pins [nor2 xg${dn} $x0 $s $yb2 $yt2 ph2b $sel $dn]
        foreach pin [lrange $pins 0 1] {land c2 {*}$pin}
        lassign [lindex $pins 2] net px pyy
        column m3 $net $px $pyy [lindex $GATEWIRE($net) 1]

        # stack-node load, on the vdd-side end away from the output
        stack_load $dn $x0 $s 2.6 pa pb nmos $yb2 $yt2 1.4 0.8 $yb2 top
    }
}

# Links between the two channels through free stretches of row L2, away
# from the pins that drop into either channel
foreach k {1 2 3 4 5 6} x {-31.8 -30.9 -30.0 -29.1 -28.2 -9.5} {
    foreach net [list sel$k selb$k] xl [list $x [expr {-$x}]] {
        column m3 $net $xl $TRACK_Y(c12,$net) $TRACK_Y(c2,$net)
        land c12 $net $xl $TRACK_Y(c12,$net)
        land c2 $net $xl $TRACK_Y(c2,$net)
    }
    lappend CHAN(c12,sel$k) -36.5
}
column m3 ph2 -7.5 $TRACK_Y(c12,ph2) $TRACK_Y(c2,ph2)
land c12 ph2 -7.5 $TRACK_Y(c12,ph2)
land c2 ph2 -7.5 $TRACK_Y(c2,ph2)

# select inverters at the n-side end of row L2, both pins down into channel C2
foreach k {1 2 3 4 5 6} x0 {37.0 38.7 40.4 42.1 43.8 45.5} {
    foreach pin [inv xsel$k $x0 1 $yb2 $yt2 sel$k selb$k] {land c2 {*}$pin}
}

# selb kick loads in the free n-side end of row L1, each pad straight down into channel C12
tap_strip ptap 35.3 47.8 $yb1
foreach k {1 2 3 4 5 6} x0 {38.75 40.45 42.15 43.85 45.55 47.25} {
    nmos_at xselc$k $x0 $yb1 $yt1 1.2 0.8
    to_rail xselc$k left $yb1
    to_rail xselc$k right $yb1
    set ypad [py xselc$k top]
    drop m1 m3 selb$k $x0 $ypad
    land c12 selb$k $x0 $ypad
}

draw_tracks c12
foreach k {1 2 3 4 5 6} {port_label sel$k m2 -36.4 $TRACK_Y(c12,sel$k)}

# MOS capacitor on a logic row: gate on the net, both strips to vss
proc mcap {name x0 yb yt net w l} {
    lassign [row_levels $yb $yt] d yin
    nmos_at $name $x0 $yb $yt $w $l
    to_rail $name left $yb
    to_rail $name right $yb
    set a [py $name [expr {$d > 0 ? "top" : "bottom"}]]
    paint_rect m1 [expr {$x0 - 0.115}] $a [expr {$x0 + 0.115}] $yin
    paint_rect m1 [expr {$x0 - 0.55}] [expr {$yin - 0.115}] $x0 [expr {$yin + 0.115}]
    drop m1 m3 $net [expr {$x0 - 0.55}] $yin
    return [list [list $net [expr {$x0 - 0.55}] $yin]]
}

# Output short: two 3 um NMOS on ph1 and one 4 um PMOS on ph1b between aoutp and aoutn
proc tgate {name x0 yb yt} {
    lassign [row_levels $yb $yt] d yin yout
    nmos_at ${name}n1 $x0 $yb $yt 3
    nmos_at ${name}n2 [expr {$x0 + 1.0}] $yb $yt 3
    pmos_at ${name}p $x0 $yb $yt 4
    set yn [dy ${name}n1]
    set yp [dy ${name}p]
    # aoutn on the inner strips, aoutp on the outer ones
    paint_rect m1 [sx ${name}n1 right] [expr {$yn - 0.115}] [sx ${name}n2 left] [expr {$yn + 0.115}]
    drop m1 m3 aoutn [sx ${name}n1 right] $yn
    drop m1 m3 aoutn [sx ${name}p right] [expr {$yp + 1.0}]
    column m3 aoutn [sx ${name}n1 right] $yn [expr {$yp + 1.0}]
    drop m1 m2 aoutp [sx ${name}n1 left] [expr {$yn + 0.6}]
    drop m1 m2 aoutp [sx ${name}p left] [expr {$yp - 1.0}]
    column m2 aoutp [sx ${name}n1 left] [expr {$yn + 0.6}] [expr {$yp - 1.0}]
    drop m1 m2 aoutp [sx ${name}n2 right] [expr {$yn - 0.6}]
    drop m1 m2 aoutp [sx ${name}n1 left] [expr {$yn - 0.6}]
    track m2 aoutp [expr {$yn - 0.6}] [sx ${name}n1 left] [sx ${name}n2 right]
    drop m2 m3 aoutp [sx ${name}n2 right] [expr {$yn - 0.6}]
    # gates: ph1 joins the NMOS pads, ph1b leaves the PMOS pad
    set a [py ${name}n1 [expr {$d > 0 ? "top" : "bottom"}]]
    paint_rect m1 $x0 [expr {$a - 0.115}] [expr {$x0 + 1.0}] [expr {$a + 0.115}]
    paint_rect m1 [expr {$x0 + 0.885}] $a [expr {$x0 + 1.115}] $yin
    paint_rect m1 [expr {$x0 + 1.0}] [expr {$yin - 0.115}] [expr {$x0 + 2.05}] [expr {$yin + 0.115}]
    drop m1 m3 ph1 [expr {$x0 + 2.05}] $yin
    set b [py ${name}p [expr {$d > 0 ? "bottom" : "top"}]]
    set y2 [expr {$yin + $d * 1.1}]
    paint_rect m1 [expr {$x0 - 0.115}] $b [expr {$x0 + 0.115}] $y2
    paint_rect m1 [expr {$x0 - 0.8}] [expr {$y2 - 0.115}] $x0 [expr {$y2 + 0.115}]
    drop m1 m3 ph1b [expr {$x0 - 0.8}] $y2
    return [list [list aoutn [sx ${name}n1 right] $yn] [list aoutp [sx ${name}n2 right] [expr {$yn - 0.6}]] \
        [list ph1 [expr {$x0 + 2.05}] $yin] [list ph1b [expr {$x0 - 0.8}] $y2]]
}

# ---------------------------------------------------------------- clock logic
# Row K: clock receivers, non-overlap, drivers, comparator and CMFB clocks, the
# bottom-plate delays and the output short. Pins drop into channel Kd below,
# and the phase-2 drivers also rise into C2 for the DAC logic.
set ytK [expr {[channel_end [expr {$yb2 - 0.8}] 14] - 1.0}]
set ybK [expr {$ytK - 11.8}]
logic_row $ybK $ytK -47.5 47.5 3
# Outputs of the small stages sit at the top of Kd, so that their pin columns
# run beside the pins of their own strong inputs for the shortest length.
set KD_NETS {phi1b phi1eb phi2b phi1 phi1e phi2 clka clkb ph1db ph2db topb ph1late ph2late ph1late1
    ph2late1 clkc ph1d ph2d ph1x topx ph2x topgate aoutp aoutn ph2 ph2b botoff2 botoff1 ph1 ph1b}
tracks kd [expr {$ybK - 0.8}] 0.6 $KD_NETS

set KCELLS {
    {inv xd2b ph2b ph2 3 6 both}
    {inv xd2a ph2x ph2b 1.5 3 both}
    {nor xno2 phi2b ph1 ph2x}
    {inv xrx2 phi2 phi2b 0.42 0.84}
    {mcap xrx2c phi2b 1 1}
    {inv xrx1 phi1 phi1b 0.42 0.84}
    {mcap xrx1c phi1b 1 1}
    {nor xno1 phi1b ph2 ph1x}
    {inv xd1a ph1x ph1b 1.5 3}
    {inv xd1b ph1b ph1 2 4}
    {inv xrx1e phi1e phi1eb 0.42 0.84}
    {mcap xrx1ec phi1eb 1 1}
    {nor xno1e phi1eb ph2 topx}
    {inv xdta topx topb 1 2}
    {mcap xdtc topb 1 1}
    {inv xdtb topb topgate 3 6}
    {inv xck1 topgate clka 0.42 0.84}
    {mcap xcka clka 1 1}
    {inv xck2 clka clkb 1 2}
    {inv xck3 clkb clkc 3 6}
    {tgate xshort}
    {inv xcm1a ph1 ph1db 0.42 0.84}
    {mcap xcm1c ph1db 1 1}
    {inv xcm1b ph1db ph1d 1 2}
    {inv xcm2a ph2 ph2db 0.42 0.84}
    {mcap xcm2c ph2db 1 1}
    {inv xcm2b ph2db ph2d 1 2}
    {inv xbd1 ph1 ph1late1 0.42 3}
    {mcap xdc1 ph1late1 3 2}
    {inv xbd1b ph1late1 ph1late 0.42 0.84}
    {mcap xbd1l ph1late 1 1}
    {inv xbd1c ph1late botoff1 1.5 3}
    {inv xbd2 ph2 ph2late1 0.42 0.84}
    {mcap xdc2 ph2late1 3 2}
    {inv xbd2b ph2late1 ph2late 0.42 0.84}
    {mcap xbd2l ph2late 1 1}
    {inv xbd2c ph2late botoff2 1.5 3}
}
set OUT_OFFSET 0.35
set cursor -47.0
foreach cell $KCELLS {
    set type [lindex $cell 0]
    set name [lindex $cell 1]
    switch $type {
        inv {
            lassign $cell - - in out wn wp dir
            set x0 [expr {$cursor + 0.8}]
            set pins [inv $name $x0 1 $ybK $ytK $in $out $wn $wp]
            set cursor [expr {$x0 + 0.22 + $OUT_OFFSET + 0.25 + 0.35}]
        }
        nor {
            lassign $cell - - a b out
            set dir ""
            set x0 [expr {$cursor + 1.85}]
            set pins [nor2 $name $x0 1 $ybK $ytK $a $b $out]
            set cursor [expr {$x0 + 0.22 + $OUT_OFFSET + 0.25 + 0.35}]
        }
        mcap {
            lassign $cell - - net w l
            set dir ""
            set half [expr {max(0.8, $l / 2.0 + 0.29)}]
            set x0 [expr {$cursor + $half}]
            set pins [mcap $name $x0 $ybK $ytK $net $w $l]
            set cursor [expr {$x0 + $half + 0.35}]
        }
        tgate {
            set dir ""
            set x0 [expr {$cursor + 1.05}]
            set pins [tgate $name $x0 $ybK $ytK]
            set cursor [expr {$x0 + 2.3 + 0.35}]
        }
    }
    foreach pin $pins {land kd {*}$pin}
    if {$dir eq "both"} {land c2 {*}[lindex $pins end]}
}
draw_tracks c2
set OUT_OFFSET 0.0

# ---------------------------------------------------------------- bootstraps
# One bootstrap (switches_boot) as a row of single devices with the capacitor
# at its inner end. Local x runs from the outer edge inwards (global x = ox +
# sg * lx), local y from the vss rail towards the PMOS (global y = oy + d * ly).
# xmbot and xmcas are drawn as five and four 2 um fingers. Metal2 tracks cross
# the NMOS bodies for off, bot, the switch gate and vin.
array set CAPS {}
proc make_cap {w} {
    global CAPS
    if {![info exists CAPS($w)]} {set CAPS($w) [make_device sky130_fd_pr__cap_mim_m3_1 [list w $w l $w]]}
    return $CAPS($w)
}

# m1 column joining an NMOS and a PMOS gate pad at x, stub to the pin at (xpin, ypin)
proc boot_gate {nname pname d x xpin ypin net {layer m3}} {
    set a [py $nname [expr {$d > 0 ? "top" : "bottom"}]]
    set b [py $pname [expr {$d > 0 ? "bottom" : "top"}]]
    paint_rect m1 [expr {$x - 0.115}] $a [expr {$x + 0.115}] $b
    paint_rect m1 $x [expr {$ypin - 0.115}] $xpin [expr {$ypin + 0.115}]
    drop m1 $layer $net $xpin $ypin
    return [list $net $xpin $ypin]
}

proc boot {tag ox oy sg d H wcap woff loff ck ckb botoff vin gate {capx 18.0}} {
    set npad [expr {$d > 0 ? "top" : "bottom"}]
    set ppad [expr {$d > 0 ? "bottom" : "top"}]
    set outer [expr {$sg > 0 ? "left" : "right"}]
    set inner [expr {$sg > 0 ? "right" : "left"}]
    proc gx {lx} [list expr "$ox + $sg * \$lx"]
    proc gy {ly} [list expr "$oy + $d * \$ly"]
    array set T {off 0.8 bot 1.32 gate 1.84 vin 2.36}
    set M1 3.3
    set M2 3.9
    set M3 4.5
    set bot bot$tag
    set off off$tag
    set ctl ctl$tag
    set top top$tag
    set pins {}

    # xmbot fingers, pads joined and botoff taken from the middle
    for {set i 0} {$i < 5} {incr i} {
        set n ${tag}bot$i
        mos $n n 2 [gx [expr {1.05 * $i}]] [gy 1.6] $npad
        to_rail $n $outer $oy
        drop m1 m2 $bot [sx $n $inner] [gy $T(bot)]
    }
    set padY [gy 2.875]
    paint_rect m1 [gx 0.0] [expr {$padY - 0.115}] [gx 4.2] [expr {$padY + 0.115}]
    paint_rect m1 [expr {[gx 2.1] - 0.115}] $padY [expr {[gx 2.1] + 0.115}] [gy $M1]
    drop m1 m3 $botoff [gx 2.1] [gy $M1]
    lappend pins [list $botoff [gx 2.1] [gy $M1]]

    # xmcas fingers, pads straight up to the vdd rail
    for {set i 0} {$i < 4} {incr i} {
        set n ${tag}cas$i
        mos $n n 2 [gx [expr {5.25 + 1.05 * $i}]] [gy 1.6] $npad
        drop m1 m2 $gate [sx $n $outer] [gy $T(gate)]
        drop m1 m2 $off [sx $n $inner] [gy $T(off)]
    }
    paint_rect m1 [gx 5.25] [expr {$padY - 0.115}] [gx 8.4] [expr {$padY + 0.115}]
    paint_rect m1 [expr {[gx 6.825] - 0.115}] $padY [expr {[gx 6.825] + 0.115}] [gy $H]

    # xmoff and xmhold on ckb
    set n ${tag}off
    mos $n n $woff [gx 9.7] [gy [expr {0.6 + $woff / 2.0}]] $npad $loff
    to_rail $n $outer $oy
    drop m1 m2 $off [sx $n $inner] [gy $T(off)]
    set p ${tag}hold
    mos $p p 2 [gx 9.7] [gy [expr {$H - 1.6}]] $ppad
    to_rail $p $outer [gy $H]
    drop m1 m3 $off [sx $p $inner] [gy [expr {$H - 1.6}]]
    drop m2 m3 $off [sx $p $inner] [gy $T(off)]
    column m3 $off [sx $p $inner] [gy $T(off)] [gy [expr {$H - 1.6}]]
    lappend pins [boot_gate $n $p $d [gx 9.7] [gx 9.1] [gy $M1] $ckb]
    track m2 $off [gy $T(off)] [sx ${tag}cas0 $inner] [sx $p $inner]

    # xmctln and xmctlp on ck
    set n ${tag}ctln
    mos $n n 1 [gx 11.6] [gy 1.1] $npad
    drop m1 m2 $bot [sx $n $outer] [gy $T(bot)]
    set p ${tag}ctlp
    mos $p p 0.42 [gx 11.6] [gy [expr {$H - 0.81}]] $ppad
    to_rail $p $outer [gy $H]
    set xc [sx $n $inner]
    drop m1 m3 $ctl $xc [gy $T(off)]
    drop m1 m3 $ctl $xc [gy [expr {$H - 0.81}]]
    column m3 $ctl $xc [gy $T(off)] [gy [expr {$H - 0.81}]]
    lappend pins [boot_gate $n $p $d [gx 11.6] [gx 11.0] [gy $M1] $ck]

    # xma and xmc on the switch gate
    set n ${tag}a
    mos $n n 2 [gx 14.5] [gy 1.6] $npad
    drop m1 m2 $vin [sx $n $outer] [gy $T(vin)]
    drop m1 m2 $bot [sx $n $inner] [gy $T(bot)]
    set p ${tag}c
    mos $p p 2 [gx 14.5] [gy [expr {$H - 1.6}]] $ppad
    to_rail $p $inner [gy $H]
    # xmc sits in the top well, so vdd comes to it on metal2 from the vdd rail
    set xv [sx $p $outer]
    drop m1 m2 vdd $xv [gy [expr {$H - 2.0}]]
    drop m1 m2 vdd [gx 12.95] [gy $H]
    column m2 vdd [gx 12.95] [gy [expr {$H - 2.0}]] [gy $H]
    track m2 vdd [gy [expr {$H - 2.0}]] [gx 12.95] $xv
    boot_gate $n $p $d [gx 14.5] [gx 15.1] [gy $M3] $gate
    column m3 $gate [gx 15.1] [gy $M3] [gy $T(gate)]
    drop m2 m3 $gate [gx 15.1] [gy $T(gate)]

    # xcc and xmp on ctl
    set n ${tag}cc
    mos $n n 2 [gx 16.1] [gy 1.6] $npad 1
    drop m1 m2 $bot [sx $n $outer] [gy $T(bot)]
    drop m1 m2 $bot [sx $n $inner] [gy $T(bot)]
    set p ${tag}p
    mos $p p 1.5 [gx 16.1] [gy [expr {$H - 1.35}]] $ppad
    to_rail $p $outer [gy $H]
    set xg [sx $p $inner]
    drop m1 m3 $gate $xg [gy [expr {$H - 1.35}]]
    column m3 $gate $xg [gy [expr {$H - 1.35}]] [gy $T(gate)]
    drop m2 m3 $gate $xg [gy $T(gate)]
    boot_gate $n $p $d [gx 16.1] [gx 15.5] [gy $M2] $ctl m2
    track m2 $ctl [gy $M2] $xc [gx 15.5]
    drop m2 m3 $ctl $xc [gy $M2]
    track m2 $gate [gy $T(gate)] [sx ${tag}cas0 $outer] $xg

    # Capacitor at the inner end. Its MIM area stays 1.34 um from the via
    # stack that takes the top plate to the top rail (capm.11).
    set cap [make_cap $wcap]
    lassign [cell_bbox $cap] cx1 cy1 cx2 cy2
    set half [expr {($cx2 - $cx1) / 2.0}]
    set lcx [expr {$capx + $half}]
    set lcy [expr {$H - 1.69 - $wcap / 2.0}]
    place_cell $cap [gx $lcx] [gy $lcy] [expr {$sg > 0 ? 0 : "h"}] ${tag}cap
    # bottom plate reached past the MIM edge, beside the generator's via3 strip
    set xb [gx [expr {$lcx + $half - 1.1}]]
    drop m2 m3 $bot $xb [gy $T(bot)]
    track m2 $bot [gy $T(bot)] [sx ${tag}bot0 $inner] $xb
    drop m1 m4 $top [gx $lcx] [gy $H]
    paint_rect m4 [expr {[gx $lcx] - 0.25}] [gy $H] [expr {[gx $lcx] + 0.25}] [gy $lcy]

    # rails and wells
    tap_strip ptap [gx -0.6] [gx 17.0] [gy 0]
    paint_rect m1 [gx -0.6] [expr {[gy $H] - 0.17}] [gx 13.1] [expr {[gy $H] + 0.17}]
    tap_strip ntap [gx 9.1] [gx 12.2] [gy $H]
    paint_nwell [gx 8.9] [gy [expr {$H - 3.3}]] [gx 12.4] [gy [expr {$H + 0.45}]]
    tap_strip ntap [gx 13.9] [gx 16.7] [gy $H]
    paint_rect m1 [gx 16.6] [expr {[gy $H] - 0.17}] [gx [expr {$lcx + 0.3}]] [expr {[gy $H] + 0.17}]
    paint_nwell [gx 13.7] [gy [expr {$H - 3.2}]] [gx 16.9] [gy [expr {$H + 0.45}]]
    rename gx {}
    rename gy {}
    return $pins
}

proc paint_nwell {x1 y1 x2 y2} {
    paint_rect nwell [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# B1: input bootstraps below channel Kd, pins up into it. B2: flip-around
# bootstraps upside down under B1 (sharing its vss rail), pins down into Bd.
set yB [expr {[channel_end [expr {$ybK - 0.8}] [llength $KD_NETS]] - 0.8 - 14.0}]
tracks bd [expr {$yB - 9.8}] 0.6 {ph2b ph2 botoff2}
foreach side {p n} sg {1 -1} {
    set ox [expr {-$sg * 47.0}]
    foreach pin [boot i$side $ox $yB $sg 1 14.0 12 1 0.15 ph1 ph1b botoff1 vin$side [expr {$side eq "p" ? "gatep" : "gaten"}]] {
        land kd {*}$pin
    }
    foreach pin [boot f$side $ox $yB $sg -1 9.0 7 0.42 0.5 ph2 ph2b botoff2 vres$side [expr {$side eq "p" ? "fgatep" : "fgaten"}] 33.0] {
        land bd {*}$pin
    }
    # switch gates and inputs out to the corridors
    foreach {tag net corridor y} [list i$side vin$side vin [expr {$yB + 2.36}] \
            i$side [expr {$side eq "p" ? "gatep" : "gaten"}] gate [expr {$yB + 1.84}] \
            f$side vres$side vres [expr {$yB - 2.36}] \
            f$side [expr {$side eq "p" ? "fgatep" : "fgaten"}] fgate [expr {$yB - 1.84}]] {
        set xa [expr {$ox + $sg * ($corridor in {vin vres} ? 14.28 : 5.03)}]
        track m2 $net $y $xa [edge $corridor $side]
        drop m2 m3 $net [edge $corridor $side] $y
        lappend CORRIDOR [list $net [edge $corridor $side] $y]
    }
}

# ---------------------------------------------------------------- channels, corridors, supplies
# flip-around clocks reach Bd down the p-side edge
foreach net {ph2b ph2 botoff2} x {-59.1 -60.3 -62.7} {
    lappend CHAN(kd,$net) $x
    lappend CHAN(bd,$net) $x
    drop m2 m3 $net $x $TRACK_Y(kd,$net)
    drop m2 m3 $net $x $TRACK_Y(bd,$net)
    column m3 $net $x $TRACK_Y(kd,$net) $TRACK_Y(bd,$net)
}

# topgate runs along Kd out to both corner switches
foreach side {p n} {
    lappend CHAN(kd,topgate) [edge topgate $side]
    drop m2 m3 topgate [edge topgate $side] $TRACK_Y(kd,topgate)
    lappend CORRIDOR [list topgate [edge topgate $side] $TRACK_Y(kd,topgate)]
}

# vss shields across the channels, tied to the vss corridors at both edges
foreach y $SHIELDS {
    track m2 vss $y [edge vss p] [edge vss n]
    foreach side {p n} {
        drop m2 m3 vss [edge vss $side] $y
        lappend CORRIDOR [list vss [edge vss $side] $y]
    }
}

# port ends of the clock-logic channel
foreach net {phi1 phi1e phi2} {lappend CHAN(kd,$net) -47.3}
foreach net {clkc ph1d ph2d aoutp aoutn} {lappend CHAN(kd,$net) 47.3}
draw_tracks kd
draw_tracks bd
foreach net {phi1 phi1e phi2} {port_label $net m2 -47.2 $TRACK_Y(kd,$net)}
foreach net {clkc ph1d ph2d aoutp aoutn} {port_label $net m2 47.2 $TRACK_Y(kd,$net)}

# Supply rails of every row out to the vss and vdd corridors, vss taps of the
# slice rows down the centre to the logic rows
set VSS_RAILS [list $yb1 $yb2 $ybK $yB]
set VDD_RAILS [list $yt1 $yt2 $ytK [expr {$yB + 14.0}] [expr {$yB - 9.0}]]
foreach side {p n} {
    foreach y $VSS_RAILS {
        set xe [edge vss $side]
        paint_rect m1 $xe [expr {$y - 0.17}] [expr {$side eq "p" ? -35.0 : 35.0}] [expr {$y + 0.17}]
        drop m1 m3 vss $xe $y
        lappend CORRIDOR [list vss $xe $y]
    }
    foreach y $VDD_RAILS {
        set xe [edge vdd $side]
        paint_rect m1 $xe [expr {$y - 0.17}] [expr {$side eq "p" ? -35.0 : 35.0}] [expr {$y + 0.17}]
        drop m1 m3 vdd $xe $y
        lappend CORRIDOR [list vdd $xe $y]
    }
}
foreach y [list $yb1 $yb2] {drop m1 m3 vss 0.0 $y}

# corridor shields, tied to every vss rail that crosses them
foreach side {p n} {
    foreach sh {sh1 sh2 sh3 sh4} {
        foreach y $VSS_RAILS {
            drop m1 m3 vss [edge $sh $side] $y
            lappend CORRIDOR [list vss [edge $sh $side] $y]
        }
        lappend CORRIDOR [list vss [edge $sh $side] -8.7]
    }
}
column m3 vss 0.0 $yPtap1 $yb2 0.6

# corridor columns, each from its highest to its lowest landing
array set SPAN {}
foreach entry $CORRIDOR {
    lassign $entry net x y
    set key "$net,$x"
    if {![info exists SPAN($key)]} {set SPAN($key) [list $y $y]}
    lassign $SPAN($key) lo hi
    set SPAN($key) [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
}
foreach key [array names SPAN] {
    lassign [split $key ,] net x
    lassign $SPAN($key) lo hi
    set w [expr {$net in {vdd vss} ? 0.6 : 0.3}]
    column m3 $net $x $lo $hi $w
}

# ports on metal
foreach side {p n} {
    port_label vin$side m2 [expr {$side eq "p" ? -45.0 : 45.0}] -11.1
    port_label vres$side m2 [expr {$side eq "p" ? -45.0 : 45.0}] $yVres
}
port_label vss m3 [edge vss p] [expr {$yB + 0.5}]
port_label vdd m3 [edge vdd p] [expr {$yB - 8.5}]

# no clock line may cross a summing-node wire
set CLOCKS {topgate topx topb ph1 ph1b ph2 ph2b ph1x ph2x phi1 phi1e phi2 phi1b phi1eb phi2b clka clkb
    clkc ph1d ph2d ph1db ph2db ph1late1 ph1late ph2late1 ph2late botoff1 botoff2 gatep gaten fgatep fgaten}
set crossings 0
foreach piece $PIECES {
    lassign $piece layer net ax1 ay1 ax2 ay2
    if {$net ni $CLOCKS} continue
    foreach sum $SUMS {
        lassign $sum sname bx1 by1 bx2 by2
        if {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2} {
            puts "CROSSING $net over $sname"
            incr crossings
        }
    }
}
puts "SUMMING-NODE CROSSINGS $crossings"

spacing_check
finish_cell switches
quit -noprompt
