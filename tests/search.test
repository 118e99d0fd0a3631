package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize
package require narsize::search
set narsize::ota::folder [file join $root build lut]
set start [narsize::search::read_choice [file join $root tests cases search start.search]]
set sizing [narsize::search::sizing $start]

# VARIABLES
test search-choice-round-trip {a sizing's unbounded point gives the same sizing back} -body {
    set again [narsize::search::choice [narsize::search::point $start] rc-cr-rc]
    list [lmap stage {a0 a1 a2} {list [dict get $again stages $stage capacitor] [format %.6g [dict get $again stages $stage gain]]}] \
        [dict get $again output_capacitor] [format %.3f [expr {[dict get $again tau] * 1e9}]] \
        [lmap amplifier {a0 a1 a2} {format %.0f [expr {[dict get $again amplifiers $amplifier output_current] * 1e6}]}]
} -result {{{40 2.5} {40 0.8} {40 1.8}} 20 36.000 {120 150 250}}

test search-choice-ends {the sine maps every point inside the variables' ranges} -body {
    set low [narsize::search::choice [lrepeat 23 -1.5707963267948966] rc-cr-rc]
    set high [narsize::search::choice [lrepeat 23 1.5707963267948966] rc-cr-rc]
    list [dict get $low stages a0] [dict get $high amplifiers a2] [dict get $low amplifiers a1 zero_share] \
        [dict get $low output_capacitor] [dict get $high output_capacitor]
} -result {{capacitor 20 gain 0.5} {pair_current 6.5e-5 pair_length 0.9 output_current 0.0004 miller_units 20 zero_share 1.0} 0.2 0 60}

# SIZING
test search-counts {each stage's RC product is tau in whole segments, and the input element sets the gain} -body {
    dict get $sizing counts
} -result {cf0 40 rf0 11 cin 100 c2a 40 r2a 11 r1a 14 c2b 40 r2b 11 r1b 6}

test search-stages-loads {in the order RC-CR-RC A1 drives Cin, A0 drives R1b and A2 the bench's load and the output capacitor} -body {
    set stages [dict get $sizing stages]
    list [format %.4g [dict get $stages a1 load_c]] [dict get $stages a1 load_r] [format %.6g [dict get $stages a0 load_r]] \
        [format %.4g [dict get $stages a2 load_c]]
} -result {5.3e-12 0.0 9434.7 1.46e-12}

test search-stages-reference {in the reference's order A0 drives R1a and A1 drives R1b} -body {
    set stages [narsize::search::stages [dict get $sizing counts] cr-rc-rc 0]
    list [format %.6g [dict get $stages a0 load_r]] [format %.6g [dict get $stages a1 load_r]] [format %.4g [dict get $stages a2 load_c]]
} -result {22014.3 9434.7 4e-13}

test search-sizing-params {each amplifier's params carry the chosen pair, output current and Miller units} -body {
    set params [dict get $sizing design a2]
    list [dict get $params tail width] [dict get $params load width] [dict get $params miller_capacitor units] \
        [dict get $params input_pair length] [dict get $params replica length] \
        [dict get $sizing design order] [dict get $sizing design output_capacitor]
} -result {24 500 4 0.7 0.7 rc-cr-rc 20}

# CHECKS
# Figures at one point that pass every check of the point, for the order RC-CR-RC at 1.2 V.
proc passing {} {
    set swings [dict create]
    foreach node {sa1p sa1n xa1.o1n xa1.o1p oa1p oa1n sa0p sa0n xa0.o1n xa0.o1p oa0p oa0n sa2p sa2n xa2.o1n xa2.o1p outn outp} {
        dict set swings $node {0.45 0.75}
    }
    dict create peaking_ns 110.0 peak_v 1.0 residual_pct 0.5 idd_ma 1.5 noise_uv 300.0 swings $swings \
        drive {a1 {rest 1e-4 large 5e-5} a0 {rest 1e-4 large 5e-5} a2 {rest 1e-4 large 5e-5}} steer {a1 0.3 a0 0.5 a2 0.2} \
        contributions {filter 200.0 a0 100.0}
}

# Passing figures at POINT, whose peak at the low supply lies inside the output swing's band
proc passing_point {point} {
    set figures [passing]
    if {[lindex $point 1] == 1.08} {
        dict set figures peak_v 0.925
    }
    return $figures
}

proc failed_at {figures {names ""}} {
    set checks [narsize::search::checks $::sizing [dict create {tt 1.2 27} $figures]]
    lsort [lmap check [narsize::search::failures $checks] {
        set name [dict get $check name]
        expr {$name eq "pm_deg" ? [continue] : "$name [dict get $check where]"}
    }]
}

