package require Tcl 8.6
package require narsize::text
package require narsize::bench
package require narsize::resistor_model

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
    set ports [dict create]
    set instances [dict create]
    set current ""
    foreach statement [narsize::resistor_model::statements [string tolower $text]] {
        set line [lindex $statement 2]
        set head [lindex [regexp -all -inline {\S+} $line] 0]
        if {$head eq ".subckt"} {
            regsub -all {\s*=\s*} $line = line
            set words [regexp -all -inline {\S+} $line]
            set current [lindex $words 1]
            dict set ports $current [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
            dict set instances $current {}
        } elseif {$head eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $head 0] eq "x"} {
            lassign [narsize::resistor_model::instance $line] name nets model
            dict lappend instances $current [list $name $nets $model]
        }
    }
    set definitions [dict create]
    dict for {cell formal} $ports {
        dict set definitions $cell [list $formal [dict get $instances $cell]]
    }
    return $definitions
}

# CIRCUITS
# The shaper with its load, fed from SUPPLY and CURRENT, each a source's value.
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

# POWER-UP
# The resistor bodies let ngspice's operating point land on solutions with nodes tens of volts outside
# the supply, and which one it finds changes from point to point. The shaper's own state is the one it
# reaches after the start-up ramp, so every bench holds its operating point to that state. Starting a
# transient from the state itself with uic is no way round: ngspice writes no voltage for the devices'
# inner body nodes, which then start at 0 V.
proc ::narsize::shaper_bench::settle_control {} {
    variable ramp
    variable settle
    return [join [list [format "tran 10n %g uic" [expr {$ramp + $settle}]] "wrnodev state.ic"] \n]
}

# The node voltages that ngspice wrote at PATH, as a dict from node, in lower case, to volts.
proc ::narsize::shaper_bench::read_state {path} {
    if {![file isfile $path]} {
        error "no power-up state at $path"
    }
    set state [dict create]
    set number 0
    foreach line [split [narsize::text::contents $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$} $line -> node value] || ![narsize::text::finite $value]} {
            error "$path:$number: not a node voltage: $line"
        }
        dict set state [string tolower $node] [expr {double($value)}]
    }
    if {![dict size $state]} {
        error "$path holds no node voltage"
    }
    return $state
}

# STATE as .nodeset lines, less the nets that the benches drive.
proc ::narsize::shaper_bench::nodeset_lines {state {driven {vdd inp inn}}} {
    set lines {}
    dict for {node value} $state {
        if {$node ni $driven} {
            lappend lines [format ".nodeset v(%s)=%.9g" $node $value]
        }
    }
    return [join $lines \n]
}

# A state whose outputs sit off vcm, or with one of NODES outside the supply, is not the shaper's. The
# resistor model's own nodes may lie outside, since they carry the drift.
proc ::narsize::shaper_bench::check_state {state nodes vdd} {
    foreach node [concat {outp outn xdut.vcm} $nodes] {
        if {![dict exists $state $node]} {
            error "the power-up state has no $node"
        }
    }
    set common [expr {([dict get $state outp] + [dict get $state outn]) / 2 - [dict get $state xdut.vcm]}]
    if {abs($common) > 0.1} {
        error [format "the power-up state has its output common mode %.4g V from vcm" $common]
    }
    foreach node $nodes {
        set value [dict get $state $node]
        if {$value < -0.05 || $value > $vdd + 0.05} {
            error [format "the power-up state has %s at %.4g V, outside the supply" $node $value]
        }
    }
}

# Runs the start-up ramp in a folder of its own and gives its final state.
proc ::narsize::shaper_bench::settle {settings cells} {
    set folder [file join [dict get $settings folder] power_up]
    set deck [narsize::bench::deck "shaper power-up" [dict get $settings header] $cells \
        [startup_circuit 0] [settle_control] [dict get $settings temp]]
    narsize::spice::batch $folder $deck
    set state [read_state [file join $folder state.ic]]
    check_state $state [shaper_nodes $cells] [dict get $settings vdd]
    return $state
}

# OPERATING POINT
# The ways to an operating point, tried in this order: source stepping alone, gmin stepping alone, and
# Newton from the power-up state.
proc ::narsize::shaper_bench::methods {state} {
    return [list \
        source_stepping "source stepping" ".option noopiter gminsteps=0" \
        gmin_stepping "gmin stepping" ".option noopiter srcsteps=0" \
        power_up "Newton from the power-up state" [nodeset_lines $state]]
}

# The operating point, its node voltages and the supply current, from a fresh circuit.
proc ::narsize::shaper_bench::operating_control {nodes} {
    return [join [list "op" "print [join $nodes]" "let idd_ma = -i(vdd) * 1000" {echo "idd_ma = $&idd_ma"}] \n]
}

# The node voltages that OUTPUT prints for NODES.
proc ::narsize::shaper_bench::levels {output nodes} {
    set levels [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> node value]} {
            continue
        }
        set node [string tolower $node]
        if {$node ni $nodes} {
            continue
        }
        if {![narsize::text::finite $value]} {
            error "$node is printed as $value"
        }
        if {[dict exists $levels $node]} {
            error "$node is printed twice"
        }
        dict set levels $node [expr {double($value)}]
    }
    set missing [narsize::text::first_missing $nodes $levels]
    if {$missing ne ""} {
        error "the operating point has no $missing"
    }
    return $levels
}

# Why the operating point LEVELS is not the shaper's, or nothing when it is: every node within 5 mV of
# the power-up STATE, and the supply current positive.
proc ::narsize::shaper_bench::judge_operating {levels state idd} {
    if {$idd <= 0} {
        return [format "the supply current is %.4g mA" $idd]
    }
    dict for {node value} $levels {
        if {[dict exists $state $node] && abs([dict get $state $node] - $value) > 5e-3} {
            return [format "%s is at %.4g V against %.4g V after power-up" $node $value [dict get $state $node]]
        }
    }
    return ""
}

