package require Tcl 8.6

namespace eval ::narsize::text {}

# Whether VALUE is a finite number as ngspice or a table prints it: nan and inf are not.
proc ::narsize::text::finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value] \
        && ![string match -nocase *inf* $value]}
}

# The lines of a settings file that are neither blank nor comments, each as {number line}, trimmed.
proc ::narsize::text::lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

package provide narsize::text 0.1
