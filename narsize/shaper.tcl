package require Tcl 8.6
package require narsize::text

namespace eval ::narsize::shaper {
    variable ports {inp inn outp outn ibias vdd vss}
    variable capacitor sky130_fd_pr__cap_mim_m3_1
    variable resistor sky130_fd_pr__res_xhigh_po_0p69
    variable nmos sky130_fd_pr__nfet_01v8_lvt
    variable pmos sky130_fd_pr__pfet_01v8_lvt
    variable divider sky130_fd_pr__res_xhigh_po_0p35
    # The filter's unit cells, as narsize::filter counts them
    variable capacitor_side 5
    variable resistor_length 0.5
    # Each half of the VCM divider is one 0.35 x 10 um body, about 73 kOhm, so the divider takes 8 uA at 1.2 V.
    variable divider_length 10
    # The bias cell's widths at one length, in um
    variable bias {length 1 reference_width 4 sink_width 4 diode_width 20 source_width 20}
    variable stages {
        a0 {input cin feedback {cf0 rf0}}
        a1 {input r1a feedback {c2a r2a}}
        a2 {input r1b feedback {c2b r2b}}
    }
    # The reference's order, CR first, and the same function with a lossy integrator first.
    variable orders {cr-rc-rc {a0 a1 a2} rc-cr-rc {a1 a0 a2}}
}

# The element that loads STAGE's output in ORDER, the next stage's input, or none for the last stage.
proc ::narsize::shaper::load_element {stage order} {
    variable orders
    variable stages
    if {![dict exists $orders $order]} {
        error "shaper: unknown order $order: must be one of [join [dict keys $orders] {, }]"
    }
    set names [dict get $orders $order]
    set index [lsearch -exact $names $stage]
    if {$index < 0} {
        error "shaper: no stage $stage in the order $order"
    }
    set next [lindex $names $index+1]
    return [expr {$next eq "" ? "" : [dict get $stages $next input]}]
}

# ASSEMBLY
# The stages' order and the units of MIM from each output to vss, from the shaper's params file.
proc ::narsize::shaper::read_assembly {path} {
    variable orders
    if {![file isfile $path]} {
        error "shaper: no assembly params at $path"
    }
    set assembly [dict create]
    foreach entry [narsize::text::lines $path] {
        lassign $entry number line
        set where "$path:$number"
        if {![regexp {^(\S+)\s+(\S+)$} $line -> name value]} {
            error "shaper: $where: garbled assembly line: $line"
        }
        if {$name ni {order output_capacitor}} {
            error "shaper: $where: unknown key $name: must be order or output_capacitor"
        }
        if {[dict exists $assembly $name]} {
            error "shaper: $where: a second $name"
        }
        if {$name eq "order" && ![dict exists $orders $value]} {
            error "shaper: $where: unknown order $value: must be one of [join [dict keys $orders] {, }]"
        }
        if {$name eq "output_capacitor" && ![regexp {^(0|[1-9][0-9]*)$} $value]} {
            error "shaper: $where: the output capacitor is not a whole number of units: $value"
        }
        dict set assembly $name $value
    }
    set missing [narsize::text::first_missing {order output_capacitor} $assembly]
    if {$missing ne ""} {
        error "shaper: the assembly params have no $missing"
    }
    return $assembly
}

# UNIT ARRAYS
# A capacitor of N units is N units in parallel, the first net on the top plate. A resistor of N units
# is N segments in series, with the inner nets named after the instance.
proc ::narsize::shaper::units {name kind count first last substrate} {
    variable capacitor
    variable resistor
    variable capacitor_side
    variable resistor_length
    set lines {}
    set node $first
    for {set unit 1} {$unit <= $count} {incr unit} {
        if {$kind eq "capacitor"} {
            lappend lines [format "X%s_%d %s %s %s W=%g L=%g" $name $unit $first $last $capacitor \
                $capacitor_side $capacitor_side]
        } else {
            set next [expr {$unit == $count ? $last : "${name}_$unit"}]
            lappend lines [format "X%s_%d %s %s %s %s L=%g" $name $unit $node $next $substrate $resistor $resistor_length]
            set node $next
        }
    }
    return $lines
}

proc ::narsize::shaper::kind {name} {
    return [expr {[string index $name 0] eq "c" ? "capacitor" : "resistor"}]
}

# Each stage is an inverting amplifier on either side: the side's summing node drives the amplifier's
# inp or inn, and its output comes from the opposite output pin. NETS gives each side's input, summing
# node and output as {input summing output}. The resistors' bodies sit on SUBSTRATE.
proc ::narsize::shaper::stage_network {counts stage side nets {substrate vss}} {
    variable stages
    lassign $nets input summing output
    set parts [dict get $stages $stage]
    set name [dict get $parts input]
    set lines [units ${name}_$side [kind $name] [dict get $counts $name] $summing $input $substrate]
    foreach name [dict get $parts feedback] {
        lappend lines {*}[units ${name}_$side [kind $name] [dict get $counts $name] $summing $output $substrate]
    }
    return $lines
}

