package require Tcl 8.6

namespace eval ::narsize {
    namespace export main
    variable subcommands [dict create \
        help "print this list" \
        report "write the 27-point tables of a cell from a signoff run" \
    ]
}

proc ::narsize::usage {} {
    variable subcommands
    set lines [list "usage: narsize SUBCOMMAND ?ARGUMENT ...?" "" "subcommands:"]
    dict for {name about} $subcommands {
        lappend lines [format "  %-12s %s" $name $about]
    }
    return [join $lines \n]
}

proc ::narsize::help {args} {
    if {[llength $args]} {
        return -code error -errorcode {NARSIZE USAGE} "help takes no arguments"
    }
    puts [usage]
}

proc ::narsize::report {args} {
    package require cmdline
    package require narsize::report
    set options {
        {config.arg signoff/frontend.toml "signoff configuration"}
        {limits.arg signoff/frontend.limits.toml "the specification's limits, for the corners"}
        {runs.arg build/signoff/frontend/spec "signoff's spec run folder"}
        {figures.arg design/ota_a2.report "figures to tabulate, with title and unit"}
        {out.arg doc/ota_a2_figures.md "report to write"}
    }
    try {
        set values [cmdline::getoptions args $options "narsize report ?options?"]
    } trap {CMDLINE USAGE} message {
        return -code error -errorcode {NARSIZE USAGE} $message
    }
    if {[llength $args]} {
        return -code error -errorcode {NARSIZE USAGE} "report takes options only: $args"
    }
    set text [report::write [dict get $values config] [dict get $values limits] \
        [dict get $values runs] [dict get $values figures]]
    set channel [open [dict get $values out] w]
    puts -nonewline $channel $text
    close $channel
}

proc ::narsize::main {args} {
    variable subcommands
    if {![llength $args]} {
        return -code error -errorcode {NARSIZE USAGE} "no subcommand given\n[usage]"
    }
    set args [lassign $args name]
    if {![dict exists $subcommands $name]} {
        return -code error -errorcode {NARSIZE USAGE} \
            "unknown subcommand \"$name\": must be [join [dict keys $subcommands] {, }]"
    }
    $name {*}$args
}

package provide narsize 0.1
