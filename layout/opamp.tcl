# chronosettle MDAC op-amp (spice/opamp.sp): folded cascode, PMOS input pair, four gain boosters,
# two band-limit MIM capacitors. Run by `make layout` in Magic from build/layout; writes opamp.gds.
#
# Floorplan, top to bottom, mirror-symmetric about x = 0 (side p left, side n right):
#   A  PMOS on vbp: tail and both sources interdigitated (common centroid), booster tails and
#      sources at the ends; n-well on vdd shared with B
#   B  PMOS cascodes, booster PMOS cascodes
#   C  input pair, ABBA common centroid with dummies, in its own n-well on tail; booster sense pairs
#      in wells of their own tails
#   D  NMOS cascodes and the booster NMOS devices
#   E  folding sinks on vbn, ABBA with dummies; PMOS-booster tails at the ends
#   F  cmc devices, ABBA with dummies
#   G  the two MIM capacitors, each output carrying one top and one bottom plate
# m2 runs horizontally, m3 vertically (one trunk per net), m4 on the capacitors only. Inputs leave
# at the top, outputs at the bottom, so no output line crosses an input.

set here [file dirname [file normalize [info script]]]
source [file join $here lib magic_procs.tcl]
source [file join $here lib rows.tcl]

set PFET sky130_fd_pr__pfet_01v8
set NFET sky130_fd_pr__nfet_01v8
set SWAPS {foldp foldn srcp srcn outp outn gncp gncn gpcp gpcn inp inn bnp_tail bnn_tail
    bnp_mirror bnn_mirror bpp_tail bpn_tail bpp_folds bpn_folds bpp_foldr bpn_foldr bpp_mirror bpn_mirror}

# Usage: other foldp  -> foldn (the net of the other half circuit; shared nets unchanged)
proc other {net} {
    global SWAPS
    foreach {a b} $SWAPS {
        if {$net eq $a} {return $b}
        if {$net eq $b} {return $a}
    }
    return $net
}

# Usage: side_pair bA1 $PFET 10 1 -47.64 0 $units  -> row bA1_p from x -47.64 and its mirror bA1_n
proc side_pair {name device w l x0 y0 units} {
    global SWAPS
    set width [row_width $device $l $units]
    row ${name}_p $device $w $l $x0 $y0 $units
    row ${name}_n $device $w $l [expr {-($x0 + $width)}] $y0 [mirror_units $units $SWAPS]
}

# Usage: both_tracks bA1 bpp_folds 1.6 0.4  -> strips_to_track on the p row with the net, the n row with its pair
proc both_tracks {name net y width} {
    strips_to_track ${name}_p $net $y $width
    strips_to_track ${name}_n [other $net] $y $width
}

# Usage: both_buses bC2 foldp top -25 0.4  -> pads_to_bus on both rows of a side pair
proc both_buses {name net side y width} {
    pads_to_bus ${name}_p $net $side $y $width
    pads_to_bus ${name}_n [other $net] $side $y $width
}

start_cell opamp

