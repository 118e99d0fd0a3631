package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ota]
lappend auto_path [file join $root narsize]
package require narsize::ota
set narsize::ota::folder [file join $root build lut]

proc targets {name} {
    narsize::ota::read_targets [file join $::cases $name.targets]
}

proc values {} {
    narsize::filter::from_counts [narsize::ota::read_filter [file join $::cases good.filter]]
}

# TARGETS
test ota-targets {the targets give the three amplifiers} -body {
    lsort [dict keys [targets good]]
} -result {a0 a1 a2}

foreach {name message} {
    missing {ota: no sizing targets for a2}
    garbled {ota: *garbled.targets:4: garbled target line: a2 pair_current 25}
} {
    test ota-targets-$name "targets that are $name fail" -body {
        targets $name
    } -returnCodes error -match glob -result $message
}

test ota-filter-read {the filter params give nine counts} -body {
    dict size [narsize::ota::read_filter [file join $cases good.filter]]
} -result 9

foreach {name message} {
    missing {ota: filter params have no r1b}
    garbled {ota: *garbled.filter:9: the count of r2b is not a number: 1O}
} {
    test ota-filter-$name "filter params that are $name fail" -body {
        narsize::ota::read_filter [file join $cases $name.filter]
    } -returnCodes error -match glob -result $message
}

# NOISE TABLE
# The noise of a native device read from the noise table in the case folder NAME alone.
proc noise_from {name} {
    set saved $narsize::ota::folder
    set narsize::ota::folder [file join $::cases $name]
    unset -nocomplain narsize::ota::noise_tables
    try {
        narsize::ota::noise_of nfet_03v3_nvt tt 27 0.5 10
    } finally {
        set narsize::ota::folder $saved
        unset -nocomplain narsize::ota::noise_tables
    }
}

foreach {name message} {
    noise_nan {ota: */noise_nan/nfet_03v3_nvt_noise.csv:3: not a number: nan}
    noise_inf {ota: */noise_inf/nfet_03v3_nvt_noise.csv:3: not a number: inf}
    noise_short {ota: */noise_short/nfet_03v3_nvt_noise.csv:2: 8 values instead of 9}
    nosuch {ota: no noise table */nosuch/nfet_03v3_nvt_noise.csv}
} {
    test ota-$name "a noise table case $name fails" -body {
        noise_from $name
    } -returnCodes error -match glob -result $message
}

# SIZING
# The targets reader refuses these lengths too, so the sizer is given them directly.
test ota-native-long {a native pair at 1 um is refused (design review m3)} -body {
    set targets [targets good]
    dict set targets a1 pair_length 1.0
    narsize::ota::size a1 $targets 20e6 [narsize::ota::stage a1 [values]]
} -returnCodes error -result {ota: a1: a native length of 1.0 um is outside the modelled 0.5 to 0.9 um (design review m3)}

test ota-native-short {a native pair at 0.45 um is refused} -body {
    set targets [targets good]
    dict set targets a1 pair_length 0.45
    narsize::ota::size a1 $targets 20e6 [narsize::ota::stage a1 [values]]
} -returnCodes error -match glob -result {ota: a1: a native length of 0.45 um is outside*}

test ota-gbw-within-budget {A2 at 40 MHz fits a ceiling equal to the current it needs} -body {
    set stage [narsize::ota::stage a2 [values]]
    set needed [dict get [narsize::ota::size a2 [targets good] 40e6 $stage] output_current]
    set targets [targets good]
    dict set targets a2 output_ceiling [expr {$needed * 1e6}]
    expr {[dict get [narsize::ota::size a2 $targets 40e6 $stage] output_current] == $needed}
} -result 1

test ota-gbw-past-budget {A2 at 40 MHz is refused with a ceiling one step under what it needs} -body {
    set stage [narsize::ota::stage a2 [values]]
    set needed [dict get [narsize::ota::size a2 [targets good] 40e6 $stage] output_current]
    set targets [targets good]
    dict set targets a2 output_ceiling [expr {$needed * 1e6 - 10}]
    narsize::ota::size a2 $targets 40e6 $stage
} -returnCodes error -match glob -result {ota: a2: a GBW of 40 MHz needs more than the * uA output current ceiling}

test ota-missing-table {a missing device table fails} -body {
    set saved $narsize::ota::folder
    set narsize::ota::folder [file join $cases nosuch]
    set narsize::ota::tables [dict create]
    try {
        narsize::ota::size a2 [targets good] 40e6 [narsize::ota::stage a2 [values]]
    } finally {
        set narsize::ota::folder $saved
    }
} -returnCodes error -match glob -result {lut: no table *}

test ota-missing-corner {a corner without tables fails} -body {
    set stage [narsize::ota::stage a2 [values]]
    narsize::ota::predict_point a2 [narsize::ota::size a2 [targets good] 40e6 $stage] $stage sf 27
} -returnCodes error -match glob -result {lut: corner sf was not swept*}

test ota-zero-resistor-least {a nulling resistor under 1.23 kOhm is drawn at 0.8 um, the least Magic's rules pass} -body {
    list [narsize::ota::zero_length 500] [narsize::ota::zero_length 1229] [narsize::ota::zero_length 2338]
} -result {0.8 0.8 1.55}