# The peak's checks at a point of the low supply, with the peak's error ERROR
proc peak_failed_low {peak {error 0.01} {point {tt 1.08 27}}} {
    set figures [passing]
    dict set figures peak_v $peak
    set saved $narsize::search::peak_error
    set narsize::search::peak_error $error
    try {
        set checks [narsize::search::checks $::sizing [dict create $point $figures]]
    } finally {
        set narsize::search::peak_error $saved
    }
    lmap check [narsize::search::failures $checks] {
        expr {[dict get $check name] eq "peak_v" ? [dict get $check where] : [continue]}
    }
}

foreach {name peak error point expected} {
    low_supply_high 0.9406 0.01 {tt 1.08 27} tt/1.08/27
    low_supply_high_in 0.9404 0.01 {tt 1.08 27} {}
    low_supply_low 0.9089 0.01 {tt 1.08 27} tt/1.08/27
    low_supply_low_in 0.9091 0.01 {tt 1.08 27} {}
    low_supply_measured 0.9320 0.02 {tt 1.08 27} tt/1.08/27
    low_supply_measured_in 0.9300 0.02 {tt 1.08 27} {}
    nominal_supply_over 0.9406 0.01 {tt 1.2 27} {}
    nominal_supply_under 0.9299 0.01 {tt 1.2 27} tt/1.2/27
} {
    test search-checks-peak-$name "a peak of $peak with an error of $error at [join $point {, }] is checked against its supply's band" -body {
        peak_failed_low $peak $error $point
    } -result $expected
}

test search-checks-pass {figures inside every limit fail no check of the point} -body {
    failed_at [passing]
} -result {}

foreach {name key value expected} {
    late peaking_ns 120.01 {{peaking_ns tt/1.2/27}}
    early peaking_ns 94.99 {{peaking_ns tt/1.2/27}}
    low_peak peak_v 0.9299 {{peak_v tt/1.2/27}}
    high_peak peak_v 1.0701 {{peak_v tt/1.2/27}}
    residual residual_pct 0.8001 {{residual_pct tt/1.2/27}}
    supply idd_ma 1.951 {{idd_ma tt/1.2/27}}
} {
    test search-checks-$name "a $key of $value is just past its limit" -body {
        set figures [passing]
        dict set figures $key $value
        failed_at $figures
    } -result $expected
}

foreach {name key value} {
    in_time peaking_ns 119.99
    in_time_early peaking_ns 95.01
    peak_in peak_v 0.9301
    residual_in residual_pct 0.7999
    supply_in idd_ma 1.949
} {
    test search-checks-$name "a $key of $value is just inside its limit" -body {
        set figures [passing]
        dict set figures $key $value
        failed_at $figures
    } -result {}
}

test search-checks-one-microamp {a design 1 uA over the current bound fails the supply check} -body {
    set figures [passing]
    dict set figures idd_ma 1.951
    set check [lsearch -inline -index 1 [narsize::search::checks $sizing [dict create {tt 1.2 27} $figures]] idd_ma]
    list [dict get $check value] [format %.6f [dict get $check excess]]
} -result {1.951 0.000513}

test search-checks-headroom {a node 49.9 mV from vss is just past the rails check} -body {
    set figures [passing]
    dict set figures swings sa2p {0.0499 0.75}
    failed_at $figures
} -result {{headroom_v tt/1.2/27/sa2p}}

test search-checks-headroom-high {a node 49.9 mV under vdd is just past the rails check, 50.1 mV is not} -body {
    set figures [passing]
    dict set figures swings outp {0.45 1.1501}
    set first [failed_at $figures]
    dict set figures swings outp {0.45 1.1499}
    list $first [failed_at $figures]
} -result {{{headroom_v tt/1.2/27/outp}} {}}

# The saturation check's margin is the node's distance from a rail less the output device's VDSAT,
# read back from a passing run and moved just past 50 mV.
proc saturation_margin {figures node} {
    set checks [narsize::search::checks $::sizing [dict create {tt 1.2 27} $figures]]
    foreach check $checks {
        if {[dict get $check name] eq "saturation_v" && [dict get $check where] eq "tt/1.2/27/$node"} {
            return [dict get $check value]
        }
    }
    error "no saturation check of $node"
}

