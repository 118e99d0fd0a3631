# Writes a damaged copy of a layout for the guard-ring tests: VARIANT is removed (the ring
# left out), gap (the ring cut on its bottom side) or untied (the ring's vias to vss gone).
# The ring is the outermost 0.8 um of the top cell's p-tap diffusion.
set ring 0.8
set layers psubdiff,psubdiffcont,locali,viali,metal1,via1

proc erase_area {x1 y1 x2 y2 layers} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    erase $layers
}

gds read $env(VARIANT_SOURCE)
load [lsearch -all -inline -not -exact [cellname list topcells] "(UNNAMED)"]
select top cell
select clear
select area psubdiff
# Magic's internal units are 0.005 um
lassign [lmap value [select bbox] {expr {$value * 0.005}}] x1 y1 x2 y2
select clear
set bands [list \
    [list $x1 $y1 $x2 [expr {$y1 + $ring}]] \
    [list $x1 [expr {$y2 - $ring}] $x2 $y2] \
    [list $x1 $y1 [expr {$x1 + $ring}] $y2] \
    [list [expr {$x2 - $ring}] $y1 $x2 $y2] \
]
switch $env(VARIANT) {
    removed {
        foreach band $bands {
            erase_area {*}$band $layers
        }
    }
    gap {
        set middle [expr {($x1 + $x2) / 2.0}]
        erase_area [expr {$middle - 0.5}] $y1 [expr {$middle + 0.5}] [expr {$y1 + $ring}] $layers
    }
    untied {
        foreach band $bands {
            erase_area {*}$band via1
        }
    }
}
gds write $env(VARIANT_OUTPUT)
quit -noprompt
