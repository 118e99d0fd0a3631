package require Tcl 8.6
package require narsize::text

namespace eval ::narsize::resistor_model {
    variable widths {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73}
    variable model sky130_fd_pr__res_xhigh_po
}

# NUMBERS
proc ::narsize::resistor_model::number {value what} {
    set value [string trim $value]
    if {$value eq ""} {
        error "$what is not given"
    }
    if {![narsize::text::finite $value]} {
        error "$what is not a number: $value"
    }
    return [expr {double($value)}]
}

proc ::narsize::resistor_model::temperature {value} {
    set celsius [number $value temperature]
    if {$celsius <= -273.15} {
        error "temperature is below absolute zero: $value"
    }
    return $celsius
}

proc ::narsize::resistor_model::sheet {value} {
    set rs [number $value "sheet resistance"]
    if {$rs <= 0} {
        error "sheet resistance is not positive: $value"
    }
    return $rs
}

# CARD
# The body's temperature factor from the resbody card, tnom 25 C.
proc ::narsize::resistor_model::factor {celsius {rs 2000}} {
    set delta [expr {[temperature $celsius] - 25.0}]
    set tc1 [expr {-1.47e-3 - 5e-7 * [sheet $rs]}]
    set tc2 2.7e-6
    return [expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}]
}

# Body at the card's nominal value in ohm, width and length in um, sw_polycd 0.
proc ::narsize::resistor_model::body_resistance {width length {rs 2000}} {
    set width [number $width width]
    set length [number $length length]
    set leff [expr {$length - 0.0592}]
    set weff [expr {$width - 0.056}]
    set crowded [expr {$weff - 0.0672 * max(0.69 - $width, 0.0)}]
    if {$leff <= 0 || $crowded <= 0} {
        error "a res_xhigh_po of $width x $length um has no body"
    }
    return [expr {[sheet $rs] * $leff / $crowded}]
}

# SHEET RESISTANCE
# Follows .include and .lib sections from PATH and evaluates the kit's
# sw_sky130_fd_pr__res_xhigh_po_rs line, {A+corner_factor*B} with an optional Monte Carlo term.
proc ::narsize::resistor_model::sheet_resistance {path} {
    set params [dict create]
    collect_params $path "" params 0
    set name sw_sky130_fd_pr__res_xhigh_po_rs
    if {![dict exists $params $name]} {
        error "$path: no $name among its parameters"
    }
    set text [dict get $params $name]
    if {[string is double -strict $text]} {
        return [sheet $text]
    }
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    if {![regexp -nocase "^\\{\\s*($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*\\(?\\s*($number)\\s*\\)?\\s*\\}\\s*(.*)\$" \
            $text -> base step rest]} {
        error "$path: $name cannot be evaluated: $text"
    }
    if {$rest ne ""} {
        if {![regexp -nocase {^\+\s*process_mc_factor\s*\*\s*mc_pr_switch\s*\*\s*a?gauss\([^()]*\)$} $rest]} {
            error "$path: $name cannot be evaluated: $text"
        }
        if {![dict exists $params mc_pr_switch] || [dict get $params mc_pr_switch] ne "0"} {
            error "$path: $name varies with the process sample (MC_PR_SWITCH is not 0), give the sheet resistance instead"
        }
    }
    if {![dict exists $params corner_factor]} {
        error "$path: no corner_factor among its parameters"
    }
    set corner [number [dict get $params corner_factor] corner_factor]
    return [sheet [expr {$base + $corner * $step}]]
}

# SECTION names the .lib section to read, or is empty for the whole file.
proc ::narsize::resistor_model::collect_params {path section variable depth} {
    upvar 1 $variable params
    if {$depth > 20} {
        error "$path: includes nest more than 20 deep"
    }
    set text [read_netlist $path]
    set folder [file dirname $path]
    set inside [expr {$section eq ""}]
    set found $inside
    # Only dot lines matter here, and the model files are large, so they are picked out by one expression.
    foreach line [regexp -all -inline -line -nocase {^[ \t]*\.(?:include|inc|lib|endl|param)\M.*$} $text] {
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$section ne ""} {
            if {$first eq ".lib" && [llength $words] == 2 && [string equal -nocase [lindex $words 1] $section]} {
                set inside 1
                set found 1
                continue
            }
            if {$first eq ".endl" && $inside} {
                set inside 0
                continue
            }
        }
        if {!$inside} {
            continue
        }
        switch -- $first {
            .include - .inc {
                collect_params [resolve $folder [lindex $words 1]] "" params [expr {$depth + 1}]
            }
            .lib {
                if {[llength $words] == 3} {
                    collect_params [resolve $folder [lindex $words 1]] [lindex $words 2] params [expr {$depth + 1}]
                }
            }
            .param {
                if {[regexp -nocase {^\.param\s+(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
                    dict set params [string tolower $name] $value
                }
            }
        }
    }
    if {!$found} {
        error "$path: no .lib section $section"
    }
}

proc ::narsize::resistor_model::resolve {folder name} {
    set name [string trim $name {"'}]
    if {$name eq ""} {
        error "an include without a file name in $folder"
    }
    return [file join $folder $name]
}

# NETLIST
proc ::narsize::resistor_model::read_netlist {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    try {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } on error message {
        error "$path: cannot be read: $message"
    }
    return $text
}

# Gives the statements of TEXT as {first last line}: the indices of its first and last physical lines
# and the line with its continuations joined. Comments and blank lines between continuations are skipped, as ngspice does.
proc ::narsize::resistor_model::statements {text} {
    set statements {}
    set number -1
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $statements]} {
                error "netlist line [expr {$number + 1}]: a continuation without a line before it"
            }
            lassign [lindex $statements end] first - joined
            lset statements end [list $first $number "$joined [string range $trimmed 1 end]"]
            continue
        }
        lappend statements [list $number $number $trimmed]
    }
    return $statements
}

