# The GDS comes in GUARD_RING_GDS and the verdict goes to GUARD_RING_VERDICT, a line that
# starts with PASS or FAIL. Magic's exit status says nothing, so a run that writes no
# verdict file has failed.
namespace eval ::guard_ring {
    # Magic types by the layers they carry
    variable tap_types {psubdiff psubdiffcont}
    variable li_types {locali psubdiffcont viali}
    variable metal1_types {metal1 viali via1}
    variable device_types {
        nmos pmos nmoslvt pmoslvt pmoshvt nnmos mvnmos mvpmos mvnnmos nsonos
        xpolyres xhrpoly uhrpoly rmp mimcap mimcap2 varactor mvvaractor
    }
}

# FLAT GEOMETRY
# Reads the rectangles of the given types from a saved .mag, in um, by type.
proc ::guard_ring::read_mag {path types} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set unit 0.01
    set keep 0
    set type ""
    set rects [dict create]
    foreach line [split $text \n] {
        if {[string equal -length 5 $line "rect "]} {
            if {$keep && [scan $line "rect %d %d %d %d" x1 y1 x2 y2] == 4} {
                dict lappend rects $type [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                    [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
            }
        } elseif {[regexp {^<< (\S+) >>$} $line -> type]} {
            set keep [expr {$type in $types}]
        } elseif {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
    }
    return $rects
}

proc ::guard_ring::gather {rects types} {
    set found {}
    foreach type $types {
        if {[dict exists $rects $type]} {
            lappend found {*}[dict get $rects $type]
        }
    }
    return $found
}

proc ::guard_ring::intersection {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x1 < $x2 && $y1 < $y2} {
        return [list $x1 $y1 $x2 $y2]
    }
    return {}
}

# Joins rectangles of one height that touch side by side, then rectangles of one width
# that touch one above the other, as Magic's tiles of several types on one layer do.
proc ::guard_ring::merge {rects} {
    set rows [merge_along $rects 0 1 2 3]
    return [merge_along $rows 1 0 3 2]
}

# Merges along the axis whose low and high edges are at indices low and high, among
# rectangles with equal edges at across_low and across_high
proc ::guard_ring::merge_along {rects low across_low high across_high} {
    set merged {}
    set current {}
    foreach rect [lsort -real -index $across_low [lsort -real -index $across_high \
            [lsort -real -index $low $rects]]] {
        if {[llength $current]
                && [lindex $current $across_low] == [lindex $rect $across_low]
                && [lindex $current $across_high] == [lindex $rect $across_high]
                && [lindex $rect $low] <= [lindex $current $high]} {
            lset current $high [expr {max([lindex $current $high], [lindex $rect $high])}]
            continue
        }
        if {[llength $current]} {
            lappend merged $current
        }
        set current $rect
    }
    if {[llength $current]} {
        lappend merged $current
    }
    return $merged
}

# Rectangles of a layer that overlap one of the given binned rectangles
proc ::guard_ring::near {rects bins size} {
    set found {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set hit 0
        for {set column [expr {int(floor($x1 / $size))}]} {!$hit && $column <= int(floor($x2 / $size))} {incr column} {
            for {set row [expr {int(floor($y1 / $size))}]} {!$hit && $row <= int(floor($y2 / $size))} {incr row} {
                if {[dict exists $bins $column,$row]} {
                    foreach other [dict get $bins $column,$row] {
                        if {[llength [intersection $rect $other]]} {
                            set hit 1
                            break
                        }
                    }
                }
            }
        }
        if {$hit} {
            lappend found $rect
        }
    }
    return $found
}

# Rectangles sorted into square bins, so that a search looks only at its own bins
proc ::guard_ring::bins {rects size} {
    set bins [dict create]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set column [expr {int(floor($x1 / $size))}]} {$column <= int(floor($x2 / $size))} {incr column} {
            for {set row [expr {int(floor($y1 / $size))}]} {$row <= int(floor($y2 / $size))} {incr row} {
                dict lappend bins $column,$row $rect
            }
        }
    }
    return $bins
}

