package require Tcl 8.6
package require narsize::text
package require narsize::spice
package require narsize::resistor_model
package require narsize::shaper
package require narsize::ota
package require narsize::bench

namespace eval ::narsize::amp_bench {
    variable cell ota_a2
    variable load 0.4p
    # The bench's nets on A2's ports, those of them that count as A2's own, and those that the benches
    # drive from sources, which get no .nodeset
    variable ports {inp inn outp outn vcm ibias vdd 0}
    variable own {outp outn inp inn ibias}
    variable driven {vdd vcm drive}
    variable reference 10u
    # An operating point with the outputs' mean this far from vcm, or an output this far outside
    # the supply, is not the amplifier's.
    variable common_limit 0.1
    variable rail_limit 0.05
    # The CMFB loop is cut at the gates of the error pair's sense side.
    variable sense_net cms
    variable sense_device sky130_fd_pr__nfet_03v3_nvt
    variable break_net cms_break
    variable break_source vcms_break
    # Start-up: the supply and the reference ramp for 10 us, and the outputs are read 30 us later.
    variable ramp 10e-6
    variable settle 30e-6
    # The power-up that operating points are held to is shorter: 8 us after a 2 us ramp.
    variable state_ramp 2e-6
    variable state_settle 8e-6
    variable asymmetry_v 0.05
    variable release 1e-6
    # Swing: the ramp ends at 1.05 V differential output, past the 0.95 V that is judged.
    variable swing_v 0.95
    variable ramp_end_v 1.05
    variable swing_time 200e-6
}

# RUN
# Solves CIRCUIT's operating point on CELLS from A2's power-up in the stage of COUNTS, runs CONTROL as
# bench NAME in a fresh circuit, and prints the figures that PARSE gives and the way to the operating
# point. CHECK and FINISH go to narsize::bench::solve.
proc ::narsize::amp_bench::run {settings counts name title cells circuit control parse {check ""} {finish ""}} {
    lassign [narsize::bench::solve $settings $cells [power_up $cells $counts] $circuit $control $name $title \
        $check $finish] - output method
    narsize::bench::print [{*}$parse $output]
    puts "operating point by $method"
}

# POWER-UP
# A2's start-up in its stage, symmetric, judged by A2's nodes and its outputs against vcm.
proc ::narsize::amp_bench::power_up {cells counts} {
    variable state_ramp
    variable state_settle
    variable driven
    return [dict create title "A2 power-up in its shaper stage" owner "A2's" \
        circuit [startup_circuit $counts 0 $state_ramp] duration [expr {$state_ramp + $state_settle}] nodes [amp_nodes $cells] \
        outputs {outp outn} reference vcm driven $driven]
}

# The nodes inside A2 in TEXT and the bench's nets on its inputs, outputs and bias.
proc ::narsize::amp_bench::amp_nodes {text} {
    variable cell
    variable ports
    variable own
    return [narsize::bench::nodes $text $cell xdut $ports $own]
}

# STAGE
# The filter's counts and the shaper's output capacitor from the design folder under ROOT.
proc ::narsize::amp_bench::design_counts {root} {
    set counts [narsize::ota::read_filter [file join $root design filter.params]]
    dict set counts output_capacitor [dict get [narsize::shaper::read_assembly [file join $root design shaper.params]] output_capacitor]
    return $counts
}

# A2 in its shaper stage: R1b from each side's drive to the summing node, which is A2's input pin
# unless SUMMING names other nets, R2b and C2b from there to the opposite output, and on each output
# the shaper's output capacitor and the bench's load. DRIVES, OUTPUTS and SUMMING are the bench's
# nets, {p n} each, with the p side feeding back from the n output.
proc ::narsize::amp_bench::stage {counts drives outputs {summing {inp inn}}} {
    variable load
    lassign $drives drive_p drive_n
    lassign $outputs output_p output_n
    lassign $summing summing_p summing_n
    if {![dict exists $counts output_capacitor]} {
        error "amp_bench: the stage has no output capacitor count"
    }
    set lines [narsize::shaper::stage_network $counts a2 p [list $drive_p $summing_p $output_n] 0]
    lappend lines {*}[narsize::shaper::stage_network $counts a2 n [list $drive_n $summing_n $output_p] 0]
    foreach side {p n} output [list $output_p $output_n] {
        lappend lines {*}[narsize::shaper::units output_capacitor_$side capacitor [dict get $counts output_capacitor] $output 0 0]
    }
    lappend lines "cloadp $output_p 0 $load" "cloadn $output_n 0 $load"
    return $lines
}

