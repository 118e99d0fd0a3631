package require Tcl 8.6

namespace eval ::narsize {
    namespace export main
    variable subcommands [dict create \
        help "print this list" \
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
