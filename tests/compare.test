package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases compare]
lappend auto_path [file join $root narsize]
package require narsize
package require narsize::compare
package require narsize::filter
package require narsize::ota
set narsize::ota::folder [file join $root build lut]

set library models.lib
set network [narsize::filter::from_counts [dict get [narsize::filter::optimise 19.8e-12 0.8] counts]]
set channel [open [file join $root xschem ota_a2.spice] r]
set ota_a2 [read $channel]
close $channel

# A run folder of the log CASE, the exit status STATUS and the error output ERROR.
proc run_folder {name case status {error ""}} {
    set folder [makeDirectory compare_$name]
    file copy -force [file join $::cases $case] [file join $folder run.log]
    set channel [open [file join $folder run.err] w]
    if {$error ne ""} {
        set source [open [file join $::cases $error] r]
        puts -nonewline $channel [read $source]
        close $source
    }
    close $channel
    if {$status ne "none"} {
        set channel [open [file join $folder status] w]
        puts $channel $status
        close $channel
    }
    return $folder
}

# The figures of a finished run folder as a sweep takes them: judged by the runner, then parsed.
proc figures_of {folder} {
    narsize::compare::parse [narsize::spice::check $folder] $folder
}

# The predictions of the fixture, one amplifier and point a line.
proc fixture {amplifier process vdd temp} {
    set channel [open [file join $::cases predictions.txt] r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string index $line 0] eq "#" || [llength $line] != 5} {
            continue
        }
        if {[lrange $line 0 3] eq [list $amplifier $process $vdd $temp]} {
            return [lindex $line 4]
        }
    }
    error "no fixture prediction of $amplifier at $process, $vdd V, $temp C"
}

proc row {predicted measured} {
    dict create target "" predicted $predicted ngspice $measured
}

proc rows {args} {
    set rows [dict create]
    foreach figure $narsize::compare::figures {
        dict set rows $figure [row 1 1]
    }
    foreach {figure predicted measured} $args {
        dict set rows $figure [row $predicted $measured]
    }
    return $rows
}

# DECKS
test compare-deck-benches {a deck has the open-loop, loop and stage benches, each with its own supply} -body {
    set deck [narsize::compare::deck a2 tt 1.2 27 $ota_a2 $network $library]
    list [regexp -all -line {^x(open|loop|stage) .* ota_a2$} $deck] [regexp -all -line {^vdd(open|loop|stage) \S+ 0 1.2$} $deck] \
        [regexp -line {^\.lib \S+ tt$} $deck] [regexp -line {^\.temp 27$} $deck] [regexp -line {^\.options rshunt=1e12 itl1=500$} $deck] \
        [regexp -all {v\(x(open|loop|stage)\.(cms|zp|zn)\)=0.6 } $deck] [regexp -all {v\(x(open|loop|stage)\.o1[pn]\)=0.5\y} $deck]
} -result {3 3 1 1 1 9 6}

test compare-deck-a2-loads {A2 has 2.4 pF open loop and 0.4 pF in its stage, and its network's values} -body {
    set deck [narsize::compare::deck a2 tt 1.2 27 $ota_a2 $network $library]
    list [regexp -all -line {^copenload[pn] open_out[pn] 0 2.4e-12$} $deck] \
        [regexp -all -line {^cloadstage[pn] stage_out[pn] 0 4e-13$} $deck] \
        [regexp -all -line {^rstagefeed[pn] stage_out[np] stage_in[pn] 22014.3 noisy=0$} $deck] \
        [regexp -all -line {^rstagein[pn] \S+ stage_in[pn] 18869.4 noisy=0$} $deck]
} -result {2 2 2 2}

test compare-deck-a0-network {A0 has its input capacitor, no input resistor, and R1a, Rf0 and Cf0 on its open-loop outputs} -body {
    set deck [narsize::compare::deck a0 ss 1.08 -40 $ota_a2 $network $library]
    list [regexp -all -line {^ropenin[pn] } $deck] [regexp -all -line {^cstagein[pn] \S+ stage_in[pn] 2.332e-12$} $deck] \
        [regexp -all -line {^ropenload[pn] open_out[pn] vcm 6289.8$} $deck] \
        [regexp -all -line {^ropenfeedload[pn] open_out[pn] vcm 17297$} $deck] \
        [regexp -all -line {^copenfeedcap[pn] open_out[pn] 0 2.915e-12$} $deck] \
        [regexp -line {^meas ac stage_corner when stage_lag=-45 fall=1$} $deck]
} -result {0 2 2 2 2 1}

