# PORTS
# Each port's spine runs out to the ring edge nearer its tracks, and the port is labelled
# on the spine's metal3 there. vss runs over the whole height and is tied to the ring at
# both ends.
proc ::layout::extend_port_spines {plan ports ring} {
    lassign $ring x1 y1 x2 y2
    set spines [dict get $plan spines]
    set middle [expr {[dict get $plan height] / 2.0}]
    foreach port $ports {
        set ys {}
        foreach channel [dict get $plan channels] {
            foreach track [dict get $channel tracks] {
                if {[lindex $track 0] eq $port} {
                    lappend ys [expr {[dict get $channel y] + [lindex $track 3]}]
                }
            }
        }
        set mean [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]
        if {$port eq "vss"} {
            dict set spines $port low $y1
            dict set spines $port high $y2
            dict set spines $port edge [expr {$mean < $middle ? "bottom" : "top"}]
        } elseif {$mean < $middle} {
            dict set spines $port low $y1
            dict set spines $port high [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
            dict set spines $port edge bottom
        } else {
            dict set spines $port low [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
            dict set spines $port high $y2
            dict set spines $port edge top
        }
    }
    dict set plan spines $spines
    return $plan
}

proc ::layout::label_ports {plan ports ring ring_width} {
    lassign $ring x1 y1 x2 y2
    set index 1
    foreach port $ports {
        set spine [dict get $plan spines $port]
        set x [dict get $spine x]
        set half [expr {[dict get $spine width] / 2.0}]
        if {[dict get $spine edge] eq "bottom"} {
            set_box [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y1 + $ring_width}]
        } else {
            set_box [expr {$x - $half}] [expr {$y2 - $ring_width}] [expr {$x + $half}] $y2
        }
        label $port FreeSans 0.4um 0 0 0 c metal3
        port make $index
        port class inout
        if {$port eq "vdd"} {
            port use power
        } elseif {$port eq "vss"} {
            port use ground
        } else {
            port use signal
        }
        incr index
    }
    # vss to the ring at both ends of its spine
    set x [dict get $plan spines vss x]
    foreach y [list [expr {$y1 + $ring_width / 2.0}] [expr {$y2 - $ring_width / 2.0}]] {
        via1 $x $y
        via2 $x $y
    }
}
