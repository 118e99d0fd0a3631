package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize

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
} -returnCodes error -result {unknown subcommand "frobnicate": must be help, report, lut, filter, tau, compare, size}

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
} -result {2 {narsize: unknown subcommand "frobnicate": must be help, report, lut, filter, tau, compare, size}}

cleanupTests
