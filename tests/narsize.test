package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize
package require narsize::filter
package require narsize::ota

# Runs bin/narsize and gives its exit status and its merged output.
proc run_command {args} {
    set channel [open |[list [info nameofexecutable] [file join $::root bin narsize] {*}$args 2>@1] r]
    set output [read $channel]
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [string trimright $output \n]]
}

test narsize-help-lists-subcommands {help prints the subcommand list} -body {
    narsize::main help
} -match glob -output "usage: narsize SUBCOMMAND*\n  help *"

test narsize-unknown-subcommand {an unknown subcommand is an error naming it} -body {
    narsize::main frobnicate
} -returnCodes error -result {unknown subcommand "frobnicate": must be help, report, stretch, lut, filter, tau, compare, size, search, stages, calibrate, benchmark}

test narsize-no-subcommand {no subcommand is an error} -body {
    narsize::main
} -returnCodes error -match glob -result "no subcommand given*"

test narsize-help-extra-argument {help refuses an argument} -body {
    narsize::main help extra
} -returnCodes error -result {help takes no arguments}

test narsize-command-help {bin/narsize help exits 0} -body {
    lindex [run_command help] 0
} -result 0

test narsize-command-unknown {bin/narsize exits 2 for an unknown subcommand} -body {
    run_command frobnicate
} -result {2 {narsize: unknown subcommand "frobnicate": must be help, report, stretch, lut, filter, tau, compare, size, search, stages, calibrate, benchmark}}

# Runs bin/narsize and gives its exit status, its standard output and its standard error.
proc run_apart {args} {
    set errors [file join [temporaryDirectory] narsize.err]
    set channel [open |[list [info nameofexecutable] [file join $::root bin narsize] {*}$args 2> $errors] r]
    set output [read $channel]
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set channel [open $errors r]
    set error [read $channel]
    close $channel
    file delete $errors
    return [list $status [string trimright $output \n] [string trimright $error \n]]
}

# The exit status and the one line on standard error of a refusal, or what is wrong with it.
proc refusal {args} {
    lassign [run_apart {*}$args] status output error
    set problems {}
    if {$output ne ""} {
        lappend problems "standard output: $output"
    }
    if {[llength [split $error \n]] != 1} {
        lappend problems "[llength [split $error \n]] lines on standard error: $error"
    }
    if {[string first "while executing" $error] >= 0} {
        lappend problems "a trace"
    }
    if {[llength $problems]} {
        return [list $status $problems]
    }
    return [list $status $error]
}

set cases [file join $root tests cases narsize]
set design [makeDirectory design]

# Sizing into the temporary folder, so that a case that passes by mistake writes nothing of design/.
proc size_refusal {targets args} {
    refusal size -search "" -targets $targets -lut [file join $::root build lut] -design $::design -report "" {*}$args
}

# A copy of the good targets with one value of A1 changed, in the temporary folder.
proc targets_with {key value} {
    set values [dict create pair_current 25 pair_length 0.5 output_ceiling 160]
    dict set values $key $value
    set lines [list "a0 {pair_current 25 pair_length 0.5 output_ceiling 160}" "a1 [list $values]" \
        "a2 {pair_current 25 pair_length 0.5 output_ceiling 160}"]
    return [makeFile [join $lines \n] a1_$key.targets]
}

# HELP AND OPTIONS
foreach name {lut filter tau size compare report stretch} {
    foreach flag {-help -?} {
        test narsize-$name-help$flag "bin/narsize $name $flag prints its options on standard output and exits 0" -body {
            lassign [run_apart $name $flag] status output error
            list $status [string match "narsize $name ?options?\n*" $output] [string match "*\n -help *" $output] $error
        } -result {0 1 1 {}}
    }
    test narsize-$name-unknown-option "bin/narsize $name names an unknown option in one line and exits 2" -body {
        refusal $name -frobnicate 3
    } -match glob -result "2 {narsize: $name: unknown option -frobnicate: must be -* or -help}"
}

foreach flag {-help --help -?} {
    test narsize-top$flag "bin/narsize $flag prints the subcommands on standard output and exits 0" -body {
        lassign [run_apart $flag] status output error
        list $status [string match "usage: narsize SUBCOMMAND*" $output] $error
    } -result {0 1 {}}
}

test narsize-option-without-value {an option at the end without its value is refused} -body {
    refusal filter -cmax
} -result {2 {narsize: filter: option -cmax needs a value}}

