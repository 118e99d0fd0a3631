package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]

# Runs tests/all.tcl on a fixture folder and gives its exit status and closing line.
proc run_runner {folder pending} {
    set command [list [info nameofexecutable] [file join $::root tests all.tcl] \
        -testdir [file join $::cases $folder] -pending [file join $::cases $pending]]
    set channel [open |[concat $command [list 2>@1]] r]
    set output [read $channel]
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [lindex [split [string trimright $output \n] \n] end]]
}

test runner-listed-miss-passes {a failure listed as a miss leaves the exit status at 0} -body {
    run_runner suite listed.pending
} -result {0 {1 passed, 1 failed}}

test runner-unlisted-failure-fails {a failure that no row lists gives exit status 1} -body {
    run_runner suite unlisted.pending
} -result {1 {1 passed, 1 failed}}

test runner-stale-miss-fails {a listed miss that did not fail gives exit status 1} -body {
    run_runner suite stale.pending
} -result {1 {1 passed, 2 failed}}

test runner-missing-pending-fails {a pending list that cannot be read gives exit status 1} -body {
    run_runner suite nosuch.pending
} -result {1 {1 passed, 2 failed}}

test runner-reasonless-row-fails {a miss row without a reason gives exit status 1} -body {
    run_runner suite reasonless.pending
} -result {1 {1 passed, 2 failed}}

test runner-pattern-miss-fails {a miss listed by pattern gives exit status 1} -body {
    run_runner suite pattern.pending
} -result {1 {1 passed, 2 failed}}

test runner-crash-fails {a file that stops before its summary counts as failed} -body {
    run_runner crash unlisted.pending
} -result {1 {0 passed, 1 failed}}

test runner-garbled-summary-fails {a failure count without a named failure gives exit status 1} -body {
    run_runner garbled unlisted.pending
} -result {1 {1 passed, 2 failed}}

test runner-no-suite-fails {a folder without .test files gives exit status 1} -body {
    run_runner {} unlisted.pending
} -result {1 {0 passed, 1 failed}}

cleanupTests
