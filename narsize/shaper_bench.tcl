package require Tcl 8.6
package require narsize::text
package require narsize::bench

namespace eval ::narsize::shaper_bench {
    # The step's edge runs from 200 to 201 ns, and the row's times count from its middle.
    variable edge_start 200e-9
    variable edge_width 1e-9
    variable residual_after 554e-9
    variable stop 1000e-9
    variable step_v 1.0
    variable load 0.4p
    variable reference 10u
    # Start-up: the supply and the reference ramp for 10 us, and the outputs are read 30 us later.
    variable ramp 10e-6
    variable settle 30e-6
    variable asymmetry_v 0.05
    # The bench's nets on the shaper's ports, and those of them that the step's node figure reads
    variable ports {inp inn outp outn ibias vdd 0}
    variable own {outp outn ibias}
}

# NETS
# The leaf instances of CELL placed as DUT on the bench's nets PORTS, every level of subcircuit defined
# in TEXT flattened, each as {path model nets} with the nets as ngspice names them.
proc ::narsize::shaper_bench::flatten {text cell dut ports} {
    set definitions [subcircuits $text]
    if {![dict exists $definitions $cell]} {
        error "netlist: no subcircuit $cell"
    }
    set leaves {}
    walk $definitions $cell $dut $ports leaves
    return $leaves
}

proc ::narsize::shaper_bench::walk {definitions cell path ports variable} {
    upvar 1 $variable leaves
    lassign [dict get $definitions $cell] formal instances
    if {[llength $formal] != [llength $ports]} {
        error "netlist: $path places $cell with [llength $ports] nets for its [llength $formal] ports"
    }
    set map [dict create 0 0]
    foreach name $formal net $ports {
        dict set map $name $net
    }
    foreach instance $instances {
        lassign $instance name nets model
        set actual [lmap net $nets {expr {[dict exists $map $net] ? [dict get $map $net] : "$path.$net"}}]
        if {[dict exists $definitions $model]} {
            walk $definitions $model $path.$name $actual leaves
        } else {
            lappend leaves [list $path.$name $model $actual]
        }
    }
}

# The nets of CELL's leaf instances that lie inside it, and OWN, the bench's nets that count as its own.
proc ::narsize::shaper_bench::nodes {text cell dut ports own} {
    set names [dict create]
    foreach net $own {
        dict set names $net 1
    }
    foreach leaf [flatten $text $cell $dut $ports] {
        foreach net [lindex $leaf 2] {
            if {[string match $dut.* $net]} {
                dict set names $net 1
            }
        }
    }
    return [dict keys $names]
}

# Each subcircuit of TEXT as its ports and its X instances, each {name nets model}, all in lower case.
proc ::narsize::shaper_bench::subcircuits {text} {
    set definitions [dict create]
    set current ""
    foreach statement [narsize::resistor_model::statements [string tolower $text]] {
        set line [lindex $statement 2]
        regsub {\s(;|\$\s).*$} $line "" line
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set head [lindex $words 0]
        if {$head eq ".subckt"} {
            set current [lindex $words 1]
            dict set definitions $current [list [lsearch -all -inline -not -glob [lrange $words 2 end] *=*] {}]
            continue
        }
        if {$head eq ".ends"} {
            set current ""
            continue
        }
        if {$current eq "" || [string index $head 0] ne "x"} {
            continue
        }
        set position [lsearch -glob $words *=*]
        if {$position < 0} {
            set position [llength $words]
        }
        set instance [list $head [lrange $words 1 $position-2] [lindex $words $position-1]]
        dict set definitions $current [list [lindex [dict get $definitions $current] 0] \
            [concat [lindex [dict get $definitions $current] 1] [list $instance]]]
    }
    return $definitions
}

# CIRCUITS
# The shaper with its load, fed from SUPPLY and REFERENCE, each a source's value.
proc ::narsize::shaper_bench::dut {{supply "{vdd}"} {current ""}} {
    variable load
    variable reference
    variable ports
    if {$current eq ""} {
        set current $reference
    }
    return [join [list "vdd vdd 0 $supply" "iref vdd ibias $current" "xdut [join $ports] shaper" \
        "cloadp outp 0 $load" "cloadn outn 0 $load"] \n]
}

# A real differential step about the common mode, after the bench has run at rest.
proc ::narsize::shaper_bench::step_circuit {} {
    variable edge_start
    variable edge_width
    variable step_v
    set half [expr {$step_v / 2}]
    set end [expr {$edge_start + $edge_width}]
    return [join [list [dut] \
        [format "vinp inp 0 pwl(0 {vdd/2} %g {vdd/2} %g {vdd/2+%g})" $edge_start $end $half] \
        [format "vinn inn 0 pwl(0 {vdd/2} %g {vdd/2} %g {vdd/2-%g})" $edge_start $end $half]] \n]
}

proc ::narsize::shaper_bench::common_mode_guard {} {
    return [join [list \
        "let output_common = (v(outp) + v(outn)) / 2 - v(xdut.vcm)" \
        "if abs(output_common) gt 0.1" \
        {  echo "Error: output common mode $&output_common V from vcm, not the shaper's operating point"} \
        "end"] \n]
}

# STEP
proc ::narsize::shaper_bench::step_nodes {text} {
    variable ports
    variable own
    return [nodes $text shaper xdut $ports $own]
}

