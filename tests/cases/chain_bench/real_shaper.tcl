package require narsize::text
package require narsize::ota_cell

# The real shaper as signoff gives it to a command bench, built from the committed schematic, A2's
# params and the kit's library. Signoff's files from a run are never read.
namespace eval ::real_shaper {
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    variable seed 1
}

# CELLS
# Each subcircuit of TEXT by name, in lower case, as its lines.
proc ::real_shaper::definitions {text} {
    set definitions [dict create]
    set current ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set head [lindex $words 0]
        if {$head eq ".subckt"} {
            set current [lindex $words 1]
            if {[dict exists $definitions $current]} {
                error "subcircuit $current is defined twice"
            }
            dict set definitions $current [list $line]
        } elseif {$current ne ""} {
            dict lappend definitions $current $line
            if {$head eq ".ends"} {
                set current ""
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return $definitions
}

# Signoff writes each cell after the cells it places, in the order they are first placed, and the
# parameters' names in lower case.
proc ::real_shaper::order {definitions cell variable} {
    upvar 1 $variable placed
    if {$cell in $placed} {
        return
    }
    foreach line [lrange [dict get $definitions $cell] 1 end] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string index [lindex $words 0] 0] ne "x"} {
            continue
        }
        set model [lindex [lsearch -all -inline -not -glob $words *=*] end]
        if {[dict exists $definitions $model]} {
            order $definitions $model placed
        }
    }
    lappend placed $cell
}

proc ::real_shaper::lower_keys {line} {
    set words {}
    foreach word [split $line " "] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            set word [string tolower $key]=$value
        }
        lappend words $word
    }
    return [join $words " "]
}

proc ::real_shaper::cells {{bench step}} {
    variable root
    set schematic [file join $root xschem shaper.spice]
    if {![file isfile $schematic]} {
        exec tclsh [file join $root xschem generate.tcl]
    }
    set a2 [narsize::ota_cell::netlist [narsize::ota_cell::read_params [file join $root design ota_a2.params]] ota_a2]
    set definitions [definitions "[narsize::text::contents $schematic]\n$a2"]
    if {![dict exists $definitions shaper]} {
        error "$schematic defines no shaper"
    }
    set placed {}
    order $definitions shaper placed
    set blocks {}
    foreach cell $placed {
        lappend blocks [join [lmap line [dict get $definitions $cell] {lower_keys $line}] \n]
    }
    return "* The cells of bench $bench\n* shaper\n[join $blocks \n\n]\n"
}

# HEADER
# The corner's section of the combined library, its includes made absolute, then signoff's options.
proc ::real_shaper::header {corner temp vdd} {
    variable root
    variable seed
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set folder [file dirname $library]
    set lines [list "* $corner temp=$temp vdd=$vdd"]
    set inside 0
    foreach line [split [narsize::text::contents $library] \n] {
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .lib] && [lindex $words 1] eq $corner} {
            set inside 1
        } elseif {$inside && [string equal -nocase [lindex $words 0] .endl]} {
            set inside 0
            set found 1
        } elseif {$inside && $line ne "" && [string index $line 0] ne "*"} {
            if {[string equal -nocase [lindex $words 0] .include]} {
                set line ".include [file join $folder [lindex $words 1]]"
            }
            lappend lines $line
        }
    }
    if {![info exists found]} {
        error "$library has no section $corner"
    }
    set configuration [narsize::text::contents [file join $root signoff frontend.toml]]
    if {![regexp {\n\[spice\]\s*\noptions\s*=\s*"([^"]*)"} $configuration -> options]} {
        error "signoff/frontend.toml gives no \[spice\] options"
    }
    lappend lines ".option seed=$seed $options" ".temp $temp" ".param vdd=$vdd"
    return "[join $lines \n]\n"
}

# SETTINGS
# What signoff gives the shaper's command benches at CORNER, TEMP and VDD, the header written into FOLDER.
proc ::real_shaper::settings {folder {temp 27} {vdd 1.2} {corner tt}} {
    file mkdir $folder
    set path [file join $folder header.spice]
    set channel [open $path w]
    puts -nonewline $channel [header $corner $temp $vdd]
    close $channel
    return [dict create header [file normalize $path] netlist "" folder [file normalize $folder] \
        temp [expr {double($temp)}] vdd [expr {double($vdd)}]]
}
