package require Tcl 8.6
package require narsize::text
package require narsize::lut
package require narsize::filter
package require narsize::resistor_model
package require narsize::ota
package require narsize::ota_cell
package require narsize::shaper

namespace eval ::narsize::chain {
    variable processes {tt ss ff}
    variable supplies {1.08 1.2 1.32}
    variable temps {-40 27 85}
    variable amplifiers {a0 a1 a2}
    variable orders $narsize::shaper::orders
    variable boltzmann 1.380649e-23
    variable load 0.4e-12
    # The benches' reference current at the shaper's ibias pin.
    variable reference 10e-6
    # The step bench's edge, its middle being the time origin, and the residual's time after it.
    variable edge 1e-9
    variable residual_after 554e-9
    variable stop 620e-9
    variable time_step 1e-9
    variable small_step 0.01
    variable large_step 1.0
    # Noise band and points a decade.
    variable band {1e3 1e9}
    variable decade_points 15
    # Drain junctions are not in the device tables. These are ngspice's capbd per um of width at
    # 0.6 V, tt, 27 C, with the drain areas that the kit gives a device of W, L and nf alone.
    variable junction_n 0.114e-15
    variable junction_p 0.174e-15
    # The cap_mim_m3_1 per um2 and per um of edge, from a 5 um unit of 53.0 fF and a 10 um one of 206 fF.
    variable mim_area 2.0e-15
    variable mim_edge 0.15e-15
    # The pair's differential current is tabulated this far either side of the rest point, in volts
    # on one gate, at this spacing.
    variable pair_span 0.5
    variable pair_spacing 0.002
    variable newton_limit 30
    # Newton passes with the small-signal Jacobian before the full one is built
    variable chord_limit 8
    variable chord_rest 10
    variable newton_tolerance 1e-7
}

# DESIGN
# The params that the shaper is built from: the filter in unit counts, the stages' order, the
# output capacitor and each amplifier's sizes.
proc ::narsize::chain::read_design {folder} {
    variable amplifiers
    set design [dict create filter [narsize::ota::read_filter [file join $folder filter.params]]]
    dict for {key value} [narsize::shaper::read_assembly [file join $folder shaper.params]] {
        dict set design $key $value
    }
    foreach amplifier $amplifiers {
        set path [file join $folder ota_$amplifier.params]
        if {![file isfile $path]} {
            error "chain: no params of $amplifier at $path"
        }
        dict set design $amplifier [narsize::ota_cell::read_params $path]
    }
    dict set design bias $narsize::shaper::bias
    return $design
}

proc ::narsize::chain::size {params group key} {
    if {![dict exists $params $group $key]} {
        error "chain: the params have no $key of $group"
    }
    return [dict get $params $group $key]
}

# DEVICES
# Look-ups hold VDS and VSB inside the swept ranges. A native device's source sits up to 0.8 V above
# the substrate, past the tables' 0.4 V of body bias, so its gate voltage there is extrapolated along
# the line from 0.2 to 0.4 V, and its other quantities are taken at 0.4 V.
proc ::narsize::chain::device {type process temp quantity length vds vsb by value} {
    set vds [expr {min(max($vds, 0.05), 1.2)}]
    set vsb [expr {max($vsb, 0.0)}]
    set look {{type process temp quantity length vds vsb by value} {
        narsize::ota::at $type $process $temp $quantity -l $length -vds $vds -vsb $vsb -$by $value
    }}
    if {$vsb <= 0.4} {
        return [apply $look $type $process $temp $quantity $length $vds $vsb $by $value]
    }
    set edge [apply $look $type $process $temp $quantity $length $vds 0.4 $by $value]
    if {$quantity ne "vgs"} {
        return $edge
    }
    set inner [apply $look $type $process $temp $quantity $length $vds 0.2 $by $value]
    return [expr {$edge + ($vsb - 0.4) / 0.2 * ($edge - $inner)}]
}

# Gate voltage of a diode-connected device carrying CURRENT.
proc ::narsize::chain::diode {type process temp length width current {vsb 0}} {
    set vgs 0.6
    for {set pass 0} {$pass < 3} {incr pass} {
        set vgs [device $type $process $temp vgs $length $vgs $vsb id_w [expr {$current / $width}]]
    }
    return $vgs
}

# A mirror's output current: the reference's density at the reference's VDS, moved to the output's VDS.
proc ::narsize::chain::mirror {type process temp length vgs reference width_in width_out vds_in vds_out} {
    set density [expr {$reference / $width_in}]
    set at_in [device $type $process $temp id_w $length $vds_in 0 vgs $vgs]
    set at_out [device $type $process $temp id_w $length $vds_out 0 vgs $vgs]
    return [expr {$density * $width_out * $at_out / $at_in}]
}

proc ::narsize::chain::mim {side} {
    variable mim_area
    variable mim_edge
    return [expr {$mim_area * $side * $side + 4 * $mim_edge * $side}]
}

proc ::narsize::chain::body {width length temp} {
    expr {[narsize::resistor_model::body_resistance $width $length] * [narsize::resistor_model::factor $temp]}
}

# PASSIVES
# The filter's values at TEMP. Only the body of each segment drifts, as in the benches' resistor model.
proc ::narsize::chain::filter_values {counts temp} {
    set body [narsize::resistor_model::body_resistance 0.69 $narsize::shaper::resistor_length]
    set heads [expr {$narsize::filter::resistor_unit - $body * [narsize::resistor_model::factor 27]}]
    set unit [expr {$heads + $body * [narsize::resistor_model::factor $temp]}]
    set values [dict create]
    dict for {name count} $counts {
        dict set values $name [expr {$count * ([string index $name 0] eq "c" ? $narsize::filter::capacitor_unit : $unit)}]
    }
    return $values
}

