namespace eval ::layout {
    # Metal3 drops stand on this pitch, metal2 tracks and metal3 spines keep these widths
    variable drop_pitch 0.8
    variable power_nets {vdd vss}
    variable wire_width 0.4
    variable power_width 1.0
    # Apart from different wells by more than the n-well spacing, with margin
    variable segment_gap 2.0
}

proc ::layout::net_width {net} {
    variable power_nets
    variable wire_width
    variable power_width
    return [expr {$net in $power_nets ? $power_width : $wire_width}]
}

# FLOORPLAN
# Rows of blocks stand one above the other with a routing channel below, between and above
# them. Every pin drops in metal3 to a metal2 track of its net in the channel above or below
# its row, and a net in more than one channel, or a port, also gets a metal3 spine beside
# the rows that joins its tracks.
# Neighbouring transistor blocks of one tap kind and bulk net form a segment, which shares
# one tap strip along the row's top and, for PMOS, one n-well. Segments stand further apart.
# rows: dicts, bottom row first, with name, blocks and gap
proc ::layout::floorplan {rows ports} {
    variable drop_pitch
    variable power_nets
    variable segment_gap

    # Rows
    set placed_rows {}
    foreach row $rows {
        set gap [dict get $row gap]
        set x 0
        set blocks {}
        set segments {}
        set block_height 0
        set previous ""
        foreach block [dict get $row blocks] {
            set key [list [dict get $block tap] [dict get $block bulk]]
            if {$previous ne "" && $key ne $previous} {
                set x [expr {$x - $gap + $segment_gap}]
            }
            if {$key ne $previous} {
                lappend segments [list {*}$key $x $x]
            }
            set previous $key
            lappend blocks [list $x $block]
            set x [expr {$x + [dict get $block width]}]
            lset segments end 3 $x
            set x [expr {$x + $gap}]
            set block_height [expr {max($block_height, [dict get $block height])}]
        }
        set width [expr {$x - $gap}]
        set kinds {}
        foreach segment $segments {
            if {[lindex $segment 0] ne ""} {
                lappend kinds [lindex $segment 0]
            }
        }
        set height $block_height
        set taps {}
        if {[llength $kinds]} {
            set tap_y [snap [expr {$block_height + ("mvp" in $kinds ? 0.9 : 0.6)}]]
            foreach segment $segments {
                lassign $segment kind net x1 x2
                if {$kind ne ""} {
                    lappend taps [list $kind $net $x1 $x2 $tap_y]
                }
            }
            set height [expr {$tap_y + 0.5}]
        }
        lappend placed_rows [dict merge $row [dict create blocks $blocks width $width \
            height [snap $height] taps $taps]]
    }
    set rows_width [tcl::mathfunc::max {*}[lmap row $placed_rows {dict get $row width}]]
    set rows_width [expr {ceil($rows_width / $drop_pitch) * $drop_pitch}]
    set index 0
    foreach row $placed_rows {
        set offset [expr {round(($rows_width - [dict get $row width]) / 2.0 / $drop_pitch) * $drop_pitch}]
        lset placed_rows $index [dict set row x $offset]
        incr index
    }

    # Pins in the coordinates of the rows, y from the row's bottom
    set pins {}
    set row_index 0
    foreach row $placed_rows {
        set row_x [dict get $row x]
        foreach entry [dict get $row blocks] {
            lassign $entry block_x block
            foreach pin [dict get $block pins] {
                lassign $pin net x1 x2 y layer side
                if {$layer eq ""} {
                    set layer m2
                }
                set x1 [expr {$row_x + $block_x + $x1}]
                set x2 [expr {$row_x + $block_x + $x2}]
                lappend pins [dict create net $net row $row_index x1 $x1 x2 $x2 y $y layer $layer \
                    side $side block [dict get $block name]]
            }
        }
        foreach tap [dict get $row taps] {
            lassign $tap kind net x1 x2 y
            lappend pins [dict create net $net row $row_index x1 [expr {$row_x + $x1 + 0.45}] \
                x2 [expr {$row_x + $x2 - 0.45}] y $y layer m2 side up block [dict get $row name]_tap]
        }
        incr row_index
    }

    # Channel of each pin: towards the nearest other row of its net, or the nearer channel
    # when the net has no other row
    set rows_of [dict create]
    foreach pin $pins {
        dict lappend rows_of [dict get $pin net] [dict get $pin row]
    }
    set index 0
    foreach pin $pins {
        set row [dict get $pin row]
        set side [dict get $pin side]
        if {$side eq ""} {
            set above {}
            set below {}
            foreach other [lsort -unique [dict get $rows_of [dict get $pin net]]] {
                if {$other > $row} {
                    lappend above [expr {$other - $row}]
                } elseif {$other < $row} {
                    lappend below [expr {$row - $other}]
                }
            }
            if {![llength $above] && ![llength $below]} {
                set lower [expr {[dict get $pin y] < [dict get [lindex $placed_rows $row] height] / 2.0}]
                set side [expr {$lower ? "down" : "up"}]
            } elseif {[llength $below] && (![llength $above] ||
                    [tcl::mathfunc::min {*}$below] < [tcl::mathfunc::min {*}$above])} {
                set side down
            } else {
                set side up
            }
        }
        dict set pin channel [expr {$side eq "up" ? $row + 1 : $row}]
        # Power pins drop every 12 um or so
        set count 1
        if {[dict get $pin net] in $power_nets && [dict get $pin layer] eq "m2"} {
            set count [expr {max(1, int(([dict get $pin x2] - [dict get $pin x1]) / 12.0))}]
        }
        dict set pin count $count
        lset pins $index $pin
        incr index
    }

    # Drops: apart from every other drop of the same row and of the same channel
    set order {}
    set index 0
    foreach pin $pins {
        set room [expr {[dict get $pin layer] eq "m3" ? 0 : [dict get $pin x2] - [dict get $pin x1]}]
        lappend order [list $index $room]
        incr index
    }
    set taken [dict create]
    foreach entry [lsort -real -index 1 $order] {
        set index [lindex $entry 0]
        set pin [lindex $pins $index]
        set row_key row[dict get $pin row]
        set channel_key channel[dict get $pin channel]
        set used [concat [dict_get_default $taken $row_key] [dict_get_default $taken $channel_key]]
        set x1 [dict get $pin x1]
        set x2 [dict get $pin x2]
        set drops {}
        if {[dict get $pin layer] eq "m3"} {
            set candidates [list $x1]
            set targets [list $x1]
        } else {
            set candidates {}
            for {set step [expr {int(ceil(($x1 + 0.3) / $drop_pitch))}]} \
                    {$step * $drop_pitch <= $x2 - 0.3 + 1e-6} {incr step} {
                lappend candidates [expr {$step * $drop_pitch}]
            }
            set targets {}
            set count [dict get $pin count]
            for {set drop 0} {$drop < $count} {incr drop} {
                lappend targets [expr {$x1 + ($drop + 0.5) * ($x2 - $x1) / $count}]
            }
        }
        foreach target $targets {
            set best ""
            foreach candidate $candidates {
                set free 1
                foreach other [concat $used $drops] {
                    if {abs($other - $candidate) < $drop_pitch - 0.01} {
                        set free 0
                        break
                    }
                }
                if {$free && ($best eq "" || abs($candidate - $target) < abs($best - $target))} {
                    set best $candidate
                }
            }
            if {$best eq ""} {
                error "no room for a drop of [dict get $pin net] from [dict get $pin block]"
            }
            lappend drops $best
        }
        dict lappend taken $row_key {*}$drops
        dict lappend taken $channel_key {*}$drops
        dict set pin drops $drops
        lset pins $index $pin
    }

    # Spines
    set channels_of [dict create]
    set xs_of [dict create]
    foreach pin $pins {
        set net [dict get $pin net]
        if {[dict get $pin channel] ni [dict_get_default $channels_of $net]} {
            dict lappend channels_of $net [dict get $pin channel]
        }
        dict lappend xs_of $net {*}[dict get $pin drops]
    }
    foreach port $ports {
        if {![dict exists $channels_of $port]} {
            error "port $port has no pin"
        }
    }
    set spines [dict create]
    set left_edge -1.0
    set right_edge [expr {$rows_width + 1.0}]
    foreach net [lsort [dict keys $channels_of]] {
        if {[llength [dict get $channels_of $net]] < 2 && $net ni $ports} {
            continue
        }
        set xs [dict get $xs_of $net]
        set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set width [net_width $net]
        if {$mean < $rows_width / 2.0} {
            set x [snap [expr {$left_edge - $width / 2.0}]]
            set left_edge [expr {$left_edge - $width - 0.5}]
        } else {
            set x [snap [expr {$right_edge + $width / 2.0}]]
            set right_edge [expr {$right_edge + $width + 0.5}]
        }
        dict set spines $net [dict create x $x width $width]
    }

    # Tracks, packed from the left in each channel
    set channel_count [expr {[llength $placed_rows] + 1}]
    set channels {}
    for {set channel 0} {$channel < $channel_count} {incr channel} {
        set spans [dict create]
        foreach pin $pins {
            if {[dict get $pin channel] == $channel} {
                dict lappend spans [dict get $pin net] {*}[dict get $pin drops]
            }
        }
        set intervals {}
        dict for {net xs} $spans {
            set low [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
            if {[dict exists $spines $net]} {
                set spine_x [dict get $spines $net x]
                set half [expr {[dict get $spines $net width] / 2.0}]
                set low [expr {min($low, $spine_x - $half)}]
                set high [expr {max($high, $spine_x + $half)}]
            } elseif {[llength $xs] < 2} {
                error "net $net has a single pin in channel $channel and nowhere else to go"
            }
            lappend intervals [list $net $low $high]
        }
        set slots {}
        foreach interval [lsort -real -index 1 $intervals] {
            lassign $interval net low high
            set width [net_width $net]
            set placed 0
            set slot_index 0
            foreach slot $slots {
                lassign $slot end height nets
                if {$end + 0.5 <= $low} {
                    lset slots $slot_index [list $high [expr {max($height, $width)}] [concat $nets [list $interval]]]
                    set placed 1
                    break
                }
                incr slot_index
            }
            if {!$placed} {
                lappend slots [list $high $width [list $interval]]
            }
        }
        set offset 0.7
        set tracks {}
        foreach slot $slots {
            lassign $slot end height nets
            foreach interval $nets {
                lassign $interval net low high
                lappend tracks [list $net $low $high [snap [expr {$offset + $height / 2.0}]] [net_width $net]]
            }
            set offset [expr {$offset + $height + 0.45}]
        }
        set height [snap [expr {max($offset - 0.45 + 0.7, 2.4)}]]
        lappend channels [dict create tracks $tracks height $height]
    }

    # Heights
    set y 0
    for {set row 0} {$row < [llength $placed_rows]} {incr row} {
        set y [expr {$y + [dict get [lindex $channels $row] height]}]
        lset placed_rows $row [dict replace [lindex $placed_rows $row] y [snap $y]]
        set y [expr {$y + [dict get [lindex $placed_rows $row] height]}]
    }
    set channel_y 0
    for {set channel 0} {$channel < $channel_count} {incr channel} {
        set entry [lindex $channels $channel]
        dict set entry y $channel_y
        lset channels $channel $entry
        if {$channel < [llength $placed_rows]} {
            set channel_y [expr {[dict get [lindex $placed_rows $channel] y] + [dict get [lindex $placed_rows $channel] height]}]
        }
    }
    set top [expr {$channel_y + [dict get [lindex $channels end] height]}]

    return [dict create rows $placed_rows channels $channels pins $pins spines $spines \
        width $rows_width height $top left $left_edge right $right_edge]
}

proc ::layout::dict_get_default {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return {}
}

# DRAWING
proc ::layout::draw_floorplan {plan} {
    variable origin
    set rows [dict get $plan rows]
    foreach row $rows {
        set row_x [dict get $row x]
        set row_y [dict get $row y]
        set height [dict get $row height]
        foreach entry [dict get $row blocks] {
            lassign $entry block_x block
            set origin [list [expr {$row_x + $block_x}] $row_y]
            foreach cell [dict get $block cells] {
                lassign $cell name instance x y
                place_cell $name $instance $x $y
            }
            foreach command [dict get $block draw] {
                {*}$command
            }
        }
        set origin [list $row_x $row_y]
        foreach tap [dict get $row taps] {
            lassign $tap kind net x1 x2 y
            tap_strip $kind [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $y
            if {$kind eq "n"} {
                rect nwell $x1 -0.2 $x2 $height
            }
        }
    }
    set origin {0 0}

    # Tracks, and drops from each pin to its track
    set channels [dict get $plan channels]
    set track_y [dict create]
    set index 0
    foreach channel $channels {
        foreach track [dict get $channel tracks] {
            lassign $track net low high y width
            dict set track_y $index,$net [expr {[dict get $channel y] + $y}]
            rect m2 $low [expr {[dict get $channel y] + $y - $width / 2.0}] \
                $high [expr {[dict get $channel y] + $y + $width / 2.0}]
        }
        incr index
    }
    foreach pin [dict get $plan pins] {
        set net [dict get $pin net]
        set row [lindex $rows [dict get $pin row]]
        set pin_y [expr {[dict get $row y] + [dict get $pin y]}]
        set target [dict get $track_y [dict get $pin channel],$net]
        foreach x [dict get $pin drops] {
            rect m3 [expr {$x - 0.2}] [expr {min($pin_y, $target) - 0.2}] \
                [expr {$x + 0.2}] [expr {max($pin_y, $target) + 0.2}]
            if {[dict get $pin layer] eq "m2"} {
                via2 $x $pin_y
            }
            via2 $x $target
        }
    }

    # Spines
    dict for {net spine} [dict get $plan spines] {
        set x [dict get $spine x]
        set half [expr {[dict get $spine width] / 2.0}]
        set ys {}
        dict for {key y} $track_y {
            if {[lindex [split $key ,] 1] eq $net} {
                lappend ys $y
                via2 $x $y [expr {$half - 0.05}] [expr {[net_width $net] / 2.0 - 0.05}]
            }
        }
        set low [expr {[dict exists $spine low] ? [dict get $spine low] : [tcl::mathfunc::min {*}$ys] - 0.5}]
        set high [expr {[dict exists $spine high] ? [dict get $spine high] : [tcl::mathfunc::max {*}$ys] + 0.5}]
        rect m3 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }
}