test search-checks-saturation-low {an intermediate output 0.1 mV inside its driver's VDSAT and 50 mV fails} -body {
    set figures [passing]
    dict set figures swings oa1p {0.45 0.46}
    set margin [saturation_margin $figures oa1p]
    dict set figures swings oa1p [list [expr {0.45 - $margin + 0.0499}] 0.46]
    set past [failed_at $figures]
    dict set figures swings oa1p [list [expr {0.45 - $margin + 0.0501}] 0.46]
    list $past [failed_at $figures]
} -result {{{saturation_v tt/1.2/27/oa1p}} {}}

test search-checks-saturation-high {an intermediate output 0.1 mV inside its load's VSDSAT and 50 mV of vdd fails} -body {
    set figures [passing]
    dict set figures swings oa1p {0.6 1.1}
    set margin [saturation_margin $figures oa1p]
    dict set figures swings oa1p [list 0.6 [expr {1.1 + $margin - 0.0499}]]
    set past [failed_at $figures]
    dict set figures swings oa1p [list 0.6 [expr {1.1 + $margin - 0.0501}]]
    list [expr {$margin < 0.6 - 0.2}] $past [failed_at $figures]
} -result {1 {{saturation_v tt/1.2/27/oa1p}} {}}

test search-checks-saturation-last {the last stage's outputs are held to the rails alone} -body {
    set figures [passing]
    dict set figures swings outn {0.06 1.14}
    failed_at $figures
} -result {}

test search-checks-drive {an output stage whose rest current is 1.499 times its step's drive fails} -body {
    set figures [passing]
    dict set figures drive a0 {rest 1.499e-4 large 1e-4}
    set past [failed_at $figures]
    dict set figures drive a0 {rest 1.501e-4 large 1e-4}
    list $past [failed_at $figures]
} -result {{{drive_ratio tt/1.2/27/a0}} {}}

test search-checks-steer {A0's pair steered to 90.1 % fails, 89.9 % passes} -body {
    set figures [passing]
    dict set figures steer a0 0.901
    set past [failed_at $figures]
    dict set figures steer a0 0.899
    list $past [failed_at $figures]
} -result {{{steer tt/1.2/27/a0}} {}}

test search-checks-phase-margin {a phase margin just under the limit fails, just over passes} -body {
    set checks [narsize::search::checks $sizing [dict create {tt 1.2 27} [passing]]]
    set margin [dict get [lsearch -inline -index 3 $checks tt/27/a2] value]
    set saved $narsize::search::limits
    set found {}
    try {
        foreach limit [list [expr {$margin * 1.0001}] [expr {$margin * 0.9999}]] {
            dict set narsize::search::limits pm_deg $limit
            lappend found [lmap check [narsize::search::failures [narsize::search::checks $sizing [dict create {tt 1.2 27} [passing]]]] {
                expr {[dict get $check where] eq "tt/27/a2" ? [dict get $check name] : [continue]}
            }]
        }
    } finally {
        set narsize::search::limits $saved
    }
    set found
} -result {pm_deg {}}

test search-checks-phase-margin-places {each amplifier's phase margin is checked once at each process and temperature of the points} -body {
    set checks [narsize::search::checks $sizing [dict create {tt 1.2 27} [passing] {tt 1.32 27} [passing] {ss 1.08 -40} [passing]]]
    lsort [lmap check $checks {expr {[dict get $check name] eq "pm_deg" ? [dict get $check where] : [continue]}}]
} -result {ss/-40/a0 ss/-40/a1 ss/-40/a2 tt/27/a0 tt/27/a1 tt/27/a2}

test search-checks-missing {figures without a swing fail} -body {
    set figures [passing]
    dict unset figures swings
    narsize::search::checks $sizing [dict create {tt 1.2 27} $figures]
} -returnCodes error -match glob -result {*swings*}

# WORST
test search-worst-noise {the worst noise is picked in both orders} -body {
    set a [passing]
    set b [passing]
    dict set b noise_uv 340.0
    list [narsize::search::worst_noise [dict create {tt 1.2 27} $a {ff 1.32 85} $b]] \
        [narsize::search::worst_noise [dict create {ff 1.32 85} $b {tt 1.2 27} $a]]
} -result {{340.0 {ff 1.32 85}} {340.0 {ff 1.32 85}}}

test search-worst-noise-none {no predictions fail} -body {
    narsize::search::worst_noise {}
} -returnCodes error -result {search: no predictions}

test search-failures-order {failures come worst first in both orders} -body {
    set small [dict create name a where x value 1 limit 2 excess 0.1]
    set large [dict create name b where y value 1 limit 2 excess 0.4]
    set none [dict create name c where z value 1 limit 2 excess 0.0]
    list [lmap check [narsize::search::failures [list $small $large $none]] {dict get $check name}] \
        [lmap check [narsize::search::failures [list $none $large $small]] {dict get $check name}]
} -result {{b a} {b a}}

