# MDAC capacitor array: 32 half units in common centroid inside a ring of 28 dummies
drc off
snap internal
cellname create cap_array
load cap_array

source [file join [file dirname [info script]] lib shapes.tcl]

proc tag {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Half unit of 62.8 fF. The generator draws the plate (metal3) at +-3.65 x +-2.92,
# the top contact (metal4) at -3.255..1.795 x +-2.525 and the bottom-plate via3
# strip (metal4) at 3.15..3.63 x +-2.86, all about the cell origin.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5.44 l 5.44]
load cap_array

# columns: dummy, 0..3 on the left, centre channel, 4..7 mirrored on the right, dummy
set pitch_x 8.6
set x_inner -5.78
for {set c -1} {$c <= 3} {incr c} {
    set col_x($c) [expr {$x_inner - (3 - $c) * $pitch_x}]
    set col_x([expr {7 - $c}]) [expr {-$col_x($c)}]
}

# rows: dummy, 0 and 1 about bus channel 1, 2 and 3 about bus channel 3, dummy
array set row_y {-1 -21.10 0 -13.86 1 -3.62 2 3.62 3 13.86 4 21.10}
array set bus_y {1 -8.74 3 8.74}
set left_edge [expr {$col_x(-1) - 3.65}]
set right_edge [expr {-$left_edge}]
set bottom_edge [expr {$row_y(-1) - 2.92}]
set top_edge [expr {$row_y(4) + 2.92}]

# Bottom-left quadrant of the positive side, rows 0 and 1. The top-right quadrant
# is its point reflection, and the negative side is the mirror image in x, so
# every capacitor has its centroid at the array centre.
array set quadrant {
    0,0 f 1,0 1 2,0 3 3,0 5
    0,1 2 1,1 4 2,1 6 3,1 f
}

proc bottom_net {side index} {
    if {$index eq "f"} { return "bf$side" }
    return "b$side$index"
}

# bottom-plate net of every core site
for {set c 0} {$c <= 3} {incr c} {
    foreach r {0 1} {
        set index $quadrant($c,$r)
        set site($c,$r) [bottom_net p $index]
        set site([expr {7 - $c}],[expr {3 - $r}]) [bottom_net p $index]
        set site([expr {7 - $c}],$r) [bottom_net n $index]
        set site($c,[expr {3 - $r}]) [bottom_net n $index]
    }
}

# units
set count(dummy) 0
for {set c -1} {$c <= 8} {incr c} {
    set flip [expr {$c >= 4}]
    for {set r -1} {$r <= 4} {incr r} {
        if {[info exists site($c,$r)]} {
            set net $site($c,$r)
            if {![info exists count($net)]} { set count($net) 0 }
            place_mirrored $unit "c_${net}_$count($net)" $col_x($c) $row_y($r) $flip
            incr count($net)
        } else {
            place_mirrored $unit "dummy_$count(dummy)" $col_x($c) $row_y($r) $flip
            incr count(dummy)

            # both plates to the fence on the strip side
            mirrored_rect metal4 $col_x($c) $row_y($r) $flip 1.795 -1.5 3.15 1.5
            mirrored_rect metal4 $col_x($c) $row_y($r) $flip 3.63 -1.5 4.2 1.5
        }
    }
}

# vss fences on metal4 between columns, cut at the bus channels
set fences {}
for {set c -1} {$c <= 2} {incr c} {
    lappend fences [expr {$col_x($c) + 4.2}] [expr {-$col_x($c) - 4.6}]
}
lappend fences -1.8 1.4
foreach x $fences {
    set spans [list $bottom_edge [expr {$bus_y(1) - 0.6}] \
                   [expr {$bus_y(1) + 0.6}] [expr {$bus_y(3) - 0.6}] \
                   [expr {$bus_y(3) + 0.6}] $top_edge]
    foreach {y1 y2} $spans {
        rect metal4 $x $y1 [expr {$x + 0.4}] $y2
    }
    foreach y [list $bus_y(1) $bus_y(3)] {
        rect via3 [expr {$x + 0.04}] [expr {$y - 0.96}] [expr {$x + 0.36}] [expr {$y - 0.64}]
        rect via3 [expr {$x + 0.04}] [expr {$y + 0.64}] [expr {$x + 0.36}] [expr {$y + 0.96}]
    }
}

# fences across the gaps between rows; the one in the middle stops at the centre channel
foreach y [list [expr {$row_y(0) - 3.62}] [expr {$row_y(3) + 3.62}]] {
    rect metal4 $left_edge [expr {$y - 0.2}] $right_edge [expr {$y + 0.2}]
}
rect metal4 $left_edge -0.2 -1.4 0.2
rect metal4 1.4 -0.2 $right_edge 0.2

# metal3 shields under the buses
foreach y [list $bus_y(1) $bus_y(3)] {
    rect metal3 $left_edge [expr {$y - 1.0}] $right_edge [expr {$y + 1.0}]
}

# summing-node buses; the ones in channel 3 leave the array at the sides as the ports
proc bus {x1 x2 y} { rect metal4 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}] }
bus [expr {$col_x(0) - 3.65}] -0.6 $bus_y(1)
bus 0.6 [expr {$col_x(7) + 3.65}] $bus_y(1)
bus $left_edge -0.6 $bus_y(3)
bus 0.6 $right_edge $bus_y(3)