# The instance names of the stage's res_xhigh_po segments among LINES.
proc ::narsize::amp_bench::stage_resistors {lines} {
    set names {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lsearch -exact $words $narsize::shaper::resistor] >= 0} {
            lappend names [lindex $words 0]
        }
    }
    return $names
}

proc ::narsize::amp_bench::dut {{supply "{vdd}"} {common "{vdd/2}"} {current ""}} {
    variable cell
    variable reference
    variable ports
    if {$current eq ""} {
        set current $reference
    }
    return [list "vdd vdd 0 $supply" "vcm vcm 0 $common" "iref vdd ibias $current" "xdut [join $ports] $cell"]
}

# OPERATING POINT
# The deck prints the operating point and the parser judges it. ngspice solves each analysis's own
# operating point from the state that the last analysis left, which can be another solution, so every
# analysis after it starts from a reset circuit, as the checked operating point did.
proc ::narsize::amp_bench::operating_point {} {
    set lines [list op]
    foreach {name node} {op_outp outp op_outn outn op_vcm vcm op_vdd vdd} {
        lappend lines "let $name = v($node)" "echo \"$name = \$&$name\""
    }
    return $lines
}

# A solution with the outputs off the common mode or outside the supply is not the amplifier's.
proc ::narsize::amp_bench::check_point {figures} {
    variable common_limit
    variable rail_limit
    dict with figures {}
    foreach name {op_outp op_outn} {
        set value [set $name]
        if {$value < -$rail_limit || $value > $op_vdd + $rail_limit} {
            error "ngspice output: $name is $value V, outside the supply"
        }
    }
    set common [expr {($op_outp + $op_outn) / 2.0 - $op_vcm}]
    if {abs($common) > $common_limit} {
        error [format "ngspice output: the outputs sit %.3g V from vcm, not at the amplifier's operating point" $common]
    }
}

# PARSE
# The figures NAMES of a run's OUTPUT, after its error lines and, where POINT, its operating point.
proc ::narsize::amp_bench::parse {output names {point 1}} {
    set errors [narsize::spice::errors $output]
    if {[llength $errors]} {
        error "ngspice output: [lindex $errors 0]"
    }
    if {$point} {
        check_point [narsize::bench::figures $output {op_outp op_outn op_vcm op_vdd}]
    }
    return [narsize::bench::figures $output $names]
}

# AC
# The loop is opened at DC by 1 GH inductors from each summing node to A2's input pin, and the summing
# nodes are held at AC ground by 1 F, so that R2b and C2b load the outputs as the closed stage's
# virtual ground does, with the 0.4 pF beside them. The source drives the pins through 1 F. Driving
# the closed stage through R1b gives the same gain at 10 Hz, but there C2b carries the input into the
# output, so the ratio of output to input flattens near 0 dB above some tens of MHz and its crossing
# no longer marks A2's unity-gain frequency.
proc ::narsize::amp_bench::ac_circuit {counts} {
    return [join [concat [dut] [stage $counts {vcm vcm} {outp outn} {sump sumn}] [list \
        "lp sump inp 1g" "ln sumn inn 1g" "cgroundp sump vcm 1" "cgroundn sumn vcm 1" \
        "cinp inp sourcep 1" "cinn inn sourcen 1" "vsignal sourcep sourcen dc 0 ac 1" "vreturn sourcen vcm dc 0"]] \n]
}

proc ::narsize::amp_bench::ac_control {} {
    return [join [concat [operating_point] [list \
        "reset" \
        "ac dec 40 10 1g" \
        "let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))" \
        "let gain_db = db(gain)" \
        "meas ac aol_db find gain_db at=10"] \
        [crossing_lines gain gbw_hz [list "let gbw_mhz = gbw_hz / 1e6" {echo "gbw_mhz = $&gbw_mhz"}]]] \n]
}

proc ::narsize::amp_bench::ac_figures {output} {
    set figures [parse $output aol_db]
    crossing $output gain "A2's open-loop gain"
    return [dict merge $figures [narsize::bench::figures $output gbw_mhz]]
}