# Each stage of ORDER with its two sides' nets, {input summing output} for side p and side n. The
# last stage's side p output is the shaper's outn, so that outp - outn follows inp - inn.
proc ::narsize::shaper::chain {order} {
    variable orders
    if {![dict exists $orders $order]} {
        error "shaper: unknown order $order: must be one of [join [dict keys $orders] {, }]"
    }
    set names [dict get $orders $order]
    set inputs {inp inn}
    set chain {}
    foreach stage $names {
        set outputs [expr {$stage eq [lindex $names end] ? {outn outp} : [list o${stage}p o${stage}n]}]
        lappend chain $stage [list [list [lindex $inputs 0] s${stage}p [lindex $outputs 0]] \
            [list [lindex $inputs 1] s${stage}n [lindex $outputs 1]]]
        set inputs $outputs
    }
    return $chain
}

# BIAS
# One 10 uA reference into an NMOS diode, copied once into a PMOS diode and from there into each
# amplifier's ibias pin. The sources sit at 1 um, as the amplifiers' current sources do.
proc ::narsize::shaper::bias_cell {outputs} {
    variable nmos
    variable pmos
    variable bias
    dict with bias {}
    set lines [list ".subckt shaper_bias ibias [join $outputs] vdd vss" \
        [format "Xreference_diode ibias ibias vss vss %s W=%g L=%g nf=1" $nmos $reference_width $length] \
        [format "Xreference_sink pb ibias vss vss %s W=%g L=%g nf=1" $nmos $sink_width $length] \
        [format "Xsource_diode pb pb vdd vdd %s W=%g L=%g nf=4" $pmos $diode_width $length]]
    foreach output $outputs {
        lappend lines [format "Xsource_%s %s pb vdd vdd %s W=%g L=%g nf=4" $output $output $pmos $source_width $length]
    }
    lappend lines ".ends shaper_bias"
    return [join $lines \n]
}

# SHAPER
proc ::narsize::shaper::netlist {counts assembly} {
    variable ports
    variable stages
    variable divider
    variable divider_length
    set bias_outputs [lmap stage [dict keys $stages] {string cat ibias_ $stage}]
    set lines [list [bias_cell $bias_outputs] "" ".subckt shaper [join $ports]"]
    lappend lines "Xbias ibias [join $bias_outputs] vdd vss shaper_bias"
    lappend lines "Xdivider_top vdd vcm vss $divider L=$divider_length"
    lappend lines "Xdivider_bottom vcm vss vss $divider L=$divider_length"
    foreach output {outp outn} {
        lappend lines {*}[units output_capacitor_$output capacitor [dict get $assembly output_capacitor] $output vss vss]
    }
    foreach {stage sides} [chain [dict get $assembly order]] {
        foreach side {p n} nets $sides {
            lappend lines {*}[stage_network $counts $stage $side $nets]
        }
        lassign $sides positive negative
        lappend lines [format "X%s %s %s %s %s vcm ibias_%s vdd vss ota_%s" $stage [lindex $positive 1] \
            [lindex $negative 1] [lindex $negative 2] [lindex $positive 2] $stage $stage]
    }
    lappend lines ".ends shaper"
    return [join $lines \n]
}

# IDEAL AMPLIFIERS
# The same filter around ideal amplifiers of gain 1e5, for tests that hold the benches to narsize's
# filter figures. It is a stand-in, never the product: the amplifiers are controlled sources, and
# vcm and the reference's load are ideal. The chain rests at half the supply, as the real one does,
# since in the order RC-CR-RC the input reaches the first stage's summing node through R1a. With a
# gain of 1e6 ngspice's power-up transient stalled at 85 C on the resistor bodies' drift sources.
proc ::narsize::shaper::ideal_netlist {counts assembly} {
    variable ports
    set lines [list ".subckt shaper [join $ports]" "Ecommon vcm vss vdd vss 0.5" "Rreference ibias vss 60k"]
    foreach output {outp outn} {
        lappend lines {*}[units output_capacitor_$output capacitor [dict get $assembly output_capacitor] $output vss vss]
    }
    foreach {stage sides} [chain [dict get $assembly order]] {
        foreach side {p n} nets $sides {
            lappend lines {*}[stage_network $counts $stage $side $nets]
            lassign $nets input summing output
            lappend lines "E$stage$side $output vcm vcm $summing 1e5"
        }
    }
    lappend lines ".ends shaper"
    return [join $lines \n]
}

package provide narsize::shaper 0.1