test search-verdict {a failing sizing is refused with the check that blocks it most} -body {
    set figures [passing]
    dict set figures idd_ma 2.5
    dict set figures peak_v 0.95
    dict set figures residual_pct 0.9
    set checks [lmap check [narsize::search::checks $sizing [dict create {tt 1.2 27} $figures]] {
        expr {[dict get $check name] eq "pm_deg" ? [continue] : $check}
    }]
    narsize::search::verdict $checks
} -match glob -result {search: no sizing found that meets every check: 2 of * fail, the farthest idd_ma at tt/1.2/27 with 2.5 against 1.95}

test search-verdict-none {a sizing that meets every check is not refused} -body {
    narsize::search::verdict [list [dict create name a where x value 1 limit 2 excess 0.0]]
} -result {}

test search-margin-rows {each check's least, greatest and count past its limit, in both orders} -body {
    set checks [list \
        [dict create name headroom_v where a value 0.04 limit 0.05 excess 0.2] \
        [dict create name headroom_v where b value 0.3 limit 0.05 excess 0.0] \
        [dict create name idd_ma where a value 1.96 limit 1.95 excess 0.005] \
        [dict create name idd_ma where b value 1.2 limit 1.95 excess 0.0] \
        [dict create name peak_v where a value 0.95 limit {0.93 1.07} excess 0.0]]
    list [narsize::search::margin_rows $checks] [lsort [narsize::search::margin_rows [lreverse $checks]]]
} -result [lrepeat 2 {{| headroom_v | at least 0.05 | 0.04 | 0.3 | 1 of 2 |} {| idd_ma | at most 1.95 | 1.2 | 1.96 | 1 of 2 |} {| peak_v | 0.93 to 1.07 | 0.95 | 0.95 | 0 of 1 |}}]

# SIZING FILE
proc sizing_file {name edits} {
    set lines [split [narsize::search::choice_text $::start] \n]
    foreach {pattern replacement} $edits {
        set index [lsearch -regexp $lines $pattern]
        if {$replacement eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index $replacement
        }
    }
    makeFile [join $lines \n] $name.search
}

test search-file-round-trip {the written sizing reads back as the same choice} -body {
    set again [narsize::search::read_choice [sizing_file round_trip {}]]
    expr {[narsize::search::counts $again] eq [dict get $sizing counts] && [dict get $again amplifiers] eq [dict get $start amplifiers]}
} -result 1