test narsize-stray-argument {an argument that is no option is refused} -body {
    refusal filter -cmax 19.8 extra
} -result {2 {narsize: filter takes options only: extra}}

test narsize-options-read {options take their values, the others their defaults} -body {
    narsize::options filter {{cmax.arg 19.8 "pF"} {g0max.arg 0.8 "gain"}} {-g0max 1.5}
} -result {cmax 19.8 g0max 1.5}

test narsize-help-in-process {-help raises NARSIZE HELP with the usage} -body {
    try {
        narsize::options filter {{cmax.arg 19.8 "pF"}} {-help}
    } trap {NARSIZE HELP} text {
        string match "* filter ?options?\n -cmax value *" $text
    }
} -result 1

# FILTER NUMBERS
foreach {key value} {cmax 0 cmax -19.8 cmax 2O cmax nan cmax inf cmax 1e400 g0max 0 g0max -0.8 g0max nan} {
    test narsize-filter-$key-$value "bin/narsize filter refuses -$key $value in one line" -body {
        refusal filter -$key $value
    } -result [list 2 "narsize: filter: -$key needs a positive number"]
}
test narsize-filter-g0max-past-bound "bin/narsize filter refuses a G0max just over the optimiser's gain bound of 5" -body {
    refusal filter -g0max 5.001
} -result [list 2 "narsize: filter: -g0max 5.001 is over 5.0, the optimiser's bound on every gain"]

test narsize-filter-g0max-at-bound {bin/narsize filter takes a G0max at the gain bound of 5} -body {
    lindex [run_apart filter -g0max 5] 0
} -result 0

test narsize-filter-infeasible {a Cmax too small for the resistor bounds is refused in one line with what it breaks} -body {
    refusal filter -cmax 0.5
} -match glob -result {1 {narsize: filter: no filter design within the limits for Cmax = 0.5 pF and G0max = 0.8: *kOhm outside 5 to 500 kOhm*}}

test narsize-filter-rounding-misses {at Cmax = 1 pF the design in whole units misses the gain product, and it is refused} -body {
    refusal filter -cmax 1
} -match glob -result {1 {narsize: filter: no filter design in whole units for Cmax = 1 pF and G0max = 0.8: gain product 3.0496 more than 1 % from 3.5098*}}

# The project's own inputs of tau, with one of them replaced.
proc tau_inputs {args} {
    set inputs [dict create -filter [file join $::root design filter.params] -design [file join $::root design] \
        -report [file join $::root doc ota_a2_figures.md] -lut [file join $::root build lut]]
    foreach {key value} $args {
        dict set inputs $key $value
    }
    return $inputs
}

test narsize-tau-missing-filter {tau with no filter params fails in one line} -body {
    refusal tau {*}[tau_inputs -filter [file join $cases nosuch.params]]
} -match glob -result {1 {narsize: ota: no filter params at */nosuch.params}}