# OPERATING POINT
# One amplifier's branch currents, node voltages and small-signal values from the device tables, with
# IBIAS at its ibias pin. The node voltages are found by a few passes of fixed-point iteration.
proc ::narsize::chain::operating_point {params process vdd temp ibias} {
    variable junction_n
    variable junction_p
    set n nfet_01v8_lvt
    set p pfet_01v8_lvt
    set native nfet_03v3_nvt
    set w [dict create]
    set l [dict create]
    foreach group {bias_diode pmos_bias_sink pmos_bias_diode replica replica_sink replica_source \
            cascode_bias_diode cascode_bias_sink tail input_pair fold_source cascode sink driver load \
            error_tail error_pair error_fold_source} {
        dict set w $group [size $params $group width]
        dict set l $group [size $params $group length]
    }
    set vcm [expr {$vdd / 2.0}]
    set vgs_bias [diode $n $process $temp [dict get $l bias_diode] [dict get $w bias_diode] $ibias]
    set v_fp [expr {$vcm + 0.15}]
    set v_tail [expr {$vcm - 0.05}]
    set v_sr [expr {$vcm - 0.05}]
    set v_o1 0.5
    set v_fb $vcm
    set v_pc [expr {$vcm - 0.2}]
    set vsg_bias 0.6
    set shift_resistance [expr {[size $params shift_resistor units] * [body 0.35 [size $params shift_resistor length] $temp]}]
    for {set pass 0} {$pass < 6} {incr pass} {
        set copy [list apply {{type process temp group vgs reference base w l vds_in vds_out} {
            narsize::chain::mirror $type $process $temp [dict get $l $group] $vgs $reference \
                [dict get $w $base] [dict get $w $group] $vds_in $vds_out
        }}]
        set i_bias_sink [{*}$copy $n $process $temp pmos_bias_sink $vgs_bias $ibias bias_diode $w $l $vgs_bias [expr {$vdd - $vsg_bias}]]
        set vsg_bias [diode $p $process $temp [dict get $l pmos_bias_diode] [dict get $w pmos_bias_diode] $i_bias_sink]
        set i_tail [{*}$copy $n $process $temp tail $vgs_bias $ibias bias_diode $w $l $vgs_bias $v_tail]
        set i_pair [expr {$i_tail / 2}]
        set i_out [{*}$copy $p $process $temp load $vsg_bias $i_bias_sink pmos_bias_diode $w $l $vsg_bias [expr {$vdd - $vcm}]]
        set i_replica_sink [{*}$copy $n $process $temp replica_sink $vgs_bias $ibias bias_diode $w $l $vgs_bias $v_sr]
        set i_cascode_bias [{*}$copy $n $process $temp cascode_bias_sink $vgs_bias $ibias bias_diode $w $l $vgs_bias $v_pc]
        set vsg_cascode_bias [diode $p $process $temp [dict get $l cascode_bias_diode] [dict get $w cascode_bias_diode] $i_cascode_bias]
        set i_replica_source [{*}$copy $p $process $temp replica_source $vsg_bias $i_bias_sink pmos_bias_diode $w $l $vsg_bias \
            [expr {$vdd - $v_fb}]]
        set i_shift [expr {$i_replica_source - $i_cascode_bias}]
        set i_replica [expr {max($i_replica_sink - $i_shift, 0.05 * $i_replica_sink)}]
        set v_sr [expr {$vcm - [device $native $process $temp vgs [dict get $l replica] [expr {$vdd - $v_sr}] $v_sr \
            id_w [expr {$i_replica / [dict get $w replica]}]]}]
        set v_fb [expr {$v_sr + $i_shift * $shift_resistance}]
        set v_pc [expr {$v_fb - $vsg_cascode_bias}]
        set v_fp [fold_node $process $vdd $temp $w $l $vsg_bias $i_bias_sink $i_pair $v_pc $v_o1]
        set i_fold [{*}$copy $p $process $temp fold_source $vsg_bias $i_bias_sink pmos_bias_diode $w $l $vsg_bias [expr {$vdd - $v_fp}]]
        set i_cascode [expr {$i_fold - $i_pair}]
        set v_o1 [device $n $process $temp vgs [dict get $l driver] $vcm 0 id_w [expr {$i_out / [dict get $w driver]}]]
        set v_tail [expr {$vcm - [device $native $process $temp vgs [dict get $l input_pair] [expr {$v_fp - $v_tail}] $v_tail \
            id_w [expr {$i_pair / [dict get $w input_pair]}]]}]
    }
    set i_error_tail [{*}$copy $n $process $temp error_tail $vgs_bias $ibias bias_diode $w $l $vgs_bias $v_tail]
    set i_error_fold [{*}$copy $p $process $temp error_fold_source $vsg_bias $i_bias_sink pmos_bias_diode $w $l $vsg_bias \
        [expr {$vdd - $v_fp}]]
    set supply [expr {$i_bias_sink + $i_replica_source + 2 * $i_fold + 2 * $i_out + 2 * $i_error_fold + $i_replica}]

    # SMALL SIGNAL
    set look [list apply {{type process temp quantity length vds vsb current width} {
        expr {[narsize::chain::device $type $process $temp $quantity $length $vds $vsb id_w [expr {$current / $width}]] * $width}
    }}]
    set pair_vds [expr {$v_fp - $v_tail}]
    set pair_width [dict get $w input_pair]
    set gm1 [{*}$look $native $process $temp gm_w [dict get $l input_pair] $pair_vds $v_tail $i_pair $pair_width]
    set gds1 [{*}$look $native $process $temp gds_w [dict get $l input_pair] $pair_vds $v_tail $i_pair $pair_width]
    set cgg1 [{*}$look $native $process $temp cgg_w [dict get $l input_pair] $pair_vds $v_tail $i_pair $pair_width]
    set cascode_vds [expr {$v_fp - $v_o1}]
    set gm_cascode [{*}$look $p $process $temp gm_w [dict get $l cascode] $cascode_vds 0 $i_cascode [dict get $w cascode]]
    set gds_cascode [{*}$look $p $process $temp gds_w [dict get $l cascode] $cascode_vds 0 $i_cascode [dict get $w cascode]]
    set fold_vds [expr {$vdd - $v_fp}]
    set gm_fold [{*}$look $p $process $temp gm_w [dict get $l fold_source] $fold_vds 0 $i_fold [dict get $w fold_source]]
    set gds_fold [{*}$look $p $process $temp gds_w [dict get $l fold_source] $fold_vds 0 $i_fold [dict get $w fold_source]]
    set gm_sink [{*}$look $n $process $temp gm_w [dict get $l sink] $v_o1 0 $i_cascode [dict get $w sink]]
    set gds_sink [{*}$look $n $process $temp gds_w [dict get $l sink] $v_o1 0 $i_cascode [dict get $w sink]]
    set gm2 [{*}$look $n $process $temp gm_w [dict get $l driver] $vcm 0 $i_out [dict get $w driver]]
    set gds2 [{*}$look $n $process $temp gds_w [dict get $l driver] $vcm 0 $i_out [dict get $w driver]]
    set cgg2 [{*}$look $n $process $temp cgg_w [dict get $l driver] $vcm 0 $i_out [dict get $w driver]]
    set gm_load [{*}$look $p $process $temp gm_w [dict get $l load] [expr {$vdd - $vcm}] 0 $i_out [dict get $w load]]
    set gds_load [{*}$look $p $process $temp gds_w [dict get $l load] [expr {$vdd - $vcm}] 0 $i_out [dict get $w load]]
    set cgg_cascode [{*}$look $p $process $temp cgg_w [dict get $l cascode] $cascode_vds 0 $i_cascode [dict get $w cascode]]
    # The share of the pair's current that the cascode passes with o1 held, as the network's fold node
    # gives it at low frequency.
    set share [expr {($gm_cascode + $gds_cascode) / ($gm_cascode + $gds_cascode + $gds1 + $gds_fold)}]
    set sense_resistance [expr {[size $params sense_resistor units] * [body 0.35 [size $params sense_resistor length] $temp]}]
    set zero_sizes [narsize::ota::sizes_of $params]
    set zero_nominal [dict get $zero_sizes zero_resistance]
    set zero_length [size $params zero_resistor length]
    set zero_body [narsize::resistor_model::body_resistance [dict get $zero_sizes zero_width] $zero_length]
    set zero_resistance [expr {[size $params zero_resistor units] * \
        ($zero_nominal - $zero_body + $zero_body * [narsize::resistor_model::factor $temp])}]
    set miller [expr {[size $params miller_capacitor units] * [mim [size $params miller_capacitor side]]}]
    set sense_capacitance [expr {[size $params sense_capacitor units] * [mim [size $params sense_capacitor side]]}]
    return [dict create vcm $vcm v_tail $v_tail v_fold $v_fp v_first $v_o1 v_cascode_gate $v_pc \
        v_sr $v_sr v_fb $v_fb vsg_bias $vsg_bias \
        i_pair $i_pair i_fold $i_fold i_cascode $i_cascode i_out $i_out supply $supply \
        i_bias_sink $i_bias_sink i_replica_sink $i_replica_sink i_replica_source $i_replica_source \
        i_cascode_bias $i_cascode_bias vsg_cascode_bias $vsg_cascode_bias vgs_bias $vgs_bias \
        gm1 $gm1 gds1 $gds1 cgg1 $cgg1 gm_cascode $gm_cascode gds_cascode $gds_cascode \
        gm_fold $gm_fold gds_fold $gds_fold gm_sink $gm_sink gds_sink $gds_sink \
        gm2 $gm2 gds2 $gds2 cgg2 $cgg2 gm_load $gm_load gds_load $gds_load share $share \
        first_conductance $gds_sink \
        first_capacitance [expr {$cgg2 + $junction_p * [dict get $w cascode] + $junction_n * [dict get $w sink]}] \
        fold_conductance [expr {$gds1 + $gds_fold}] \
        fold_capacitance [expr {$cgg_cascode + $junction_p * [dict get $w fold_source] + $junction_n * [dict get $w input_pair]}] \
        output_conductance [expr {1.0 / $sense_resistance}] \
        output_capacitance [expr {$junction_n * [dict get $w driver] + $junction_p * [dict get $w load] + $sense_capacitance}] \
        sense_resistance $sense_resistance zero_resistance $zero_resistance miller $miller \
        gbw [expr {$share * $gm1 / (2 * acos(-1) * $miller)}] \
        widths $w lengths $l]
}

