namespace eval ::layout {
    variable resistor_generators [dict create \
        resistor {sky130::sky130_fd_pr__res_xhigh_po_0p35 0.35} \
        wide_resistor {sky130::sky130_fd_pr__res_xhigh_po_1p41 1.41} \
        broad_resistor {sky130::sky130_fd_pr__res_xhigh_po_5p73 5.73} \
    ]
}

# RESISTOR CHAIN
# Segments in series stand side by side and are linked head to head in metal1, so only the
# two ends of the chain come out as metal2 bars. The first segment starts at the bottom.
proc ::layout::resistor_block {name segments {slot 0}} {
    variable resistor_generators
    set kinds [lsort -unique [lmap segment $segments {dict get $segment kind}]]
    set lengths [lsort -unique [lmap segment $segments {dict get $segment length}]]
    if {[llength $kinds] != 1 || [llength $lengths] != 1} {
        error "$name: the segments of a chain differ in kind or length"
    }
    lassign [dict get $resistor_generators $kinds] generator width
    set length $lengths
    set count [llength $segments]
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex [dict get [lindex $segments $index] nets] 0] ne
                [lindex [dict get [lindex $segments $index-1] nets] 1]} {
            error "$name: segment [expr {$index + 1}] does not follow segment $index"
        }
    }
    set cell [request_cell [format res_w%s_l%s [number_tag $width] [number_tag $length]] $generator \
        [dict create l $length guard 0]]

    # The generator shortens the drawn body by 0.08 um at each end and adds 2.16 um heads
    set head [expr {($length - 0.16) / 2.0 + 1.08}]
    set pitch [expr {$width + 1.6}]
    set block_width [expr {max($count * $pitch + 0.6, $slot)}]
    set first_x [expr {($block_width - ($count - 1) * $pitch) / 2.0}]
    set centre_y [snap [expr {$head + 1.58}]]
    set height [expr {2 * $centre_y}]
    set pad [expr {max($width / 2.0 - 0.04, 0.23)}]

    set cells {}
    set draw {}
    set ends {}
    for {set index 0} {$index < $count} {incr index} {
        set x [snap [expr {$first_x + $index * $pitch}]]
        lappend cells [list $cell [dict get [lindex $segments $index] name] $x $centre_y]
        # The chain turns at the top after an odd segment and at the bottom after an even one
        set start_side [expr {$index % 2 ? 1 : -1}]
        if {$index == 0} {
            lappend ends [list $x [expr {$centre_y - $head}]]
        }
        if {$index == $count - 1} {
            lappend ends [list $x [expr {$centre_y - $start_side * $head}]]
        } else {
            set y [expr {$centre_y - $start_side * $head}]
            lappend draw [list rect m1 [expr {$x - $pad}] [expr {$y - 0.3}] \
                [expr {$x + $pitch + $pad}] [expr {$y + 0.3}]]
        }
    }
    set pins {}
    set first_net [lindex [dict get [lindex $segments 0] nets] 0]
    set last_net [lindex [dict get [lindex $segments end] nets] 1]
    lassign [lindex $ends 0] start_x start_y
    lassign [lindex $ends 1] end_x end_y
    if {abs($start_y - $end_y) < 0.01} {
        set middle [expr {$block_width / 2.0}]
        set spans [list [list 0.15 [expr {$middle - 0.2}]] [list [expr {$middle + 0.2}] [expr {$block_width - 0.15}]]]
    } else {
        set spans [lrepeat 2 [list 0.15 [expr {$block_width - 0.15}]]]
    }
    foreach net [list $first_net $last_net] end $ends span $spans {
        lassign $end x y
        lassign $span x1 x2
        lappend draw [list rect m1 [expr {$x - $pad}] [expr {$y - 0.4}] [expr {$x + $pad}] [expr {$y + 0.4}]]
        lappend draw [list via1 $x $y]
        lappend draw [list rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]]
        lappend pins [list $net $x1 $x2 $y]
    }
    return [dict create name $name width $block_width height $height \
        tap {} bulk {} cells $cells draw $draw pins $pins]
}