test compare-deck-a1-load {A1's stage is loaded by R1b to vcm} -body {
    set deck [narsize::compare::deck a1 ff 1.32 85 $ota_a2 $network $library]
    list [regexp -all -line {^rstageload[pn] stage_out[pn] vcm 18869.4 noisy=0$} $deck] \
        [regexp -line {^meas ac stage_corner when stage_relative=-3.0103 fall=1$} $deck] [regexp -line {^vcm vcm 0 0.66$} $deck]
} -result {2 1 1}

test compare-deck-unknown-amplifier {an amplifier that is not a stage is refused} -body {
    narsize::compare::deck a3 tt 1.2 27 $ota_a2 $network $library
} -returnCodes error -match glob -result {compare: unknown amplifier a3*}

test compare-deck-no-subcircuit {text without a subcircuit is refused} -body {
    narsize::compare::deck a2 tt 1.2 27 "* nothing" $network $library
} -returnCodes error -result {compare: the amplifier's text holds 0 subcircuits, not one}

test compare-deck-network-missing {a network without the stage's feedback capacitor is refused} -body {
    narsize::compare::deck a2 tt 1.2 27 $ota_a2 [dict remove $network c2b] $library
} -returnCodes error -result {compare: the filter network has no c2b}

foreach value {nan inf -inf} {
    test compare-deck-network-$value "a network value of $value is refused" -body {
        narsize::compare::deck a2 tt 1.2 27 $ota_a2 [dict replace $network r2b $value] $library
    } -returnCodes error -result "compare: the filter network's r2b is not a positive number: $value"
}

test compare-deck-branches {the branch currents average the drain currents of both input devices and both drivers in the stage bench} -body {
    set deck [narsize::compare::deck a2 tt 1.2 27 $ota_a2 $network $library]
    list [regexp -all -inline -line {^let id[12]_ua = .*$} $deck] [regexp -all -line {^echo "id[12]_ua = \$&id[12]_ua"$} $deck]
} -result {{{let id1_ua = (@m.xstage.xinput_pair_p.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xstage.xinput_pair_n.msky130_fd_pr__nfet_03v3_nvt[id]) / 2 * 1e6} {let id2_ua = (@m.xstage.xdriver_p.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xstage.xdriver_n.msky130_fd_pr__nfet_01v8_lvt[id]) / 2 * 1e6}} 2}

test compare-deck-no-driver {an amplifier without its second driver is refused} -body {
    narsize::compare::deck a2 tt 1.2 27 [regsub -line {^Xdriver_n .*$} $ota_a2 ""] $network $library
} -returnCodes error -result {compare: the amplifier's text holds 0 MOS instances Xdriver_n, not one}

test compare-deck-driver-twice {an amplifier with two instances of one name is refused} -body {
    regexp -line {^Xdriver_p .*$} $ota_a2 line
    narsize::compare::deck a2 tt 1.2 27 [string map [list $line "$line\n$line"] $ota_a2] $network $library
} -returnCodes error -result {compare: the amplifier's text holds 2 MOS instances Xdriver_p, not one}

# PARSE
test compare-parse-good {a good run gives the eight figures} -body {
    set figures [figures_of [run_folder good good.out 0]]
    list [dict keys $figures] [dict get $figures gbw_hz] [dict get $figures id1_ua]
} -cleanup {
    removeDirectory compare_good
} -result {{idd_ma id1_ua id2_ua aol_db gbw_hz tau_s pm_deg noise_uv} 3.9569E+07 26.238}

foreach {name case status error message} {
    missing missing.out 0 "" {compare: */run.log prints no pm_deg}
    garbled garbled.out 0 "" {compare: */run.log: tau_s is not a number: }
    nan nan.out 0 "" {compare: */run.log: noise_uv is not a number: nan}
    inf inf.out 0 "" {compare: */run.log: noise_uv is not a number: inf}
    twice twice.out 0 "" {compare: */run.log prints gbw_hz twice}
    error error.out 0 "" {ngspice in *: run.log: Error: stage bench output common mode 0.412 V from vcm*}
    error_output good.out 0 error.err {ngspice in *: run.err: Error: measure  stage_corner  when(WHEN) : out of interval}
    status good.out 1 "" {ngspice in * ended with exit status 1}
    no_status good.out none "" {ngspice run * has no status}
} {
    test compare-parse-$name "a run that is $name fails" -body {
        figures_of [run_folder $name $case $status $error]
    } -cleanup {
        removeDirectory compare_$name
    } -returnCodes error -match glob -result $message
}

# RUN
# Runs one deck a name through compare's runner and a made-up ngspice, first on the path, which prints
# the log and the error output that the deck's line names and exits with the status it names. Gives
# each name's result with the temporary folder shown as TMP, and whether the start-up file was copied.
proc fake_runs {lines} {
    set bin [makeDirectory fake_ngspice]
    set channel [open [file join $bin ngspice] w]
    puts $channel [join [list "#!/bin/sh" "read -r star log err status < deck.sp" "cat '$::cases'/\$log" \
        "\[ \"\$err\" = none \] || cat '$::cases'/\"\$err\" >&2" "exit \$status"] \n]
    close $channel
    file attributes [file join $bin ngspice] -permissions 0755
    set decks {}
    dict for {name line} $lines {
        lappend decks [file join [temporaryDirectory] compare_run_$name] "* $line"
    }
    set saved $::env(PATH)
    set ::env(PATH) $bin:$saved
    try {
        set results [narsize::compare::run $decks 2 [file join $::cases config.toml]]
    } finally {
        set ::env(PATH) $saved
        removeDirectory fake_ngspice
    }
    set outcomes [dict create]
    foreach {folder -} $decks {
        set name [string range [file tail $folder] [string length compare_run_] end]
        dict set outcomes $name [list [string map [list [temporaryDirectory] TMP] [dict get $results $folder]] \
            [file exists [file join $folder .spiceinit]]]
        file delete -force $folder
    }
    return $outcomes
}

test compare-run-good {a clean run through the runner gives its figures, with the start-up file beside the deck} -body {
    lassign [dict get [fake_runs {good {good.out none 0}}] good] result init
    list [dict keys $result] [dict get $result figures id2_ua] $init
} -result {figures 121.106 1}

test compare-run-failures {an error line on either stream, a non-zero status and an unparsed log each fail their own run} -body {
    dict map {name outcome} [fake_runs {log {error.out none 0} err {good.out error.err 0} status {good.out none 1} \
            nan {nan.out none 0} good {good.out none 0}}] {
        expr {[dict exists [lindex $outcome 0] error] ? [dict get [lindex $outcome 0] error] : "figures"}
    }
} -result {log {compare: ngspice in TMP/compare_run_log: run.log: Error: stage bench output common mode 0.412 V from vcm, not the amplifier's operating point} err {compare: ngspice in TMP/compare_run_err: run.err: Error: measure  stage_corner  when(WHEN) : out of interval} status {compare: ngspice in TMP/compare_run_status ended with exit status 1} nan {compare: TMP/compare_run_nan/run.log: noise_uv is not a number: nan} good figures}

# TABLE
test compare-table-misses {the miss is the ngspice figure's distance from the prediction, either side} -body {
    set text [narsize::compare::table a2 {tt 1.2 27} [rows gbw_hz 40e6 42e6 noise_uv 200 180 tau_s 50e-9 50e-9]]
    list [regexp -all -inline -line {^\| GBW .*$} $text] [regexp -all -inline -line {^\| output noise.*$} $text] \
        [regexp -all -inline -line {^\| time constant.*$} $text]
} -result {{{| GBW (MHz) |  | 40 | 42 | +5.0 |}} {{| output noise, 1 kHz to 1 GHz (uVrms) |  | 200 | 180 | -10.0 |}} {{| time constant (ns) |  | 50 | 50 | +0.0 |}}}

test compare-table-layout {a table has a title, a header and one row a figure} -body {
    set rows [rows]
    dict set rows pm_deg target "at least 60 deg"
    set lines [split [narsize::compare::table a1 {ss 1.08 -40} $rows] \n]
    list [lindex $lines 0] [lindex $lines 2] [llength $lines] [lindex $lines 6]
} -result {{### A1 at ss, 1.08 V, -40 °C} {| figure | specification | predicted | ngspice | miss (%) |} 12 {| phase margin (deg) | at least 60 deg | 1 | 1 | +0.0 |}}

test compare-table-missing-figure {a table without a figure's row fails} -body {
    narsize::compare::table a2 {tt 1.2 27} [dict remove [rows] idd_ma]
} -returnCodes error -result {compare: the table of a2 has no row idd_ma}

test compare-table-zero-prediction {a zero prediction has no miss and fails} -body {
    narsize::compare::table a2 {tt 1.2 27} [rows pm_deg 0 80]
} -returnCodes error -match glob -result {compare: the pm_deg row of a2 has a zero prediction*}

test compare-table-garbled {a figure that is not a number fails} -body {
    narsize::compare::table a2 {tt 1.2 27} [rows aol_db 60 6O]
} -returnCodes error -result {compare: the aol_db row of a2 has a ngspice figure that is not a number: 6O}

# TARGETS
test compare-targets {the rows of the amplifier's figures give the targets that hold at the point} -body {
    set paths [list [file join $cases config.toml]]
    list [narsize::compare::targets $paths a2 {tt 1.2 27}] [narsize::compare::targets $paths a2 {ss 1.08 -40}] \
        [narsize::compare::targets $paths a1 {tt 1.2 27}]
} -result {{aol_db {at least 60 dB} gbw_hz {36 to 44 MHz} noise_uv {at most 146 uVrms} idd_ma {at most 0.6 mA}} {aol_db {at least 60 dB} noise_uv {at most 146 uVrms} idd_ma {at most 0.6 mA}} {}}

foreach kind {nan inf} {
    test compare-targets-$kind "a bound of $kind fails" -body {
        narsize::compare::targets [list [file join $cases bound_$kind.toml]] a2 {tt 1.2 27}
    } -returnCodes error -result "compare: the min of a2_ac.aol_db is not a number: $kind"
}

# PREDICTIONS
test compare-predictions {the fixture's predictions pass the check} -body {
    dict get [narsize::compare::predictions fixture a2 {tt 1.2 27}] gbw_hz
} -result 40e6

test compare-predictions-missing {predictions without a figure fail} -body {
    narsize::compare::predictions fixture a1 {tt 1.2 27}
} -returnCodes error -result {compare: no prediction of idd_ma for a1 at tt, 1.2 V, 27 C}

test compare-predictions-garbled {a prediction that is not a number fails} -body {
    narsize::compare::predictions fixture a0 {tt 1.2 27}
} -returnCodes error -result {compare: the prediction of gbw_hz for a0 at tt, 1.2 V, 27 C is not a number: 4O.0e6}

foreach {name point message} {
    nan {ss 1.08 -40} {compare: the prediction of id1_ua for a1 at ss, 1.08 V, -40 C is not a number: nan}
    inf {ff 1.32 85} {compare: the prediction of id2_ua for a1 at ff, 1.32 V, 85 C is not a number: -inf}
} {
    test compare-predictions-$name "a prediction of $name fails" -body {
        narsize::compare::predictions fixture a1 $point
    } -returnCodes error -result $message
}

# AGREEMENT
test compare-agreement-gain {the gain may lie 3 dB either side of ngspice's, and no further} -body {
    lmap {predicted measured} {62.99 60 57.01 60 63.01 60 56.99 60 60 63.01} {
        narsize::compare::agreement aol_db $predicted $measured
    }
} -result {ok ok {predicted 63.01 dB, ngspice 60 dB, +3.01 dB apart, past 3 dB} {predicted 56.99 dB, ngspice 60 dB, -3.01 dB apart, past 3 dB} {predicted 60 dB, ngspice 63.01 dB, -3.01 dB apart, past 3 dB}}

test compare-agreement-currents {a current may lie 10 % either side of ngspice's, and no further} -body {
    lmap {figure predicted measured} {idd_ma 0.4399 0.4 id1_ua 22.51 25 id2_ua 132.1 120 id1_ua 22.4 25 idd_ma 0.4 0.4445} {
        narsize::compare::agreement $figure $predicted $measured
    }
} -result {ok ok {predicted 132.1, ngspice 120, +10.1 % apart, past 10 %} {predicted 22.4, ngspice 25, -10.4 % apart, past 10 %} {predicted 0.4, ngspice 0.4445, -10.0 % apart, past 10 %}}

test compare-agreement-sense {a current of the opposite sign is past its tolerance} -body {
    narsize::compare::agreement id2_ua 120 -120
} -result {predicted 120, ngspice -120, -200.0 % apart, past 10 %}

test compare-agreement-time-constant {the time constant may lie 5 % from ngspice's} -body {
    list [narsize::compare::agreement tau_s 52.4e-9 50e-9] [narsize::compare::agreement tau_s 52.6e-9 50e-9]
} -result {ok {predicted 5.26e-08, ngspice 5e-08, +5.2 % apart, past 5 %}}

foreach {name figure predicted measured message} {
    unknown cmfb_pm_deg 60 60 {compare: no tolerance for cmfb_pm_deg}
    nan idd_ma nan 0.4 {compare: the predicted idd_ma is not a number: nan}
    inf id1_ua 25 inf {compare: the ngspice id1_ua is not a number: inf}
    garbled aol_db 6O 60 {compare: the predicted aol_db is not a number: 6O}
    zero id2_ua 120 0 {compare: ngspice's id2_ua is zero, against which no share can be taken}
} {
    test compare-agreement-$name "an agreement of $name fails" -body {
        narsize::compare::agreement $figure $predicted $measured
    } -returnCodes error -result $message
}

# SIZER
# Each case loads the packages in a fresh interpreter, where a made-up version 99 of the sizer
# takes the place of the real one.
proc with_sizer {script body} {
    set child [interp create]
    try {
        $child eval [list set auto_path $::auto_path]
        $child eval {package require narsize; package require narsize::compare}
        $child eval [list package ifneeded narsize::ota 99 $script]
        return [$child eval $body]
    } finally {
        interp delete $child
    }
}

test compare-sizer-missing {a sizer that cannot be loaded stops the command before any run} -body {
    with_sizer {error "nokit"} {narsize::main compare -amplifiers a2 -corners tt -points 1.2,27}
} -returnCodes error -result {compare: no predictions: the sizer narsize::ota cannot be loaded: nokit}

test compare-sizer-without-predict {a sizer without predict is refused} -body {
    with_sizer {package provide narsize::ota 99} {narsize::compare::sizer}
} -returnCodes error -result {compare: no predictions: the sizer narsize::ota has no command predict}

test compare-sizer-found {a sizer with predict gives that command} -body {
    with_sizer {namespace eval ::narsize::ota {proc predict {args} {}}; package provide narsize::ota 99} {narsize::compare::sizer}
} -result ::narsize::ota::predict

# COMMAND
foreach {name arguments message} {
    jobs {-jobs 0} {compare: -jobs needs a whole number of at least 1: 0}
    amplifier {-amplifiers a3} {compare: unknown amplifier a3: must be one of a0, a1, a2}
    corner {-corners sf} {compare: unknown corner sf: must be one of tt, ss, ff}
    point {-points 1.5,27} {compare: a point is VDD,T with VDD one of 1.08, 1.2, 1.32 and T one of -40, 27, 85: 1.5,27}
    garbled_point {-points 1.2} {compare: a point is VDD,T with VDD one of 1.08, 1.2, 1.32 and T one of -40, 27, 85: 1.2}
    argument {extra} {compare takes options only: extra}
} {
    test compare-command-$name "the command refuses a bad $name" -body {
        narsize::main compare {*}$arguments
    } -returnCodes error -result $message
}

# NGSPICE
# One deck of A2 as drawn, in the filter optimum's A2 network, through the runner, beside the sizer's
# predictions of A2's params in that network. Each figure must lie within its tolerance.
proc sized {amplifier process vdd temp} {
    set params [narsize::ota_cell::read_params [file join $::root design ota_$amplifier.params]]
    narsize::ota::predict_point $amplifier [narsize::ota::sizes_of $params] [narsize::ota::stage $amplifier $::network] $process $temp
}

test compare-ngspice-a2-ran {A2's bench at tt, 27 C, 1.2 V runs} -body {
    set folder [makeDirectory compare_runs]
    set outcome [narsize::compare::sweep $folder 1 a2 {{tt 1.2 27}} [dict create a2 $ota_a2] $network sized \
        [list [file join $cases config.toml]]]
    puts [join [dict get $outcome tables] \n]
    dict get $outcome failures
} -cleanup {
    removeDirectory compare_runs
} -result {}

foreach figure $narsize::compare::figures {
    test compare-ngspice-a2-$figure "A2's $figure at tt, 27 C, 1.2 V is the sizer's within its tolerance" -body {
        set measured [dict get $outcome figures {a2 {tt 1.2 27}} $figure]
        set predicted [dict get [sized a2 tt 1.2 27] $figure]
        puts [format "compare: a2 %s at tt, 27 C, 1.2 V: predicted %.4g, ngspice %.4g" $figure $predicted $measured]
        narsize::compare::agreement $figure $predicted $measured
    } -result ok
}

cleanupTests