# The fold node where the folding source's current, less the pair's, is what the cascode carries at
# its gate-source voltage. A folding source near triode at a low supply starves the cascode.
proc ::narsize::chain::fold_node {process vdd temp w l vsg_bias i_bias_sink i_pair v_pc v_o1} {
    set p pfet_01v8_lvt
    set density [expr {$i_bias_sink / [dict get $w pmos_bias_diode]}]
    set rest [device $p $process $temp id_w [dict get $l fold_source] $vsg_bias 0 vgs $vsg_bias]
    set low [expr {$v_pc + 0.01}]
    set high [expr {$vdd - 0.01}]
    for {set pass 0} {$pass < 40} {incr pass} {
        set v [expr {($low + $high) / 2}]
        set fold [expr {$density * [dict get $w fold_source] * \
            [device $p $process $temp id_w [dict get $l fold_source] [expr {$vdd - $v}] 0 vgs $vsg_bias] / $rest}]
        set cascode [expr {[device $p $process $temp id_w [dict get $l cascode] [expr {$v - $v_o1}] 0 vgs [expr {$v - $v_pc}]] * \
            [dict get $w cascode]}]
        if {$fold - $i_pair > $cascode} {
            set low $v
        } else {
            set high $v
        }
    }
    return [expr {($low + $high) / 2}]
}

# The bias cell's copies of the reference into each amplifier, and the cell's own supply current.
proc ::narsize::chain::bias_point {design process vdd temp reference} {
    variable amplifiers
    set bias [dict get $design bias]
    set n nfet_01v8_lvt
    set p pfet_01v8_lvt
    set length [dict get $bias length]
    set vgs [diode $n $process $temp $length [dict get $bias reference_width] $reference]
    set sink $reference
    set vsg 0.6
    for {set pass 0} {$pass < 3} {incr pass} {
        set sink [mirror $n $process $temp $length $vgs $reference [dict get $bias reference_width] \
            [dict get $bias sink_width] $vgs [expr {$vdd - $vsg}]]
        set vsg [diode $p $process $temp $length [dict get $bias diode_width] $sink]
    }
    set copies [dict create]
    set supply [expr {$reference + $sink}]
    foreach amplifier $amplifiers {
        set params [dict get $design $amplifier]
        set gate [diode $n $process $temp [size $params bias_diode length] [size $params bias_diode width] $reference]
        set copy [mirror $p $process $temp $length $vsg $sink [dict get $bias diode_width] [dict get $bias source_width] \
            $vsg [expr {$vdd - $gate}]]
        dict set copies $amplifier $copy
        set supply [expr {$supply + $copy}]
    }
    set divider [expr {2 * [body 0.35 $narsize::shaper::divider_length $temp]}]
    return [dict create copies $copies supply [expr {$supply + $vdd / $divider}]]
}