proc ::guard_ring::clip {pieces bins size} {
    set clipped {}
    foreach piece $pieces {
        lassign $piece x1 y1 x2 y2
        set seen [dict create]
        for {set column [expr {int(floor($x1 / $size))}]} {$column <= int(floor($x2 / $size))} {incr column} {
            for {set row [expr {int(floor($y1 / $size))}]} {$row <= int(floor($y2 / $size))} {incr row} {
                if {![dict exists $bins $column,$row]} {
                    continue
                }
                foreach rect [dict get $bins $column,$row] {
                    if {[dict exists $seen $rect]} {
                        continue
                    }
                    dict set seen $rect 1
                    set part [intersection $piece $rect]
                    if {[llength $part]} {
                        lappend clipped $part
                    }
                }
            }
        }
    }
    return $clipped
}

# Index of the interval of a sorted edge list that holds value
proc ::guard_ring::locate {edges value} {
    set low 0
    set high [expr {[llength $edges] - 2}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $edges $middle] <= $value} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

# RING
# Takes the p-tap diffusion outside the devices' bounding box, cuts it down to where local
# interconnect and metal1 cover it too, lays a grid on the edges of those pieces, floods the
# outside in eight directions (so a ring that touches only at a corner leaks) and reports
# each device the flood reaches. Returns the verdict and a point on the enclosing ring.
# A ring that cuts into the bounding box is not seen: that fails a good layout, and never
# passes a bad one.
proc ::guard_ring::enclosure {rects} {
    variable tap_types
    variable li_types
    variable metal1_types
    variable device_types
    set taps [gather $rects $tap_types]
    set devices [gather $rects $device_types]
    if {![llength $devices]} {
        return [list FAIL "no device in the top cell" {}]
    }
    if {![llength $taps]} {
        return [list FAIL "no p-tap in the top cell" {}]
    }
    set bounds [list [tcl::mathfunc::min {*}[lmap rect $devices {lindex $rect 0}]] \
        [tcl::mathfunc::min {*}[lmap rect $devices {lindex $rect 1}]] \
        [tcl::mathfunc::max {*}[lmap rect $devices {lindex $rect 2}]] \
        [tcl::mathfunc::max {*}[lmap rect $devices {lindex $rect 3}]]]
    set outer {}
    foreach tap $taps {
        if {![llength [intersection $tap $bounds]]} {
            lappend outer $tap
        }
    }
    set pieces [merge $outer]
    set tap_bins [bins $pieces 5.0]
    foreach types [list $li_types $metal1_types] {
        set cover [merge [near [gather $rects $types] $tap_bins 5.0]]
        set pieces [clip $pieces [bins $cover 5.0] 5.0]
    }
    if {![llength $pieces]} {
        return [list FAIL "no p-tap with local interconnect and metal1 over it outside the devices" {}]
    }

    # Grid on the pieces' edges, with a border around all devices
    set all [concat $pieces $devices]
    set xs [list [expr {[tcl::mathfunc::min {*}[lmap rect $all {lindex $rect 0}]] - 1.0}] \
        [expr {[tcl::mathfunc::max {*}[lmap rect $all {lindex $rect 2}]] + 1.0}]]
    set ys [list [expr {[tcl::mathfunc::min {*}[lmap rect $all {lindex $rect 1}]] - 1.0}] \
        [expr {[tcl::mathfunc::max {*}[lmap rect $all {lindex $rect 3}]] + 1.0}]]
    foreach piece $pieces {
        lassign $piece x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    array set ring {}
    foreach piece $pieces {
        lassign $piece x1 y1 x2 y2
        set column_high [expr {[locate $xs $x2] - 1}]
        set row_high [expr {[locate $ys $y2] - 1}]
        for {set row [locate $ys $y1]} {$row <= $row_high} {incr row} {
            for {set column [locate $xs $x1]} {$column <= $column_high} {incr column} {
                set ring([expr {$row * $columns + $column}]) 1
            }
        }
    }

    # Flood from the corner cell, which lies outside everything
    array set outside {0 1}
    set queue {0}
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            set row [expr {$cell / $columns}]
            set column [expr {$cell % $columns}]
            foreach {step_row step_column} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                set near_row [expr {$row + $step_row}]
                set near_column [expr {$column + $step_column}]
                if {$near_row < 0 || $near_column < 0 || $near_row >= $rows || $near_column >= $columns} {
                    continue
                }
                set near [expr {$near_row * $columns + $near_column}]
                if {[info exists outside($near)] || [info exists ring($near)]} {
                    continue
                }
                set outside($near) 1
                lappend next $near
            }
        }
        set queue $next
    }

    set open {}
    foreach type $device_types {
        if {![dict exists $rects $type]} {
            continue
        }
        foreach rect [dict get $rects $type] {
            lassign $rect x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            if {[info exists outside([expr {[locate $ys $y] * $columns + [locate $xs $x]}])]} {
                lappend open [format "%s at (%.2f, %.2f)" $type $x $y]
            }
        }
    }
    if {[llength $open]} {
        return [list FAIL "[llength $open] device areas outside a closed p-tap ring, first [lindex $open 0]" {}]
    }

    # A ring cell next to the outside is on the enclosing ring
    foreach cell [array names ring] {
        set row [expr {$cell / $columns}]
        set column [expr {$cell % $columns}]
        foreach {step_row step_column} {1 0 -1 0 0 1 0 -1} {
            set near_row [expr {$row + $step_row}]
            set near_column [expr {$column + $step_column}]
            if {[info exists outside([expr {$near_row * $columns + $near_column}])] &&
                    $near_row >= 0 && $near_row < $rows && $near_column >= 0 && $near_column < $columns} {
                set point [list [expr {([lindex $xs $column] + [lindex $xs $column+1]) / 2.0}] \
                    [expr {([lindex $ys $row] + [lindex $ys $row+1]) / 2.0}]]
                return [list PASS "" $point]
            }
        }
    }
    return [list FAIL "no ring cell borders the outside" {}]
}

