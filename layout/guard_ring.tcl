# SUBSTRATE GUARD RING
# A closed p-tap ring of diffusion, local interconnect and metal1, drawn as four
# overlapping sides between the outer corners (x1, y1) and (x2, y2).
proc ::layout::guard_ring {x1 y1 x2 y2 {width 0.8}} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2] \
    ]
    foreach side $sides {
        lassign $side left bottom right top
        rect psd $left $bottom $right $top
        rect psc [expr {$left + 0.2}] [expr {$bottom + 0.2}] [expr {$right - 0.2}] [expr {$top - 0.2}]
        rect li [expr {$left + 0.12}] [expr {$bottom + 0.12}] [expr {$right - 0.12}] [expr {$top - 0.12}]
        rect mcon [expr {$left + 0.2}] [expr {$bottom + 0.2}] [expr {$right - 0.2}] [expr {$top - 0.2}]
        rect m1 [expr {$left + 0.12}] [expr {$bottom + 0.12}] [expr {$right - 0.12}] [expr {$top - 0.12}]
    }
}