# NETWORK
# The shaper's differential half circuit, side p, in ORDER. Each stage has its summing node and its
# amplifier's fold node, first-stage output, Miller node and output. The fold node carries the
# cascode's gate and well capacitance, which is tied to its source, and the drain junctions there. The amplifier's first stage on this side is
# the one whose pair sees the opposite input, so every stage inverts, as in the schematic.
# Gives the nodes, the linear conductance and capacitance matrices without the transconductors, the
# input's coupling, the transconductors and the noise sources. DEVICES 0 leaves out the amplifiers'
# own noise, for amplifiers that are not sized.
proc ::narsize::chain::network {design order points process temp {devices 1}} {
    variable load
    variable boltzmann
    set values [filter_values [dict get $design filter] $temp]
    set nodes {}
    foreach stage $order {
        lappend nodes s$stage f$stage o1$stage z$stage out$stage
    }
    set size [llength $nodes]
    set zero [lrepeat $size [lrepeat $size 0.0]]
    set conductance $zero
    set capacitance $zero
    set input_conductance [lrepeat $size 0.0]
    set input_capacitance [lrepeat $size 0.0]
    set sources {}
    set kt4 [expr {4 * $boltzmann * ($temp + 273.15)}]
    set index [dict create]
    set position 0
    foreach node $nodes {
        dict set index $node $position
        incr position
    }
    set element [list apply {{matrix index a b value} {
        upvar 1 $matrix m
        foreach {x y sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
            if {$x eq "" || $y eq ""} continue
            set i [dict get $index $x]
            set j [dict get $index $y]
            lset m $i $j [expr {[lindex $m $i $j] + $sign * $value}]
        }
    }}]
    set previous ""
    set transconductors {}
    foreach stage $order {
        set parts [dict get $narsize::shaper::stages $stage]
        set summing s$stage
        set output out$stage
        set input [dict get $parts input]
        set value [dict get $values $input]
        if {$previous eq ""} {
            set i [dict get $index $summing]
            if {[string index $input 0] eq "c"} {
                lset capacitance $i $i [expr {[lindex $capacitance $i $i] + $value}]
                lset input_capacitance $i $value
            } else {
                lset conductance $i $i [expr {[lindex $conductance $i $i] + 1.0 / $value}]
                lset input_conductance $i [expr {1.0 / $value}]
                lappend sources [list filter $summing "" [expr {$kt4 / $value}] 0.0 $input]
            }
        } elseif {[string index $input 0] eq "c"} {
            {*}$element capacitance $index $previous $summing $value
        } else {
            {*}$element conductance $index $previous $summing [expr {1.0 / $value}]
            lappend sources [list filter $previous $summing [expr {$kt4 / $value}] 0.0 $input]
        }
        foreach name [dict get $parts feedback] {
            set value [dict get $values $name]
            if {[string index $name 0] eq "c"} {
                {*}$element capacitance $index $summing $output $value
            } else {
                {*}$element conductance $index $summing $output [expr {1.0 / $value}]
                lappend sources [list filter $summing $output [expr {$kt4 / $value}] 0.0 $name]
            }
        }
        set point [dict get $points $stage]
        dict with point {}
        {*}$element capacitance $index $summing "" $cgg1
        {*}$element conductance $index f$stage "" $fold_conductance
        {*}$element capacitance $index f$stage "" $fold_capacitance
        # The cascode's current from the fold node into o1, gate held
        set fold [dict get $index f$stage]
        set first [dict get $index o1$stage]
        foreach {i j value} [list $fold $fold [expr {$gm_cascode + $gds_cascode}] $fold $first [expr {-$gds_cascode}] \
                $first $fold [expr {-$gm_cascode - $gds_cascode}] $first $first $gds_cascode] {
            lset conductance $i $j [expr {[lindex $conductance $i $j] + $value}]
        }
        {*}$element conductance $index o1$stage "" $first_conductance
        {*}$element capacitance $index o1$stage "" $first_capacitance
        {*}$element conductance $index o1$stage z$stage [expr {1.0 / $zero_resistance}]
        {*}$element capacitance $index z$stage $output $miller
        {*}$element conductance $index $output "" $output_conductance
        {*}$element capacitance $index $output "" $output_capacitance
        lappend transconductors [list $stage [dict get $index $summing] $fold $first [dict get $index $output]]
        set previous $output
        if {!$devices} {
            continue
        }
        # NOISE
        set lengths [dict get $point lengths]
        set widths [dict get $point widths]
        set flicker [list apply {{type process temp length width gm current} {
            lassign [narsize::ota::noise_of $type $process $temp $length [expr {$gm / $current}]] gamma area
            list $gamma [expr {$gm * $gm * $area / ($width * $length) * 1e4}]
        }}]
        set devices_first [list \
            pair nfet_03v3_nvt [dict get $lengths input_pair] [dict get $widths input_pair] $gm1 $i_pair f$stage "" \
            fold pfet_01v8_lvt [dict get $lengths fold_source] [dict get $widths fold_source] $gm_fold $i_fold f$stage "" \
            cascode pfet_01v8_lvt [dict get $lengths cascode] [dict get $widths cascode] $gm_cascode $i_cascode o1$stage f$stage \
            sink nfet_01v8_lvt [dict get $lengths sink] [dict get $widths sink] $gm_sink $i_cascode o1$stage ""]
        foreach {name type length width gm current a b} $devices_first {
            lassign [{*}$flicker $type $process $temp $length $width $gm $current] gamma pink
            lappend sources [list $stage $a $b [expr {$kt4 * $gamma * $gm}] $pink $name]
        }
        foreach {name type group gm} [list driver nfet_01v8_lvt driver $gm2 load pfet_01v8_lvt load $gm_load] {
            lassign [{*}$flicker $type $process $temp [dict get $lengths $group] [dict get $widths $group] $gm $i_out] gamma pink
            lappend sources [list $stage $output "" [expr {$kt4 * $gamma * $gm}] $pink $name]
        }
        lappend sources [list bodies o1$stage z$stage [expr {$kt4 / $zero_resistance}] 0.0 ${stage}_zero]
        lappend sources [list bodies $output "" [expr {$kt4 / $sense_resistance}] 0.0 ${stage}_sense]
    }
    set i [dict get $index $previous]
    set output_capacitor [expr {[dict get $design output_capacitor] * [mim $narsize::shaper::capacitor_side]}]
    lset capacitance $i $i [expr {[lindex $capacitance $i $i] + $load + $output_capacitor}]
    return [dict create nodes $nodes index $index conductance $conductance capacitance $capacitance \
        input_conductance $input_conductance input_capacitance $input_capacitance \
        transconductors $transconductors sources $sources output $i]
}

# LINEAR ALGEBRA
# Solves A x = b by Gaussian elimination with partial pivoting.
proc ::narsize::chain::solve {matrix vector} {
    return [solve_factored [factor $matrix] $vector]
}

# MATRIX with every transconductor of NETWORK added as its small-signal element at POINTS, times SIGN:
# the pair's gm into the fold node and the output stage's gm2, gds and load gds into the output.
proc ::narsize::chain::stamped {matrix network points sign} {
    foreach entry [dict get $network transconductors] {
        lassign $entry stage summing fold first output
        set point [dict get $points $stage]
        foreach {i j value} [list $fold $summing [expr {-[dict get $point gm1]}] $output $first [dict get $point gm2] \
                $output $output [expr {[dict get $point gds2] + [dict get $point gds_load]}]] {
            lset matrix $i $j [expr {[lindex $matrix $i $j] + $sign * $value}]
        }
    }
    return $matrix
}

