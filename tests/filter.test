package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize
package require narsize::filter

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? 1 : "$value, not $expected"}
}

proc baseline {} {
    dict create g0 0.8 g1 2.5 g2 1.755 cf0 3e-12 c2a 2.5e-12 c2b 2e-12
}

# IDEAL FIGURES
# The ideal figures for three equal time constants of 50 ns.
test filter-peak-time {the peak comes at 2 tau = 100.0 ns} -body {
    near [dict get [narsize::filter::figures 1.0 {50e-9 50e-9 50e-9}] peak_time] 100.0e-9 0.05e-9
} -result 1

test filter-peak-gain {the peak is 0.2707 H0} -body {
    near [expr {[dict get [narsize::filter::figures 3.51 {50e-9 50e-9 50e-9}] peak] / 3.51}] 0.2707 0.00005
} -result 1

test filter-residual {the residual at 554 ns is 0.350 % of the peak} -body {
    near [dict get [narsize::filter::figures 1.0 {50e-9 50e-9 50e-9}] residual] 0.00350 0.000005
} -result 1

test filter-largest-tau {the largest tau with a residual of at most 1 % is 56.65 ns} -body {
    near [narsize::filter::tau_for_residual 0.01] 56.65e-9 0.01e-9
} -result 1

test filter-smallest-tau {the smallest tau with the peak at 90 ns or later is 45.0 ns} -body {
    near [narsize::filter::tau_for_peak 90e-9] 45.0e-9 0.01e-9
} -result 1

test filter-order-of-integrators {the two integrators' time constants in either order give one response} -body {
    set first [narsize::filter::figures 1.0 {50e-9 45e-9 60e-9}]
    set second [narsize::filter::figures 1.0 {50e-9 60e-9 45e-9}]
    list [near [dict get $first peak_time] [dict get $second peak_time] 1e-13] \
        [near [dict get $first residual] [dict get $second residual] 1e-9]
} -result {1 1}

test filter-separate-keeps-mean {equal time constants are pulled apart around their mean} -body {
    set taus [narsize::filter::separate {50e-9 50e-9 50e-9}]
    list [llength [lsort -unique -real $taus]] [near [expr {([lindex $taus 0] + [lindex $taus 1] + [lindex $taus 2]) / 3}] 50e-9 1e-18]
} -result {3 1}

# NOISE
test filter-noise-terms {the baseline's terms are their multiples of kT/C} -body {
    set kt [expr {1.380649e-23 * 300.15}]
    set terms [narsize::filter::noise_terms [baseline] 27]
    lmap {name capacitor plan} {rf0 3e-12 7.22 r1a 2.5e-12 3.85 r2a 2.5e-12 1.54 r1b 2e-12 1.76 r2b 2e-12 1.00} {
        near [expr {[dict get $terms $name] / ($kt / $capacitor)}] $plan 0.01
    }
} -result {1 1 1 1 1}

test filter-noise-total {the baseline's resistor noise is 222 uVrms at 27 C and 242 uVrms at 85 C} -body {
    list [format %.0f [expr {[narsize::filter::noise [baseline] 27] * 1e6}]] \
        [format %.0f [expr {[narsize::filter::noise [baseline] 85] * 1e6}]]
} -result {222 242}

# CONSTRAINTS
proc values_with {name factor} {
    set values [narsize::filter::components [baseline]]
    dict set values $name [expr {[dict get $values $name] * $factor}]
    return $values
}

test filter-capacitance-just-inside {a design at exactly Cmax breaks nothing} -body {
    set values [narsize::filter::components [baseline]]
    narsize::filter::violations $values [narsize::filter::total_capacitance $values] 0.8
} -result {}

test filter-capacitance-just-past {a design one unit past Cmax is refused} -body {
    set values [narsize::filter::components [baseline]]
    set cmax [expr {[narsize::filter::total_capacitance $values] - $narsize::filter::capacitor_unit}]
    narsize::filter::violations $values $cmax 0.8
} -match glob -result {{total capacitance * over Cmax *}}

