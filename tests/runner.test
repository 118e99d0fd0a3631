package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]

# Runs tests/all.tcl on a fixture folder and gives its exit status and closing line. The runner
# and its suites see TCLTEST_OPTIONS only when the case gives it.
proc run_runner {folder pending suites {tcltest_options ""} args} {
    set command [list [info nameofexecutable] [file join $::root tests all.tcl] \
        -testdir [file join $::cases $folder] -pending [file join $::cases $pending] \
        -suites $suites {*}$args]
    set saved [array get ::env TCLTEST_OPTIONS]
    unset -nocomplain ::env(TCLTEST_OPTIONS)
    if {$tcltest_options ne ""} {
        set ::env(TCLTEST_OPTIONS) $tcltest_options
    }
    try {
        set channel [open |[concat $command [list 2>@1]] r]
    } finally {
        unset -nocomplain ::env(TCLTEST_OPTIONS)
        array set ::env $saved
    }
    set output [read $channel]
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [lindex [split [string trimright $output \n] \n] end]]
}

test runner-clean-passes {a suite whose cases all pass gives exit status 0} -body {
    run_runner clean unlisted.pending clean
} -result {0 {2 passed, 0 failed}}

test runner-listed-miss-passes {a failure listed as a miss leaves the exit status at 0} -body {
    run_runner suite listed.pending sample
} -result {0 {1 passed, 1 failed}}

test runner-unlisted-failure-fails {a failure that no row lists gives exit status 1} -body {
    run_runner suite unlisted.pending sample
} -result {1 {1 passed, 1 failed}}

test runner-stale-miss-fails {a listed miss that did not fail gives exit status 1} -body {
    run_runner suite stale.pending sample
} -result {1 {1 passed, 2 failed}}

test runner-missing-pending-fails {a pending list that cannot be read gives exit status 1} -body {
    run_runner suite nosuch.pending sample
} -result {1 {1 passed, 2 failed}}

test runner-reasonless-row-fails {a miss row without a reason gives exit status 1} -body {
    run_runner suite reasonless.pending sample
} -result {1 {1 passed, 2 failed}}

test runner-pattern-miss-fails {a miss listed by pattern gives exit status 1} -body {
    run_runner suite pattern.pending sample
} -result {1 {1 passed, 2 failed}}

test runner-crash-fails {a file that stops before its summary counts as failed} -body {
    run_runner crash unlisted.pending crash
} -result {1 {0 passed, 1 failed}}

test runner-garbled-summary-fails {a failure count without a failure block gives exit status 1} -body {
    run_runner garbled unlisted.pending garbled
} -result {1 {1 passed, 2 failed}}

test runner-no-suite-fails {a folder without .test files gives exit status 1} -body {
    run_runner {} unlisted.pending {}
} -result {1 {0 passed, 1 failed}}

test runner-skipped-case-fails {a case skipped by a constraint counts as a failure} -body {
    run_runner skipped unlisted.pending skipped
} -result {1 {1 passed, 1 failed}}

test runner-skip-option-fails {TCLTEST_OPTIONS -skip fails the run, once as set and once as skipping} -body {
    run_runner clean unlisted.pending clean {-skip *}
} -result {1 {0 passed, 2 failed}}

test runner-match-option-fails {TCLTEST_OPTIONS -match fails the run, once as set and once as skipping} -body {
    run_runner clean unlisted.pending clean {-match runner-clean-first}
} -result {1 {1 passed, 2 failed}}

test runner-verbose-option-fails {TCLTEST_OPTIONS fails the run even when no case is left out} -body {
    run_runner clean unlisted.pending clean {-verbose pbse}
} -result {1 {2 passed, 1 failed}}

test runner-skip-argument-fails {the runner refuses tcltest's options on its own command line} -body {
    run_runner clean unlisted.pending clean {} -skip *
} -result {2 {0 passed, 1 failed}}

test runner-empty-suite-fails {a suite without a case counts as a failure} -body {
    run_runner empty unlisted.pending empty
} -result {1 {0 passed, 1 failed}}

test runner-missing-suite-fails {a listed suite that the folder lacks counts as a failure} -body {
    run_runner suite listed.pending {sample gone}
} -result {1 {1 passed, 2 failed}}

test runner-unlisted-suite-fails {a .test file that the list lacks counts as a failure} -body {
    run_runner suite listed.pending {}
} -result {1 {1 passed, 2 failed}}

test runner-raised-miss-fails {a listed miss that raised an error counts as unlisted} -body {
    run_runner raised raised.pending raised
} -result {1 {0 passed, 1 failed}}

test runner-normal-miss-fails {a listed miss that completed where an error was expected counts as unlisted} -body {
    run_runner normal normal.pending normal
} -result {1 {0 passed, 1 failed}}

test runner-wrong-error-miss-passes {a listed miss that raised the expected error with another message is known} -body {
    run_runner wrongerror wrongerror.pending wrongerror
} -result {0 {0 passed, 1 failed}}

test runner-unparsed-block-fails {a failure block without a finding that tcltest writes counts as a failure} -body {
    run_runner unparsed unparsed.pending unparsed
} -result {1 {0 passed, 2 failed}}

# Runs tests/all.tcl and gives its exit status and whole output.
proc runner_output {folder pending suites args} {
    set command [list [info nameofexecutable] [file join $::root tests all.tcl] \
        -testdir [file join $::cases $folder] -pending [file join $::cases $pending] \
        -suites $suites {*}$args]
    set channel [open |[concat $command [list 2>@1]] r]
    set output [read $channel]
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

# The lines that a suite writes, in the order they reach the runner's output.
proc suite_lines {output} {
    regexp -all -inline -line {^(?:first|second) line \d$} $output
}

test runner-side-by-side {two suites at once are counted together, and each one's lines come out whole} -body {
    lassign [runner_output pair unlisted.pending {first second} -jobs 2] status output
    set lines [suite_lines $output]
    set order [lsort -unique [lmap line $lines {lindex $line 0}]]
    list $status [lindex [split [string trimright $output \n] \n] end] [llength $lines] \
        [expr {[lrange $lines 0 3] eq [lmap step {1 2 3 4} {list [lindex $lines 0 0] line $step}]}] $order
} -result {0 {2 passed, 0 failed} 8 1 {first second}}

test runner-one-at-a-time {one job runs the suites in turn, to the same count} -body {
    lassign [runner_output pair unlisted.pending {first second} -jobs 1] status output
    list $status [lindex [split [string trimright $output \n] \n] end] [suite_lines $output]
} -result {0 {2 passed, 0 failed} {{first line 1} {first line 2} {first line 3} {first line 4} {second line 1} {second line 2} {second line 3} {second line 4}}}

test runner-jobs-refused {a number of jobs that is not a whole number of at least 1 fails the run} -body {
    list [run_runner clean unlisted.pending clean "" -jobs 0] [run_runner clean unlisted.pending clean "" -jobs two]
} -result {{2 {0 passed, 1 failed}} {2 {0 passed, 1 failed}}}

cleanupTests