# Solves CIRCUIT's operating point in the first way that reaches the shaper's own, then runs ANALYSIS,
# if any, in a fresh circuit of its own with the same options. A fresh noise or AC analysis solves its
# operating point exactly as a fresh op does. A transient solves it another way, so CHECK, where given,
# is called with the analysis's log and the power-up state and gives why the analysis is refused, or
# nothing. Gives the operating point's log, the analysis's log and the way in words. Each refused way is
# reported if none is left.
proc ::narsize::shaper_bench::solve {settings cells circuit analysis name {check ""}} {
    set state [settle $settings $cells]
    set nodes [shaper_nodes $cells]
    set refused {}
    foreach {method words options} [methods $state] {
        set title "shaper $name, operating point by $words"
        set deck [narsize::bench::deck $title [dict get $settings header] $cells "$circuit\n$options" \
            [operating_control $nodes] [dict get $settings temp]]
        set folder [file join [dict get $settings folder] $name-$method]
        if {[catch {narsize::spice::batch $folder $deck} output]} {
            lappend refused "$method: $output"
            continue
        }
        set idd [dict get [narsize::bench::figures $output idd_ma] idd_ma]
        set reason [judge_operating [levels $output $nodes] $state $idd]
        if {$reason eq "" && $analysis ne ""} {
            set deck [narsize::bench::deck $title [dict get $settings header] $cells "$circuit\n$options" \
                $analysis [dict get $settings temp]]
            if {[catch {narsize::spice::batch $folder-analysis $deck} result]} {
                set reason $result
            } elseif {$check ne ""} {
                set reason [{*}$check $result $state]
            }
        } else {
            set result ""
        }
        if {$reason eq ""} {
            return [list $output $result $words]
        }
        lappend refused "$method: $reason"
    }
    error "no operating point of the shaper's: [join $refused {; }]"
}

# STEP
# The nodes of the shaper in TEXT that the step's node figure reads and the operating point starts from
proc ::narsize::shaper_bench::shaper_nodes {text} {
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
    set lines [list [format "tran 0.1n %g 0 0.2n" $stop] \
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
        lappend lines [format "meas tran node%d_rest find v(%s) at=%g" $index $node $edge_start]
        lappend lines [format "meas tran node%d_low min v(%s) from=%g to=%g" $index $node $edge_start $stop]
        lappend lines [format "meas tran node%d_high max v(%s) from=%g to=%g" $index $node $edge_start $stop]
    }
    return [join $lines \n]
}

# A transient solves its own operating point, which need not be the one that was checked, so each node
# must still be within 5 mV of the power-up STATE when the edge comes.
proc ::narsize::shaper_bench::step_rest {nodes output state} {
    set names {}
    for {set index 1} {$index <= [llength $nodes]} {incr index} {
        lappend names node${index}_rest
    }
    set values [narsize::bench::figures $output $names]
    set index 0
    foreach node $nodes {
        incr index
        set value [dict get $values node${index}_rest]
        if {[dict exists $state $node] && abs($value - [dict get $state $node]) > 5e-3} {
            return [format "%s starts the step at %.4g V against %.4g V after power-up" $node $value [dict get $state $node]]
        }
    }
    return ""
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

proc ::narsize::shaper_bench::noise_analysis {} {
    return [join [list "noise v(outp, outn) vinp dec 20 1k 1g" "let noise_uv = onoise_total * 1e6" \
        {echo "noise_uv = $&noise_uv"}] \n]
}

# SUPPLY
proc ::narsize::shaper_bench::supply_circuit {} {
    return [join [list [dut] "vinp inp 0 {vdd/2}" "vinn inn 0 {vdd/2}"] \n]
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

# Each stage's outputs against vcm at the end: a0 and a1 for the first two stages, output for the shaper's.
proc ::narsize::shaper_bench::startup_control {} {
    variable ramp
    variable settle
    set end [expr {$ramp + $settle}]
    set lines [list [format "tran 10n %g uic" $end] [format "meas tran vcm_end find v(xdut.vcm) at=%g" $end]]
    foreach {name positive negative} {a0 xdut.oa0p xdut.oa0n a1 xdut.oa1p xdut.oa1n output outp outn} {
        lappend lines [format "meas tran %s_p_end find v(%s) at=%g" $name $positive $end] \
            [format "meas tran %s_n_end find v(%s) at=%g" $name $negative $end] \
            "let ${name}_error_mv = 1000 * max(abs(${name}_p_end - vcm_end), abs(${name}_n_end - vcm_end))" \
            "echo \"${name}_error_mv = \$&${name}_error_mv\""
    }
    return [join $lines \n]
}

# From OUTPUTS, a dict of case name to the case's log: the shaper's outputs in each case, and the worst
# of every case for each stage. output_error_mv is the shaper's worst.
proc ::narsize::shaper_bench::startup_figures {outputs} {
    if {![dict size $outputs]} {
        error "no start-up case was run"
    }
    set names {a0_error_mv a1_error_mv output_error_mv}
    set cases [dict create]
    set worst [dict create]
    dict for {case output} $outputs {
        set values [narsize::bench::figures $output $names]
        dict set cases ${case}_error_mv [dict get $values output_error_mv]
        foreach name $names {
            if {![dict exists $worst $name] || [dict get $values $name] > [dict get $worst $name]} {
                dict set worst $name [dict get $values $name]
            }
        }
    }
    return [dict merge $cases $worst]
}

package provide narsize::shaper_bench 0.1