foreach {name edits message} {
    no_tau {^tau {}} {*has no tau}
    no_a1 {^a1 {}} {*has no a1}
    garbled {^tau {tau 36 ns}} {*garbled sizing line: tau 36 ns}
    twice {^a1 {a0 {pair_current 30 pair_length 0.7 output_current 150 miller_units 6}}} {*a second line for a0}
    unknown_order {^order {order rc-rc-cr}} {*unknown order rc-rc-cr*}
    short_tau {^tau {tau 24.9}} {*tau is not a number from 25 to 50: 24.9}
    garbled_current {^a2 {a2 {pair_current 3O pair_length 0.7 output_current 250 miller_units 4}}} {*a2 pair_current is not a number from 10 to 65: 3O}
    high_current {^a2 {a2 {pair_current 30 pair_length 0.7 output_current 401 miller_units 4}}} {*a2 output_current is not a number from 40 to 400: 401}
    wide_pair {^a2 {a2 {pair_current 70 pair_length 0.7 output_current 250 miller_units 4}}} {*a2 pair_current is not a number from 10 to 65: 70}
    long_native {^a2 {a2 {pair_current 30 pair_length 0.95 output_current 250 miller_units 4}}} {*a2 pair_length is not a number from 0.5 to 0.9: 0.95}
    no_gain {^stage_a0 {stage_a0 {capacitor 40}}} {*stage_a0 has no gain}
    extra {^order {order rc-cr-rc} ^tau {width 3}} {*unknown line width*}
    fractional_miller {^a1 {a1 {pair_current 30 pair_length 0.70 output_current 150 miller_units 10.9}}} {search: *.search:10: a1 miller_units is not a whole number: 10.9}
    word_miller {^a1 {a1 {pair_current 30 pair_length 0.70 output_current 150 miller_units ten}}} {search: *.search:10: a1 miller_units is not a number from 2 to 20: ten}
    fractional_capacitor {^stage_a1 {stage_a1 {capacitor 40.5 gain 0.8}}} {search: *.search:7: stage_a1 capacitor is not a whole number: 40.5}
    fractional_output {^output_capacitor {output_capacitor 20.2}} {search: *.search:5: output_capacitor is not a whole number: 20.2}
    off_grid_pair {^a2 {a2 {pair_current 62 pair_length 0.70 output_current 250 miller_units 4}}} {search: *.search:11: a2 pair_current is not a whole multiple of 5: 62}
    off_grid_output {^a2 {a2 {pair_current 30 pair_length 0.70 output_current 255 miller_units 4}}} {search: *.search:11: a2 output_current is not a whole multiple of 10: 255}
    off_grid_length {^a2 {a2 {pair_current 30 pair_length 0.72 output_current 250 miller_units 4}}} {search: *.search:11: a2 pair_length is not a whole multiple of 0.05: 0.72}
    high_zero {^a0 {a0 {pair_current 30 pair_length 0.70 output_current 120 miller_units 5 zero_share 1.05}}} {search: *.search:9: a0 zero_share is not a number from 0.2 to 1.0: 1.05}
    low_zero {^a0 {a0 {pair_current 30 pair_length 0.70 output_current 120 miller_units 5 zero_share 0.15}}} {search: *.search:9: a0 zero_share is not a number from 0.2 to 1.0: 0.15}
    off_grid_zero {^a0 {a0 {pair_current 30 pair_length 0.70 output_current 120 miller_units 5 zero_share 0.52}}} {search: *.search:9: a0 zero_share is not a whole multiple of 0.05: 0.52}
    word_zero {^a0 {a0 {pair_current 30 pair_length 0.70 output_current 120 miller_units 5 zero_share half}}} {search: *.search:9: a0 zero_share is not a number from 0.2 to 1.0: half}
} {
    test search-file-$name "a sizing file that is $name fails" -body {
        narsize::search::read_choice [sizing_file $name $edits]
    } -returnCodes error -match glob -result $message
}

test search-file-whole {a count written as 10.0 and a current as 60.0 read as 10 units and 60 uA} -body {
    set choice [narsize::search::read_choice [sizing_file whole \
        {^a1 {a1 {pair_current 60.0 pair_length 0.70 output_current 150 miller_units 10.0}}}]]
    set a1 [dict get $choice amplifiers a1]
    list [dict get $a1 miller_units] [expr {[dict get $a1 pair_current] == 60e-6}]
} -result {10 1}

test search-file-zero-share {an amplifier without zero_share keeps the rule's nulling resistor, and a share is read} -body {
    set choice [narsize::search::read_choice [sizing_file zero_share \
        {^a0 {a0 {pair_current 30 pair_length 0.70 output_current 120 miller_units 5 zero_share 0.45}}}]]
    list [dict get $choice amplifiers a0 zero_share] [dict get $choice amplifiers a1 zero_share]
} -result {0.45 1.0}

test search-file-zero-share-written {the written sizing gives each amplifier's share} -body {
    regexp -all -line {^a[012] .* zero_share 1\.00\}$} [narsize::search::choice_text $start]
} -result 3

test search-file-grid-sized {every pair current, length and output current on the search's grid sizes in whole microns} -body {
    set choice $start
    set refused {}
    for {set current 10} {$current <= 65} {incr current 5} {
        foreach length {0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9} {
            dict set choice amplifiers a2 pair_current [expr {double([format %de-6 $current])}]
            dict set choice amplifiers a2 pair_length $length
            if {[catch {narsize::ota::params_text a2 [dict get [narsize::search::sizing $choice] sizes a2]} message]} {
                lappend refused "$current uA $length um: $message"
            }
        }
    }
    for {set current 40} {$current <= 400} {incr current 10} {
        dict set choice amplifiers a2 output_current [expr {double([format %de-6 $current])}]
        if {[catch {narsize::ota::params_text a2 [dict get [narsize::search::sizing $choice] sizes a2]} message]} {
            lappend refused "output $current uA: $message"
        }
    }
    set refused
} -result {}

test search-file-missing {a missing sizing file fails} -body {
    narsize::search::read_choice [file join [temporaryDirectory] nosuch.search]
} -returnCodes error -match glob -result {search: no chain sizing at *nosuch.search}

# WORKERS
# Workers that answer as SCRIPT does, in place of the chain's.
proc with_workers {script body} {
    set folder [makeDirectory workers]
    makeFile $script chain_worker.tcl $folder
    set saved $narsize::search::folder
    set narsize::search::folder $folder
    try {
        narsize::search::start 2
        uplevel 1 $body
    } finally {
        narsize::search::stop
        set narsize::search::folder $saved
        removeDirectory workers
    }
}

