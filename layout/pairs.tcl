# COMMON-CENTROID PAIR
# Two devices of equal size with a common source, in one diffusion with a shorted dummy at
# each end. Fingers that share a drain come in twos, and the order is a palindrome, so both
# centroids sit at the middle. With an even number of such twos per device the ends are
# source (A A B B B B A A) and the dummies sit on the source; otherwise the ends are single
# fingers of A (A B B A) and the dummies sit on A's drain.
proc ::layout::pair_block {name first second {slot 0}} {
    foreach key {kind width length fingers} {
        if {[dict get $first $key] != [dict get $second $key]} {
            error "$name: the two devices differ in $key"
        }
    }
    set count [expr {int([dict get $first fingers])}]
    if {$count % 2} {
        error "$name: a common-centroid pair needs an even number of fingers per device, not $count"
    }
    lassign [dict get $first nets] drain_a gate_a source bulk
    lassign [dict get $second nets] drain_b gate_b source_b bulk_b
    if {$source ne $source_b || $bulk ne $bulk_b} {
        error "$name: the two devices do not share source and bulk"
    }
    set twos [expr {$count / 2}]
    if {$twos % 2 == 0} {
        set half {}
        for {set index 0} {$index < $twos} {incr index} {
            lappend half [expr {$index % 2 ? "b" : "a"}]
        }
        set order [concat $half [lreverse $half]]
        set dummy $source
        set columns [list $source $source]
        set gates [list $dummy]
    } else {
        set order {}
        for {set index 0} {$index < $count - 1} {incr index} {
            lappend order [expr {$index % 2 ? "a" : "b"}]
        }
        set dummy $drain_a
        set columns [list $drain_a $drain_a $source]
        set gates [list $dummy $gate_a]
    }
    foreach device $order {
        set gate [expr {$device eq "a" ? $gate_a : $gate_b}]
        lappend gates $gate $gate
        lappend columns [expr {$device eq "a" ? $drain_a : $drain_b}] $source
    }
    if {$twos % 2} {
        lappend gates $gate_a
        lappend columns $drain_a
    }
    lappend gates $dummy
    lappend columns $dummy
    set width [expr {[dict get $first width] / $count}]
    return [mos_block $name [dict get $first kind] $width [dict get $first length] $columns $gates $bulk 1 $slot]
}