# CROSSINGS
# A false operating point or a gain that never falls through 0 dB below 1 GHz has no crossing, and a
# gain that peaks back over 0 dB has more than one. Only when the gain GAIN_db starts above 0 dB and
# falls below it, the lines measure NAME where it first falls through 0 dB and the greatest gain past
# that, and run THEN. crossing judges what they printed.
proc ::narsize::amp_bench::crossing_lines {gain name then} {
    return [concat [list \
        "let ${gain}_start_db = ${gain}_db\[0\]" \
        "let ${gain}_least_db = vecmin(${gain}_db)" \
        "echo \"${gain}_start_db = \$&${gain}_start_db\"" \
        "echo \"${gain}_least_db = \$&${gain}_least_db\"" \
        "if ${gain}_start_db > 0 and ${gain}_least_db < 0" \
        "meas ac $name when ${gain}_db=0 fall=1" \
        "let ${gain}_past_hz = 1.01 * $name" \
        "meas ac ${gain}_after_db max ${gain}_db from=${gain}_past_hz to=1e9"] \
        $then [list "end"]]
}

# Fails unless OUTPUT shows one crossing of 0 dB by the gain GAIN_db, which WHAT names.
proc ::narsize::amp_bench::crossing {output gain what} {
    set values [narsize::bench::figures $output [list ${gain}_start_db ${gain}_least_db]]
    set start [dict get $values ${gain}_start_db]
    set least [dict get $values ${gain}_least_db]
    if {$start <= 0} {
        error [format "%s is %.4g dB at 10 Hz, so it has no crossing of 0 dB" $what $start]
    }
    if {$least >= 0} {
        error [format "%s does not fall through 0 dB below 1 GHz: its least is %.4g dB" $what $least]
    }
    set after [dict get [narsize::bench::figures $output ${gain}_after_db] ${gain}_after_db]
    if {$after > 0} {
        error [format "%s rises back to %.4g dB past its first crossing of 0 dB" $what $after]
    }
}

# LOOP
# Middlebrook's double injection at the outputs: x is the feedback side, and the amplifier side keeps
# the outputs' names, so that the power-up state holds it.
proc ::narsize::amp_bench::loop_circuit {counts} {
    return [join [concat [dut] [list \
        "vinjectp xp outp dc 0 ac 0.5" "vinjectn xn outn dc 0 ac 0.5 180" \
        "iinjectp 0 outp dc 0 ac 0" "iinjectn 0 outn dc 0 ac 0 180"] \
        [stage $counts {vcm vcm} {xp xn}]] \n]
}

# After each reset the sources are altered again from the deck's values.
proc ::narsize::amp_bench::loop_control {} {
    variable break_net
    variable break_source
    variable sense_net
    return [join [concat [operating_point] [list \
        "reset" "ac dec 40 10 1g"] [narsize::bench::middlebrook outp outn xp xn 1] \
        [crossing_lines loop loop_crossing_hz [list \
            "meas ac loop_phase_deg find loop_phase at=loop_crossing_hz" \
            "let pm_deg = 180 + loop_phase_deg" \
            {echo "pm_deg = $&pm_deg"}]] [list \
        "reset" "alter @vinjectp\[acmag\] = 0" "alter @vinjectn\[acmag\] = 0" \
        "alter @v.xdut.$break_source\[acmag\] = 1" \
        "ac dec 40 10 1g" \
        "let common = -v(xdut.$sense_net) / v(xdut.$break_net)" \
        "let common_db = db(common)" \
        "let common_phase = 180 * cph(common) / pi"] \
        [crossing_lines common cmfb_crossing_hz [list \
            "meas ac cmfb_phase_deg find common_phase at=cmfb_crossing_hz" \
            "let cmfb_pm_deg = 180 + cmfb_phase_deg" \
            {echo "cmfb_pm_deg = $&cmfb_pm_deg"}]]] \n]
}

proc ::narsize::amp_bench::loop_figures {output} {
    parse $output {}
    crossing $output loop "A2's differential loop gain"
    crossing $output common "A2's common-mode loop gain"
    return [narsize::bench::figures $output {pm_deg cmfb_pm_deg}]
}