# CHECK
proc ::guard_ring::check {path net folder} {
    if {![file isfile $path]} {
        return "FAIL no GDS at $path"
    }
    gds read $path
    # Magic's own empty start cell is a top cell too
    set tops [lsearch -all -inline -not -exact [cellname list topcells] "(UNNAMED)"]
    if {[llength $tops] != 1} {
        return "FAIL expected one top cell in $path, found [llength $tops]: $tops"
    }
    set top [lindex $tops 0]
    load $top
    flatten guard_ring_flat
    load guard_ring_flat
    file mkdir $folder
    save [file join $folder guard_ring_flat]
    variable tap_types
    variable li_types
    variable metal1_types
    variable device_types
    set rects [read_mag [file join $folder guard_ring_flat.mag] \
        [concat $tap_types $li_types $metal1_types $device_types]]
    lassign [enclosure $rects] verdict reason point
    if {$verdict ne "PASS"} {
        return "FAIL $top: $reason"
    }

    # The ring's net must carry the label of the substrate net
    lassign $point x y
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    select clear
    select net
    set labels [lindex [what -list] 1]
    set names [lsort -unique [lmap label $labels {lindex $label 0}]]
    if {$net ni $names} {
        return "FAIL $top: the guard ring is not tied to $net (its labels: [join $names {, }])"
    }
    return "PASS $top: a closed p-tap ring tied to $net encloses every device"
}

set verdict_path ""
if {[info exists env(GUARD_RING_VERDICT)]} {
    set verdict_path $env(GUARD_RING_VERDICT)
}
if {$verdict_path eq "" || ![info exists env(GUARD_RING_GDS)]} {
    puts "FAIL GUARD_RING_GDS and GUARD_RING_VERDICT must be set"
} else {
    set net vss
    if {[info exists env(GUARD_RING_NET)]} {
        set net $env(GUARD_RING_NET)
    }
    if {[catch {guard_ring::check $env(GUARD_RING_GDS) $net [file dirname $verdict_path]} verdict]} {
        set verdict "FAIL the check stopped: $verdict"
    }
    puts $verdict
    set channel [open $verdict_path w]
    puts $channel $verdict
    close $channel
}
quit -noprompt
