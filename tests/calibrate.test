package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::calibrate
package require narsize::search

# A point's figures, model or bench, with FIGURE at VALUE
proc figures {args} {
    dict merge {peaking_ns 100.0 peak_v 1.0 residual_pct 0.5 noise_uv 300.0 idd_ma 1.5} $args
}

# CORRECTIONS
test calibrate-own-ratio {each point is corrected by its own ratio, with the points in either order} -body {
    set cold {ss 1.08 -40}
    set hot {ff 1.32 85}
    set results {}
    foreach order [list [list $cold $hot] [list $hot $cold]] {
        set model [dict create]
        set bench [dict create]
        foreach point $order {
            dict set model $point [figures]
            dict set bench $point [figures peaking_ns [expr {$point eq $cold ? 110.0 : 95.0}]]
        }
        set corrections [narsize::calibrate::corrections $model $bench]
        set fresh [dict create $cold [figures peaking_ns 120.0] $hot [figures peaking_ns 120.0]]
        set corrected [narsize::calibrate::corrected $fresh $corrections]
        lappend results [format %.2f [dict get $corrected $cold peaking_ns]] [format %.2f [dict get $corrected $hot peaking_ns]]
    }
    set results
} -result {132.00 114.00 132.00 114.00}

test calibrate-ratio-kinds {peak time, peak, noise and supply take ratios and the residual a difference} -body {
    dict get [narsize::calibrate::corrections [dict create {tt 1.2 27} [figures]] \
        [dict create {tt 1.2 27} [figures peak_v 1.05 residual_pct 0.3]]] {tt 1.2 27}
} -result {peaking_ns {ratio 1.0} peak_v {ratio 1.05} noise_uv {ratio 1.0} idd_ma {ratio 1.0} residual_pct {difference -0.2}}

test calibrate-residual-sign {a residual is corrected by its difference, across a change of sign} -body {
    set corrections [narsize::calibrate::corrections [dict create {tt 1.2 27} [figures residual_pct 0.05]] \
        [dict create {tt 1.2 27} [figures residual_pct -0.02]]]
    format %.3f [dict get [narsize::calibrate::corrected [dict create {tt 1.2 27} [figures residual_pct 0.03]] $corrections] \
        {tt 1.2 27} residual_pct]
} -result -0.040

test calibrate-missing-figure {a bench figure missing at a point stops the round and names the point} -body {
    narsize::calibrate::corrections [dict create {ss 1.08 -40} [figures]] [dict create {ss 1.08 -40} [dict remove [figures] noise_uv]]
} -returnCodes error -result {calibrate: the benches give no noise_uv at ss, 1.08, -40}

test calibrate-garbled-figure {a bench figure that is not a number stops the round} -body {
    narsize::calibrate::corrections [dict create {ss 1.08 -40} [figures]] [dict create {ss 1.08 -40} [figures idd_ma nan]]
} -returnCodes error -result {calibrate: the benches give no idd_ma at ss, 1.08, -40}

test calibrate-missing-point {a point that the benches did not run stops the round and names it} -body {
    narsize::calibrate::corrections [dict create {ff 1.32 85} [figures]] [dict create {ss 1.08 -40} [figures]]
} -returnCodes error -result {calibrate: the benches have no run at ff, 1.32, 85}

