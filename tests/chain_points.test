package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::chain
set narsize::ota::folder [file join $root build lut]
set cases [file join $root tests cases chain_points]

# TARGETS
# How far the chain model may lie from the shaper's benches, in percent of the bench's figure or, for
# the residual, in percentage points.
set targets {peaking_ns {percent 3} peak_v {percent 3} residual_pct {points 0.2} noise_uv {percent 5} idd_ma {percent 3}}

# The bench figures at the search's six points from a committed file, as a list of point and figures.
proc bench_rows {path} {
    set rows {}
    set header ""
    foreach line [split [string trim [narsize::text::contents $path]] \n] {
        if {[string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path: a row of [llength $fields] fields: $line"
        }
        set figures [dict create]
        foreach name [lrange $header 3 end] value [lrange $fields 3 end] {
            dict set figures $name $value
        }
        lappend rows [lrange $fields 0 2] $figures
    }
    return $rows
}

# How far PREDICTED lies from MEASURED in the TARGET's unit, and whether that is within it.
proc apart {target predicted measured} {
    lassign $target unit bound
    if {$unit eq "points"} {
        set distance [expr {$predicted - $measured}]
    } else {
        set distance [expr {100.0 * ($predicted - $measured) / $measured}]
    }
    list [format %+.2f $distance] [expr {abs($distance) <= $bound}]
}

test chain-points-apart {a prediction 2.9 % over or under is within 3 %, 3.1 % is not, and the residual is in points} -body {
    list [apart {percent 3} 102.9 100] [apart {percent 3} 97.1 100] [apart {percent 3} 103.1 100] \
        [apart {percent 3} 96.9 100] [apart {points 0.2} 0.81 0.6] [apart {points 0.2} 0.41 0.6]
} -result {{+2.90 1} {-2.90 1} {+3.10 0} {-3.10 0} {+0.21 0} {-0.19 1}}

test chain-points-garbled {a bench row with a field missing fails} -body {
    bench_rows [makeFile "process,vdd,temp,peak_v\ntt,1.2,27\n" garbled.csv]
} -returnCodes error -match glob -result {*garbled.csv: a row of 3 fields: tt,1.2,27}

# SIZINGS
# Each sizing's params with the figures of its own signoff run, and each figure at each point a case.
foreach sizing {first_sizing chain_start} {
    set design [narsize::chain::read_design [file join $cases $sizing]]
    foreach {point measured} [bench_rows [file join $cases $sizing.csv]] {
        lassign $point process vdd temp
        set predicted [narsize::chain::predict_point $design $process $vdd $temp]
        dict for {figure target} $targets {
            set name chain-point-$sizing-$process-$vdd-$temp-$figure
            test $name "the model's $figure of the $sizing at $process, $vdd V, $temp C is the step, noise or supply bench's within $target" \
                -body [list lindex [apart $target [dict get $predicted $figure] [dict get $measured $figure]] 1] -result 1
            puts [format "%s: %s narsize %.4g ngspice %.4g apart %s" $name $figure [dict get $predicted $figure] \
                [dict get $measured $figure] [lindex [apart $target [dict get $predicted $figure] [dict get $measured $figure]] 0]]
        }
    }
}

cleanupTests