test search-predict-shared {each point's answer comes back under its point when the workers share them} -body {
    with_workers {while {[gets stdin line] >= 0} {puts [list ok [list point [lrange $line 1 end]]]; flush stdout}} {
        narsize::search::predict design {{tt 1.2 27} {ss 1.08 -40} {ff 1.32 85}}
    }
} -result {{tt 1.2 27} {point {tt 1.2 27}} {ss 1.08 -40} {point {ss 1.08 -40}} {ff 1.32 85} {point {ff 1.32 85}}}

test search-predict-error {a point where the chain fails is an error naming it} -body {
    with_workers {while {[gets stdin line] >= 0} {puts [list error "singular network"]; flush stdout}} {
        narsize::search::predict design {{ss 1.08 -40}}
    }
} -returnCodes error -result {search: the chain fails at ss, 1.08, -40: singular network}

test search-predict-garbled {a garbled answer is an error} -body {
    with_workers {while {[gets stdin line] >= 0} {puts "done \{"; flush stdout}} {
        narsize::search::predict design {{ss 1.08 -40}}
    }
} -returnCodes error -result "search: a worker's answer is garbled: done \{"

test search-predict-ended {a worker that ends without an answer is an error} -body {
    with_workers {gets stdin line; exit 0} {
        narsize::search::predict design {{ss 1.08 -40}}
    }
} -returnCodes error -result {search: a worker ended without an answer for ss, 1.08, -40}

test search-predict-none {predictions without workers fail} -body {
    narsize::search::predict design {{ss 1.08 -40}}
} -returnCodes error -result {search: no workers started}

# SEARCH
# The optimiser on a stand-in chain whose noise falls with the filter's capacitance and whose
# supply rises with the amplifiers' currents, so that the cost has an interior optimum.
proc stand_in {design points} {
    set capacitance 0
    foreach name {cf0 c2a c2b} {
        incr capacitance [dict get $design filter $name]
    }
    set current 0.0
    foreach amplifier {a0 a1 a2} {
        set current [expr {$current + [dict get $design $amplifier load width] * 0.5e-3}]
    }
    set predictions [dict create]
    foreach point $points {
        set figures [passing_point $point]
        dict set figures noise_uv [expr {3000.0 / sqrt($capacitance)}]
        dict set figures idd_ma [expr {0.2 + $current + 0.004 * $capacitance}]
        dict set predictions $point $figures
    }
    return $predictions
}

test search-run-stand-in {the search lowers the cost and the excess from its start on the stand-in chain and stays inside its supply} -body {
    rename ::narsize::search::predict ::narsize::search::predict_chain
    proc ::narsize::search::predict {design points} {stand_in $design $points}
    set narsize::search::cache [dict create]
    try {
        set first [narsize::search::evaluate $start]
        set result [narsize::search::run rc-cr-rc [narsize::search::point $start] 40]
    } finally {
        rename ::narsize::search::predict {}
        rename ::narsize::search::predict_chain ::narsize::search::predict
    }
    set supply [dict get [lindex [dict values [dict get $result predictions]] 0] idd_ma]
    list [expr {[dict get $result cost] < [dict get $first cost]}] [expr {$supply <= 1.95}] \
        [expr {[dict get $result excess] <= [dict get $first excess]}]
} -result {1 1 1}

test search-run-starts {the best of two starts costs no more than the first start alone, and names its start} -body {
    rename ::narsize::search::predict ::narsize::search::predict_chain
    proc ::narsize::search::predict {design points} {stand_in $design $points}
    try {
        set narsize::search::cache [dict create]
        set one [narsize::search::run rc-cr-rc [narsize::search::point $start] 10 1]
        set narsize::search::cache [dict create]
        set two [narsize::search::run rc-cr-rc [narsize::search::point $start] 10 2]
    } finally {
        rename ::narsize::search::predict {}
        rename ::narsize::search::predict_chain ::narsize::search::predict
    }
    list [expr {[dict get $two cost] <= [dict get $one cost]}] [dict get $one start] [expr {[dict get $two start] in {1 2}}] \
        [llength [dict get $two ends]] [expr {[dict get $two cost] == [tcl::mathfunc::min {*}[dict get $two ends]]}]
} -result {1 1 1 2 1}