test filter-g0-just-past {a G0 of 0.801 against a G0max of 0.8 is refused} -body {
    narsize::filter::violations [values_with cin 1.00125] 30e-12 0.8
} -match glob -result {{G0 0.801 over G0max 0.8}}

test filter-g0-just-inside {a G0 of 0.799 against a G0max of 0.8 is accepted} -body {
    narsize::filter::violations [values_with cin 0.99875] 30e-12 0.8
} -result {}

# BEST OF STARTS
# optimise and ota::compensate keep the least of their searches' results.
test filter-least-last {the least cost is kept when it comes last} -body {
    dict get [narsize::filter::least {{x a y 2.0} {x b y 1.0}}] x
} -result b

test filter-least-first {the least cost is kept when it comes first} -body {
    dict get [narsize::filter::least {{x b y 1.0} {x a y 2.0}}] x
} -result b

test filter-least-middle {the least cost is kept among three} -body {
    dict get [narsize::filter::least {{x a y 3.0} {x b y -1.0} {x c y 0.5}}] x
} -result b

test filter-least-none {no result to choose from fails} -body {
    narsize::filter::least {}
} -returnCodes error -result {filter: no search result to choose from}

test filter-infeasible {a Cmax too small for the resistor bounds is reported infeasible} -body {
    set result [narsize::filter::optimise 0.5e-12 0.8]
    list [dict get $result feasible] [expr {[llength [dict get $result problems]] > 0}]
} -result {0 1}

test filter-infeasible-command {bin/narsize filter exits non-zero when no design fits} -body {
    set status 0
    try {
        exec [info nameofexecutable] [file join $root bin narsize] filter -cmax 0.5
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set status
} -result 1

test filter-garbled-option {a Cmax that is no number is refused} -body {
    narsize::main filter -cmax 2O
} -returnCodes error -result {filter: -cmax needs a positive number}

# OPTIMUM
test filter-optimum {the default optimum is feasible, uses G0max and beats the baseline} -body {
    set result [narsize::filter::optimise 19.8e-12 0.8]
    list [dict get $result feasible] [near [dict get $result design g0] 0.8 0.001] \
        [expr {[dict get $result noise] < [narsize::filter::noise [baseline] 27]}]
} -result {1 1 1}

test filter-rounded {the rounded optimum keeps its gain within 1 % and each tau within 2 %, inside the limits} -body {
    set result [narsize::filter::optimise 19.8e-12 0.8]
    set rounded [dict get $result rounded]
    set ok [near [expr {[dict get $rounded gain] / [narsize::filter::product]}] 1.0 0.01]
    foreach tau [dict get $rounded taus] {
        lappend ok [near [expr {$tau / 50e-9}] 1.0 0.02]
    }
    list {*}$ok [dict get $result rounded_problems]
} -result {1 1 1 1 {}}

test filter-map-monotonic {the map's noise falls as Cmax grows} -body {
    set rows [narsize::filter::map {10e-12 20e-12 30e-12 40e-12} {0.8}]
    set noises [lmap row $rows {lindex $row 2}]
    expr {$noises eq [lsort -real -decreasing $noises] ? "ok" : $noises}
} -result ok

# MAP FILES
set rows {{10e-12 0.8 250e-6 1} {20e-12 0.8 200e-6 1} {10e-12 1.5 230e-6 0} {20e-12 1.5 190e-6 1}}

test filter-map-files {the map's table and plot name their run} -body {
    set folder [makeDirectory map]
    lassign [narsize::filter::write_map $rows $folder run-1234abc] csv png
    set channel [open $csv r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [string match "*run run-1234abc:*" [lindex $lines 0]] [llength $lines] [lindex $lines 4] [expr {[file size $png] > 0}]
} -cleanup {
    removeDirectory map
} -result {1 6 10,1.5,230.00,0 1}

foreach {name label} {empty {} blank {  } quoted {run 'x'} lines "run\nx"} {
    test filter-map-label-$name "a $name run label is refused" -body {
        narsize::filter::write_map $rows [file join [temporaryDirectory] nomap] $label
    } -returnCodes error -match glob -result {filter: the map needs a run label of one line without quotes:*}
}

cleanupTests