# MATRIX factored by Gaussian elimination with partial pivoting, for many right-hand sides: the
# factors, with the multipliers below the diagonal, and the row order.
proc ::narsize::chain::factor {matrix} {
    set size [llength $matrix]
    set order {}
    for {set i 0} {$i < $size} {incr i} {
        lappend order $i
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        set largest [expr {abs([lindex $matrix $k $k])}]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set value [expr {abs([lindex $matrix $i $k])}]
            if {$value > $largest} {
                set largest $value
                set pivot $i
            }
        }
        if {$largest == 0} {
            error "chain: the network's matrix is singular"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $order $k]
            lset order $k [lindex $order $pivot]
            lset order $pivot $value
        }
        set top [lindex $matrix $k]
        set diagonal [lindex $top $k]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set row [lindex $matrix $i]
            set multiplier [expr {double([lindex $row $k]) / $diagonal}]
            lset row $k $multiplier
            if {$multiplier != 0} {
                for {set j [expr {$k + 1}]} {$j < $size} {incr j} {
                    lset row $j [expr {[lindex $row $j] - $multiplier * [lindex $top $j]}]
                }
            }
            lset matrix $i $row
        }
    }
    return [list $matrix $order]
}

# Solves A x = VECTOR with A's FACTORS.
proc ::narsize::chain::solve_factored {factors vector} {
    lassign $factors matrix order
    set size [llength $order]
    set y {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lindex $matrix $i]
        set sum [lindex $vector [lindex $order $i]]
        for {set j 0} {$j < $i} {incr j} {
            set sum [expr {$sum - [lindex $row $j] * [lindex $y $j]}]
        }
        lappend y $sum
    }
    set x [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $matrix $i]
        set sum [lindex $y $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $row $j] * [lindex $x $j]}]
        }
        lset x $i [expr {double($sum) / [lindex $row $i]}]
    }
    return $x
}

proc ::narsize::chain::transpose {matrix} {
    set size [llength $matrix]
    set result {}
    for {set j 0} {$j < $size} {incr j} {
        lappend result [lmap row $matrix {lindex $row $j}]
    }
    return $result
}

# LARGE SIGNAL
# Each amplifier's transconductors as tables of the half circuit's deviations: the first stage's
# current into its output against the summing node, and the output stage's current into the output
# against the first-stage output and the output. Both are made odd, the two sides' currents being
# taken apart as the differential mode sees them, and the common mode's move is left to the CMFB.
proc ::narsize::chain::characteristics {point process vdd temp} {
    variable pair_span
    variable pair_spacing
    dict with point {}
    set native nfet_03v3_nvt
    set length [dict get $lengths input_pair]
    set width [dict get $widths input_pair]
    set vgs_rest [device $native $process $temp vgs $length [expr {$v_fold - $v_tail}] $v_tail id_w [expr {$i_pair / $width}]]
    # One device's current against its gate, on 10 mV steps.
    set curve {}
    for {set vgs [expr {$vgs_rest - 2 * $pair_span}]} {$vgs <= $vgs_rest + 2 * $pair_span + 1e-9} {set vgs [expr {$vgs + 0.01}]} {
        if {[catch {device $native $process $temp id_w $length [expr {$v_fold - $v_tail}] $v_tail vgs $vgs} density]} {
            set density [expr {$vgs < $vgs_rest ? 0.0 : [lindex $curve end]}]
        } else {
            set density [expr {max($density, 0.0) * $width}]
        }
        lappend curve $density
    }
    set start [expr {$vgs_rest - 2 * $pair_span}]
    set current [list apply {{curve start vgs} {
        set x [expr {($vgs - $start) / 0.01}]
        set k [expr {int(floor($x))}]
        set k [expr {min(max($k, 0), [llength $curve] - 2)}]
        set f [expr {$x - $k}]
        expr {(1 - $f) * [lindex $curve $k] + $f * [lindex $curve $k+1]}
    }} $curve $start]
    set steps [expr {int(round($pair_span / $pair_spacing))}]
    set first {}
    for {set k 0} {$k <= $steps} {incr k} {
        set v [expr {$k * $pair_spacing}]
        # The tail node moves until the two devices share the tail.
        set low -0.6
        set high 0.6
        for {set pass 0} {$pass < 24} {incr pass} {
            set shift [expr {($low + $high) / 2}]
            set sum [expr {[{*}$current [expr {$vgs_rest + $v - $shift}]] + [{*}$current [expr {$vgs_rest - $v - $shift}]]}]
            if {$sum > 2 * $i_pair} {
                set low $shift
            } else {
                set high $shift
            }
        }
        set x [expr {([{*}$current [expr {$vgs_rest + $v - $shift}]] - [{*}$current [expr {$vgs_rest - $v - $shift}]]) / 2}]
        set x [expr {min($x, $i_pair)}]
        # The side whose pair current rises starves its cascode at the fold.
        lappend first [expr {$share * ($x + min($x, $i_cascode)) / 2}]
    }
    # The table is scaled so that its slope at rest is the small-signal one.
    set slope [expr {[lindex $first 1] / $pair_spacing}]
    set scale [expr {$share * $gm1 / $slope}]
    set first [lmap value $first {expr {$value * $scale}}]
    # Output stage: the driver's current against its gate at the output's rest voltage, and both
    # devices' current against their drain voltage, as ratios to the rest current.
    set n nfet_01v8_lvt
    set p pfet_01v8_lvt
    set driver_length [dict get $lengths driver]
    set driver_width [dict get $widths driver]
    set gate {}
    set gate_start [expr {$v_first - $pair_span}]
    for {set k 0} {$k <= 100} {incr k} {
        set vgs [expr {$gate_start + $k * 0.01}]
        if {$vgs < 0} {
            lappend gate 0.0
            continue
        }
        lappend gate [expr {max([device $n $process $temp id_w $driver_length $vcm 0 vgs $vgs], 0.0) * $driver_width}]
    }
    set rest [lindex $gate 50]
    set gate [lmap value $gate {expr {$value * $i_out / $rest}}]
    set triode_n {}
    set triode_p {}
    foreach vds $narsize::lut::vds_values {
        lappend triode_n $vds [expr {[device $n $process $temp id_w $driver_length $vds 0 vgs $v_first] / \
            [device $n $process $temp id_w $driver_length $vcm 0 vgs $v_first]}]
        set load_length [dict get $lengths load]
        lappend triode_p $vds [expr {[device $p $process $temp id_w $load_length $vds 0 vgs $vsg_bias] / \
            [device $p $process $temp id_w $load_length [expr {$vdd - $vcm}] 0 vgs $vsg_bias]}]
    }
    return [dict create first $first spacing $pair_spacing gate $gate gate_start $gate_start \
        triode_n $triode_n triode_p $triode_p rest_first $v_first rest_output $vcm vdd $vdd i_out $i_out]
}

