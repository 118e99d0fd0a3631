package require Tcl 8.6
package require narsize::text
package require narsize::spice
package require narsize::resistor_model

namespace eval ::narsize::bench {
    variable settings {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD}
}

# ENVIRONMENT
# What signoff gives a command bench, as a dict of header, netlist, folder, temp and vdd.
proc ::narsize::bench::environment {} {
    variable settings
    foreach name $settings {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            error "$name is not set"
        }
    }
    foreach name {SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![narsize::text::finite $::env($name)]} {
            error "$name is not a number: $::env($name)"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile $::env($name)]} {
            error "$name names no file: $::env($name)"
        }
    }
    return [dict create header [file normalize $::env(SIGNOFF_HEADER)] \
        netlist [file normalize $::env(SIGNOFF_NETLIST)] folder [file normalize $::env(SIGNOFF_DIR)] \
        temp [expr {double($::env(SIGNOFF_TEMP))}] vdd [expr {double($::env(SIGNOFF_VDD))}]]
}

# DECK
# The header stays an include, since it holds no resistor body. The cells and the bench's own
# circuit go through the resistor model at TEMP, so every res_xhigh_po body has its noise and drift.
proc ::narsize::bench::deck {title header cells circuit control temp} {
    set body [narsize::resistor_model::add_companions "$cells\n$circuit" $temp]
    return [join [list "* $title" ".include $header" $body ".control" $control ".endc" ".end"] \n]
}

# FIGURES
# The values printed as "name = number" for NAMES, by echo or by meas, which adds the time after the
# value. A name that is missing, printed twice or not a finite number fails the run.
proc ::narsize::bench::figures {output names} {
    set values [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$name is printed twice"
        }
        if {![narsize::text::finite $value]} {
            error "$name is not a number: $value"
        }
        dict set values $name [expr {double($value)}]
    }
    set missing [narsize::text::first_missing $names $values]
    if {$missing ne ""} {
        error "the run printed no $missing"
    }
    return $values
}

proc ::narsize::bench::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# LOOP GAIN
# Middlebrook's double injection, read after a first AC run with the voltage sources vinjectp and
# vinjectn driven: Y is the amplifier side and X the feedback side. The lines drive the current sources
# iinjectp and iinjectn instead, run AC again and leave the loop gain in loop, loop_db and loop_phase.
proc ::narsize::bench::middlebrook {yp yn xp xn} {
    return [list \
        "let tv = -(v($yp) - v($yn)) / (v($xp) - v($xn))" \
        "alter @vinjectp\[acmag\] = 0" "alter @vinjectn\[acmag\] = 0" \
        "alter @iinjectp\[acmag\] = 0.5" "alter @iinjectn\[acmag\] = 0.5" \
        "ac dec 40 10 1g" \
        "let ix = -(i(vinjectp) - i(vinjectn))" \
        "let ti = (1 - ix) / ix" \
        "let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)" \
        "let loop_db = db(loop)" \
        "let loop_phase = 180 * cph(loop) / pi"]
}

# RUN
# Runs SCRIPT with the environment as the variable settings in the caller, and turns any error into one
# line on stderr and exit status 1, which voids the point.
proc ::narsize::bench::main {label script} {
    try {
        uplevel 1 [list set settings [environment]]
        uplevel 1 $script
    } on error message {
        puts stderr "$label: $message"
        exit 1
    }
}

package provide narsize::bench 0.1