# ---------------------------------------------------------------- A: vbp row (PMOS 10/1)
set yA 0.0
set P {2 {vdd srcp vdd} {vbp vbp}}
set T {2 {vdd tail vdd} {vbp vbp}}
set N {2 {vdd srcn vdd} {vbp vbp}}
set DA {2 {vdd vdd vdd} {vdd vdd} {bottom bottom}}
set unitsA [list $DA]
foreach k {1 2 3 4} {lappend unitsA $P $T $T $N}
foreach k {1 2 3 4} {lappend unitsA $N $T $T $P}
lappend unitsA $DA
set wA [row_width $PFET 1 $unitsA]
set xA0 [expr {-$wA / 2.0}]
row rA $PFET 10 1 $xA0 $yA $unitsA
pads_to_bus rA vbp top [expr {$yA + 6.2}] 0.4
pads_to_rail rA vdd bottom [expr {$yA - 6.4}]
strips_to_track rA vdd [expr {$yA + 3.8}] 0.8
strips_to_track rA tail [expr {$yA + 1.6}] 0.6
strips_to_track rA srcp [expr {$yA - 0.6}] 0.5
strips_to_track rA srcn [expr {$yA - 2.6}] 0.5
# booster tails and PMOS-booster sources at the ends
set xL1 [expr {$xA0 - 1.2 - 2 * 1.29}]
set xL2 [expr {$xL1 - 1.2 - 1.29}]
side_pair bA1 $PFET 10 1 $xL1 $yA {{2 {bnp_tail vdd bpp_folds} {vbp vbp}}}
side_pair bA2 $PFET 10 1 $xL2 $yA {{1 {vdd bpp_foldr} {vbp}}}
foreach r {bA1_p bA1_n bA2_p bA2_n} {
    pads_to_bus $r vbp top [expr {$yA + 6.2}] 0.4
    strips_to_track $r vdd [expr {$yA + 3.8}] 0.8
}
both_tracks bA1 bpp_folds [expr {$yA + 1.6}] 0.4
both_tracks bA1 bnp_tail [expr {$yA - 2.6}] 0.4
both_tracks bA2 bpp_foldr [expr {$yA - 0.6}] 0.4
rail ntap vdd -51.5 51.5 [expr {$yA + 7.3}]
rail ntap vdd -51.5 51.5 [expr {$yA - 6.4}]

# ---------------------------------------------------------------- B: PMOS cascodes (10/0.25, 8 fingers)
set yB [expr {$yA - 14.5}]
side_pair rB $PFET 10 0.25 -24.16 $yB {{8 {srcp outp srcp outp srcp outp srcp outp srcp} {gpcp gpcp gpcp gpcp gpcp gpcp gpcp gpcp}}}
both_buses rB gpcp top [expr {$yB + 6.1}] 0.4
both_buses rB gpcp bottom [expr {$yB - 6.1}] 0.4
both_tracks rB srcp [expr {$yB + 2.0}] 0.5
both_tracks rB outp [expr {$yB - 2.0}] 0.5
# booster PMOS cascodes (5/0.5)
side_pair bB1 $PFET 5 0.5 -33.0 $yB {{1 {bpp_folds gpcp} {vcp} {top}}}
side_pair bB2 $PFET 5 0.5 -37.0 $yB {{1 {bpp_foldr bpp_mirror} {vcp} {top}}}
both_buses bB1 vcp top [expr {$yB + 6.9}] 0.4
both_buses bB2 vcp top [expr {$yB + 6.9}] 0.4
both_tracks bB1 bpp_folds [expr {$yB + 1.2}] 0.3
both_tracks bB1 gpcp [expr {$yB - 1.2}] 0.3
both_tracks bB2 bpp_foldr [expr {$yB + 0.4}] 0.3
both_tracks bB2 bpp_mirror [expr {$yB - 0.4}] 0.3
rail ntap vdd -51.5 51.5 [expr {$yB - 7.3}]
paint_rect nwell -52.0 [expr {$yA + 7.8}] 52.0 [expr {$yB - 7.8}]