test calibrate-zero {a model figure of 0 has no ratio} -body {
    narsize::calibrate::corrections [dict create {tt 1.2 27} [figures idd_ma 0]] [dict create {tt 1.2 27} [figures]]
} -returnCodes error -result {calibrate: the model's idd_ma is 0 at tt, 1.2, 27, so it has no ratio}

test calibrate-uncorrected {a prediction at a point without a correction fails} -body {
    narsize::calibrate::corrected [dict create {tt 1.2 27} [figures]] [dict create]
} -returnCodes error -result {calibrate: no correction at tt, 1.2, 27}

# STEP SHARE
proc shifted {kind before after} {
    set old [dict create {tt 1.2 27} [dict create peak_v [list $kind $before]]]
    set new [dict create {tt 1.2 27} [dict create peak_v [list $kind $after]]]
    narsize::calibrate::next_step 0.1 $old $new
}

test calibrate-step-kept {a ratio that shifts 0.99 % either way keeps the step} -body {
    list [shifted ratio 1.0 1.0099] [shifted ratio 1.0 0.9901]
} -result {0.1 0.1}

test calibrate-step-halved {a ratio that shifts 1.01 % either way halves the step} -body {
    list [shifted ratio 1.0 1.0101] [shifted ratio 1.0 0.9899]
} -result {0.05 0.05}

test calibrate-step-difference {a difference that shifts 0.011 point halves the step, 0.009 point keeps it} -body {
    list [shifted difference -0.2 -0.189] [shifted difference -0.2 -0.209]
} -result {0.05 0.1}

# AGREEMENT
test calibrate-agreement {a bench 0.99 % off the prediction agrees, 1.01 % off on either side does not} -body {
    set predictions [dict create {tt 1.2 27} [figures] {ss 1.08 -40} [figures]]
    set benches [dict create {tt 1.2 27} [figures peak_v 1.0099 peaking_ns 98.0] {ss 1.08 -40} [figures peak_v 0.9901]]
    lmap entry [narsize::calibrate::disagreements $predictions $benches] {
        list [lindex $entry 0] [lindex $entry 1] [format %.4f [lindex $entry 2]]
    }
} -result {{{tt 1.2 27} peaking_ns 0.0204}}

test calibrate-agreement-missing {a bench without the peak at a point fails} -body {
    narsize::calibrate::disagreements [dict create {tt 1.2 27} [figures]] [dict create {tt 1.2 27} [dict remove [figures] peak_v]]
} -returnCodes error -result {calibrate: the benches give no peak_v at tt, 1.2, 27}

# FILE
set corrections [narsize::calibrate::corrections [dict create {tt 1.2 27} [figures] {ss 1.08 -40} [figures]] \
    [dict create {tt 1.2 27} [figures peak_v 1.05] {ss 1.08 -40} [figures residual_pct 0.4]]]

test calibrate-file-round-trip {the file gives back its step share and corrections} -body {
    set path [makeFile [narsize::calibrate::file_text 0.05 $corrections "a header"] round.calibration]
    set read [narsize::calibrate::read_file $path]
    list [dict get $read step] [expr {[dict get $read corrections] eq $corrections}]
} -result {0.05 1}

test calibrate-file-peak-error {the file gives back the peak's measured error, and none where it has none} -body {
    set with [narsize::calibrate::read_file [makeFile [narsize::calibrate::file_text 0.05 $corrections "a header" 0.012] with.calibration]]
    set without [narsize::calibrate::read_file [makeFile [narsize::calibrate::file_text 0.05 $corrections "a header"] without.calibration]]
    list [dict get $with peak_error] [dict get $without peak_error]
} -result {0.012 {}}

# ERROR
test calibrate-error-largest {the peak's error is the largest share apart at any point, in both orders of the points} -body {
    set predictions [dict create {tt 1.2 27} [figures peak_v 1.0] {ss 1.08 -40} [figures peak_v 0.95]]
    set one [dict create {tt 1.2 27} [figures peak_v 0.99] {ss 1.08 -40} [figures peak_v 1.0]]
    set two [dict create {ss 1.08 -40} [figures peak_v 1.0] {tt 1.2 27} [figures peak_v 0.99]]
    list [format %.4f [narsize::calibrate::measured_error $predictions $one peak_v]] \
        [format %.4f [narsize::calibrate::measured_error [dict create {ss 1.08 -40} [figures peak_v 0.95] {tt 1.2 27} [figures peak_v 1.0]] $two peak_v]]
} -result {0.0500 0.0500}

test calibrate-error-missing {a point without the figure in the benches fails, named} -body {
    narsize::calibrate::measured_error [dict create {tt 1.2 27} [figures]] [dict create {tt 1.2 27} [dict remove [figures] peak_v]] peak_v
} -returnCodes error -result {calibrate: the benches give no peak_v at tt, 1.2, 27}

foreach {name text message} {
    no-step {point {tt 1.2 27} {peaking_ns {ratio 1} peak_v {ratio 1} noise_uv {ratio 1} idd_ma {ratio 1} residual_pct {difference 0}}}
        {*: no step share}
    step-over {step 1.5}
        {*:1: neither a step share of at most 1, a peak error under 0.5 nor a point's corrections: step 1.5}
    step-zero {step 0}
        {*:1: neither a step share of at most 1, a peak error under 0.5 nor a point's corrections: step 0}
    peak-error-large {step 0.1
peak_error 0.5}
        {*:2: neither a step share of at most 1, a peak error under 0.5 nor a point's corrections: peak_error 0.5}
    peak-error-word {step 0.1
peak_error small}
        {*:2: neither a step share of at most 1, a peak error under 0.5 nor a point's corrections: peak_error small}
    no-point {step 0.1}
        {*: no point's corrections}
    wrong-kind {point {tt 1.2 27} {peaking_ns {difference 1} peak_v {ratio 1} noise_uv {ratio 1} idd_ma {ratio 1} residual_pct {difference 0}}}
        {*:1: no ratio for peaking_ns: *}
    missing-figure {point {tt 1.2 27} {peaking_ns {ratio 1} peak_v {ratio 1} noise_uv {ratio 1} residual_pct {difference 0}}}
        {*:1: no ratio for idd_ma: *}
    garbled {point {tt 1.2 27} {peaking_ns {ratio x} peak_v {ratio 1} noise_uv {ratio 1} idd_ma {ratio 1} residual_pct {difference 0}}}
        {*:1: no ratio for peaking_ns: *}
} {
    test calibrate-file-$name "a calibration file with $name fails" -body {
        narsize::calibrate::read_file [makeFile $text $name.calibration]
    } -returnCodes error -match glob -result $message
}

test calibrate-file-missing {a missing calibration file fails} -body {
    narsize::calibrate::read_file [file join [temporaryDirectory] none.calibration]
} -returnCodes error -match glob -result {calibrate: no calibration *none.calibration}

# SEARCH
set start [narsize::search::read_choice [file join $root tests cases search start.search]]

test calibrate-search-narrow {a narrowed range holds each variable within the share of its start, inside its own range} -body {
    narsize::search::narrow $start 0.1
    try {
        set tau [narsize::search::range tau]
        set value [dict get $start tau]
        list [expr {abs([lindex $tau 0] / $value - 0.9) < 1e-9}] [expr {abs([lindex $tau 1] / $value - 1.1) < 1e-9}]
    } finally {
        set narsize::search::narrowed [dict create]
        set narsize::search::origin [dict create]
    }
} -result {1 1}

test calibrate-search-zero {a variable at 0 keeps 0 through a narrowed round, and its step check passes} -body {
    set zero $start
    dict set zero output_capacitor 0
    narsize::search::narrow $zero 0.1
    try {
        set back [narsize::search::choice [narsize::search::point $zero] [dict get $zero order]]
        set check [lsearch -inline -index 1 [lmap check [narsize::search::step_checks $back] {
            list [dict get $check name] [dict get $check where] [dict get $check excess]
        }] output_capacitor]
        list [dict get $back output_capacitor] [lindex $check 2]
    } finally {
        set narsize::search::narrowed [dict create]
        set narsize::search::origin [dict create]
    }
} -result {0 0.0}

# The step checks of START with TAU moved by SHARE, against a 10 % step
proc tau_moved {share} {
    narsize::search::narrow $::start 0.1
    try {
        set moved $::start
        dict set moved tau [expr {[dict get $::start tau] * (1 + $share)}]
        set check [lsearch -inline -index 3 [lmap check [narsize::search::step_checks $moved] {
            list [dict get $check name] [dict get $check excess] [dict get $check value] [dict get $check where]
        }] tau]
        expr {[lindex $check 1] > 0}
    } finally {
        set narsize::search::narrowed [dict create]
        set narsize::search::origin [dict create]
    }
}

test calibrate-search-step {a variable moved 9.9 % either way passes its step check, 10.1 % either way is refused} -body {
    list [tau_moved 0.099] [tau_moved -0.099] [tau_moved 0.101] [tau_moved -0.101]
} -result {0 0 1 1}

test calibrate-search-uncalibrated {a search without a calibration has no step checks and leaves its predictions alone} -body {
    list [narsize::search::step_checks $start] [narsize::search::calibrated {{tt 1.2 27} {peak_v 1.0}}]
} -result {{} {{tt 1.2 27} {peak_v 1.0}}}

test calibrate-search-corrected {a calibrated search corrects every prediction it checks} -body {
    set narsize::search::corrections $corrections
    try {
        dict get [narsize::search::calibrated [dict create {tt 1.2 27} [figures peak_v 0.9]]] {tt 1.2 27} peak_v
    } finally {
        set narsize::search::corrections [dict create]
    }
} -result 0.9450000000000001

cleanupTests