test narsize-tau-missing-design {tau with no amplifier params fails in one line} -body {
    refusal tau {*}[tau_inputs -design [file join $cases nosuch]]
} -match glob -result {1 {narsize: couldn't open "*/nosuch/ota_a0.params": no such file or directory}}

test narsize-tau-missing-tables {tau with no device tables fails in one line} -body {
    refusal tau {*}[tau_inputs -lut [file join $cases nosuch]]
} -match glob -result {1 {narsize: lut: no table */nosuch/nfet_03v3_nvt.csv*}}

test narsize-tau-missing-report {tau with no A2 report fails in one line} -body {
    refusal tau {*}[tau_inputs -report [file join $cases nosuch.md]]
} -match glob -result {1 {narsize: tau: no A2 report at */nosuch.md}}

test narsize-filter-table {bin/narsize filter prints its optimum as three markdown tables with as many cells a row as their header} -body {
    lassign [run_apart filter] status output error
    set tables {}
    set columns 0
    set problems {}
    foreach line [split $output \n] {
        if {![string match |* $line]} {
            set columns 0
            continue
        }
        set count [expr {[llength [split $line |]] - 2}]
        if {!$columns} {
            set columns $count
            lappend tables [lindex [split $line |] 2]
        } elseif {$count != $columns} {
            lappend problems $line
        }
    }
    list $status $error [lmap cell $tables {string trim $cell}] $problems \
        [regexp -line {^\| units or segments \| 44 \| 55 \| 40 \| 43 \| 11 \| 4 \| 15 \| 12 \| 14 \|$} $output]
} -result {0 {} {G0 Cin {gain product}} {} 1}

test narsize-filter-describe-values {the table holds the continuous and whole-unit gains and the whole-unit figures} -body {
    set result [narsize::filter::optimise 19.8e-12 0.8]
    set text [narsize::filter::describe $result 19.8e-12 0.8]
    list [regexp -line {^\| continuous \| 0\.800 \| 4\.387 \| 1\.000 \| 3\.041 \| 2\.279 \| 2\.147 \| 192\.8 \|$} $text] \
        [regexp -line {^\| in units \| 0\.800 \| 3\.750 \| 1\.167 \| 2\.915 \| 2\.120 \| 2\.279 \| 202\.3 \|$} $text] \
        [regexp -line {^\| in units \| 3\.500 \| 50\.42, 50\.00, 50\.17 \| 19\.29 \| 0\.9515 \| 100\.40 \| 0\.362 \| 202\.3 \| 221\.0 \|$} $text]
} -result {1 1 1}

test narsize-filter-describe-infeasible {describe refuses a result with no design} -body {
    narsize::filter::describe [narsize::filter::optimise 0.5e-12 0.8] 0.5e-12 0.8
} -returnCodes error -match glob -result {filter: no optimum to describe: *}

# ROUNDING
# A result whose whole-unit design is the default optimum's with one figure moved.
proc rounded_with {key value} {
    set result [narsize::filter::optimise 19.8e-12 0.8]
    dict set result rounded $key $value
    return $result
}

test narsize-rounding-clean {the default optimum in whole units misses nothing} -body {
    narsize::filter::rounding_misses [narsize::filter::optimise 19.8e-12 0.8]
} -result {}

foreach {name key factor expected} {
    gain-low gain 0.989 1
    gain-inside-low gain 0.991 0
    gain-high gain 1.011 1
    gain-inside-high gain 1.009 0
} {
    test narsize-rounding-$name "a gain product $factor times the target is [expr {$expected ? {a miss} : {no miss}}]" -body {
        llength [narsize::filter::rounding_misses [rounded_with gain [expr {[narsize::filter::product] * $factor}]]]
    } -result $expected
}

foreach {name taus expected} {
    first-short {48.9e-9 50e-9 50e-9} {{Rf0 Cf0 time constant 48.90 ns more than 2 % from 50.00 ns}}
    third-long {50e-9 50e-9 51.1e-9} {{R2b C2b time constant 51.10 ns more than 2 % from 50.00 ns}}
    inside {49.1e-9 50.9e-9 50e-9} {}
} {
    test narsize-rounding-tau-$name "time constants $taus against 50 ns within 2 %" -body {
        narsize::filter::rounding_misses [rounded_with taus $taus]
    } -result $expected
}

test narsize-rounding-limits {a limit that the whole-unit design breaks is a miss} -body {
    set result [narsize::filter::optimise 19.8e-12 0.8]
    dict set result rounded_problems {{G0 0.82 over G0max 0.8}}
    narsize::filter::rounding_misses $result
} -result {{G0 0.82 over G0max 0.8}}

# SIZING TARGETS THROUGH BIN/NARSIZE
test narsize-size-missing-tables {size with no device tables fails in one line} -body {
    size_refusal [file join $cases good.targets] -lut [file join $cases nosuch]
} -match glob -result {1 {narsize: lut: no table */nosuch/*.csv: run bin/narsize lut}}

test narsize-size-missing-targets {size with no targets file fails in one line} -body {
    size_refusal [file join $cases nosuch.targets]
} -result [list 1 "narsize: ota: no sizing targets at [file join $cases nosuch.targets]"]

foreach {name message} {
    garbled {3: garbled target line: a1 pair_current 25 pair_length 0.5}
    current_zero {3: a1 pair_current of 0 uA is outside 1 to 625 uA}
    current_negative {3: a1 pair_current of -25 uA is outside 1 to 625 uA}
    current_huge {3: a1 pair_current of 25e6 uA is outside 1 to 625 uA}
    length_short {3: a1 pair_length of 0.45 um is outside 0.5 to 0.9 um}
    length_long {3: a1 pair_length of 0.95 um is outside 0.5 to 0.9 um}
    ceiling_low {3: a1 output_ceiling of 19 uA is outside 20 to 1000 uA}
    ceiling_high {3: a1 output_ceiling of 1001 uA is outside 20 to 1000 uA}
    nan {3: a1 pair_current is not a number: nan}
    inf {3: a1 output_ceiling is not a number: inf}
    word {3: a1 pair_length is not a number: O.5}
    unknown_key {3: unknown key pair_widht: must be one of pair_current, pair_length, output_ceiling}
    missing_key {3: a1 needs a number for pair_length}
    unknown_amplifier {3: unknown amplifier a3: must be one of a0, a1, a2}
    twice {3: a second line for a0}
} {
    test narsize-size-targets-$name "size refuses targets that are $name in one line with the path and line" -body {
        size_refusal [file join $cases $name.targets]
    } -result [list 1 "narsize: ota: [file join $cases $name.targets]:$message"]
}

test narsize-size-targets-no-a2 {size refuses targets without A2} -body {
    size_refusal [file join $cases no_a2.targets]
} -result {1 {narsize: ota: no sizing targets for a2}}

test narsize-trace {NARSIZE_TRACE=1 prints the whole trace of an error} -body {
    set saved [array get ::env NARSIZE_TRACE]
    set ::env(NARSIZE_TRACE) 1
    try {
        lassign [run_apart size -search "" -targets [file join $cases nosuch.targets] -design $design -report ""] status output error
    } finally {
        unset ::env(NARSIZE_TRACE)
        array set ::env $saved
    }
    list $status [string match "ota: no sizing targets at *\n    while executing*" $error]
} -result {1 1}

# SIZING TARGETS AND FILTER PARAMS IN PROCESS
test narsize-targets-read {the good targets give the three amplifiers' values} -body {
    dict get [narsize::ota::read_targets [file join $cases good.targets]] a1
} -result {pair_current 25 pair_length 0.5 output_ceiling 160}

test narsize-targets-design {the design's own targets are read} -body {
    lsort [dict keys [narsize::ota::read_targets [file join $root design narsize.targets]]]
} -result {a0 a1 a2}

foreach {key inside outside} {
    pair_current {1 625} {0.999 625.001}
    pair_length {0.5 0.9} {0.499 0.901}
    output_ceiling {20 1000} {19.999 1000.001}
} {
    foreach value $inside {
        test narsize-targets-$key-at-$value "a $key of $value is at its limit and taken" -body {
            dict get [narsize::ota::read_targets [targets_with $key $value]] a1 $key
        } -result $value
    }
    foreach value $outside {
        test narsize-targets-$key-past-$value "a $key of $value is just past its limit and refused" -body {
            narsize::ota::read_targets [targets_with $key $value]
        } -returnCodes error -match glob -result "ota: *a1_$key.targets:2: a1 $key of $value * is outside *"
    }
}

test narsize-targets-folder {a folder in place of the targets file is refused} -body {
    narsize::ota::read_targets $cases
} -returnCodes error -result "ota: no sizing targets at $cases"

test narsize-filter-params-read {the good filter params give the nine counts} -body {
    narsize::ota::read_filter [file join $cases good.filter]
} -result {cin 43 cf0 54 c2a 31 c2b 43 rf0 8 r2a 14 r1a 4 r2b 10 r1b 8}

test narsize-filter-params-missing {filter params that are missing fail} -body {
    narsize::ota::read_filter [file join $cases nosuch.filter]
} -returnCodes error -result "ota: no filter params at [file join $cases nosuch.filter]"

foreach {name message} {
    word {9: the count of r2b is not a number: 1O}
    nan {9: the count of r2b is not a number: nan}
    inf {9: the count of r2b is not a number: inf}
    zero {9: the count of r2b is not a whole number of at least 1: 0}
    leading_zero {9: the count of r2b is not a whole number of at least 1: 010}
    fraction {9: the count of r2b is not a whole number of at least 1: 10.5}
    garbled {9: garbled filter line: r2b}
    unknown {9: unknown part r3b: must be one of cin, cf0, c2a, c2b, rf0, r1a, r2a, r1b, r2b}
    twice {10: a second count for r1b}
} {
    test narsize-filter-params-$name "filter params that are $name fail with the path and line" -body {
        narsize::ota::read_filter [file join $cases $name.filter]
    } -returnCodes error -result "ota: [file join $cases $name.filter]:$message"
}

test narsize-filter-params-no-r1b {filter params without R1b fail} -body {
    narsize::ota::read_filter [file join $cases no_r1b.filter]
} -returnCodes error -result {ota: filter params have no r1b}

# WRITTEN FILES
# The paths after "wrote" in OUTPUT, and those of them that are missing or empty.
proc wrote {output} {
    set paths [lmap line [split $output \n] {
        if {![string match "wrote *" $line]} continue
        string range $line 6 end
    }]
    set empty [lmap path $paths {if {[file isfile $path] && [file size $path] > 0} continue; set path}]
    return [list [lmap path $paths {file tail $path}] $empty]
}

# The predictions report names the commit, which a tree with uncommitted changes has not, so it is
# left out here.
test narsize-size-wrote {size by default writes the first sizing, as the flow builds it, naming each file in the temporary folder} -body {
    set folder [makeDirectory sized]
    lassign [run_apart size -targets [file join $root design narsize.targets] -lut [file join $root build lut] \
        -design $folder -report ""] status output error
    list $status $error {*}[wrote $output]
} -result {0 {} {ota_a0.params ota_a1.params ota_a2.params filter.params shaper.params} {}}

test narsize-lut-wrote {lut names each table it writes, one deck into the temporary folder} -body {
    set folder [makeDirectory tables]
    lassign [run_apart lut -out $folder -devices nfet_01v8_lvt -corners tt -temps 27 -jobs 1] status output error
    list $status $error {*}[wrote $output]
} -result {0 {} {nfet_01v8_lvt.csv nfet_01v8_lvt_noise.csv} {}}

test narsize-lut-partial-default {a partial selection into the folder that make reads is refused before any deck runs} -body {
    refusal lut -corners tt -temps 27 -jobs 1
} -result {2 {narsize: lut: a selection of corners, temps goes to a folder of its own with -out, as make reads the whole tables from build/lut}}

test narsize-size-label {size with -label names that run in its report without asking git} -body {
    set folder [makeDirectory labelled]
    set report [file join $folder predictions.md]
    lassign [run_apart size -search "" -targets [file join $root design narsize.targets] -lut [file join $root build lut] \
        -design $folder -report $report -label run-1234abc] status output error
    set channel [open $report r]
    set text [read $channel]
    close $channel
    list $status $error [string match "*Generated by `bin/narsize size` at commit run-1234abc from*" $text]
} -result {0 {} 1}

test narsize-lut-jobs {lut refuses a -jobs that is no whole number in one line} -body {
    refusal lut -out [makeDirectory tables] -jobs 1.5
} -result {2 {narsize: lut: -jobs needs a whole number: 1.5}}

test narsize-lut-device {lut refuses an unknown device in one line} -body {
    refusal lut -out [makeDirectory tables] -devices nfet_nokit -jobs 1
} -match glob -result {1 {narsize: lut: unknown device nfet_nokit: must be one of *}}

# STAGES AND BENCHMARK
test narsize-stages-jobs {stages refuses a count of workers that is not a whole number of at least 1} -body {
    list [catch {narsize::main stages -jobs 0} first] $first [catch {narsize::main stages -jobs two} second] $second
} -result {1 {stages: -jobs needs a whole number of at least 1: 0} 1 {stages: -jobs needs a whole number of at least 1: two}}

test narsize-stages-folder {stages refuses a design folder that does not exist} -body {
    narsize::main stages -design [file join [temporaryDirectory] nodesign]
} -returnCodes error -match glob -result {stages: -design names no folder: *nodesign}

test narsize-calibrate-jobs {calibrate refuses a count of workers under 1} -body {
    narsize::main calibrate -jobs 0
} -returnCodes error -result {calibrate: -jobs needs a whole number of at least 1: 0}

test narsize-calibrate-runs {calibrate refuses a run folder that does not exist} -body {
    narsize::main calibrate -runs [file join [temporaryDirectory] noruns]
} -returnCodes error -match glob -result {calibrate: -runs names no folder: *noruns}

test narsize-benchmark-repeats {benchmark refuses a count of repeats under 1} -body {
    narsize::main benchmark -repeats 0
} -returnCodes error -result {benchmark: -repeats needs a whole number of at least 1: 0}

test narsize-benchmark-folder {benchmark refuses a table folder that does not exist} -body {
    narsize::main benchmark -design [file join $::root design] -schematic [file join $::root xschem] \
        -lut [file join [temporaryDirectory] nolut]
} -returnCodes error -match glob -result {benchmark: -lut names no folder: *nolut}

cleanupTests