# ---------------------------------------------------------------- C: input pair (10/0.18), ABBA
set yC [expr {$yB - 18.0}]
set IA {2 {tail foldp tail} {inp inp}}
set IB {2 {tail foldn tail} {inn inn}}
set ID {2 {tail tail tail} {tail tail}}
set unitsC [list $ID]
foreach k {1 2 3 4 5} {lappend unitsC $IA $IB $IB $IA}
lappend unitsC $ID
set wC [row_width $PFET 0.18 $unitsC]
row rC $PFET 10 0.18 [expr {-$wC / 2.0}] $yC $unitsC
# each input has one inner and one outer bus, so both are routed alike
pads_to_bus rC inp top [expr {$yC + 6.1}] 0.4
pads_to_bus rC inn top [expr {$yC + 6.9}] 0.4
pads_to_bus rC inn bottom [expr {$yC - 6.1}] 0.4
pads_to_bus rC inp bottom [expr {$yC - 6.9}] 0.4
pads_to_rail rC tail top [expr {$yC + 8.1}]
pads_to_rail rC tail bottom [expr {$yC - 8.1}]
strips_to_track rC tail [expr {$yC + 3.5}] 0.6
strips_to_track rC foldp [expr {$yC + 1.0}] 0.5
strips_to_track rC foldn [expr {$yC - 1.0}] 0.5
strips_to_track rC tail [expr {$yC - 3.5}] 0.6
rail ntap tail -11.5 11.5 [expr {$yC + 8.1}]
rail ntap tail -11.5 11.5 [expr {$yC - 8.1}]
paint_rect nwell -12.0 [expr {$yC + 8.55}] 12.0 [expr {$yC - 8.55}]
# NMOS-booster sense pairs (10/0.5), each in the well of its own tail
side_pair bC1 $PFET 10 0.5 -32.0 $yC {{2 {gncp bnp_tail bnp_mirror} {foldp vboostn} {top bottom}}}
both_buses bC1 foldp top [expr {$yC + 7.5}] 0.4
both_buses bC1 vboostn bottom [expr {$yC - 7.5}] 0.4
both_tracks bC1 gncp [expr {$yC + 2.0}] 0.4
both_tracks bC1 bnp_tail [expr {$yC + 0.0}] 0.4
both_tracks bC1 bnp_mirror [expr {$yC - 2.0}] 0.4
foreach s {-1 1} net {bnp_tail bnn_tail} {
    set xa [expr {min($s * 33.2, $s * 29.2)}]
    set xb [expr {max($s * 33.2, $s * 29.2)}]
    rail ntap $net $xa $xb [expr {$yC + 8.3}]
    rail ntap $net $xa $xb [expr {$yC - 8.3}]
    paint_rect nwell [expr {$s * 33.7}] [expr {$yC + 8.75}] [expr {$s * 28.7}] [expr {$yC - 8.75}]
}

# ---------------------------------------------------------------- D: NMOS cascodes (10/0.25, 4 fingers), booster NMOS
set yD [expr {$yC - 18.0}]
side_pair rD $NFET 10 0.25 -23.08 $yD {{4 {foldp outp foldp outp foldp} {gncp gncp gncp gncp}}}
both_buses rD gncp top [expr {$yD + 6.1}] 0.4
both_buses rD gncp bottom [expr {$yD - 6.1}] 0.4
both_tracks rD foldp [expr {$yD + 2.0}] 0.5
both_tracks rD outp [expr {$yD - 2.0}] 0.5
# PMOS-booster sense pair (5/0.5)
side_pair bD1 $NFET 5 0.5 -32.0 $yD {{2 {bpp_folds bpp_tail bpp_foldr} {srcp vboostp} {top bottom}}}
both_buses bD1 srcp top [expr {$yD + 3.6}] 0.4
both_buses bD1 vboostp bottom [expr {$yD - 3.6}] 0.4
both_tracks bD1 bpp_folds [expr {$yD + 1.6}] 0.3
both_tracks bD1 bpp_tail [expr {$yD + 0.0}] 0.3
both_tracks bD1 bpp_foldr [expr {$yD - 1.6}] 0.3
# NMOS-booster load and diode (1/2): strips leave downwards
side_pair bD2 $NFET 1 2 -38.5 $yD {{2 {gncp vss bnp_mirror} {bnp_mirror bnp_mirror} {top top} {botc 0}}}
both_buses bD2 bnp_mirror top [expr {$yD + 2.4}] 0.4
foreach r {bD2_p bD2_n} g {gncp gncn} m {bnp_mirror bnn_mirror} {
    strips_down_to_track $r $g [expr {$yD - 2.4}] 0.3
    strips_down_to_track $r $m [expr {$yD - 3.0}] 0.3
    strips_down_to_rail $r vss [expr {$yD - 8.1}]
}
# PMOS-booster load and diode (2.5/1)
side_pair bD3 $NFET 2.5 1 -44.0 $yD {{2 {gpcp vss bpp_mirror} {bpp_mirror bpp_mirror} {top top} {botc 0}}}
both_buses bD3 bpp_mirror top [expr {$yD + 3.0}] 0.4
both_tracks bD3 gpcp [expr {$yD + 0.8}] 0.3
both_tracks bD3 bpp_mirror [expr {$yD - 0.8}] 0.3
foreach r {bD3_p bD3_n} {strips_down_to_rail $r vss [expr {$yD - 8.1}]}
rail ptap vss -46.0 46.0 [expr {$yD + 8.1}]
rail ptap vss -46.0 46.0 [expr {$yD - 8.1}]

