# Plain shapes for the block scripts, in um

# Usage: rect metal2 x1 y1 x2 y2  -> paints the box between two corners given in any order
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Usage: mirrored_rect metal4 x y flip lx1 ly1 lx2 ly2  -> a box in a device's own coordinates about
#        (x, y), mirrored in x when flip is set
proc mirrored_rect {layer x y flip lx1 ly1 lx2 ly2} {
    if {$flip} {
        rect $layer [expr {$x - $lx1}] [expr {$y + $ly1}] [expr {$x - $lx2}] [expr {$y + $ly2}]
    } else {
        rect $layer [expr {$x + $lx1}] [expr {$y + $ly1}] [expr {$x + $lx2}] [expr {$y + $ly2}]
    }
}

# Usage: place_mirrored CELL name x y flip  -> an instance of CELL at (x, y), mirrored in x when flip is set
proc place_mirrored {cell name x y flip} {
    box 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    identify $name
}