# Linear interpolation in an odd table of values at 0, SPACING, 2 SPACING and so on. Gives the value
# and the slope, holding the last value beyond the table.
proc ::narsize::chain::odd {table spacing v} {
    set magnitude [expr {abs($v) / $spacing}]
    set last [expr {[llength $table] - 1}]
    if {$magnitude >= $last} {
        set value [lindex $table end]
        set slope 0.0
    } else {
        set k [expr {int($magnitude)}]
        set f [expr {$magnitude - $k}]
        set a [lindex $table $k]
        set b [lindex $table $k+1]
        set value [expr {$a + $f * ($b - $a)}]
        set slope [expr {($b - $a) / $spacing}]
    }
    return [list [expr {$v < 0 ? -$value : $value}] $slope]
}

# A ratio of a drain current to its rest value at drain voltage VDS, from pairs {vds ratio}, falling
# to zero at zero volts.
proc ::narsize::chain::triode {pairs vds} {
    if {$vds <= 0} {
        return {0.0 0.0}
    }
    set previous_v 0.0
    set previous_r 0.0
    foreach {v r} $pairs {
        if {$vds <= $v} {
            set slope [expr {($r - $previous_r) / ($v - $previous_v)}]
            return [list [expr {$previous_r + $slope * ($vds - $previous_v)}] $slope]
        }
        set previous_v $v
        set previous_r $r
    }
    return [list $previous_r 0.0]
}

# The output stage's current into the output on one side, and its slopes to the gate and the
# output, at deviations GATE and OUTPUT from rest.
proc ::narsize::chain::output_side {table gate_move output_move} {
    dict with table {}
    set position [expr {($rest_first + $gate_move - $gate_start) / 0.01}]
    set k [expr {min(max(int(floor($position)), 0), [llength $gate] - 2)}]
    set f [expr {min(max($position - $k, 0.0), 1.0)}]
    set a [lindex $gate $k]
    set b [lindex $gate $k+1]
    set drive [expr {$a + $f * ($b - $a)}]
    set drive_slope [expr {($b - $a) / 0.01}]
    set v [expr {$rest_output + $output_move}]
    lassign [triode $triode_n $v] ratio_n slope_n
    lassign [triode $triode_p [expr {$vdd - $v}]] ratio_p slope_p
    set current [expr {$i_out * $ratio_p - $drive * $ratio_n}]
    return [list $current [expr {-$drive_slope * $ratio_n}] [expr {-$i_out * $slope_p - $drive * $slope_n}]]
}

# STEP
# The half circuit's response to a differential step of STEP volts with a 1 ns edge, by the
# trapezoidal rule with Newton's method at each time step. LINEAR holds every transconductor at its
# small-signal value. Gives the differential output's peak, its time after the edge's middle, the
# residual, each node's lowest and highest deviation and each output's largest current.
proc ::narsize::chain::step_response {network points tables step linear} {
    variable edge
    variable residual_after
    variable stop
    variable time_step
    variable newton_limit
    variable newton_tolerance
    variable chord_limit
    variable chord_rest
    set h $time_step
    set size [llength [dict get $network nodes]]
    set g [dict get $network conductance]
    set c [dict get $network capacitance]
    set gin [dict get $network input_conductance]
    set cin [dict get $network input_capacitance]
    set transconductors [dict get $network transconductors]
    # A = G + 2C/h on the new step, B = 2C/h - G on the old one.
    set a $g
    set b $g
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            lset a $i $j [expr {[lindex $g $i $j] + 2 * [lindex $c $i $j] / $h}]
            lset b $i $j [expr {2 * [lindex $c $i $j] / $h - [lindex $g $i $j]}]
        }
    }
    # The small-signal matrix, factored once: the linear step's, and the chord that the large-signal
    # step's Newton passes take before they fall back to the full Jacobian.
    set a_small [stamped $a $network $points 1]
    set factors [factor $a_small]
    if {$linear} {
        # Transconductors enter the linear matrices as small-signal elements.
        set b [stamped $b $network $points -1]
    }
    set input [list apply {{step edge t} {
        expr {$t <= 0 ? 0.0 : ($t >= $edge ? $step / 2 : $step / 2 * $t / $edge)}
    }} $step $edge]
    set v [lrepeat $size 0.0]
    set low [lrepeat $size 0.0]
    set high [lrepeat $size 0.0]
    set output [dict get $network output]
    set previous_current [lrepeat $size 0.0]
    set full_steps 0
    set drive [dict create]
    set samples {}
    set count [expr {int(round(($stop + $edge / 2) / $h))}]
    set u_old 0.0
    set t_middle [expr {$edge / 2}]
    for {set n 1} {$n <= $count} {incr n} {
        set t [expr {$n * $h}]
        set u [{*}$input $t]
        set rhs {}
        for {set i 0} {$i < $size} {incr i} {
            set sum 0.0
            set row [lindex $b $i]
            for {set j 0} {$j < $size} {incr j} {
                set sum [expr {$sum + [lindex $row $j] * [lindex $v $j]}]
            }
            set sum [expr {$sum + [lindex $gin $i] * ($u + $u_old) + 2 * [lindex $cin $i] * ($u - $u_old) / $h}]
            if {!$linear} {
                set sum [expr {$sum + [lindex $previous_current $i]}]
            }
            lappend rhs $sum
        }
        if {$linear} {
            set v [solve_factored $factors $rhs]
        } else {
            set guess $v
            set converged 0
            # After a step where the chord failed, the next few steps go straight to the full Jacobian.
            set chords [expr {$full_steps > 0 ? 0 : $chord_limit}]
            incr full_steps -1
            for {set pass 0} {$pass < $newton_limit} {incr pass} {
                set chord [expr {$pass < $chords}]
                if {$pass == $chords && $chords > 0} {
                    set guess $v
                    set full_steps $chord_rest
                }
                set jacobian $a
                set residual {}
                set currents [lrepeat $size 0.0]
                foreach entry $transconductors {
                    lassign $entry stage summing fold first out
                    set table [dict get $tables $stage]
                    # The table gives the current that reaches o1, so the fold node takes it over the share.
                    set share [dict get $points $stage share]
                    lassign [odd [dict get $table first] [dict get $table spacing] [lindex $guess $summing]] i1 d1
                    lset currents $fold [expr {[lindex $currents $fold] + $i1 / $share}]
                    lset jacobian $fold $summing [expr {[lindex $jacobian $fold $summing] - $d1 / $share}]
                    # The two sides' output stages, taken apart as the differential mode sees them
                    set vg [lindex $guess $first]
                    set vo [lindex $guess $out]
                    lassign [output_side $table $vg $vo] ip gp op
                    lassign [output_side $table [expr {-$vg}] [expr {-$vo}]] in gn on
                    set i2 [expr {($ip - $in) / 2}]
                    lset currents $out [expr {[lindex $currents $out] + $i2}]
                    lset jacobian $out $first [expr {[lindex $jacobian $out $first] - ($gp + $gn) / 2}]
                    lset jacobian $out $out [expr {[lindex $jacobian $out $out] - ($op + $on) / 2}]
                }
                # F(v) = A v - currents - rhs
                set largest 0.0
                for {set i 0} {$i < $size} {incr i} {
                    set row [lindex $a $i]
                    set sum [expr {-[lindex $currents $i] - [lindex $rhs $i]}]
                    for {set j 0} {$j < $size} {incr j} {
                        set sum [expr {$sum + [lindex $row $j] * [lindex $guess $j]}]
                    }
                    lappend residual [expr {-$sum}]
                }
                set delta [expr {$chord ? [solve_factored $factors $residual] : [solve $jacobian $residual]}]
                set guess [lmap x $guess d $delta {expr {$x + $d}}]
                foreach d $delta {
                    set largest [expr {max($largest, abs($d))}]
                }
                if {$largest < $newton_tolerance} {
                    set converged 1
                    break
                }
            }
            if {!$converged} {
                error "chain: the large-signal step did not converge at [format %.2f [expr {$t * 1e9}]] ns"
            }
            set v $guess
            # The transconductors' currents at the new point, for the next step's old side.
            set previous_current [lrepeat $size 0.0]
            foreach entry $transconductors {
                lassign $entry stage summing fold first out
                set table [dict get $tables $stage]
                lassign [odd [dict get $table first] [dict get $table spacing] [lindex $v $summing]] i1
                lset previous_current $fold [expr {[lindex $previous_current $fold] + $i1 / [dict get $points $stage share]}]
                lassign [output_side $table [lindex $v $first] [lindex $v $out]] ip
                lassign [output_side $table [expr {-[lindex $v $first]}] [expr {-[lindex $v $out]}]] in
                set i2 [expr {($ip - $in) / 2}]
                lset previous_current $out [expr {[lindex $previous_current $out] + $i2}]
                set largest [expr {abs($i2)}]
                if {![dict exists $drive $stage] || $largest > [dict get $drive $stage]} {
                    dict set drive $stage $largest
                }
            }
        }
        if {$linear} {
            foreach entry $transconductors {
                lassign $entry stage summing fold first out
                set point [dict get $points $stage]
                set i2 [expr {abs([dict get $point gm2] * [lindex $v $first] + ([dict get $point gds2] + [dict get $point gds_load]) * [lindex $v $out])}]
                if {![dict exists $drive $stage] || $i2 > [dict get $drive $stage]} {
                    dict set drive $stage $i2
                }
            }
        }
        for {set i 0} {$i < $size} {incr i} {
            set x [lindex $v $i]
            if {$x < [lindex $low $i]} {lset low $i $x}
            if {$x > [lindex $high $i]} {lset high $i $x}
        }
        set u_old $u
        lappend samples [expr {$t - $t_middle}] [expr {-2 * [lindex $v $output]}]
    }
    return [dict create samples $samples low $low high $high drive $drive]
}