# ---------------------------------------------------------------- E: folding sinks (5/1), ABBA
set yE [expr {$yD - 12.7}]
set SA {2 {vss foldp vss} {vbn vbn}}
set SB {2 {vss foldn vss} {vbn vbn}}
set SD {2 {vss vss vss} {vss vss} {bottom bottom}}
set unitsE [list $SD]
foreach k {1 2 3 4 5 6} {lappend unitsE $SA $SB $SB $SA}
lappend unitsE $SD
set wE [row_width $NFET 1 $unitsE]
set xE0 [expr {-$wE / 2.0}]
row rE $NFET 5 1 $xE0 $yE $unitsE
pads_to_bus rE vbn top [expr {$yE + 3.6}] 0.4
pads_to_rail rE vss bottom [expr {$yE - 3.7}]
strips_to_track rE vss [expr {$yE + 1.9}] 0.5
strips_to_track rE foldp [expr {$yE + 0.6}] 0.4
strips_to_track rE foldn [expr {$yE - 0.6}] 0.4
strips_to_track rE vss [expr {$yE - 1.9}] 0.5
# PMOS-booster tails (5/1) at the ends
side_pair bE1 $NFET 5 1 [expr {$xE0 - 1.06 - 1.29}] $yE {{1 {bpp_tail vss} {vbn} {top}}}
both_buses bE1 vbn top [expr {$yE + 3.6}] 0.4
both_tracks bE1 bpp_tail [expr {$yE + 0.0}] 0.3
both_tracks bE1 vss [expr {$yE + 1.9}] 0.5
rail ptap vss -37.5 37.5 [expr {$yE - 3.7}]

# ---------------------------------------------------------------- F: cmc devices (2.5/0.5), ABBA
set yF [expr {$yE - 7.0}]
set CA {2 {vss foldp vss} {cmc cmc}}
set CB {2 {vss foldn vss} {cmc cmc}}
set CD {2 {vss vss vss} {vss vss} {bottom bottom}}
set unitsF [list $CD $CA $CB $CB $CA $CA $CB $CB $CA $CD]
set wF [row_width $NFET 0.5 $unitsF]
row rF $NFET 2.5 0.5 [expr {-$wF / 2.0}] $yF $unitsF
pads_to_bus rF cmc top [expr {$yF + 2.3}] 0.4
pads_to_rail rF vss bottom [expr {$yF - 2.5}]
strips_to_track rF foldp [expr {$yF + 0.75}] 0.3
strips_to_track rF vss [expr {$yF + 0.0}] 0.3
strips_to_track rF foldn [expr {$yF - 0.75}] 0.3
rail ptap vss -9.5 9.5 [expr {$yF - 2.5}]