# Cross-over in the centre channel. sump steps from the left track to the right
# one on metal4, and sumn passes under it on a short metal3 piece.
rect metal4 -1.0 $bus_y(1) -0.6 0.2
rect metal4 -1.0 -0.2 1.0 0.2
rect metal4 0.6 -0.2 1.0 $bus_y(3)
rect metal4 0.6 $bus_y(1) 1.0 -0.6
rect metal4 -0.2 -1.0 1.0 -0.6
rect via3 -0.16 -0.96 0.16 -0.64
rect metal3 -0.2 -1.0 0.2 1.0
rect via3 -0.16 0.64 0.16 0.96
rect metal4 -1.0 0.6 0.2 1.0
rect metal4 -1.0 0.6 -0.6 $bus_y(3)

# top-plate stubs into the bus channel of each row pair
foreach key [array names site] {
    lassign [split $key ,] c r
    set flip [expr {$c >= 4}]
    set y $row_y($r)
    set reach [expr {$bus_y([expr {$r < 2 ? 1 : 3}]) - $y}]
    if {$reach > 0} {
        mirrored_rect metal4 $col_x($c) $y $flip -2.0 2.3 -1.4 $reach
    } else {
        mirrored_rect metal4 $col_x($c) $y $flip -2.0 $reach -1.4 -2.3
    }
}

# Bottom plates. Every unit drops a via2 in its strip onto its own metal2 line,
# which steps left in the gap below the unit, so the lines from higher rows pass
# under the lower plates. The lines end on metal1 rows under the bottom dummy row.
# A row's ground capacitance depends on its height and on the lines crossing it,
# so the positive nets fill the rows from the bottom, the negative ones from the
# top, and every metal2 line runs through all of them.
set collect_nets {bfp bp1 bp2 bp3 bp4 bp5 bp6 bn6 bn5 bn4 bn3 bn2 bn1 bfn}
set guard_bottom [expr {$row_y(-1) - 3.0}]
set guard_top [expr {$row_y(-1) + 3.0}]
set i 1
foreach net $collect_nets {
    set collect_y($net) [expr {$guard_bottom + 0.4 * $i}]
    set collect_x($net) {}
    incr i
}
array set jog_y [list 1 $bus_y(1) 2 0.0 3 $bus_y(3)]
set pin_bottom [expr {$bottom_edge - 2.0}]

foreach key [array names site] {
    lassign [split $key ,] c r
    set flip [expr {$c >= 4}]
    set x $col_x($c)
    set y $row_y($r)
    set net $site($key)
    set final [expr {2.55 - 0.6 * $r}]
    set end [expr {$guard_bottom - $y - 0.3}]

    mirrored_rect via2 $x $y $flip 2.41 -0.14 2.69 0.14
    if {$r == 0} {
        mirrored_rect metal2 $x $y $flip 2.4 $end 2.7 0.2
    } else {
        set jog [expr {$jog_y($r) - $y}]
        mirrored_rect metal2 $x $y $flip 2.4 [expr {$jog - 0.15}] 2.7 0.2
        mirrored_rect metal2 $x $y $flip [expr {$final - 0.15}] [expr {$jog - 0.15}] 2.7 [expr {$jog + 0.15}]
        mirrored_rect metal2 $x $y $flip [expr {$final - 0.15}] $end [expr {$final + 0.15}] [expr {$jog + 0.15}]
    }
    set line_x [expr {$flip ? $x - $final : $x + $final}]
    mirrored_rect via1 $line_x $collect_y($net) 0 -0.13 -0.13 0.13 0.13
    lappend collect_x($net) $line_x

    # pin on the line of the unit in row 0 or 1 of its own half
    if {$r <= 1} {
        set pin_y [expr {$pin_bottom - $y}]
        mirrored_rect metal2 $line_x $y 0 -0.15 $pin_y 0.15 $end
        tag $net metal2 [expr {$line_x - 0.15}] $pin_bottom [expr {$line_x + 0.15}] [expr {$pin_bottom + 0.5}]
    }
}
foreach net $collect_nets {
    set xs [lsort -real $collect_x($net)]
    rect metal1 [expr {[lindex $xs 0] - 0.2}] [expr {$collect_y($net) - 0.13}] \
        [expr {[lindex $xs end] + 0.2}] [expr {$collect_y($net) + 0.13}]
}

# the vss lines, tied down to the substrate taps
foreach y [list $guard_bottom $guard_top] {
    rect metal1 $col_x(-1) [expr {$y - 0.13}] $col_x(8) [expr {$y + 0.13}]
}
foreach x [list $col_x(-1) $col_x(8)] {
    rect metal1 [expr {$x - 0.2}] [expr {$bottom_edge - 2.2}] [expr {$x + 0.2}] [expr {$guard_top + 0.13}]
}

# substrate taps, one under each dummy column, stacked up to the outer fences
foreach x [list $col_x(-1) $col_x(8)] {
    set y [expr {$bottom_edge - 2.2}]
    set fence [expr {$x < 0 ? $x + 4.4 : $x - 4.4}]
    rect psubdiff [expr {$x - 0.5}] [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
    rect psubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {min($x, $fence) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $fence) + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$fence - 0.2}] [expr {$y - 0.25}] [expr {$fence + 0.2}] $bottom_edge
}

# ports
tag vss metal4 [expr {$col_x(-1) + 4.2}] [expr {$bottom_edge + 0.5}] [expr {$col_x(-1) + 4.6}] [expr {$bottom_edge + 1.0}]
tag sumn metal4 $left_edge [expr {$bus_y(3) - 0.25}] [expr {$left_edge + 0.5}] [expr {$bus_y(3) + 0.25}]
tag sump metal4 [expr {$right_edge - 0.5}] [expr {$bus_y(3) - 0.25}] $right_edge [expr {$bus_y(3) + 0.25}]

select top cell
writeall force $unit cap_array
gds write cap_array
quit -noprompt