# Splits an instance line into name, nodes, model and parameters, "l = 2" read as "l=2".
proc ::narsize::resistor_model::instance {line} {
    regsub {\s(;|\$\s).*$} $line "" line
    regsub -all {\s*=\s*} $line = line
    set words [regexp -all -inline {\S+} $line]
    set position [lsearch -glob $words *=*]
    if {$position < 0} {
        set position [llength $words]
    }
    set model [string tolower [lindex $words $position-1]]
    set parameters [dict create]
    foreach word [lrange $words $position end] {
        if {![regexp {^([^=]+)=([^=]+)$} $word -> key value]} {
            error "netlist: garbled parameter $word in $line"
        }
        dict set parameters [string tolower $key] $value
    }
    return [list [lindex $words 0] [lrange $words 1 $position-2] $model $parameters]
}

# COMPANIONS
# A res_xhigh_po body is a behavioural resistor in ngspice, without thermal noise and without the card's tc1 and tc2.
# Each instance gets a series VCVS of (k - 1) times the body voltage, so that the body counts k times, and across the
# body a resistor of k times its value beside a VCCS that cancels its conductance. The VCVS scales the companion's
# noise voltage by k as well, so the companion is k * Rbody and not Rbody, which would give k^2 * 4kTR.
proc ::narsize::resistor_model::add_companions {text celsius {rs 2000}} {
    variable widths
    variable model
    set celsius [temperature $celsius]
    set rs [sheet $rs]
    set k [factor $celsius $rs]
    set words [dict create]
    foreach word [regexp -all -inline {\S+} [string tolower $text]] {
        dict set words $word 1
    }
    set replaced [dict create]
    set control 0
    foreach statement [statements $text] {
        lassign $statement first last line
        set lower [string tolower $line]
        set head [lindex [regexp -all -inline {\S+} $lower] 0]
        if {$head eq ".control"} {
            set control 1
            continue
        }
        if {$head eq ".endc"} {
            set control 0
            continue
        }
        if {$control} {
            continue
        }
        if {$head in {.include .inc}} {
            error "netlist: an included file is not searched for res_xhigh_po devices, pass its text instead: $line"
        }
        if {[string index $head 0] ne "x" || [string first $model $lower] < 0} {
            continue
        }
        lassign [instance $line] name nodes device parameters
        if {![string match $model* $device]} {
            continue
        }
        set suffix [string range $device [string length $model] end]
        if {![regexp {^_(\d+p\d+)$} $suffix -> code] || ![dict exists $widths $code]} {
            error "netlist: unknown res_xhigh_po width $device in $line"
        }
        if {[llength $nodes] != 3} {
            error "netlist: a res_xhigh_po instance needs three nodes (r0 r1 sub): $line"
        }
        if {![dict exists $parameters l]} {
            error "netlist: a res_xhigh_po instance without l=: $line"
        }
        set length [dict get $parameters l]
        if {[catch {number $length length}]} {
            error "netlist: a res_xhigh_po length that is not a number: $line"
        }
        foreach key {m mult} {
            if {[dict exists $parameters $key] && [dict get $parameters $key] != 1} {
                error "netlist: a res_xhigh_po with $key= other than 1 is not handled, repeat the instance: $line"
            }
        }
        set width [dict get $widths $code]
        set body [expr {$k * [body_resistance $width $length $rs]}]
        set instance [string tolower $name]
        set node drift_$instance
        foreach added [list $node edrift_$instance rnoise_$instance gnoise_$instance] {
            if {[dict exists $words $added]} {
                error "netlist: the name $added is already taken, cannot add the companions of $name"
            }
        }
        set r0 [lindex $nodes 0]
        set t1 $instance.x0.t1
        set t2 $instance.x0.t2
        set moved [lreplace [regexp -all -inline {\S+} $line] 1 1 $node]
        dict set replaced $first [list $last [list \
            [join $moved] \
            [format "* generated by narsize::resistor_model: body noise and card drift of %s at %g C, k = %.6f" $name $celsius $k] \
            [format "Edrift_%s %s %s %s %s %.9g" $instance $r0 $node $t1 $t2 [expr {$k - 1.0}]] \
            [format "Rnoise_%s %s %s %.9g" $instance $t1 $t2 $body] \
            [format "Gnoise_%s %s %s %s %s %.9g" $instance $t1 $t2 $t1 $t2 [expr {-1.0 / $body}]]]]
    }
    if {![dict size $replaced]} {
        error "netlist: no res_xhigh_po instance"
    }
    set lines [split $text \n]
    set output {}
    set skip {}
    set number -1
    foreach line $lines {
        incr number
        if {[dict exists $replaced $number]} {
            lassign [dict get $replaced $number] last added
            lappend output {*}$added
            for {set index [expr {$number + 1}]} {$index <= $last} {incr index} {
                dict set skip $index 1
            }
            continue
        }
        if {[dict exists $skip $number] && [string index [string trim $line] 0] eq "+"} {
            continue
        }
        lappend output $line
    }
    return [join $output \n]
}

package provide narsize::resistor_model 0.1