# ---------------------------------------------------------------- trunks
set top [expr {$yA + 8.6}]
set bottom [expr {$yF - 3.4}]
trunk tail 0.0 0.8
trunk vdd -5.0 1.0 [list $top]
trunk vdd 5.0 1.0
trunk vss -5.0 1.0 [list $bottom]
trunk vss 5.0 1.0
trunk vbp -2.5 0.5 [list $top]
trunk vbn -2.5 0.5 [list $bottom]
trunk cmc 2.5 0.5 [list $bottom]
trunk vcp -53.0 0.5 [list $top]
trunk vboostn -54.5 0.5 [list $top]
trunk vboostp -56.0 0.5 [list $bottom]
trunk inp -12.0 0.5 [list $top]
trunk inn 12.0 0.5 [list $top]
foreach {net x} {foldp -9.0 outp -20.0 srcp -26.0 gncp -27.5 gpcp -29.0 bnp_mirror -44.0 bpp_mirror -45.5
        bpp_folds -47.0 bpp_foldr -48.5 bpp_tail -50.0 bnp_tail -51.5} {
    trunk $net $x 0.5
    trunk [other $net] [expr {-$x}] 0.5
}

# ---------------------------------------------------------------- G: band-limit capacitors
# xbandp (top outp, bottom outn) on the left, xbandn (top outn, bottom outp) mirrored on the right.
set yG [expr {$yF - 10.3}]
place_device sky130_fd_pr__cap_mim_m3_1 {w 10 l 10} -12.0 $yG 0 xbandp
place_device sky130_fd_pr__cap_mim_m3_1 {w 10 l 10} 12.0 $yG h xbandn
# top plates (m4) to the output trunks
foreach s {-1 1} net {outp outn} {
    via_stack m3 m4 [expr {$s * 20.0}] $yG
    wire m4 [expr {$s * 20.0}] $yG [expr {$s * 12.73}] $yG 1.0
}
# bottom plates through their m4 contact strips: outn's on m3 below, outp's on m4 further below
set ylow1 [expr {$yG - 7.5}]
set ylow2 [expr {$yG - 9.5}]
wire m4 -6.33 [expr {$yG - 4.9}] -6.33 $ylow1 0.48
via_stack m3 m4 -6.33 $ylow1
wire m3 -6.33 $ylow1 20.0 $ylow1 0.6
wire m4 6.33 [expr {$yG - 4.9}] 6.33 $ylow2 0.48
wire m4 6.33 $ylow2 -20.0 $ylow2 0.6
via_stack m3 m4 -20.0 $ylow2
# the output trunks reach down to the capacitor connections
set TRUNKS [lmap t $TRUNKS {
    lassign $t net x w ends
    if {$net eq "outp"} {set ends [list $yG $ylow2]}
    if {$net eq "outn"} {set ends [list $yG $ylow1]}
    list $net $x $w $ends
}]

route_trunks

# A vss shield between each input trunk and the output trunk of its side, tied to the row D rail.
# Unshielded, the two trunks couple about 0.2 fF, which adds to Cf at the summing node.
foreach s {-1 1} {
    set x [expr {$s * 16.0}]
    set y1 [expr {$yD + 8.1}]
    set y2 [expr {$yB + 1.0}]
    via_stack m1 m3 $x $y1
    wire m3 $x $y1 $x $y2 0.5
    lappend ROUTE_M3 [list vss $x $y1 $y2 0.5]
}

route_check
crossing_check {outp outn} {inp inn}

# ---------------------------------------------------------------- ports
port_label vdd m3 -5.0 [expr {$top - 0.3}] 1
port_label vss m3 -5.0 [expr {$bottom + 0.3}] 2
port_label inp m3 -12.0 [expr {$top - 0.3}] 3
port_label inn m3 12.0 [expr {$top - 0.3}] 4
port_label outp m3 -20.0 [expr {$yG + 3.0}] 5
port_label outn m3 20.0 [expr {$yG + 3.0}] 6
port_label cmc m3 2.5 [expr {$bottom + 0.3}] 7
port_label vbp m3 -2.5 [expr {$top - 0.3}] 8
port_label vbn m3 -2.5 [expr {$bottom + 0.3}] 9
port_label vcp m3 -53.0 [expr {$top - 0.3}] 10
port_label vboostp m3 -56.0 [expr {$bottom + 0.3}] 11
port_label vboostn m3 -54.5 [expr {$top - 0.3}] 12

drc_count opamp
finish_cell opamp flat
