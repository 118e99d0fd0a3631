package require Tcl 8.6
package require narsize::text
package require narsize::spice
package require narsize::bench
package require narsize::amp_bench

namespace eval ::narsize::dc_margins {
    variable quantities {vds vdsat}
}

# NETLIST
# Gives the MOS instances of subcircuit CELL as a list of dicts: instance, model, nets (d g s b).
proc ::narsize::dc_margins::mos_devices {text cell} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words]} {
            continue
        }
        lassign $words first second
        if {$first eq ".subckt" && $second eq [string tolower $cell]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && $first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "x"} {
            continue
        }
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__[np]fet_}]
        if {$model eq ""} {
            continue
        }
        set position [lsearch -exact $words $model]
        if {$position != 5} {
            error "netlist: a MOS instance needs four nets before its model: $line"
        }
        lassign [lrange $words 1 4] drain gate source
        # A dummy with drain and source on one net carries no current and has no margin to keep, nor
        # does the start-up detector, whose node start sits at a rail at the operating point.
        if {$drain eq $source || "start" in [list $drain $source]} {
            continue
        }
        lappend devices [dict create instance $first model $model nets [lrange $words 1 4]]
    }
    if {!$found} {
        error "netlist: no subcircuit $cell"
    }
    if {![llength $devices]} {
        error "netlist: subcircuit $cell has no MOS device"
    }
    return $devices
}

proc ::narsize::dc_margins::probe {device quantity} {
    return "@m.xdut.[dict get $device instance].m[dict get $device model]\[$quantity\]"
}

# DECK
# The probes of DEVICES and the outputs, at the operating point of A2 at rest in its shaper stage.
proc ::narsize::dc_margins::control {devices} {
    variable quantities
    set control [list op]
    # Current, gm and gds go to the output for hand calculations and are not parsed.
    foreach device $devices {
        foreach quantity [concat $quantities {id gm gds}] {
            lappend control "print [probe $device $quantity]"
        }
    }
    lappend control "print v(outp) v(outn) v(vcm) v(vdd)" "print all"
    return [join $control \n]
}

# PARSE
# Every probe must appear once with a number; anything else is an error, never a zero.
proc ::narsize::dc_margins::parse {output devices} {
    variable quantities
    set errors [narsize::spice::errors $output]
    if {[llength $errors]} {
        error "ngspice output: [lindex $errors 0]"
    }
    set printed [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            set name [string tolower $name]
            if {[dict exists $printed $name]} {
                error "ngspice output: $name printed twice"
            }
            dict set printed $name $value
        }
    }
    set values {}
    foreach device $devices {
        set record $device
        foreach quantity $quantities {
            set name [string tolower [probe $device $quantity]]
            if {![dict exists $printed $name]} {
                error "ngspice output: $name missing"
            }
            set value [dict get $printed $name]
            if {![narsize::text::finite $value]} {
                error "ngspice output: $name is not a number: $value"
            }
            dict set record $quantity $value
        }
        dict set record margin [expr {abs([dict get $record vds]) - abs([dict get $record vdsat])}]
        lappend values $record
    }
    foreach name {v(outp) v(outn) v(vcm) v(vdd)} {
        if {![dict exists $printed $name] || ![narsize::text::finite [dict get $printed $name]]} {
            error "ngspice output: $name missing or not a number"
        }
    }
    # ngspice can report success on a solution far off the rails, so such a point is not judged.
    foreach name {v(outp) v(outn)} {
        set value [dict get $printed $name]
        if {$value < -0.05 || $value > [dict get $printed v(vdd)] + 0.05} {
            error "ngspice output: $name is $value V, outside the supply"
        }
    }
    set common [expr {([dict get $printed v(outp)] + [dict get $printed v(outn)]) / 2.0 - [dict get $printed v(vcm)]}]
    if {abs($common) > 0.1} {
        error [format "ngspice output: the outputs sit %.3g V from vcm, not at the amplifier's operating point" $common]
    }
    return $values
}

# FIGURES
# Fingers and parallel devices share their nets, so a figure is named by the channel's two nets,
# in alphabetical order because extraction may swap drain and source, with the gate between them.
proc ::narsize::dc_margins::label {device} {
    lassign [dict get $device nets] drain gate source
    lassign [lsort [list $drain $source]] first second
    return [regsub -all {[^a-z0-9_]} "${first}_${gate}_$second" _]
}

proc ::narsize::dc_margins::native {device} {
    return [string match *nfet_03v3_nvt [dict get $device model]]
}

proc ::narsize::dc_margins::smallest {table name value} {
    if {![dict exists $table $name] || $value < [dict get $table $name]} {
        dict set table $name $value
    }
    return $table
}

proc ::narsize::dc_margins::figures {values} {
    set margins [dict create]
    set natives [dict create]
    foreach record $values {
        set name [label $record]
        set margins [smallest $margins $name [dict get $record margin]]
        if {[native $record]} {
            set natives [smallest $natives $name [expr {abs([dict get $record vds])}]]
        }
    }
    if {![dict size $natives]} {
        error "no native device: the native VDS cannot be judged"
    }
    set lines {}
    foreach {prefix table} [list margin $margins native_vds $natives] {
        set least {}
        foreach name [lsort [dict keys $table]] {
            set value [dict get $table $name]
            lappend lines [list ${prefix}_$name $value]
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
        lappend lines [list ${prefix}_min_v $least]
    }
    return $lines
}

# Six significant digits, so that 0.09996 never prints as 0.100.
proc ::narsize::dc_margins::format_figures {lines} {
    set text {}
    foreach line $lines {
        lassign $line name value
        lappend text [format "%s = %.6g" $name $value]
    }
    return [join $text \n]
}

package provide narsize::dc_margins 0.1
