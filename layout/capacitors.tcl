# MIM UNIT ARRAY
# Columns of unit capacitors, the columns of the two sides interleaved (p n p n ...).
# A column's bottom plates are joined in metal3 and its top plates in metal4, and both
# come out at the array's bottom edge. Each side may add units of a second group on the
# top row of its column nearest the middle; their top plates come out at the top edge.
# sides: two dicts, each with main (list of unit devices) and extra (list of unit devices)
proc ::layout::capacitor_block {name sides rows} {
    set sizes {}
    set units {}
    foreach side $sides {
        set main [dict get $side main]
        set extra [dict get $side extra]
        foreach unit [concat $main $extra] {
            lappend sizes [dict get $unit side]
        }
        lappend units [llength $main] [llength $extra]
    }
    set largest [tcl::mathfunc::max {*}$sizes]
    set pitch_x [snap [expr {$largest + 3.4}]]
    set pitch_y [snap [expr {$largest + 1.4}]]
    set columns 0
    foreach {main extra} $units {
        if {$extra > 1} {
            error "$name: at most one extra unit on each side"
        }
        set columns [expr {max($columns, int(ceil(double($main + $extra) / $rows)))}]
    }
    set margin 2.8
    set block_width [expr {2 * $columns * $pitch_x}]
    set height [expr {$rows * $pitch_y + 2 * $margin}]

    set cells {}
    set draw {}
    set pins {}
    foreach side $sides offset {0 1} {
        set main [dict get $side main]
        set extra [dict get $side extra]
        # Column order of this side, the one nearest the middle first
        set order {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend order [expr {2 * $column + $offset}]
        }
        set order [lsort -command [list layout::nearer_middle [expr {2 * $columns}]] $order]
        set queue $main
        foreach position $order {
            set stack {}
            set room [expr {$position == [lindex $order 0] ? $rows - [llength $extra] : $rows}]
            while {[llength $stack] < $room && [llength $queue]} {
                lappend stack [lindex $queue 0]
                set queue [lrange $queue 1 end]
            }
            if {![llength $stack]} {
                error "$name: a column with no main unit"
            }
            set top_stack {}
            if {$position == [lindex $order 0]} {
                set top_stack $extra
            }
            set x [snap [expr {($position + 0.5) * $pitch_x}]]
            set row 0
            foreach unit [concat $stack $top_stack] {
                set size [dict get $unit side]
                set y [snap [expr {$margin + ($row + 0.5) * $pitch_y}]]
                set cell [request_cell mim_[number_tag $size] sky130::sky130_fd_pr__cap_mim_m3_1 \
                    [dict create w $size l $size]]
                lappend cells [list $cell [dict get $unit name] $x $y]
                # Joins to the unit below, the plates over their full width: a plate edge under
                # the MIM layer of the unit above would be unrelated metal3 (capm.11)
                if {$row > 0} {
                    set below [expr {$y - $pitch_y}]
                    set reach [expr {$largest / 2.0 + 0.93}]
                    lappend draw [list rect m3 [expr {$x - $reach}] $below [expr {$x + $reach}] $y]
                    if {$row < [llength $stack]} {
                        lappend draw [list rect m4 [expr {$x - 3.0}] $below [expr {$x + 2.0}] $y]
                    }
                }
                incr row
            }
            # Bottom plate and top plate out at the bottom edge
            lassign [dict get [lindex $stack 0] nets] top bottom
            set size [dict get [lindex $stack 0] side]
            set first_y [snap [expr {$margin + 0.5 * $pitch_y}]]
            set plate [expr {$first_y - $size / 2.0 - 0.2}]
            set bottom_x [snap [expr {$x + $size / 2.0 - 0.15}]]
            lappend pins [list $bottom $bottom_x $bottom_x [expr {$plate + 0.4}] m3 down]
            set top_x [snap [expr {$x - 2.5}]]
            # Metal3 other than a plate keeps 1.34 um from the MIM layer (capm.11)
            set via_y [expr {$first_y - $size / 2.0 - 1.7}]
            lappend draw [list rect m4 [expr {$top_x - 0.4}] [expr {$via_y - 0.2}] [expr {$top_x + 0.4}] $first_y]
            lappend draw [list via3 $top_x $via_y]
            lappend pins [list $top $top_x $top_x $via_y m3 down]
            foreach unit $top_stack {
                lassign [dict get $unit nets] extra_top
                set size [dict get $unit side]
                set unit_y [snap [expr {$margin + ($row - 0.5) * $pitch_y}]]
                set via_y [expr {$unit_y + $size / 2.0 + 1.7}]
                # Off the column's own top-plate drop, which the drop check would count as a neighbour
                set extra_x [expr {$top_x + 1.0}]
                lappend draw [list rect m4 [expr {$extra_x - 0.4}] $unit_y [expr {$extra_x + 0.4}] [expr {$via_y + 0.2}]]
                lappend draw [list via3 $extra_x $via_y]
                lappend pins [list $extra_top $extra_x $extra_x $via_y m3 up]
            }
        }
        if {[llength $queue]} {
            error "$name: [llength $queue] units left over"
        }
    }
    return [dict create name $name width $block_width height $height \
        tap {} bulk {} cells $cells draw $draw pins $pins]
}

proc ::layout::nearer_middle {count first second} {
    set middle [expr {($count - 1) / 2.0}]
    set difference [expr {abs($first - $middle) - abs($second - $middle)}]
    return [expr {$difference < 0 ? -1 : $difference > 0 ? 1 : $first - $second}]
}
