# Shared Magic procs for the chronosettle layout scripts (sky130A, Magic 8.3).
# Source this file from a layout/BLOCK.tcl run as:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/BLOCK.tcl
# Every coordinate and size is in microns. Points are where the device's own origin goes (the
# kit's generators draw a device centred on its origin). The layers are Magic's names: m1 m2 m3 m4
# (metals), li (local interconnect), poly, ndiff pdiff psd nsd (taps), nwell.

# Usage: set i [to_internal 1.25]  -> the value in Magic internal units (0.005 um on sky130A)
proc to_internal {um} {
    return [expr {int(round($um / [cif scale out]))}]
}

# Usage: start_cell opamp  -> makes (or empties) cell opamp and edits it
proc start_cell {name} {
    drc off
    snap internal
    cellname create $name
    load $name
    select top cell
    erase *
}

# Usage: set cell [make_device sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 2 guard 0}]  -> generated cell's name
proc make_device {device params} {
    # The generators need Magic's default units and grid; put back whatever the caller had.
    set saved [units]
    units default
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    units {*}$saved
    return $cell
}

# Usage: place_cell $cell 10 20 {0|90|180|270|h|v|90h|90v} ?instname?  -> cell origin at (10, 20) um
proc place_cell {cell x y {orient 0} {instname ""}} {
    box values 0 0 0 0
    set inst [getcell $cell $orient child 0 0 parent [to_internal $x] [to_internal $y]]
    if {$instname ne ""} {
        select cell $inst
        identify $instname
        set inst $instname
    }
    select clear
    return $inst
}

# Usage: place_device sky130_fd_pr__pfet_01v8 {w 10 l 1 nf 2 guard 0} 10 20 h ?instname?  -> generate and place
proc place_device {device params x y {orient 0} {instname ""}} {
    return [place_cell [make_device $device $params] $x $y $orient $instname]
}

# Usage: cell_bbox $cell  -> {x1 y1 x2 y2} in um of a generated cell in its own coordinates
proc cell_bbox {cell} {
    set here [cellname list self]
    load $cell
    select top cell
    set box [box values]
    load $here
    select clear
    set s [cif scale out]
    return [lmap v $box {expr {$v * $s}}]
}

# Usage: paint_rect m2 0 0 5 0.3  -> paints layer m2 over the rectangle (corners in any order)
proc paint_rect {layer x1 y1 x2 y2} {
    set xa [to_internal [expr {min($x1, $x2)}]]
    set xb [to_internal [expr {max($x1, $x2)}]]
    set ya [to_internal [expr {min($y1, $y2)}]]
    set yb [to_internal [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

# Usage: wire m2 0 5 40 5 0.3  -> straight wire of width 0.3 from (0,5) to (40,5), ends extended by half the width
proc wire {layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        paint_rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        paint_rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        error "wire $layer ($x1,$y1)-($x2,$y2) is not straight"
    }
}

# Via cut sizes (Magic's contact squares) and the metal pads around them, per via layer.
# Each pad covers the directional overlap on every side, so a via works under wires of any direction;
# m3 and m4 pads are 0.5 um square to meet the minimum area of a lone pad.
array set VIA_SIZE {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
array set VIA_PAD_BELOW {mcon 0.17 via1 0.32 via2 0.37 via3 0.5}
array set VIA_PAD_ABOVE {mcon 0.29 via1 0.32 via2 0.5 via3 0.5}
array set VIA_BELOW {mcon li via1 m1 via2 m2 via3 m3}
array set VIA_ABOVE {mcon m1 via1 m2 via2 m3 via3 m4}
set METAL_ORDER {li m1 m2 m3 m4}

# Usage: via_stack m1 m3 10 20  -> via1 and via2 centred on (10, 20) with metal pads on m1, m2 and m3
proc via_stack {from to x y} {
    global METAL_ORDER VIA_SIZE VIA_PAD_BELOW VIA_PAD_ABOVE
    set vias {li mcon m1 via1 m2 via2 m3 via3}
    set a [lsearch $METAL_ORDER $from]
    set b [lsearch $METAL_ORDER $to]
    if {$a < 0 || $b < 0} {error "via_stack: unknown metal $from or $to"}
    if {$a > $b} {set t $a; set a $b; set b $t}
    for {set k $a} {$k < $b} {incr k} {
        set lower [lindex $METAL_ORDER $k]
        set upper [lindex $METAL_ORDER [expr {$k + 1}]]
        set via [dict get $vias $lower]
        set hb [expr {$VIA_PAD_BELOW($via) / 2.0}]
        set ha [expr {$VIA_PAD_ABOVE($via) / 2.0}]
        set hv [expr {$VIA_SIZE($via) / 2.0}]
        paint_rect $lower [expr {$x - $hb}] [expr {$y - $hb}] [expr {$x + $hb}] [expr {$y + $hb}]
        paint_rect $upper [expr {$x - $ha}] [expr {$y - $ha}] [expr {$x + $ha}] [expr {$y + $ha}]
        paint_rect $via [expr {$x - $hv}] [expr {$y - $hv}] [expr {$x + $hv}] [expr {$y + $hv}]
    }
}

# Usage: port_label outp m3 10 20 ?index?  -> label outp on the m3 under (10, 20), made a port
proc port_label {net layer x y {index ""}} {
    set i [to_internal $x]
    set j [to_internal $y]
    box values $i $j $i $j
    label $net c $layer
    select area labels
    if {$index eq ""} {port make} else {port make $index}
    select clear
}

# Usage: net_label foldp m2 10 20  -> plain (non-port) label naming the net of the m2 under (10, 20)
proc net_label {net layer x y} {
    set i [to_internal $x]
    set j [to_internal $y]
    box values $i $j $i $j
    label $net c $layer
}

# Usage: tap_strip ptap 0 40 -3  -> horizontal substrate tap (ptap) or n-well tap (ntap) from x 0 to 40
#        centred on y -3, with licon, li, mcon and a 0.34 um m1 strip on top; returns {x1 x2 y}
proc tap_strip {kind xa xb y} {
    if {$kind eq "ptap"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    paint_rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    paint_rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    paint_rect li [expr {$x1 + 0.02}] [expr {$y - 0.085}] [expr {$x2 - 0.02}] [expr {$y + 0.085}]
    paint_rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    paint_rect m1 [expr {$x1 + 0.04}] [expr {$y - 0.17}] [expr {$x2 - 0.04}] [expr {$y + 0.17}]
    return [list $x1 $x2 $y]
}

# Usage: finish_cell opamp ?flat?  -> writes opamp.mag and opamp.gds into the current folder; with
#        "flat" both hold one flattened cell, so that devices abutting on a shared strip get one
#        array of contact cuts (each subcell's own arrays would overlap in KLayout's check)
proc finish_cell {name {how hier}} {
    load $name
    select top cell
    if {$how eq "flat"} {
        cellname rename $name ${name}_hier
        load ${name}_hier
        flatten $name
        load $name
        select top cell
    }
    save $name
    gds write $name.gds
}

# Usage: drc_count opamp  -> number of Magic DRC errors (full rules) in a flattened copy of the cell,
#        printed per rule (signoff checks the flattened layout too)
proc drc_count {name} {
    load $name
    flatten ${name}_drcflat
    load ${name}_drcflat
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "DRC: $why ([llength $boxes]) at [lrange [lindex $boxes 0] 0 3]"
        incr count [llength $boxes]
    }
    drc off
    puts "DRC COUNT $count"
    load $name
    cellname delete ${name}_drcflat
    return $count
}
