namespace eval ::layout {
    # Magic's internal grid of the sky130A technology, in um
    variable grid 0.005
    # Blocks draw in their own coordinates, shifted by the origin of the block
    variable origin {0 0}
}

proc ::layout::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc ::layout::set_box {x1 y1 x2 y2} {
    variable origin
    lassign $origin dx dy
    set values {}
    foreach value [list [expr {min($x1, $x2) + $dx}] [expr {min($y1, $y2) + $dy}] \
            [expr {max($x1, $x2) + $dx}] [expr {max($y1, $y2) + $dy}]] {
        lappend values [format %.3fum [snap $value]]
    }
    box values {*}$values
}

proc ::layout::rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# VIAS
# Each via is drawn at its smallest size, with the wider enclosure on the sides named by
# the direction of the lower metal (x: east and west, y: north and south).
proc ::layout::via1 {x y {direction y}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$direction eq "x"} {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc ::layout::via2 {x y {half_x 0.14} {half_y 0.14}} {
    rect via2 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect m2 [expr {$x - $half_x}] [expr {$y - $half_y - 0.05}] [expr {$x + $half_x}] [expr {$y + $half_y + 0.05}]
    rect m3 [expr {$x - $half_x - 0.05}] [expr {$y - $half_y - 0.025}] [expr {$x + $half_x + 0.05}] [expr {$y + $half_y + 0.025}]
}

proc ::layout::via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

# TAP STRIP
# A horizontal substrate or well contact from diffusion up to a metal2 bar.
proc ::layout::tap_strip {kind x1 x2 y} {
    switch $kind {
        p { set diffusion psd; set contact psc }
        n { set diffusion nsd; set contact nsc }
        mvp { set diffusion mvpsd; set contact mvpsc }
        default { error "unknown tap kind $kind" }
    }
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.2}] [expr {$x2 - 0.14}] [expr {$y + 0.2}]
    rect via1 [expr {$x1 + 0.2}] [expr {$y - 0.13}] [expr {$x2 - 0.2}] [expr {$y + 0.13}]
    rect m2 [expr {$x1 + 0.14}] [expr {$y - 0.2}] [expr {$x2 - 0.14}] [expr {$y + 0.2}]
}

# Places the generated cell with its own origin at (x, y).
proc ::layout::place_cell {cell instance x y} {
    set_box $x $y $x $y
    getcell $cell child 0 0
    identify $instance
}
