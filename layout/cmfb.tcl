# chronosettle switched-capacitor CMFB: sense caps and output clamps mirrored about x = 0
drc off
snap internal
cellname create cmfb
load cmfb

source [file join [file dirname [info script]] lib shapes.tcl]

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contact with its metal pads
proc via {kind x y} {
    switch $kind {
        mcon { square mcon $x $y 0.17; rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}] }
        via1 { square via1 $x $y 0.26; square metal1 $x $y 0.32; square metal2 $x $y 0.32 }
        via2 { square via2 $x $y 0.28; square metal2 $x $y 0.37; square metal3 $x $y 0.5 }
        via3 { square via3 $x $y 0.32; square metal3 $x $y 0.5; square metal4 $x $y 0.5 }
    }
}

proc stack {x y from to} {
    set order {mcon via1 via2 via3}
    foreach kind [lrange $order [lsearch $order $from] [lsearch $order $to]] {
        via $kind $x $y
    }
}

proc tag {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc device {type args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
}

set sense [device cap_mim_m3_1 w 8.5 l 8.5]
set clamp_out [device nfet_01v8 w 5 l 0.15 nf 8]
set clamp_cmn [device nfet_01v8 w 1 l 0.15 nf 1 topc 1 botc 0]
set clamp_cmp [device pfet_01v8 w 2 l 0.15 nf 1 topc 0 botc 1]
set inv_n [device nfet_01v8 w 0.42 l 0.15 nf 1]
set inv_p [device pfet_01v8 w 0.84 l 0.15 nf 1]
set drive_n [device nfet_01v8 w 1 l 0.15 nf 1]
set drive_p [device pfet_01v8 w 2 l 0.15 nf 1]
load cmfb

# sense caps, top plates facing each other across the centre
place_mirrored $sense xsensep -6.0 0 1
place_mirrored $sense xsensen 6.0 0 0
rect metal4 -1.3 -1.0 1.3 1.0

# cmc down the middle; its metal3 landing keeps 1.34 um clear of the MIM caps (capm.11)
rect metal4 -0.3 -1.0 0.3 -6.35
stack 0 -6.1 via2 via3

# output clamps under the caps, cmc clamps between them
place_mirrored $clamp_out xclampp -6.0 -10.5 1
place_mirrored $clamp_out xclampn 6.0 -10.5 0
place_mirrored $clamp_cmn xclampcn 0 -8.0 0
place_mirrored $clamp_cmp xclampcp 0 -12.5 0

# inverter chain: ph2 -> ph2b (x -4) -> ph2d (x +4) -> ph2db (x 0)
place_mirrored $inv_n xinv1n -4.0 -20.0 0
place_mirrored $inv_p xinv1p -4.0 -24.0 0
place_mirrored $inv_n xinv2n 4.0 -20.0 0
place_mirrored $inv_p xinv2p 4.0 -24.0 0
place_mirrored $drive_n xinv3n 0.0 -20.0 0
place_mirrored $drive_p xinv3p 0.0 -24.0 0

# Output clamps. The odd strips are the clamped output, the even strips vcm,
# and the eight gate fingers join on the side facing the centre.
foreach {x flip out} {-6.0 1 senp 6.0 0 senn} {
    set y -10.5

    # output strips to the bottom plate of the sense cap above
    foreach k {1 3 5 7} {
        set lx [expr {-1.92 + 0.48 * $k}]
        mirrored_rect metal1 $x $y $flip [expr {$lx - 0.145}] 1.02 [expr {$lx + 0.145}] 1.38
        mirrored_rect via1 $x $y $flip [expr {$lx - 0.13}] 1.07 [expr {$lx + 0.13}] 1.33
    }
    mirrored_rect metal2 $x $y $flip -1.8 1.05 4.19 1.35
    mirrored_rect metal2 $x $y $flip 3.89 1.05 4.19 7.2
    mirrored_rect via2 $x $y $flip 3.9 6.86 4.18 7.14
    mirrored_rect metal3 $x $y $flip 3.79 6.75 4.29 7.25

    # vcm strips
    foreach k {0 2 4 6 8} {
        set lx [expr {-1.92 + 0.48 * $k}]
        mirrored_rect metal1 $x $y $flip [expr {$lx - 0.145}] -1.38 [expr {$lx + 0.145}] -1.02
        mirrored_rect via1 $x $y $flip [expr {$lx - 0.13}] -1.33 [expr {$lx + 0.13}] -1.07
    }
    mirrored_rect metal2 $x $y $flip -2.28 -1.35 3.45 -1.05
    mirrored_rect metal2 $x $y $flip 3.15 -1.35 3.45 -4.485
    mirrored_rect via2 $x $y $flip 3.16 -4.44 3.44 -4.16
    mirrored_rect metal3 $x $y $flip 3.05 -4.55 3.55 -4.05

    # gate fingers, top and bottom straps joined by a metal2 leg
    mirrored_rect metal1 $x $y $flip -3.06 2.66 1.825 2.89
    mirrored_rect metal1 $x $y $flip -3.06 -2.89 1.345 -2.66
    foreach ly {2.775 -2.775} {
        mirrored_rect metal1 $x $y $flip -3.06 [expr {$ly - 0.16}] -2.74 [expr {$ly + 0.16}]
        mirrored_rect via1 $x $y $flip -3.03 [expr {$ly - 0.13}] -2.77 [expr {$ly + 0.13}]
    }
    mirrored_rect metal2 $x $y $flip -3.06 -2.935 -2.74 2.935
    mirrored_rect metal2 $x $y $flip -3.05 -6.3 -2.75 -2.6
    mirrored_rect via2 $x $y $flip -3.04 -6.14 -2.76 -5.86
    mirrored_rect metal3 $x $y $flip -3.15 -6.25 -2.65 -5.75

    # guard ring to the vss rail
    mirrored_rect mcon $x $y $flip -0.085 -3.37 0.085 -3.2
    mirrored_rect metal1 $x $y $flip -0.2 -3.14 0.2 -8.15

    tag $out metal2 [expr {$flip ? $x - 4.04 : $x + 4.04}] -4.0
}

# vcm and ph2db across the centre on metal3
rect metal3 -9.55 -15.15 12.0 -14.85
rect metal3 -3.35 -16.75 3.35 -16.25

# cmc clamps: the left strips are cmc, the right strips vref_cm
rect metal1 -0.335 -8.5 -0.105 -11.5
rect metal1 0.105 -8.5 0.335 -11.5
rect metal2 -0.37 -5.85 0.2 -8.05
rect metal1 -0.35 -8.05 -0.09 -7.75
via via1 -0.22 -7.9
rect metal1 0.09 -10.15 0.35 -9.85
via via1 0.22 -10.0
rect metal2 0.07 -10.15 1.65 -9.85
rect metal2 1.35 -10.15 1.65 -17.45
via via2 1.5 -17.3
rect metal3 1.25 -17.45 12.0 -17.15

# ph2b from the nmos clamp gate
rect metal1 -1.5 -7.34 0.145 -7.11
via via1 -1.5 -7.225
rect metal2 -1.65 -7.225 -1.35 -22.0

# ph2 to the pmos clamp gate
rect metal1 -0.145 -13.935 2.3 -13.705
via via1 2.3 -13.82
rect metal2 2.15 -13.82 2.45 -15.7
via via2 2.3 -15.7
rect metal3 -12.0 -15.85 2.55 -15.55
via via2 -4.6 -15.7
rect metal2 -4.75 -15.7 -4.45 -22.0

# guard ring of the nmos clamp to vss, of the pmos clamp to vdd on metal4
via mcon -0.79 -9.0
rect metal1 -2.46 -9.115 -0.79 -8.885
via via1 -2.3 -9.0
rect metal2 -2.45 -9.0 -2.15 -18.5
via via1 -2.3 -18.5
via mcon -0.79 -12.5
rect metal1 -1.0 -12.615 -0.79 -12.385
stack -1.0 -12.5 via1 via3
rect metal4 -1.2 -12.5 -0.8 -26.45
stack -1.0 -26.45 via1 via3

# inverters: gate column, output on metal2, source strip and ring tied in li
foreach {index x} {1 -4.0 2 4.0 3 0.0} {
    if {$index == 3} {
        set n_ring 1.37; set p_ring 1.915; set n_gate -0.66; set p_gate 1.205
    } else {
        set n_ring 1.08; set p_ring 1.335; set n_gate -0.37; set p_gate 0.625
    }
    rect metal1 [expr {$x - 0.145}] [expr {-24.0 + $p_gate}] [expr {$x + 0.145}] [expr {-20.0 + $n_gate}]
    foreach y {-20.0 -24.0} {
        rect metal1 [expr {$x + 0.09}] [expr {$y - 0.16}] [expr {$x + 0.35}] [expr {$y + 0.16}]
        via via1 [expr {$x + 0.22}] $y
        rect locali [expr {$x - 0.875}] [expr {$y - 0.085}] [expr {$x - 0.135}] [expr {$y + 0.085}]
    }
    rect metal2 [expr {$x + 0.07}] -24.15 [expr {$x + 0.37}] -19.85

    # the unused gate pads are too small on their own for the metal1 area rule
    rect metal1 [expr {$x - 0.2}] [expr {-20.0 - $n_gate}] [expr {$x + 0.2}] [expr {-20.0 - $n_gate + 0.23}]
    rect metal1 [expr {$x - 0.2}] [expr {-24.0 - $p_gate - 0.23}] [expr {$x + 0.2}] [expr {-24.0 - $p_gate}]

    # rings to the rails
    via mcon [expr {$x - 0.6}] [expr {-20.0 + $n_ring - 0.085}]
    rect metal1 [expr {$x - 0.715}] [expr {-20.0 + $n_ring - 0.2}] [expr {$x - 0.485}] -18.35
    via mcon [expr {$x - 0.6}] [expr {-24.0 - $p_ring + 0.085}]
    rect metal1 [expr {$x - 0.715}] [expr {-24.0 - $p_ring + 0.2}] [expr {$x - 0.485}] -26.3
}

# inverter inputs: ph2 at x -4, ph2b at x 4 (metal3 at y -22), ph2d at x 0 (metal3 at y -21.2)
rect metal1 -4.6 -22.115 -4.0 -21.885
via via1 -4.6 -22.0
rect metal1 3.4 -22.115 4.0 -21.885
stack 3.4 -22.0 via1 via2
via via2 -3.78 -22.0
via via2 -1.5 -22.0
rect metal3 -3.78 -22.15 3.4 -21.85
rect metal1 -0.6 -21.315 0.0 -21.085
stack -0.6 -21.2 via1 via2
via via2 4.22 -21.2
rect metal3 -0.6 -21.35 4.22 -21.05

# ph2db from the last inverter up to both clamp gates
rect metal2 0.07 -19.85 0.37 -16.5
via via2 0.22 -16.5

# rails
rect metal1 -6.2 -18.65 6.2 -18.35
rect metal1 -5.0 -26.65 5.0 -26.25

# ph1 is a port of the schematic with nothing on it inside
rect metal3 -12.0 -17.45 -10.0 -17.15

tag cmc metal4 0 -3.0
tag vcm metal3 11.8 -15.0
tag vref_cm metal3 11.8 -17.3
tag ph2 metal3 -11.8 -15.7
tag ph1 metal3 -11.8 -17.3
tag vdd metal1 4.8 -26.45
tag vss metal1 6.0 -18.5

select top cell
writeall force $sense $clamp_out $clamp_cmn $clamp_cmp $inv_n $inv_p $drive_n $drive_p cmfb
gds write cmfb
quit -noprompt