test ota-ordered-stage {in the order RC-CR-RC A1 is loaded by A0's Cin and A0 by R1b, and A2 keeps its load} -body {
    set v [values]
    set a1 [narsize::ota::ordered_stage a1 $v rc-cr-rc]
    set a0 [narsize::ota::ordered_stage a0 $v rc-cr-rc]
    set a2 [narsize::ota::ordered_stage a2 $v rc-cr-rc]
    list [expr {[dict get $a1 load_c] == [dict get $v cin]}] [dict get $a1 load_r] \
        [expr {[dict get $a0 load_r] == [dict get $v r1b]}] [dict get $a0 load_c] \
        [expr {$a2 eq [narsize::ota::stage a2 $v]}]
} -result {1 0.0 1 0.0 1}

# 2000 (1.95 - 0.0592) / 5.674 + 2 x 188.2 / (5.674 + 1.41) = 666.5 + 53.1 ohm, by the kit's
# res_xhigh_po subcircuit, and 136.2 ohm of heads on the narrow body.
test ota-zero-resistance-hand {the nulling resistance of a body is the kit's body and heads} -body {
    list [format %.1f [narsize::ota::zero_resistance 5.73 1.95]] [format %.1f [narsize::ota::zero_resistance 1.41 0.0592]]
} -result {719.6 136.2}

test ota-zero-resistance-width {a body width the kit's nulling resistors lack fails} -body {
    narsize::ota::zero_resistance 2.85 1.0
} -returnCodes error -result {ota: no nulling resistor of width 2.85 um: must be one of 1.41, 5.73}

test ota-zero-length-wide {the wide body's length for 720 ohm is 1.95 um, and 0.8 um at least} -body {
    list [narsize::ota::zero_length 720 5.73] [narsize::ota::zero_length 100 5.73]
} -result {1.95 0.8}

test ota-null-zero-share {a share of the rule's resistance under the narrow body's least takes the wide body, and one over it the narrow} -body {
    set stage [narsize::ota::stage a2 [values]]
    set sizes [narsize::ota::size a2 [targets good] 40e6 $stage]
    set rule [expr {[dict get [narsize::ota::null_zero $sizes $stage 1.0] zero_resistance]}]
    set low [narsize::ota::null_zero $sizes $stage [expr {1000.0 / $rule}]]
    set high [narsize::ota::null_zero $sizes $stage [expr {1300.0 / $rule}]]
    list [dict get $low zero_width] [expr {abs([dict get $low zero_resistance] - 1000) < 15}] \
        [dict get $high zero_width] [expr {abs([dict get $high zero_resistance] - 1300) < 80}]
} -result {5.73 1 1.41 1}

# WORST CORNER
test ota-worst-corner-both-orders {the cascade's worst corner is found in either order} -body {
    set slow [dict create {tt 27} 1.0 {ss -40} 2.0]
    set fast [dict create {ss -40} 2.0 {tt 27} 1.0]
    list [lrange [narsize::ota::window_margin 36e-9 20e-9 9e-9 9e-9 $slow] 1 2] \
        [lrange [narsize::ota::window_margin 36e-9 20e-9 9e-9 9e-9 $fast] 1 2]
} -result {{ss -40} {ss -40}}

# CASCADE WINDOW
# Stages at one RC of 50 ns with the resistor drift and a 1 ns A0 pole: -40 C leaves the residual
# limit, 85 C peaks early and 27 C holds.
proc cascade {order} {
    set values [dict create rf0 25e3 cf0 2e-12]
    set designs [dict create]
    foreach key $order {
        lassign $key process temp
        set rc [expr {50e-9 * [narsize::resistor_model::factor $temp]}]
        dict set designs a0 predictions $key tau_s 1e-9
        dict set designs a1 predictions $key tau_s $rc
        dict set designs a2 predictions $key tau_s $rc
    }
    set found {}
    foreach row [narsize::ota::cascade_window $designs $values] {
        lappend found [list [dict get $row process] [dict get $row temp] [dict get $row held] [dict get $row marks]]
    }
    lsort -index 1 -integer $found
}

test ota-cascade-window {each point is held or marked by the window} -body {
    cascade {{tt 27} {ss -40} {ff 85}}
} -result {{ss -40 0 {{residual high}}} {tt 27 1 {}} {ff 85 0 {{peak early}}}}

test ota-cascade-window-order {the marks do not depend on the order of the points} -body {
    expr {[cascade {{ff 85} {tt 27} {ss -40}}] eq [cascade {{tt 27} {ss -40} {ff 85}}]}
} -result 1

test ota-params-round-trip {an amplifier's params give back the sizes it was written from} -body {
    set stage [narsize::ota::stage a2 [values]]
    set sizes [narsize::ota::size a2 [targets good] 40e6 $stage]
    set path [makeFile [narsize::ota::params_text a2 $sizes] round.params]
    set back [narsize::ota::sizes_of [narsize::ota_cell::read_params $path]]
    removeFile round.params
    set same {}
    foreach key {pair_current pair_width cascode_width fold_width sink_width output_current driver_width load_width miller_units zero_length} {
        lappend same [expr {abs([dict get $back $key] - [dict get $sizes $key]) <= 1e-9 * max(1, abs([dict get $sizes $key]))}]
    }
    set same
} -result {1 1 1 1 1 1 1 1 1 1}

test ota-fingers {a width splits into the whole-micron fingers nearest the target width, in both directions} -body {
    list [narsize::ota::fingers 20 5] [narsize::ota::fingers 52 5] [narsize::ota::fingers 32 6] [narsize::ota::fingers 7 6]
} -result {4 13 4 1}

test ota-fingers-fraction {a width that is not whole microns fails} -body {
    narsize::ota::fingers 5.2 5
} -returnCodes error -result {ota: a width of 5.2 um is not a whole number of microns}

cleanupTests