# Peak, its time and the residual of a sampled step response, the peak's time refined by a parabola
# through the largest sample and its neighbours.
proc ::narsize::chain::step_figures {samples} {
    variable residual_after
    set best -1
    set index 0
    set times {}
    set values {}
    foreach {t y} $samples {
        lappend times $t
        lappend values $y
    }
    set top [lindex $values 0]
    set position 0
    for {set k 0} {$k < [llength $values]} {incr k} {
        if {[lindex $values $k] > $top} {
            set top [lindex $values $k]
            set position $k
        }
    }
    if {$position == 0 || $position == [llength $values] - 1} {
        error "chain: the step response has no peak inside its window"
    }
    set y0 [lindex $values $position-1]
    set y1 [lindex $values $position]
    set y2 [lindex $values $position+1]
    set h [expr {[lindex $times $position] - [lindex $times $position-1]}]
    set curvature [expr {$y0 - 2 * $y1 + $y2}]
    set offset [expr {$curvature == 0 ? 0.0 : 0.5 * ($y0 - $y2) / $curvature}]
    set peak [expr {$y1 - 0.25 * ($y0 - $y2) * $offset}]
    set time [expr {[lindex $times $position] + $offset * $h}]
    set late ""
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 >= $residual_after} {
            set t0 [lindex $times $k-1]
            set f [expr {($residual_after - $t0) / ($t1 - $t0)}]
            set late [expr {(1 - $f) * [lindex $values $k-1] + $f * [lindex $values $k]}]
            break
        }
    }
    if {$late eq ""} {
        error "chain: the step response ends before the residual's time"
    }
    return [dict create peak $peak time $time residual [expr {$late / $peak}]]
}