test search-run-narrowed-grid {in a range narrowed to 10 %, the simplex reaches another output current than the start's} -body {
    rename ::narsize::search::predict ::narsize::search::predict_chain
    proc ::narsize::search::predict {design points} {stand_in $design $points}
    try {
        set narsize::search::cache [dict create]
        narsize::search::narrow $start 0.1
        narsize::search::run rc-cr-rc [narsize::search::point $start] 3 1
        set currents [lsort -unique [lmap choice [dict keys $narsize::search::cache] {
            dict get $choice amplifiers a0 output_current
        }]]
    } finally {
        rename ::narsize::search::predict {}
        rename ::narsize::search::predict_chain ::narsize::search::predict
        set narsize::search::narrowed [dict create]
        set narsize::search::origin [dict create]
        set narsize::search::step ""
    }
    expr {[llength $currents] > 1}
} -result 1

test search-settling {the least cost before and after the last evaluations, in both orders of the costs} -body {
    set saved $narsize::search::history
    try {
        set narsize::search::history {9.0 8.0 8.0 7.5 7.5}
        set falling [narsize::search::settling 3]
        set narsize::search::history {5.0 5.0 5.0 5.0 5.0}
        set flat [narsize::search::settling 4]
    } finally {
        set narsize::search::history $saved
    }
    list $falling $flat
} -result {{8.0 7.5} {5.0 5.0}}

test search-settling-few {fewer evaluations than the last steps asked for fail} -body {
    set saved $narsize::search::history
    set narsize::search::history {3.0 2.0}
    try {
        narsize::search::settling 20
    } finally {
        set narsize::search::history $saved
    }
} -returnCodes error -result {search: 2 evaluations, too few to see the last 20}

# SIZE
# narsize size on a sizing file, with the chain model's figures at every point given by FIGURES, a
# command prefix called with the point.
proc size_with {figures path folder {calibration ""} {round {}}} {
    rename ::narsize::search::predict ::saved_predict
    proc ::narsize::search::predict {design points} [string map [list @figures@ $figures] {
        set predictions [dict create]
        foreach point $points {
            dict set predictions $point [@figures@ $point]
        }
        return $predictions
    }]
    try {
        narsize::main size -search $path -design $folder -report "" -jobs 1 -lut [file join $::root build lut] \
            -calibration $calibration {*}$round
    } finally {
        rename ::narsize::search::predict ""
        rename ::saved_predict ::narsize::search::predict
    }
}

proc passing_at {point} {
    passing_point $point
}

proc over_supply_at {point} {
    set figures [passing_point $point]
    if {$point eq {ff 1.32 85}} {
        dict set figures idd_ma 1.96
    }
    return $figures
}

test search-size-round-trip {size writes the params of a sizing that meets every check, and they read back as its design} -body {
    set folder [makeDirectory size_round_trip]
    set path [sizing_file size_round_trip {}]
    size_with passing_at $path $folder
    set again [narsize::chain::read_design $folder]
    set design [dict get $sizing design]
    set apart {}
    foreach key {filter order output_capacitor a0 a1 a2} {
        if {[dict get $again $key] ne [dict get $design $key]} {
            lappend apart $key
        }
    }
    list [lsort [glob -tails -directory $folder *.params]] $apart
} -cleanup {
    removeDirectory size_round_trip
} -result {{filter.params ota_a0.params ota_a1.params ota_a2.params shaper.params} {}}

