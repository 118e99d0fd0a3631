package require Tcl 8.6
package require narsize::text
package require narsize::bench
package require narsize::resistor_model

namespace eval ::narsize::shaper_bench {
    # The step's edge runs from 20 to 21 ns, and the row's times count from its middle. The bench starts
    # at its operating point, so it needs no longer rest before the edge.
    variable edge_start 20e-9
    variable edge_width 1e-9
    variable residual_after 554e-9
    variable stop 640e-9
    variable step_v 1.0
    variable small_step_v 0.01
    variable load 0.4p
    variable reference 10u
    # Start-up: the supply and the reference ramp for 10 us, and the outputs are read 30 us later.
    variable ramp 10e-6
    variable settle 30e-6
    variable asymmetry_v 0.05
    # Kicks: after the start-up, each amplifier's outputs in turn are held at a rail for 1 us, which must
    # bring them within 30 mV of it, and every stage output is read 30 us after the release. The
    # symmetric case kicks to vss and the asymmetric case to vdd. The drivers need 1 Ohm to be held at
    # vdd. Released from vss through 1 Ohm, ngspice's transient left nodes tens of volts outside the
    # supply at tt, -40 C, 1.32 V, so the low kick goes through 100 Ohm.
    variable kick_on {vss 100 vdd 1}
    variable kick_width 1e-6
    variable kick_wait 30e-6
    variable kick_reach 0.03
    variable kick_rails {symmetric vss asymmetric vdd}
    variable stage_outputs {a0 {xdut.oa0p xdut.oa0n} a1 {xdut.oa1p xdut.oa1n} a2 {outp outn}}
    # The power-up that operating points are held to is shorter. The shaper's nodes reach the same
    # printed digits 8 us after a 2 us ramp as 30 us after a 10 us one.
    variable state_ramp 2e-6
    variable state_settle 8e-6
    # The bench's nets on the shaper's ports, and those of them that the step's node figure reads
    variable ports {inp inn outp outn ibias vdd 0}
    variable own {outp outn ibias}
    # The groups of the output noise, and how far their sum of squares may lie from the total's square
    variable groups {filter a0 a1 a2 bodies bias}
    variable noise_tolerance 0.01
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

# The step's SIZE in volts, the bench's own where it is empty
proc ::narsize::shaper_bench::step_size {size} {
    variable step_v
    if {$size eq ""} {
        return $step_v
    }
    if {![narsize::text::finite $size] || $size <= 0} {
        error "the step's size is not a positive number: $size"
    }
    return [expr {double($size)}]
}

# A real differential step of SIZE about the common mode, after the bench has run at rest.
proc ::narsize::shaper_bench::step_circuit {{size ""}} {
    variable edge_start
    variable edge_width
    set half [expr {[step_size $size] / 2}]
    set end [expr {$edge_start + $edge_width}]
    return [join [list [dut] \
        [format "vinp inp 0 pwl(0 {vdd/2} %g {vdd/2} %g {vdd/2+%g})" $edge_start $end $half] \
        [format "vinn inn 0 pwl(0 {vdd/2} %g {vdd/2} %g {vdd/2-%g})" $edge_start $end $half]] \n]
}

# POWER-UP
# The shaper's start-up ramp, symmetric, and the nodes that its state is judged by. Every shaper bench
# holds vdd, inp and inn at the power-up's final levels until its first edge, so they are set like the
# other nodes. Without their .nodeset, Newton from the chain start's power-up state at ss, -40 C, 1.2 V
# ended with a negative supply current.
proc ::narsize::shaper_bench::power_up {cells} {
    variable state_ramp
    variable state_settle
    return [dict create title "shaper power-up" owner "the shaper's" circuit [startup_circuit 0 $state_ramp] \
        duration [expr {$state_ramp + $state_settle}] nodes [shaper_nodes $cells] outputs {outp outn} reference xdut.vcm \
        driven {} resting 1]
}

# OPERATING POINT
proc ::narsize::shaper_bench::solve {settings cells circuit analysis name {check ""}} {
    return [narsize::bench::solve $settings $cells [power_up $cells] $circuit $analysis $name "shaper $name" $check]
}

# The shaper's operating point from the low state, every stage output at vss, held to the power-up
# STATE and its supply current STATE_IDD.
proc ::narsize::shaper_bench::low_start {settings cells circuit state state_idd} {
    variable stage_outputs
    set power_up [power_up $cells]
    return [narsize::bench::low_start $settings $cells $circuit $state $state_idd [dict get $power_up driven] \
        [concat {*}[dict values $stage_outputs]] [dict get $power_up nodes] supply "shaper supply"]
}

# STEP
# The nodes of the shaper in TEXT that the step's node figure reads and the operating point starts from
proc ::narsize::shaper_bench::shaper_nodes {text} {
    variable ports
    variable own
    return [narsize::bench::nodes $text shaper xdut $ports $own]
}

# ngspice's tolerances are relative to the node voltages, which stay near the common mode whatever the
# step, so a step smaller than the bench's gets a reltol tighter than the default 1e-3 in proportion.
proc ::narsize::shaper_bench::step_control {nodes {size ""}} {
    variable edge_start
    variable edge_width
    variable residual_after
    variable stop
    variable step_v
    set size [step_size $size]
    set middle [expr {$edge_start + $edge_width / 2}]
    set lines {}
    if {$size < $step_v} {
        lappend lines [format "option reltol=%.3g" [expr {1e-3 * $size / $step_v}]]
    }
    lappend lines [format "tran 0.1n %g 0 0.2n" $stop] \
        "let out = v(outp) - v(outn)" \
        [format "meas tran base find out at=%g" $edge_start] \
        [format "meas tran top max out from=%g to=%g" $edge_start $stop] \
        [format "meas tran top_at max_at out from=%g to=%g" $edge_start $stop] \
        [format "meas tran late find out at=%g" [expr {$middle + $residual_after}]] \
        "let peak_v = top - base" \
        [format "let peaking_ns = (top_at - %g) * 1e9" $middle] \
        "let residual_pct = 100 * (late - base) / peak_v" \
        {echo "peak_v = $&peak_v"} {echo "peaking_ns = $&peaking_ns"} {echo "residual_pct = $&residual_pct"}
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
    return [narsize::bench::judge_rest $nodes node $output $state "the step"]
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
        # The start-up detector's node rests at a rail by design, so it has no headroom to keep.
        if {[narsize::bench::detector $node]} {
            continue
        }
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

# Each of NODES by name, as a dict of its rest before the edge and its low and high after it.
proc ::narsize::shaper_bench::step_nodes {output nodes} {
    set names {}
    for {set index 1} {$index <= [llength $nodes]} {incr index} {
        lappend names node${index}_rest node${index}_low node${index}_high
    }
    set values [narsize::bench::figures $output $names]
    set levels [dict create]
    set index 0
    foreach node $nodes {
        incr index
        dict set levels $node [dict create low [dict get $values node${index}_low] \
            high [dict get $values node${index}_high] rest [dict get $values node${index}_rest]]
    }
    return $levels
}

# The step's figures from its log OUTPUT: those of step_figures, less the tightest node, and nodes,
# each node's levels as step_nodes gives them.
proc ::narsize::shaper_bench::step_result {output nodes vdd} {
    set figures [lindex [step_figures $output $nodes $vdd] 0]
    dict set figures nodes [step_nodes $output $nodes]
    return $figures
}

# A step of SIZE, the bench's 1 V where empty, on CELLS at the point of SETTINGS, as step_result
# gives it. NAME names the run folders.
proc ::narsize::shaper_bench::step_response {settings cells {size ""} {name step}} {
    set size [step_size $size]
    set nodes [shaper_nodes $cells]
    lassign [solve $settings $cells [step_circuit $size] [step_control $nodes $size] $name \
        [list ::narsize::shaper_bench::step_rest $nodes]] - output
    return [step_result $output $nodes [dict get $settings vdd]]
}

# NOISE
proc ::narsize::shaper_bench::noise_circuit {} {
    return [join [list [dut] "vinp inp 0 dc {vdd/2} ac 1" "vinn inn 0 dc {vdd/2}"] \n]
}

# With CONTRIBUTIONS, a summary at every point makes ngspice keep each noise source's integral in the
# plot noise2, and the lines print them all.
proc ::narsize::shaper_bench::noise_analysis {{contributions 0}} {
    set command "noise v(outp, outn) vinp dec 20 1k 1g"
    if {$contributions} {
        set lines [list "$command 1" "print all"]
    } else {
        set lines [list $command]
    }
    return [join [list {*}$lines "let noise_uv = onoise_total * 1e6" {echo "noise_uv = $&noise_uv"}] \n]
}

# NOISE BY GROUP
# The integrated output noise of each source that OUTPUT prints, in Vrms by ngspice's name for it.
# ngspice 45 names a resistor's onoise_total_NAME and its parts onoise_total_NAME_thermal and
# onoise_total_NAME_1overf, and a BSIM4 device's onoise_total.NAME and its parts onoise_total.NAME.id and so on.
proc ::narsize::shaper_bench::noise_sources {output} {
    set sources [dict create]
    foreach line [split $output \n] {
        set line [string trim $line]
        if {![regexp {^onoise_total[._]} $line]} {
            continue
        }
        if {![regexp {^onoise_total[._](\S+)\s*=\s*(\S+)$} $line -> name value]} {
            error "an unparsed noise line: $line"
        }
        if {![narsize::text::finite $value] || $value < 0} {
            error "the noise of $name is printed as $value"
        }
        if {[dict exists $sources $name]} {
            error "the noise of $name is printed twice"
        }
        dict set sources $name [expr {double($value)}]
    }
    if {![dict size $sources]} {
        error "the run gives no noise by source"
    }
    return $sources
}

# The devices' own totals among SOURCES, less their parts. A part is named by its device and one word more.
proc ::narsize::shaper_bench::noise_devices {sources} {
    set devices [dict create]
    dict for {name value} $sources {
        if {[regexp {^(.+)[._][a-z0-9]+$} $name -> device] && [dict exists $sources $device]} {
            continue
        }
        dict set devices $name $value
    }
    return $devices
}

# The path in LEAVES, a dict from leaf instance to model, that holds the noise device NAME: its kind's
# letter, then its path, such as m.xdut.xa0.xtail.msky130_fd_pr__nfet_01v8_lvt. The resistor model's
# companion rnoise_X stands for the body X.
proc ::narsize::shaper_bench::noise_leaf {name leaves} {
    set parts [lrange [split $name .] 1 end]
    if {[regexp {^rnoise_(.+)$} [lindex $parts end] -> body]} {
        lset parts end $body
    }
    for {set count [llength $parts]} {$count > 0} {incr count -1} {
        set path [join [lrange $parts 0 $count-1] .]
        if {[dict exists $leaves $path]} {
            return $path
        }
    }
    return ""
}

# The group of the leaf PATH of MODEL, in the shaper placed as xdut, or nothing.
proc ::narsize::shaper_bench::noise_group {path model} {
    set resistor [string match sky130_fd_pr__res_xhigh_po_* $model]
    set transistor [string match sky130_fd_pr__?fet_* $model]
    if {[regexp {^xdut\.xbias\.[^.]+$} $path]} {
        return [expr {$transistor ? "bias" : ""}]
    }
    if {[regexp {^xdut\.xdivider_[^.]+$} $path]} {
        return [expr {$resistor ? "bias" : ""}]
    }
    if {[regexp {^xdut\.x(a[0-2])\.[^.]+$} $path -> amplifier]} {
        return [expr {$transistor ? $amplifier : ($resistor ? "bodies" : "")}]
    }
    if {[regexp {^xdut\.[^.]+$} $path]} {
        return [expr {$resistor ? "filter" : ""}]
    }
    return ""
}

# The integrated output noise in uVrms of each group and the total, from the log OUTPUT of
# noise_analysis 1 on CELLS. Every device's noise must fall in a group, and the groups' sum of squares
# must be the total's square within noise_tolerance.
proc ::narsize::shaper_bench::noise_groups {output cells} {
    variable ports
    variable groups
    variable noise_tolerance
    set leaves [dict create]
    foreach leaf [narsize::bench::flatten $cells shaper xdut $ports] {
        dict set leaves [lindex $leaf 0] [lindex $leaf 1]
    }
    set squares [dict create]
    foreach group $groups {
        dict set squares $group 0.0
    }
    dict for {name value} [noise_devices [noise_sources $output]] {
        set leaf [noise_leaf $name $leaves]
        set group [expr {$leaf eq "" ? "" : [noise_group $leaf [dict get $leaves $leaf]]}]
        if {$group eq ""} {
            error "the noise of $name falls in no group"
        }
        dict set squares $group [expr {[dict get $squares $group] + $value * $value}]
    }
    set total [dict get [narsize::bench::figures $output noise_uv] noise_uv]
    set figures [dict create]
    set sum 0.0
    dict for {group square} $squares {
        dict set figures $group [expr {sqrt($square) * 1e6}]
        set sum [expr {$sum + $square * 1e12}]
    }
    if {$total <= 0 || abs($sum / ($total * $total) - 1) > $noise_tolerance} {
        error [format "the groups' sum of squares is %.6g uV^2 against the total's %.6g uV^2" $sum [expr {$total * $total}]]
    }
    dict set figures total $total
    return $figures
}

# The shaper's noise bench on CELLS at the point of SETTINGS, by group as noise_groups gives it. NAME
# names the run folders.
proc ::narsize::shaper_bench::noise_by_group {settings cells {name noise_by_group}} {
    lassign [solve $settings $cells [noise_circuit] [noise_analysis 1] $name] - output
    return [noise_groups $output $cells]
}

# REFERENCES
# The figures that the chain's model is held to, at the point of SETTINGS: step, the bench's 1 V step;
# small_step, the step of small_step_v as it ran, for the caller to scale; small_step_v; and noise.
proc ::narsize::shaper_bench::reference_figures {settings cells} {
    variable small_step_v
    return [dict create step [step_response $settings $cells "" step] \
        small_step [step_response $settings $cells $small_step_v small_step] small_step_v $small_step_v \
        noise [noise_by_group $settings $cells]]
}

# SUPPLY
proc ::narsize::shaper_bench::supply_circuit {} {
    return [join [list [dut] "vinp inp 0 {vdd/2}" "vinn inn 0 {vdd/2}"] \n]
}

# START-UP
# The supply and the reference ramp from zero over LENGTH, the start-up's ramp unless given, with every
# node discharged. The inputs follow VDD/2, as a source at the shaper's common mode would, since in the
# order RC-CR-RC they set the first stage's operating point. In the asymmetric case inp is held 50 mV
# above inn until the ramp ends, then let go with a 1 us edge.
proc ::narsize::shaper_bench::startup_circuit {asymmetric {length ""} {rail ""}} {
    variable ramp
    variable asymmetry_v
    variable reference
    if {$length eq ""} {
        set length $ramp
    }
    set offset [expr {$asymmetric ? $asymmetry_v : 0}]
    set lines [list \
        [dut [format "pwl(0 0 %g {vdd})" $length] [format "pwl(0 0 %g %s)" $length $reference]] \
        [format "vinp inp 0 pwl(0 %g %g {vdd/2+%g} %g {vdd/2})" $offset $length $offset [expr {$length + 1e-6}]] \
        [format "vinn inn 0 pwl(0 0 %g {vdd/2})" $length]]
    if {$rail ne ""} {
        lappend lines [kick_circuit $rail]
    }
    return [join $lines \n]
}

# KICKS
# Each amplifier's kick: its switch's control, on from START for the kick's width, and the release time.
proc ::narsize::shaper_bench::kick_times {} {
    variable ramp
    variable settle
    variable kick_width
    variable kick_wait
    variable stage_outputs
    set times [dict create]
    set start [expr {$ramp + $settle}]
    foreach amplifier [dict keys $stage_outputs] {
        set release [expr {$start + $kick_width}]
        dict set times $amplifier [list $start $release [expr {$release + $kick_wait}]]
        set start [expr {$release + $kick_wait}]
    }
    return $times
}

proc ::narsize::shaper_bench::kick_circuit {rail} {
    variable kick_on
    variable stage_outputs
    if {$rail ni {vss vdd}} {
        error "a kick goes to vss or vdd, not $rail"
    }
    set node [expr {$rail eq "vss" ? 0 : "vdd"}]
    set lines [list [format ".model kick sw vt=0.5 vh=0.1 ron=%g roff=1e12" [dict get $kick_on $rail]]]
    dict for {amplifier times} [kick_times] {
        lassign $times start release
        lappend lines [format "vkick_%s kick_%s 0 pwl(0 0 %g 0 %g 1 %g 1 %g 0)" $amplifier $amplifier \
            $start [expr {$start + 10e-9}] $release [expr {$release + 10e-9}]]
        foreach output [dict get $stage_outputs $amplifier] side {p n} {
            lappend lines [format "skick_%s%s %s %s kick_%s 0 kick" $amplifier $side $output $node $amplifier]
        }
    }
    return [join $lines \n]
}

# The kicked outputs at their release, and every stage output and vcm when it is read.
proc ::narsize::shaper_bench::kick_control {} {
    variable stage_outputs
    set lines {}
    set outputs [concat {*}[dict values $stage_outputs]]
    dict for {amplifier times} [kick_times] {
        lassign $times - release read
        foreach output [dict get $stage_outputs $amplifier] side {p n} {
            lappend lines [format "meas tran kick_%s_reach_%s find v(%s) at=%g" $amplifier $side $output $release]
        }
        lappend lines [format "meas tran kick_%s_vcm find v(xdut.vcm) at=%g" $amplifier $read]
        set index 0
        foreach output $outputs {
            incr index
            lappend lines [format "meas tran kick_%s_output%d find v(%s) at=%g" $amplifier $index $output $read]
        }
    }
    return [join $lines \n]
}

# From OUTPUTS, a dict of case name to the case's log, each kick's figure in mV and kick_error_mv, the worst
# of all. A kick's figure is the farthest any stage output lies from vcm when it is read, or, where the kick
# left one of its outputs farther from the rail than the reach, that distance at the release, since such a
# kick cannot show that the chain comes back. Each kick also gets the kind of state it left: one inside
# the supply, which is the circuit's, or one outside it by more than 50 mV, which is the solver's.
proc ::narsize::shaper_bench::kick_figures {outputs vdd} {
    variable kick_rails
    variable kick_reach
    variable stage_outputs
    set figures [dict create]
    set kinds {}
    set worst ""
    set count [llength [concat {*}[dict values $stage_outputs]]]
    dict for {case rail} $kick_rails {
        if {![dict exists $outputs $case]} {
            error "no $case case, which kicks to $rail"
        }
        set output [dict get $outputs $case]
        foreach amplifier [dict keys $stage_outputs] {
            set names [list kick_${amplifier}_reach_p kick_${amplifier}_reach_n kick_${amplifier}_vcm]
            for {set index 1} {$index <= $count} {incr index} {
                lappend names kick_${amplifier}_output$index
            }
            set values [narsize::bench::figures $output $names]
            set short 0.0
            foreach side {p n} {
                set value [dict get $values kick_${amplifier}_reach_$side]
                set short [expr {max($short, $rail eq "vss" ? $value : $vdd - $value)}]
            }
            set error 0.0
            set outside 0
            for {set index 1} {$index <= $count} {incr index} {
                set value [dict get $values kick_${amplifier}_output$index]
                set error [expr {max($error, abs($value - [dict get $values kick_${amplifier}_vcm]))}]
                if {$value < -0.05 || $value > $vdd + 0.05} {
                    set outside 1
                }
            }
            if {$short > $kick_reach} {
                set kind [format "short of %s by %.1f mV" $rail [expr {1000 * $short}]]
                set error $short
            } elseif {$outside} {
                set kind "outside the supply, the solver's"
            } else {
                set kind "inside the supply"
            }
            set error [expr {1000 * $error}]
            dict set figures kick_${rail}_${amplifier}_mv $error
            lappend kinds "$amplifier to $rail: $kind"
            if {$worst eq "" || $error > $worst} {
                set worst $error
            }
        }
    }
    dict set figures kick_error_mv $worst
    return [list $figures $kinds]
}

proc ::narsize::shaper_bench::startup_control {{kicks 0}} {
    variable ramp
    variable settle
    set end [expr {$ramp + $settle}]
    set stop [expr {$kicks ? [lindex [dict get [kick_times] a2] 2] : $end}]
    set lines [list [format "tran 10n %g uic" $stop] [format "meas tran vcm_end find v(xdut.vcm) at=%g" $end]]
    foreach {name positive negative} {a0 xdut.oa0p xdut.oa0n a1 xdut.oa1p xdut.oa1n output outp outn} {
        lappend lines [format "meas tran %s_p_end find v(%s) at=%g" $name $positive $end] \
            [format "meas tran %s_n_end find v(%s) at=%g" $name $negative $end] \
            "let ${name}_error_mv = 1000 * max(abs(${name}_p_end - vcm_end), abs(${name}_n_end - vcm_end))" \
            "echo \"${name}_error_mv = \$&${name}_error_mv\""
    }
    if {$kicks} {
        lappend lines [kick_control]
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