# NOISE
# Integrated differential output noise, 1 kHz to 1 GHz, by group and by source. Each side's source
# reaches the differential output through the half circuit's transimpedance to the output, found
# from the transposed system, and the two sides add.
proc ::narsize::chain::noise {network points} {
    variable band
    variable decade_points
    lassign $band low high
    set size [llength [dict get $network nodes]]
    set g [stamped [dict get $network conductance] $network $points 1]
    set gt [transpose $g]
    set ct [transpose [dict get $network capacitance]]
    set index [dict get $network index]
    set output [dict get $network output]
    set count [expr {int(round(log10($high / $low) * $decade_points))}]
    set sources [dict get $network sources]
    set totals [dict create]
    foreach source $sources {
        dict set totals [lindex $source 5]@[lindex $source 0] 0.0
    }
    set previous ""
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$low * 10 ** (double($k) / $decade_points)}]
        set w [expr {2 * acos(-1) * $f}]
        # [G' -wC'; wC' G'] [zr; zi] = [e; 0]
        set matrix {}
        for {set i 0} {$i < $size} {incr i} {
            set row_g [lindex $gt $i]
            set row_c [lindex $ct $i]
            lappend matrix [concat $row_g [lmap x $row_c {expr {-$w * $x}}]]
        }
        for {set i 0} {$i < $size} {incr i} {
            lappend matrix [concat [lmap x [lindex $ct $i] {expr {$w * $x}}] [lindex $gt $i]]
        }
        set vector [lrepeat [expr {2 * $size}] 0.0]
        lset vector $output 1.0
        set z [solve $matrix $vector]
        set densities [dict create]
        foreach source $sources {
            lassign $source group a b white pink name
            set ia [dict get $index $a]
            set zr [lindex $z $ia]
            set zi [lindex $z [expr {$ia + $size}]]
            if {$b ne ""} {
                set ib [dict get $index $b]
                set zr [expr {$zr - [lindex $z $ib]}]
                set zi [expr {$zi - [lindex $z [expr {$ib + $size}]]}]
            }
            dict set densities $name@$group [expr {2 * ($zr * $zr + $zi * $zi) * ($white + $pink / $f)}]
        }
        if {$previous ne ""} {
            lassign $previous f0 d0
            dict for {key density} $densities {
                dict set totals $key [expr {[dict get $totals $key] + ([dict get $d0 $key] + $density) / 2 * ($f - $f0)}]
            }
        }
        set previous [list $f $densities]
    }
    # The bias cell's noise is common to both sides, which the half circuit does not carry, and reaches
    # the differential output only through mismatch, so it has no group here.
    set groups [dict create filter 0.0 a0 0.0 a1 0.0 a2 0.0 bodies 0.0]
    set total 0.0
    dict for {key value} $totals {
        set group [lindex [split $key @] 1]
        dict set groups $group [expr {[dict get $groups $group] + $value}]
        set total [expr {$total + $value}]
    }
    dict for {group value} $groups {
        dict set groups $group [expr {sqrt($value) * 1e6}]
    }
    dict for {key value} $totals {
        dict set totals $key [expr {sqrt($value) * 1e6}]
    }
    return [dict create total [expr {sqrt($total) * 1e6}] groups $groups sources $totals]
}

# NODES
# The lowest and highest voltage of each node in a step whose excursions at the network's NODES are
# LOWS and HIGHS, by the schematic's names in NETS, a dict from stage to its summing nodes and outputs
# of sides p and n. The half circuit's nodes are side p's summing nodes and outputs, and the
# first-stage outputs of the amplifiers' n halves. The other side mirrors each about its rest voltage.
proc ::narsize::chain::node_swings {nodes lows highs points nets} {
    if {[llength $lows] != [llength $nodes] || [llength $highs] != [llength $nodes]} {
        error "chain: the step gives [llength $lows] lows and [llength $highs] highs for [llength $nodes] nodes"
    }
    set swings [dict create]
    foreach node $nodes low $lows high $highs {
        if {![regexp {^(s|f|o1|z|out)(a[0-9])$} $node -> kind stage] || ![dict exists $points $stage]
                || ![dict exists $nets $stage]} {
            error "chain: cannot read the network's node $node"
        }
        set point [dict get $points $stage]
        lassign [dict get $nets $stage] summing_p summing_n output_p output_n
        switch $kind {
            s {set names [list $summing_p $summing_n]; set rest [dict get $point vcm]}
            o1 {set names [list x$stage.o1n x$stage.o1p]; set rest [dict get $point v_first]}
            f - z continue
            out {set names [list $output_p $output_n]; set rest [dict get $point vcm]}
        }
        lassign $names own mirrored
        dict set swings $own [list [expr {$rest + $low}] [expr {$rest + $high}]]
        dict set swings $mirrored [list [expr {$rest - $high}] [expr {$rest - $low}]]
    }
    return $swings
}

# PREDICTION
# The chain's figures at one point in ORDER: peak time, peak and residual of a real 1 V step, the peak
# of a small step scaled to 1 V, the noise by group, the supply current, each node's lowest and
# highest voltage during the real step by the schematic's node names, and each output stage's current.
proc ::narsize::chain::predict_point {design process vdd temp {order ""}} {
    variable orders
    variable pair_span
    variable reference
    variable small_step
    variable large_step
    if {$order eq ""} {
        set order [dict get $design order]
    }
    if {![dict exists $orders $order]} {
        error "chain: unknown order $order: must be one of [join [dict keys $orders] {, }]"
    }
    set stages [dict get $orders $order]
    set bias [bias_point $design $process $vdd $temp $reference]
    set supply [dict get $bias supply]
    set points [dict create]
    set tables [dict create]
    foreach stage $stages {
        set point [operating_point [dict get $design $stage] $process $vdd $temp [dict get $bias copies $stage]]
        dict set points $stage $point
        dict set tables $stage [characteristics $point $process $vdd $temp]
        set supply [expr {$supply + [dict get $point supply]}]
    }
    set network [network $design $stages $points $process $temp]
    set small [step_response $network $points $tables $small_step 1]
    set small_figures [step_figures [dict get $small samples]]
    set large [step_response $network $points $tables $large_step 0]
    set large_figures [step_figures [dict get $large samples]]
    set noise [noise $network $points]
    set nets [dict create]
    foreach {stage sides} [narsize::shaper::chain $order] {
        lassign $sides positive negative
        dict set nets $stage [list [lindex $positive 1] [lindex $negative 1] [lindex $positive 2] [lindex $negative 2]]
    }
    set swings [node_swings [dict get $network nodes] [dict get $large low] [dict get $large high] $points $nets]
    # The share of each pair's full steering at its summing node's largest excursion in the real step.
    set steer [dict create]
    foreach node [dict get $network nodes] low [dict get $large low] high [dict get $large high] {
        if {[regexp {^s(a[0-9])$} $node -> stage]} {
            set first [dict get $tables $stage first]
            set excursion [expr {min(max(abs($low), abs($high)), $pair_span)}]
            dict set steer $stage [expr {min(1.0, [lindex [odd $first [dict get $tables $stage spacing] $excursion] 0] / [lindex $first end])}]
        }
    }
    set drive [dict create]
    set gbw [dict create]
    foreach stage $stages {
        dict set drive $stage [dict create rest [dict get $points $stage i_out] \
            large [dict get $large drive $stage] linear [expr {[dict get $small drive $stage] * $large_step / $small_step}]]
        dict set gbw $stage [dict get $points $stage gbw]
    }
    return [dict create \
        peaking_ns [expr {[dict get $large_figures time] * 1e9}] \
        peak_v [dict get $large_figures peak] \
        residual_pct [expr {[dict get $large_figures residual] * 100}] \
        peak_small_v [expr {[dict get $small_figures peak] * $large_step / $small_step}] \
        peaking_small_ns [expr {[dict get $small_figures time] * 1e9}] \
        residual_small_pct [expr {[dict get $small_figures residual] * 100}] \
        noise_uv [dict get $noise total] contributions [dict get $noise groups] \
        idd_ma [expr {$supply * 1e3}] swings $swings drive $drive gbw_hz $gbw steer $steer]
}

package provide narsize::chain 0.1