# CMFB BREAK
# Moves the gate of every native device of A2 on the sense net to a net of its own, and adds inside
# A2 a series source from the sense net to that gate, whose AC drive cuts the common-mode loop there
# without moving vcm, which also sets the cascode replica. Extraction renumbers the devices and may
# swap drain and source, so a device is known by its model and its gate net.
proc ::narsize::amp_bench::break_sense {text} {
    variable cell
    variable sense_net
    variable sense_device
    variable break_net
    variable break_source
    set taken [regexp -all -inline {\S+} [string tolower $text]]
    foreach name [list $break_net $break_source] {
        if {$name in $taken} {
            error "netlist: the name $name is already taken"
        }
    }
    set replaced [dict create]
    set inside 0
    set found 0
    set moved 0
    foreach statement [narsize::resistor_model::statements $text] {
        lassign $statement first last line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$head eq ".ends"} {
            dict set replaced $first [list $last [list "$break_source $break_net $sense_net dc 0 ac 0" $line]]
            set inside 0
            continue
        }
        if {[string index $head 0] ne "x"} {
            continue
        }
        lassign [narsize::resistor_model::instance $line] name nodes model
        if {$model ne $sense_device || [llength $nodes] != 4 || ![string equal -nocase [lindex $nodes 1] $sense_net]} {
            continue
        }
        dict set replaced $first [list $last [list [join [lreplace $words 2 2 $break_net]]]]
        incr moved
    }
    if {!$found} {
        error "netlist: no subcircuit $cell"
    }
    if {$inside} {
        error "netlist: subcircuit $cell has no .ends"
    }
    if {!$moved} {
        error "netlist: no $sense_device in $cell has its gate on $sense_net"
    }
    set output {}
    set skip -1
    set number -1
    foreach line [split $text \n] {
        incr number
        if {$number <= $skip} {
            continue
        }
        if {[dict exists $replaced $number]} {
            lassign [dict get $replaced $number] skip added
            lappend output {*}$added
            continue
        }
        lappend output $line
    }
    return [join $output \n]
}

# NOISE
proc ::narsize::amp_bench::noise_circuit {counts} {
    return [join [concat [dut] [list "vsignal drive vcm dc 0 ac 1"] [stage $counts {drive vcm} {outp outn}]] \n]
}

proc ::narsize::amp_bench::noise_control {} {
    return [join [concat [operating_point] [list \
        "reset" \
        "noise v(outp, outn) vsignal dec 20 1k 1g" \
        "let output_noise_uv = onoise_total * 1e6" \
        {echo "output_noise_uv = $&output_noise_uv"} \
        "* The same integral stopped at 10 MHz and at 100 MHz shows where the noise lies." \
        "reset" \
        "noise v(outp, outn) vsignal dec 20 1k 10meg" \
        "let output_noise_10meg_uv = onoise_total * 1e6" \
        {echo "output_noise_10meg_uv = $&output_noise_10meg_uv"} \
        "reset" \
        "noise v(outp, outn) vsignal dec 20 1k 100meg" \
        "let output_noise_100meg_uv = onoise_total * 1e6" \
        {echo "output_noise_100meg_uv = $&output_noise_100meg_uv"}]] \n]
}

# The row is A2's own noise, so the stage's resistors must be noiseless. Their bodies are behavioural
# and have none, and add_companions gives each a noise resistor Rnoise_<instance>, which is marked
# noisy=0 here by the instance names of NAMES. A2's own bodies keep theirs.
proc ::narsize::amp_bench::quiet {names deck} {
    set lines [split $deck \n]
    foreach name $names {
        set companion [string tolower rnoise_$name]
        set positions {}
        set index -1
        foreach line $lines {
            incr index
            if {[string tolower [lindex [regexp -all -inline {\S+} $line] 0]] eq $companion} {
                lappend positions $index
            }
        }
        if {[llength $positions] != 1} {
            error "deck: [llength $positions] noise resistors for $name, not one"
        }
        set position [lindex $positions 0]
        lset lines $position "[lindex $lines $position] noisy=0"
    }
    return [join $lines \n]
}

proc ::narsize::amp_bench::noise_figures {output} {
    return [parse $output {output_noise_uv output_noise_10meg_uv output_noise_100meg_uv}]
}

# SWING
# Both sides are driven, the n side by a mirror of the p side. The ramp's end follows the stage's
# gain R2b/R1b, whose segments are alike, so the output moves 1.05 V in 200 us whatever the counts.
proc ::narsize::amp_bench::swing_circuit {counts} {
    variable ramp_end_v
    variable swing_time
    set gain [expr {double([dict get $counts r2b]) / [dict get $counts r1b]}]
    set half [expr {$ramp_end_v / (2 * $gain)}]
    return [join [concat [list ".param direction=1"] [dut] [list \
        [format "vhalf drivep vcm dc 0 ac 1 pwl(0 0 %g {%.6g*direction})" $swing_time $half] \
        "emirror driven vcm drivep vcm -1"] \
        [stage $counts {drivep driven} {outp outn}] [list \
        "eoutput output 0 outp outn 1" "eoutput_half output_half 0 drivep vcm 1"]] \n]
}