proc ::narsize::shaper_bench::step_control {nodes} {
    variable edge_start
    variable edge_width
    variable residual_after
    variable stop
    set middle [expr {$edge_start + $edge_width / 2}]
    set lines [list "op" [common_mode_guard] \
        [format "tran 0.1n %g 0 0.2n" $stop] \
        "let out = v(outp) - v(outn)" \
        [format "meas tran base find out at=%g" $edge_start] \
        [format "meas tran top max out from=%g to=%g" $edge_start $stop] \
        [format "meas tran top_at max_at out from=%g to=%g" $edge_start $stop] \
        [format "meas tran late find out at=%g" [expr {$middle + $residual_after}]] \
        "let peak_v = top - base" \
        [format "let peaking_ns = (top_at - %g) * 1e9" $middle] \
        "let residual_pct = 100 * (late - base) / peak_v" \
        {echo "peak_v = $&peak_v"} {echo "peaking_ns = $&peaking_ns"} {echo "residual_pct = $&residual_pct"}]
    set index 0
    foreach node $nodes {
        incr index
        lappend lines [format "meas tran node%d_low min v(%s) from=%g to=%g" $index $node $edge_start $stop]
        lappend lines [format "meas tran node%d_high max v(%s) from=%g to=%g" $index $node $edge_start $stop]
    }
    return [join $lines \n]
}

# The step's figures and the node that comes nearest a rail, as a dict: peak_v, peaking_ns,
# residual_pct, headroom_mv and tightest, its node and rail.
proc ::narsize::shaper_bench::step_figures {output nodes vdd} {
    set figures [narsize::bench::figures $output {peak_v peaking_ns residual_pct}]
    set names {}
    for {set index 1} {$index <= [llength $nodes]} {incr index} {
        lappend names node${index}_low node${index}_high
    }
    set values [narsize::bench::figures $output $names]
    set least ""
    set index 0
    foreach node $nodes {
        incr index
        foreach rail {vss vdd} distance [list [dict get $values node${index}_low] \
                [expr {$vdd - [dict get $values node${index}_high]}]] {
            if {$least eq "" || $distance < $least} {
                set least $distance
                set tightest [list $node $rail]
            }
        }
    }
    if {$least eq ""} {
        error "no node to measure"
    }
    dict set figures headroom_mv [expr {$least * 1000}]
    return [list $figures $tightest]
}

# NOISE
proc ::narsize::shaper_bench::noise_circuit {} {
    return [join [list [dut] "vinp inp 0 dc {vdd/2} ac 1" "vinn inn 0 dc {vdd/2}"] \n]
}

proc ::narsize::shaper_bench::noise_control {} {
    return [join [list "op" [common_mode_guard] \
        "noise v(outp, outn) vinp dec 20 1k 1g" \
        "let noise_uv = onoise_total * 1e6" \
        {echo "noise_uv = $&noise_uv"}] \n]
}

# SUPPLY
proc ::narsize::shaper_bench::supply_circuit {} {
    return [join [list [dut] "vinp inp 0 {vdd/2}" "vinn inn 0 {vdd/2}"] \n]
}

proc ::narsize::shaper_bench::supply_control {} {
    return [join [list "op" [common_mode_guard] \
        "let idd_ma = -i(vdd) * 1000" \
        {echo "idd_ma = $&idd_ma"}] \n]
}

# START-UP
# The supply and the reference ramp from zero with every node discharged. In the asymmetric case inp
# is held 50 mV above inn until the ramp ends, then let go with a 1 us edge.
proc ::narsize::shaper_bench::startup_circuit {asymmetric} {
    variable ramp
    variable asymmetry_v
    variable reference
    set offset [expr {$asymmetric ? $asymmetry_v : 0}]
    return [join [list \
        [dut [format "pwl(0 0 %g {vdd})" $ramp] [format "pwl(0 0 %g %s)" $ramp $reference]] \
        [format "vinp inp 0 pwl(0 %g %g %g %g 0)" $offset $ramp $offset [expr {$ramp + 1e-6}]] \
        "vinn inn 0 0"] \n]
}

proc ::narsize::shaper_bench::startup_control {} {
    variable ramp
    variable settle
    set end [expr {$ramp + $settle}]
    return [join [list \
        [format "tran 10n %g uic" $end] \
        [format "meas tran outp_end find v(outp) at=%g" $end] \
        [format "meas tran outn_end find v(outn) at=%g" $end] \
        [format "meas tran vcm_end find v(xdut.vcm) at=%g" $end] \
        "let output_error_mv = 1000 * max(abs(outp_end - vcm_end), abs(outn_end - vcm_end))" \
        {echo "output_error_mv = $&output_error_mv"}] \n]
}

# Each case's distance from VCM and the worse of them as output_error_mv, from OUTPUTS, a dict of
# case name to the case's log.
proc ::narsize::shaper_bench::startup_figures {outputs} {
    if {![dict size $outputs]} {
        error "no start-up case was run"
    }
    set figures [dict create]
    dict for {case output} $outputs {
        dict set figures ${case}_error_mv [dict get [narsize::bench::figures $output output_error_mv] output_error_mv]
    }
    dict set figures output_error_mv [tcl::mathfunc::max {*}[dict values $figures]]
    return $figures
}

package provide narsize::shaper_bench 0.1
