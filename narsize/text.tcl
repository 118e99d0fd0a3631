package require Tcl 8.6

namespace eval ::narsize::text {}

# Whether VALUE is a finite number as ngspice or a table prints it. nan, inf and a value such as
# 1e400, which overflows to infinity, are not.
proc ::narsize::text::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    expr {$value == $value && abs($value) <= 1.7976931348623157e308}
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

# Whether VALUE can name a run in a plot title: one line, not blank, and without the quote that
# gnuplot's strings end on.
proc ::narsize::text::run_label {value} {
    expr {[string trim $value] ne "" && ![regexp {['\n]} $value]}
}

# The whole text of the file at PATH.
proc ::narsize::text::contents {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# The first of KEYS that DICTIONARY lacks, or nothing when it holds them all.
proc ::narsize::text::first_missing {keys dictionary} {
    foreach key $keys {
        if {![dict exists $dictionary $key]} {
            return $key
        }
    }
    return ""
}

package provide narsize::text 0.1