# Each ramp's start at NODES is measured for swing_rest.
proc ::narsize::amp_bench::swing_control {nodes} {
    variable swing_v
    variable swing_time
    return [join [concat [operating_point] [list \
        "* The small-signal gain at 1 Hz, where C2b is open. tf after op crashes ngspice 45 here." \
        "reset" \
        "ac lin 1 1 1" \
        "let small = real(v(output))" \
        {echo "small_gain = $&small"} \
        "* A slow ramp rather than a DC sweep: from clipped outputs the sweep lands on wrong solutions." \
        "reset" \
        [format "tran 0.5u %g" $swing_time]] [narsize::bench::rest_lines $nodes rise 0] [list \
        "meas tran high_time when v(output)=$swing_v" \
        "meas tran high_half find v(output_half) at=high_time" \
        "alterparam direction=-1" \
        "reset" \
        [format "tran 0.5u %g" $swing_time]] [narsize::bench::rest_lines $nodes fall 0] [list \
        "meas tran low_time when v(output)=-$swing_v" \
        "meas tran low_half find v(output_half) at=low_time" \
        "* Both gains are per volt of the half drive." \
        "let error_high = 100 * (1 - $swing_v / abs(tran1.high_half) / ac1.small)" \
        "let error_low = 100 * (1 - $swing_v / abs(low_half) / ac1.small)" \
        "let gain_error_pct = (error_high + error_low + abs(error_high - error_low)) / 2" \
        {echo "gain_error_pct = $&gain_error_pct"}]] \n]
}

proc ::narsize::amp_bench::swing_figures {output} {
    return [parse $output {gain_error_pct}]
}

# Each transient solves its own operating point, which need not be the one that was checked, so both
# ramps must start within 5 mV of the power-up STATE at every one of NODES.
proc ::narsize::amp_bench::swing_rest {nodes output state} {
    set reason [narsize::bench::judge_rest $nodes rise $output $state "the rising ramp"]
    if {$reason eq ""} {
        set reason [narsize::bench::judge_rest $nodes fall $output $state "the falling ramp"]
    }
    return $reason
}

# SUPPLY
# A2 at rest in its stage, both drives at vcm. The DC margins bench uses it too.
proc ::narsize::amp_bench::rest_circuit {counts} {
    return [join [concat [dut] [stage $counts {vcm vcm} {outp outn}]] \n]
}

proc ::narsize::amp_bench::supply_control {} {
    return [join [concat [operating_point] [list \
        "let idd_ma = -i(vdd) * 1000" {echo "idd_ma = $&idd_ma"}]] \n]
}

proc ::narsize::amp_bench::supply_figures {output} {
    return [parse $output {idd_ma}]
}

# START-UP
# The supply, vcm and the reference ramp from zero over LENGTH, the start-up's ramp unless given, with
# every node discharged. In the asymmetric case the p side's drive is held 50 mV above vcm until the
# ramp ends, then let go with a 1 us edge.
proc ::narsize::amp_bench::startup_circuit {counts asymmetric {length ""}} {
    variable ramp
    variable asymmetry_v
    variable release
    variable reference
    if {$length eq ""} {
        set length $ramp
    }
    set offset [expr {$asymmetric ? $asymmetry_v : 0}]
    return [join [concat \
        [dut [format "pwl(0 0 %g {vdd})" $length] [format "pwl(0 0 %g {vdd/2})" $length] \
            [format "pwl(0 0 %g %s)" $length $reference]] \
        [list [format "vdrive drive vcm pwl(0 %g %g %g %g 0)" $offset $length $offset [expr {$length + $release}]]] \
        [stage $counts {drive vcm} {outp outn}]] \n]
}

proc ::narsize::amp_bench::startup_control {} {
    variable ramp
    variable settle
    set end [expr {$ramp + $settle}]
    return [join [list \
        [format "tran 10n %g uic" $end] \
        [format "meas tran outp_end find v(outp) at=%g" $end] \
        [format "meas tran outn_end find v(outn) at=%g" $end] \
        [format "meas tran vcm_end find v(vcm) at=%g" $end] \
        "let output_error_mv = 1000 * max(abs(outp_end - vcm_end), abs(outn_end - vcm_end))" \
        {echo "output_error_mv = $&output_error_mv"}] \n]
}

proc ::narsize::amp_bench::startup_figures {output} {
    return [dict get [parse $output {output_error_mv} 0] output_error_mv]
}

# The two cases' errors and the worse of them as output_error_mv.
proc ::narsize::amp_bench::startup_worst {symmetric asymmetric} {
    return [dict create symmetric_error_mv $symmetric asymmetric_error_mv $asymmetric \
        output_error_mv [expr {max($symmetric, $asymmetric)}]]
}

package provide narsize::amp_bench 0.1