test search-size-refused {size refuses a sizing 10 uA over the supply margin at one point, naming it, and writes nothing} -body {
    set folder [makeDirectory size_refused]
    set path [sizing_file size_refused {}]
    set code [catch {size_with over_supply_at $path $folder} message]
    list $code $message [glob -nocomplain -directory $folder *]
} -cleanup {
    removeDirectory size_refused
} -match glob -result {1 {size: the sizing in *size_refused.search fails 1 of the search's * checks at the 27 points, the farthest idd_ma at ff/1.32/85 with 1.96 against 1.95} {}}

test search-size-jobs {a number of workers that is not a whole number is a usage error} -body {
    narsize::main size -search [sizing_file size_jobs {}] -jobs two -report ""
} -returnCodes error -result {size: -jobs needs a whole number, 0 for one a core}

# COMMAND
test search-command-order {an unknown order is a usage error} -body {
    narsize::main search -order rc-rc-cr
} -returnCodes error -result {search: unknown order rc-rc-cr: must be one of cr-rc-rc, rc-cr-rc}

test search-command-order-conflict {an order other than the start's is refused before the search runs} -body {
    narsize::main search -order cr-rc-rc -start [file join $root tests cases search start.search] -label test -report ""
} -returnCodes error -match glob -result {search: -order cr-rc-rc is not the order rc-cr-rc of the start *start.search}

test search-command-iterations {a number of iterations that is not a whole number is a usage error} -body {
    narsize::main search -iterations 1.5
} -returnCodes error -result {search: -iterations needs a whole number of at least 1}

test search-command-jobs {a negative count of workers is a usage error} -body {
    narsize::main search -jobs -1
} -returnCodes error -result {search: -jobs needs a whole number, 0 for one a core}

# A calibration with a ratio of 1 and a difference of 0 at every point but PLACE, where the supply
# takes RATIO.
proc supply_calibration {name place ratio} {
    set corrections [dict create]
    foreach point [narsize::search::all_points] {
        dict set corrections $point [dict create peaking_ns {ratio 1.0} peak_v {ratio 1.0} noise_uv {ratio 1.0} \
            idd_ma [list ratio [expr {$point eq $place ? $ratio : 1.0}]] residual_pct {difference 0.0}]
    }
    package require narsize::calibrate
    makeFile [narsize::calibrate::file_text 0.1 $corrections "supply corrected"] $name.calibration
}

test search-command-step-alone {a step share without a calibration is a usage error} -body {
    narsize::main search -step 0.1
} -returnCodes error -result {search: -step needs a -calibration}

test search-command-step-over {a step share past the rounds' 10 % is a usage error} -body {
    set path [supply_calibration step_over {} 1.0]
    narsize::main search -start [file join $::root tests cases search start.search] -calibration $path -step 0.11 -report ""
} -returnCodes error -result {search: -step needs a share above 0 and at most the rounds' 0.1: 0.11}

test search-command-starts {no starts is a usage error} -body {
    narsize::main search -starts 0
} -returnCodes error -result {search: -starts needs a whole number of at least 1}

test search-command-penalty {a penalty that is not a positive number is a usage error} -body {
    narsize::main search -penalty -5
} -returnCodes error -result {search: -penalty needs a positive number}

test search-size-calibrated {size refuses a sizing whose supply the calibration carries past the margin at one point} -body {
    set folder [makeDirectory size_calibrated]
    set path [sizing_file size_calibrated {}]
    set code [catch {size_with passing_at $path $folder [supply_calibration size_calibrated {ff 1.32 85} 1.31]} message]
    list $code $message [glob -nocomplain -directory $folder *]
} -cleanup {
    removeDirectory size_calibrated
    set narsize::search::corrections [dict create]
} -match glob -result {1 {size: the sizing in *size_calibrated.search fails 1 of the search's * checks at the 27 points, the farthest idd_ma at ff/1.32/85 with 1.965 against 1.95} {}}

test search-size-calibrated-under {size writes a sizing whose corrected supply stays just under the margin} -body {
    set folder [makeDirectory size_under]
    set path [sizing_file size_under {}]
    size_with passing_at $path $folder [supply_calibration size_under {ff 1.32 85} 1.29]
    llength [glob -directory $folder *.params]
} -cleanup {
    removeDirectory size_under
    set narsize::search::corrections [dict create]
} -result 5

test search-size-unmet {size -unmet writes the params of a sizing that fails a check} -body {
    set folder [makeDirectory size_round]
    set path [sizing_file size_round {}]
    size_with over_supply_at $path $folder "" -unmet
    llength [glob -directory $folder *.params]
} -cleanup {
    removeDirectory size_round
} -result 5

# FLOW
test search-flow-margins {the flow's sizing meets every check of the search at the 27 points, corrected by its benches} -body {
    set saved $narsize::search::corrections
    narsize::search::take_calibration [file join $::root design chain.calibration]
    set choice [narsize::search::read_choice [file join $::root design chain.search]]
    set sizing [narsize::search::sizing $choice]
    narsize::search::start 2
    try {
        set predictions [narsize::search::calibrated [narsize::search::predict [dict get $sizing design] [narsize::search::all_points]]]
    } finally {
        narsize::search::stop
        set narsize::search::corrections $saved
        narsize::search::guard ""
    }
    set failed [narsize::search::failures [narsize::search::checks $sizing $predictions]]
    set counts [dict create]
    foreach check $failed {
        dict incr counts [dict get $check name]
    }
    set farthest [lmap name [dict keys $counts] {
        set worst [lindex [lmap check $failed {expr {[dict get $check name] eq $name ? $check : [continue]}}] 0]
        format "%s %d past, farthest %.4g at %s" $name [dict get $counts $name] [dict get $worst value] [dict get $worst where]
    }]
    lsort $farthest
} -result {}

cleanupTests
