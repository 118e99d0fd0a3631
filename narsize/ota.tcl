package require Tcl 8.6
package require narsize::text
package require math::optimize
package require narsize::lut
package require narsize::filter
package require narsize::resistor_model
package require narsize::ota_cell
package require narsize::shaper

namespace eval ::narsize::ota {
    variable boltzmann 1.380649e-23
    variable amplifiers {a0 a1 a2}
    variable corners {tt ss ff}
    variable temps {-40 27 85}
    variable supplies {1.08 1.2 1.32}
    # Current densities of the hand-sized A2, which the DC bench holds saturated at every corner:
    # native pair 0.65 uA/um, PMOS cascodes 0.267 uA/um, lvt drivers 1 uA/um.
    variable pair_density 0.65e-6
    variable cascode_density 0.267e-6
    variable driver_density 1e-6
    # Cascode current as a share of the pair's, the fold source carrying both.
    variable cascode_share 0.6
    variable miller_unit 0.206e-12
    variable sense_length 34
    # The nulling resistor is a res_xhigh_po_1p41 body of at least 0.8 um, which Magic's rules allow,
    # or a res_xhigh_po_5p73 body where less resistance is asked for than the narrow one's least.
    variable zero_least 0.8
    variable zero_widths {1.41 5.73}
    # Second pole at this multiple of the GBW, for about 65 degrees alone.
    variable pole_ratio 2.5
    variable folder build/lut
    variable tables [dict create]
}

# TABLES
proc ::narsize::ota::table {device process temp} {
    variable tables
    variable folder
    set key [list $device $process $temp]
    if {![dict exists $tables $key]} {
        dict set tables $key [narsize::lut::load $folder $device $process $temp]
    }
    return [dict get $tables $key]
}

proc ::narsize::ota::at {device process temp quantity args} {
    narsize::lut::look_up [table $device $process $temp] $quantity {*}$args
}

# Noise of a device from the noise table at its gm/ID: gamma and flicker times area at 10 kHz.
proc ::narsize::ota::noise_of {device process temp length gm_id} {
    variable folder
    set path [file join $folder ${device}_noise.csv]
    if {![file exists $path]} {
        error "ota: no noise table $path"
    }
    variable noise_tables
    set key [list $device $process $temp]
    if {![info exists noise_tables] || ![dict exists $noise_tables $key]} {
        set channel [open $path r]
        gets $channel
        set rows {}
        set number 1
        while {[gets $channel line] >= 0} {
            incr number
            set row [split $line ,]
            if {[lindex $row 1] ne $process || [lindex $row 2] != $temp} {
                continue
            }
            if {[llength $row] != 9} {
                close $channel
                error "ota: $path:$number: [llength $row] values instead of 9"
            }
            foreach value [lrange $row 3 end] {
                if {![narsize::text::finite $value]} {
                    close $channel
                    error "ota: $path:$number: not a number: $value"
                }
            }
            lappend rows $row
        }
        close $channel
        if {![llength $rows]} {
            error "ota: the noise table has no rows of $device at $process, $temp C"
        }
        dict set noise_tables $key $rows
    }
    # The nearest swept length, and on it the point nearest the gm/ID.
    set best ""
    foreach row [dict get $noise_tables $key] {
        lassign $row - - - l vds vgs gm_w gamma flicker
        if {$gm_w <= 0} {
            continue
        }
        set score [expr {abs($l - $length) * 1000}]
        if {$best eq "" || $score < [lindex $best 0]} {
            set best [list $score $l]
        }
    }
    set chosen [lindex $best 1]
    set table [table $device $process $temp]
    set pick ""
    foreach row [dict get $noise_tables $key] {
        lassign $row - - - l vds vgs gm_w gamma flicker
        if {$l != $chosen} {
            continue
        }
        set ratio [narsize::lut::look_up $table gm_id -l $l -vds $vds -vgs $vgs]
        set distance [expr {abs($ratio - $gm_id)}]
        if {$pick eq "" || $distance < [lindex $pick 0]} {
            set pick [list $distance $gamma $flicker]
        }
    }
    return [lrange $pick 1 2]
}

# TARGETS
proc ::narsize::ota::read_targets {path} {
    variable amplifiers
    # The ranges of the hand-set targets, as low, high and unit. At 1 uA the pair, cascode, fold
    # and sink widths are already one step each, and at 625 uA the pair and its folding sources
    # alone draw 2 mA, the whole shaper's supply limit. The native pair is modelled from 0.5 to
    # 0.9 um (design review m3). The output current search starts at 20 uA, and 1000 uA a side is 2 mA.
    set ranges {pair_current {1 625 uA} pair_length {0.5 0.9 um} output_ceiling {20 1000 uA}}
    if {![file isfile $path]} {
        error "ota: no sizing targets at $path"
    }
    set targets [dict create]
    foreach entry [narsize::text::lines $path] {
        lassign $entry number line
        set where "$path:$number"
        if {[catch {llength $line} count] || $count != 2 || [catch {dict size [lindex $line 1]}]} {
            error "ota: $where: garbled target line: $line"
        }
        lassign $line name values
        if {$name ni $amplifiers} {
            error "ota: $where: unknown amplifier $name: must be one of [join $amplifiers {, }]"
        }
        if {[dict exists $targets $name]} {
            error "ota: $where: a second line for $name"
        }
        dict for {key value} $values {
            if {![dict exists $ranges $key]} {
                error "ota: $where: unknown key $key: must be one of [join [dict keys $ranges] {, }]"
            }
            if {![narsize::text::finite $value]} {
                error "ota: $where: $name $key is not a number: $value"
            }
            lassign [dict get $ranges $key] low high unit
            if {$value < $low || $value > $high} {
                error "ota: $where: $name $key of $value $unit is outside $low to $high $unit"
            }
        }
        set missing [narsize::text::first_missing [dict keys $ranges] $values]
        if {$missing ne ""} {
            error "ota: $where: $name needs a number for $missing"
        }
        dict set targets $name $values
    }
    set missing [narsize::text::first_missing $amplifiers $targets]
    if {$missing ne ""} {
        error "ota: no sizing targets for $missing"
    }
    return $targets
}

# STAGES
# Each amplifier's closed-loop gain, feedback network and load, per side, from the filter values.
proc ::narsize::ota::stage {name values} {
    dict with values {
        switch $name {
            a0 {
                return [dict create gain [expr {$cin / $cf0}] kind capacitive input $cin \
                    feedback_r $rf0 feedback_c $cf0 load_r $r1a load_c 0.0]
            }
            a1 {
                return [dict create gain [expr {$r2a / $r1a}] kind resistive input $r1a \
                    feedback_r $r2a feedback_c $c2a load_r $r1b load_c 0.0]
            }
            a2 {
                return [dict create gain [expr {$r2b / $r1b}] kind resistive input $r1b \
                    feedback_r $r2b feedback_c $c2b load_r 0.0 load_c 0.4e-12]
            }
        }
    }
    error "ota: unknown amplifier $name"
}

# NAME's stage with the next stage's input element of ORDER as its load. The last stage keeps the
# load that stage gives it.
proc ::narsize::ota::ordered_stage {name values order} {
    set stage [stage $name $values]
    set input [narsize::shaper::load_element $name $order]
    if {$input eq ""} {
        return $stage
    }
    if {[string index $input 0] eq "c"} {
        return [dict merge $stage [dict create load_r 0.0 load_c [dict get $values $input]]]
    }
    return [dict merge $stage [dict create load_r [dict get $values $input] load_c 0.0]]
}

# The feedback factor at FREQUENCY as a complex number {real imaginary}.
proc ::narsize::ota::beta {stage frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    dict with stage {
        # Zf = Rf / (1 + j w Rf Cf)
        set denominator [expr {1 + ($w * $feedback_r * $feedback_c) ** 2}]
        set zf_real [expr {$feedback_r / $denominator}]
        set zf_imag [expr {-$w * $feedback_r ** 2 * $feedback_c / $denominator}]
        if {$kind eq "capacitive"} {
            set zi_real 0.0
            set zi_imag [expr {-1.0 / ($w * $input)}]
        } else {
            set zi_real $input
            set zi_imag 0.0
        }
    }
    # beta = Zi / (Zi + Zf)
    set sum_real [expr {$zi_real + $zf_real}]
    set sum_imag [expr {$zi_imag + $zf_imag}]
    set magnitude [expr {$sum_real ** 2 + $sum_imag ** 2}]
    return [list [expr {($zi_real * $sum_real + $zi_imag * $sum_imag) / $magnitude}] \
        [expr {($zi_imag * $sum_real - $zi_real * $sum_imag) / $magnitude}]]
}

# The capacitance each output drives: the stage's load, the feedback capacitor and, for the
# integrators, the input capacitor of the next stage's virtual ground seen through nothing.
proc ::narsize::ota::output_load {stage} {
    dict with stage {
        return [expr {$load_c + $feedback_c}]
    }
}

# SMALL SIGNAL
# The operating point of an amplifier at a corner and temperature from the tables.
proc ::narsize::ota::small_signal {sizes process temp} {
    variable cascode_share
    variable driver_density
    dict with sizes {}
    set cascode_current [expr {$cascode_share * $pair_current}]
    set fold_current [expr {$pair_current + $cascode_current}]
    set pair [expr {$pair_current / $pair_width}]
    set gm1 [expr {[at nfet_03v3_nvt $process $temp gm_id -l $pair_length -vds 0.15 -id_w $pair] * $pair_current}]
    set gds1 [expr {[at nfet_03v3_nvt $process $temp gds_w -l $pair_length -vds 0.15 -id_w $pair] * $pair_width}]
    set cascode [expr {$cascode_current / $cascode_width}]
    set gm_cascode [expr {[at pfet_01v8_lvt $process $temp gm_id -l 0.5 -vds 0.3 -id_w $cascode] * $cascode_current}]
    set gds_cascode [expr {[at pfet_01v8_lvt $process $temp gds_w -l 0.5 -vds 0.3 -id_w $cascode] * $cascode_width}]
    set fold [expr {$fold_current / $fold_width}]
    set gm_fold [expr {[at pfet_01v8_lvt $process $temp gm_id -l 1 -vds 0.3 -id_w $fold] * $fold_current}]
    set gds_fold [expr {[at pfet_01v8_lvt $process $temp gds_w -l 1 -vds 0.3 -id_w $fold] * $fold_width}]
    set sink [expr {$cascode_current / $sink_width}]
    set gm_sink [expr {[at nfet_01v8_lvt $process $temp gm_id -l 2 -vds 0.5 -id_w $sink] * $cascode_current}]
    set gds_sink [expr {[at nfet_01v8_lvt $process $temp gds_w -l 2 -vds 0.5 -id_w $sink] * $sink_width}]
    set gm2 [expr {[at nfet_01v8_lvt $process $temp gm_id -l 0.35 -vds 0.6 -id_w $driver_density] * $output_current}]
    set gds2 [expr {[at nfet_01v8_lvt $process $temp gds_w -l 0.35 -vds 0.6 -id_w $driver_density] * $driver_width}]
    set cgg2 [expr {[at nfet_01v8_lvt $process $temp cgg_w -l 0.35 -vds 0.6 -id_w $driver_density] * $driver_width}]
    set load [expr {$output_current / $load_width}]
    set gm_load [expr {[at pfet_01v8_lvt $process $temp gm_id -l 1 -vds 0.6 -id_w $load] * $output_current}]
    set gds_load [expr {[at pfet_01v8_lvt $process $temp gds_w -l 1 -vds 0.6 -id_w $load] * $load_width}]
    # Share of the pair's signal current that reaches the cascode at the fold node.
    set share [expr {($gm_cascode + $gds_cascode) / ($gm_cascode + $gds_cascode + $gds1 + $gds_fold)}]
    # The cascode's drain looks up into its own output resistance lifted by its gain over the fold node.
    set rout1 [expr {1.0 / ($gds_sink + $gds_cascode * ($gds1 + $gds_fold) / ($gm_cascode + $gds_cascode + $gds1 + $gds_fold))}]
    return [dict create gm1 $gm1 gds1 $gds1 gm_cascode $gm_cascode gm_fold $gm_fold gm_sink $gm_sink \
        gds_load $gds_load \
        gm2 $gm2 gds2 $gds2 cgg2 $cgg2 gm_load $gm_load gds_load $gds_load share $share rout1 $rout1 \
        gain1 [expr {$gm1 * $share * $rout1}] gain2 [expr {$gm2 / ($gds2 + $gds_load)}]]
}

# PREDICTIONS
proc ::narsize::ota::complex_magnitude {real imag} {
    expr {sqrt($real * $real + $imag * $imag)}
}

# Capacitances at the first stage's output and at the output, per side.
proc ::narsize::ota::nodes {sizes small stage} {
    set c1 [expr {[dict get $small cgg2] + 0.05e-12}]
    set c2 [expr {[output_load $stage] + 1e-15 * ([dict get $sizes driver_width] + [dict get $sizes load_width])}]
    return [list $c1 $c2]
}

# The loop of one amplifier in its stage: open-loop gain, GBW, second pole, zero, crossing and
# phase margin, with the small-signal values and the response they come from.
proc ::narsize::ota::loop {sizes stage process temp} {
    variable miller_unit
    set small [small_signal $sizes $process $temp]
    set cc [expr {[dict get $sizes miller_units] * $miller_unit}]
    set pi2 [expr {2 * acos(-1)}]
    set gbw [expr {[dict get $small share] * [dict get $small gm1] / ($pi2 * $cc)}]
    # The output drives the next stage's input resistor and, at DC, its own feedback resistor.
    set conductance [expr {[dict get $small gds2] + [dict get $small gds_load] + 1.0 / ([dict get $stage feedback_r] + \
        ([dict get $stage kind] eq "resistive" ? [dict get $stage input] : 1e12))}]
    if {[dict get $stage load_r] > 0} {
        set conductance [expr {$conductance + 1.0 / [dict get $stage load_r]}]
    }
    set aol [expr {[dict get $small gain1] * [dict get $small gm2] / $conductance}]
    lassign [nodes $sizes $small $stage] c1 c2
    set gm2 [dict get $small gm2]
    set p2 [expr {$gm2 * $cc / ($pi2 * ($c1 * $c2 + $cc * ($c1 + $c2)))}]
    set rz [dict get $sizes zero_resistance]
    set z [expr {$rz > 1.0 / $gm2 ? 1.0 / ($pi2 * $cc * ($rz - 1.0 / $gm2)) : -1.0 / ($pi2 * $cc * (1.0 / $gm2 - $rz))}]
    # The open-loop gain as a dominant pole, the second pole and the zero.
    set response {{aol gbw p2 z f} {
        set p1 [expr {$gbw / $aol}]
        set real 1.0
        set imag 0.0
        foreach {kind corner} [list pole $p1 pole $p2 zero $z] {
            set a [expr {1.0}]
            set b [expr {$f / $corner}]
            if {$kind eq "zero"} {
                set r [expr {$real * $a - $imag * $b}]
                set imag [expr {$real * $b + $imag * $a}]
                set real $r
            } else {
                set m [expr {$a * $a + $b * $b}]
                set r [expr {($real * $a + $imag * $b) / $m}]
                set imag [expr {($imag * $a - $real * $b) / $m}]
                set real $r
            }
        }
        list [expr {$aol * $real}] [expr {$aol * $imag}]
    }}
    # Crossing of the loop gain, by bisection on a log scale.
    set low 1e5
    set high 2e9
    for {set step 0} {$step < 80} {incr step} {
        set f [expr {sqrt($low * $high)}]
        lassign [apply $response $aol $gbw $p2 $z $f] ar ai
        lassign [beta $stage $f] br bi
        if {[complex_magnitude [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]] > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    set crossing [expr {sqrt($low * $high)}]
    lassign [apply $response $aol $gbw $p2 $z $crossing] ar ai
    lassign [beta $stage $crossing] br bi
    set phase [expr {atan2($ar * $bi + $ai * $br, $ar * $br - $ai * $bi) * 180 / acos(-1)}]
    set pm [expr {180 + $phase}]
    return [dict create small $small aol $aol gbw $gbw p2 $p2 z $z c2 $c2 cc $cc crossing $crossing pm $pm response $response]
}

proc ::narsize::ota::predict_point {name sizes stage process temp} {
    set loop [loop $sizes $stage $process $temp]
    dict with loop {}
    set tau [stage_tau $stage $temp $aol $gbw $p2 $z $response]
    set noise [output_noise $sizes $small $stage $process $temp $aol $gbw $p2 $z $c2 $cc $response]
    return [dict create aol_db [expr {20 * log10($aol)}] gbw_hz $gbw pm_deg $pm tau_s $tau \
        noise_uv [expr {$noise * 1e6}] id1_ua [expr {[dict get $sizes pair_current] * 1e6}] \
        id2_ua [expr {[dict get $sizes output_current] * 1e6}] idd_ma [expr {[supply $sizes] * 1e3}] \
        crossing_hz $crossing p2_hz $p2 share [dict get $small share]]
}

# The stage's effective time constant as narsize compare measures it: 1 / (2 pi f) at the -3 dB
# point of an integrator's closed-loop response, and for A0 where the amplifier's part of the
# response, T / (1 + T), lags by 45 degrees. The feedback resistor drifts with k(T).
proc ::narsize::ota::stage_tau {stage temp aol gbw p2 z response} {
    set pi2 [expr {2 * acos(-1)}]
    set drifted $stage
    dict set drifted feedback_r [expr {[dict get $stage feedback_r] * [narsize::resistor_model::factor $temp]}]
    if {[dict get $stage kind] eq "resistive"} {
        dict set drifted input [expr {[dict get $stage input] * [narsize::resistor_model::factor $temp]}]
    }
    set measure {{drifted aol gbw p2 z response f} {
        lassign [apply $response $aol $gbw $p2 $z $f] ar ai
        lassign [::narsize::ota::beta $drifted $f] br bi
        set tr [expr {$ar * $br - $ai * $bi}]
        set ti [expr {$ar * $bi + $ai * $br}]
        # T / (1 + T)
        set dr [expr {1 + $tr}]
        set m [expr {$dr * $dr + $ti * $ti}]
        set cr [expr {($tr * $dr + $ti * $ti) / $m}]
        set ci [expr {($ti * $dr - $tr * $ti) / $m}]
        if {[dict get $drifted kind] eq "capacitive"} {
            return [expr {atan2($ci, $cr) * 180 / acos(-1) + 45}]
        }
        # Zf / Zi with Zf = Rf / (1 + j w Rf Cf): the ideal lossy integrator, times T / (1 + T).
        set w [expr {2 * acos(-1) * $f}]
        set rf [dict get $drifted feedback_r]
        set x [expr {$w * $rf * [dict get $drifted feedback_c]}]
        set ideal [expr {$rf / [dict get $drifted input] / sqrt(1 + $x * $x)}]
        set dc [expr {$rf / [dict get $drifted input]}]
        return [expr {$ideal * sqrt($cr * $cr + $ci * $ci) - $dc / sqrt(2)}]
    }}
    set low 1e4
    set high 5e9
    for {set step 0} {$step < 80} {incr step} {
        set f [expr {sqrt($low * $high)}]
        if {[apply $measure $drifted $aol $gbw $p2 $z $response $f] > 0} {
            set low $f
        } else {
            set high $f
        }
    }
    return [expr {1.0 / ($pi2 * sqrt($low * $high))}]
}

# The supply current at the design currents, the 10 uA reference included.
proc ::narsize::ota::supply {sizes} {
    variable cascode_share
    set pair [dict get $sizes pair_current]
    set fold [expr {$pair * (1 + $cascode_share)}]
    return [expr {10e-6 + 10e-6 + 25e-6 + 2 * $fold + 2 * 15e-6 + 2 * [dict get $sizes output_current]}]
}

# The amplifier's own output noise in the stage's feedback, 1 kHz to 1 GHz, both sides, in total
# and by group of devices. The input-referred density is the reference's, with the z1 term and
# flicker, and term 3 summing the folding sources and the sinks. The output devices' noise current
# also reaches the output node directly, where the loop suppresses it only below the crossing.
proc ::narsize::ota::output_noise {sizes small stage process temp aol gbw p2 z c2 cc response} {
    set groups [noise_groups $sizes $small $stage $process $temp $aol $gbw $p2 $z $c2 $cc $response]
    set total 0.0
    dict for {name value} $groups {
        set total [expr {$total + $value ** 2}]
    }
    return [expr {sqrt($total)}]
}

proc ::narsize::ota::noise_groups {sizes small stage process temp aol gbw p2 z c2 cc response} {
    variable boltzmann
    set kt4 [expr {4 * $boltzmann * ($temp + 273.15)}]
    set pi2 [expr {2 * acos(-1)}]
    set gm1 [dict get $small gm1]
    set share [dict get $small share]
    set current [dict get $sizes pair_current]
    # Each group's white and flicker density at the pair's input, per side.
    set inputs [dict create]
    foreach {name type length width gm scale} [list \
            pair nfet_03v3_nvt [dict get $sizes pair_length] [dict get $sizes pair_width] $gm1 1.0 \
            fold pfet_01v8_lvt 1 [dict get $sizes fold_width] [dict get $small gm_fold] 1.0 \
            sink nfet_01v8_lvt 2 [dict get $sizes sink_width] [dict get $small gm_sink] [expr {1.0 / $share}]] {
        lassign [noise_of $type $process $temp $length [expr {$gm / $current}]] gamma area
        dict set inputs $name [list [expr {$kt4 * $gamma * $gm * ($scale / $gm1) ** 2}] \
            [expr {$area / ($width * $length) * ($gm * $scale / $gm1) ** 2 * 1e4}]]
    }
    set gm2 [dict get $small gm2]
    set output_current [dict get $sizes output_current]
    lassign [noise_of nfet_01v8_lvt $process $temp 0.35 [expr {$gm2 / $output_current}]] gamma2 -
    lassign [noise_of pfet_01v8_lvt $process $temp 1 [expr {[dict get $small gm_load] / $output_current}]] gamma_load -
    set second_current [expr {$kt4 * ($gamma2 * $gm2 + $gamma_load * [dict get $small gm_load])}]
    set gain1 [dict get $small gain1]
    set first_pole [expr {$gm1 * $share / ($pi2 * $cc * $gain1)}]
    set totals [dict create pair 0.0 fold 0.0 sink 0.0 second 0.0 output_node 0.0]
    set points 400
    set previous ""
    for {set index 0} {$index <= $points} {incr index} {
        set f [expr {1e3 * 10 ** (6.0 * $index / $points)}]
        lassign [apply $response $aol $gbw $p2 $z $f] ar ai
        lassign [beta $stage $f] br bi
        set tr [expr {$ar * $br - $ai * $bi}]
        set ti [expr {$ar * $bi + $ai * $br}]
        set one_plus [expr {(1 + $tr) ** 2 + $ti ** 2}]
        set closed [expr {($tr * $tr + $ti * $ti) / $one_plus}]
        set gain_to_output [expr {$closed / ($br * $br + $bi * $bi)}]
        set densities [dict create]
        dict for {name pair} $inputs {
            lassign $pair white flicker
            dict set densities $name [expr {2 * ($white + $flicker / $f) * $gain_to_output}]
        }
        dict set densities second [expr {2 * $second_current / $gm2 ** 2 * (1 + ($f / $first_pole) ** 2) / $gain1 ** 2 * $gain_to_output}]
        dict set densities output_node [expr {2 * $second_current / ($gm2 ** 2 + ($pi2 * $f * $c2) ** 2) / $one_plus}]
        if {$previous ne ""} {
            lassign $previous f0 d0
            dict for {name density} $densities {
                dict set totals $name [expr {[dict get $totals $name] + ([dict get $d0 $name] + $density) / 2 * ($f - $f0)}]
            }
        }
        set previous [list $f $densities]
    }
    dict for {name value} $totals {
        dict set totals $name [expr {sqrt($value)}]
    }
    return $totals
}

# SIZING
proc ::narsize::ota::round_up {value step} {
    expr {$step * ceil($value / $step - 1e-9)}
}

# The first stage's sizes for a pair current in A and a native length in um.
proc ::narsize::ota::first_stage {pair_current length} {
    variable pair_density
    variable cascode_density
    variable cascode_share
    if {$length < 0.5 || $length > 0.9} {
        error "ota: a native length of $length um is outside the modelled 0.5 to 0.9 um (design review m3)"
    }
    # The pair in fingers of 10 um, an even number a side for the common-centroid layout.
    set pair_width [round_up [expr {$pair_current / $pair_density}] 20]
    set cascode_current [expr {$cascode_share * $pair_current}]
    set cascode_width [round_up [expr {$cascode_current / $cascode_density}] 5]
    # The PMOS sources mirror 10 uA in 20 um, so their width sets their current.
    set fold_width [round_up [expr {20 * ($pair_current + $cascode_current) / 10e-6}] 5]
    set sink_width [round_up [expr {12 * $cascode_current / 15e-6}] 1]
    return [dict create pair_current $pair_current pair_length $length pair_width $pair_width \
        cascode_width $cascode_width fold_width $fold_width sink_width $sink_width \
        output_current 20e-6 driver_width 20 load_width 40 miller_units 1 zero_resistance 1000.0]
}

# The output stage of SIZES for an output current in A, the load mirroring 10 uA in 20 um.
proc ::narsize::ota::output_stage {sizes current} {
    dict set sizes output_current $current
    dict set sizes driver_width [round_up [expr {$current / 1e-6}] 10]
    dict set sizes load_width [round_up [expr {20 * $current / 10e-6}] 5]
    return $sizes
}

# The second pole of SIZES in STAGE at tt, 27 C, with the Miller capacitance and gm2.
proc ::narsize::ota::second_pole {sizes stage} {
    variable miller_unit
    set small [small_signal $sizes tt 27]
    set cc [expr {[dict get $sizes miller_units] * $miller_unit}]
    lassign [nodes $sizes $small $stage] c1 c2
    set gm2 [dict get $small gm2]
    return [dict create p2 [expr {$gm2 * $cc / (2 * acos(-1) * ($c1 * $c2 + $cc * ($c1 + $c2)))}] \
        gm2 $gm2 cc $cc c2 $c2 gbw [expr {[dict get $small share] * [dict get $small gm1] / (2 * acos(-1) * $cc)}]]
}

# The nulling resistor of SIZES, SHARE times the resistance that puts the zero on the second pole.
# The narrow body serves where it can reach that resistance, the wide one below its least.
proc ::narsize::ota::null_zero {sizes stage {share 1.0}} {
    variable zero_least
    set pole [second_pole $sizes $stage]
    dict with pole {}
    set resistance [expr {$share * (1 + $c2 / $cc) / $gm2}]
    set width [expr {$resistance >= [zero_resistance 1.41 $zero_least] ? 1.41 : 5.73}]
    set length_rz [zero_length $resistance $width]
    dict set sizes zero_length $length_rz
    dict set sizes zero_width $width
    dict set sizes zero_resistance [zero_resistance $width $length_rz]
    return $sizes
}

# The resistance of a res_xhigh_po body of WIDTH and LENGTH in um at tt, 27 C: the body at
# 2000 ohm a square and the kit's two heads.
proc ::narsize::ota::zero_resistance {width length} {
    variable zero_widths
    if {$width ni $zero_widths} {
        error "ota: no nulling resistor of width $width um: must be one of [join $zero_widths {, }]"
    }
    set weff [expr {$width - 0.056}]
    return [expr {2000 * ($length - 0.0592) / $weff + 2 * 188.2 / ($weff + 1.41)}]
}

# Sizes one amplifier for GBW at tt, 27 C from its targets and its stage. Widths in um, currents in A.
proc ::narsize::ota::size {name targets gbw stage} {
    variable miller_unit
    variable pole_ratio
    set target [dict get $targets $name]
    set ceiling [expr {[dict get $target output_ceiling] * 1e-6}]
    if {[catch {first_stage [expr {[dict get $target pair_current] * 1e-6}] [dict get $target pair_length]} sizes]} {
        error "ota: $name: [string range $sizes 5 end]"
    }
    set small [small_signal $sizes tt 27]
    set cc [expr {[dict get $small share] * [dict get $small gm1] / (2 * acos(-1) * $gbw)}]
    dict set sizes miller_units [expr {max(1, int(round($cc / $miller_unit)))}]
    # The least output current, in steps of 10 uA, that puts the second pole at pole_ratio GBW.
    set found 0
    for {set current 20e-6} {$current <= $ceiling + 1e-12} {set current [expr {$current + 10e-6}]} {
        set sizes [output_stage $sizes $current]
        if {[dict get [second_pole $sizes $stage] p2] >= $pole_ratio * $gbw} {
            set found 1
            break
        }
    }
    if {!$found} {
        error [format "ota: %s: a GBW of %.3g MHz needs more than the %g uA output current ceiling" \
            $name [expr {$gbw / 1e6}] [expr {$ceiling * 1e6}]]
    }
    return [null_zero $sizes $stage]
}

# The length of a res_xhigh_po body of WIDTH for RESISTANCE, in steps of 0.05 um and never under
# the least length that Magic's rules pass.
proc ::narsize::ota::zero_length {resistance {width 1.41}} {
    variable zero_least
    set heads [zero_resistance $width 0.0592]
    set length [expr {max($zero_least, ($resistance - $heads) * ($width - 0.056) / 2000 + 0.0592)}]
    return [expr {round($length * 20) / 20.0}]
}

# TIME CONSTANT COMPENSATION
# Chooses one RC time constant for the three stages, A1's amplifier share and A0's pole so that
# the cascade holds the peaking-time and residual window at every corner and temperature, with
# A2's share fixed by its GBW (40 MHz at tt, 27 C). The shares follow 1 / GBW, and GBW
# follows the native pair's gm/ID at constant current; the drift is the resistor's k(T).
# The supply does not enter this model.
proc ::narsize::ota::window_margin {rc share1 share2 share0 ratios} {
    set earliest [lindex $narsize::filter::peak_window 0]
    set limit $narsize::filter::residual_limit
    set worst ""
    dict for {key ratio} $ratios {
        lassign $key process temp
        set drift [narsize::resistor_model::factor $temp]
        set taus [list [expr {$rc * $drift}] [expr {$rc * $drift + $share1 * $ratio}] \
            [expr {$rc * $drift + $share2 * $ratio}] [expr {$share0 * $ratio}]]
        set figures [narsize::filter::figures 1.0 $taus]
        set early [expr {([dict get $figures peak_time] - $earliest) / $earliest}]
        set slow [expr {($limit - [dict get $figures residual]) / $limit}]
        set margin [expr {min($early, $slow)}]
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $process $temp]
        }
    }
    return $worst
}

# The ratio gm/ID(tt, 27 C) / gm/ID(corner, temperature) of the native pair at its density.
proc ::narsize::ota::gbw_ratios {} {
    variable corners
    variable temps
    variable pair_density
    set reference [at nfet_03v3_nvt tt 27 gm_id -l 0.5 -vds 0.15 -id_w $pair_density]
    set ratios [dict create]
    foreach process $corners {
        foreach temp $temps {
            dict set ratios [list $process $temp] \
                [expr {$reference / [at nfet_03v3_nvt $process $temp gm_id -l 0.5 -vds 0.15 -id_w $pair_density]}]
        }
    }
    return $ratios
}

proc ::narsize::ota::compensate {share2} {
    set ratios [gbw_ratios]
    # RC from 20 to 60 ns, A1's share from 1 to 41 ns, A0's pole from 0.5 to 10 ns.
    set map {{x0 x1 x2} {
        list [expr {40e-9 + 20e-9 * sin($x0)}] [expr {21e-9 + 20e-9 * sin($x1)}] [expr {5.25e-9 + 4.75e-9 * sin($x2)}]
    }}
    set cost {{map share2 ratios x0 x1 x2} {
        lassign [apply $map $x0 $x1 $x2] rc share1 share0
        expr {-[lindex [::narsize::ota::window_margin $rc $share1 $share2 $share0 $ratios] 0]}
    }}
    set results {}
    foreach start {{0 0 0} {-0.5 -0.5 0.5} {0.5 0.5 1.2}} {
        lappend results [math::optimize::nelderMead [list apply $cost $map $share2 $ratios] $start -maxiter 300 -ftol 1e-8]
    }
    set best [narsize::filter::least $results]
    lassign [apply $map {*}[dict get $best x]] rc share1 share0
    set worst [window_margin $rc $share1 $share2 $share0 $ratios]
    return [dict create rc $rc share1 $share1 share2 $share2 share0 $share0 margin [lindex $worst 0] \
        worst [lrange $worst 1 2] ratios $ratios]
}

# PARAMS
# The number of fingers nearest WIDTH / TARGET that splits a whole WIDTH into whole microns. The kit's
# Magic generator drew fingers of 5.2 and 6.4 um as 5 and 6 um, which LVS then refused.
proc ::narsize::ota::fingers {width target} {
    if {abs($width - round($width)) > 1e-6 || $width < 1} {
        error "ota: a width of $width um is not a whole number of microns"
    }
    set width [expr {int(round($width))}]
    set best ""
    for {set count 1} {$count <= $width} {incr count} {
        if {$width % $count == 0} {
            set distance [expr {abs($count - double($width) / $target)}]
            if {$best eq "" || $distance < [lindex $best 0]} {
                set best [list $distance $count]
            }
        }
    }
    return [lindex $best 1]
}

# The groups of an amplifier's params file, in the order of the hand-sized A2's.
proc ::narsize::ota::params_groups {sizes} {
    dict with sizes {}
    set tail_width [expr {0.8 * $pair_current / 1e-6}]
    set groups [list \
        bias_diode          [list width 4 length 1 fingers 1] \
        pmos_bias_sink      [list width 4 length 1 fingers 1] \
        pmos_bias_diode     [list width 20 length 1 fingers 4] \
        replica             [list width 8 length $pair_length fingers 1] \
        replica_sink        [list width 6 length 1 fingers 1] \
        replica_source      [list width 40 length 1 fingers 8] \
        shift_resistor      [list length 2.5 units 1] \
        cascode_bias_diode  [list width 60 length 0.5 fingers 12] \
        cascode_bias_sink   [list width 4 length 1 fingers 1] \
        tail                [list width [format %g $tail_width] length 1 fingers [fingers $tail_width 5]] \
        input_pair          [list width [format %g $pair_width] length $pair_length fingers [expr {int(round($pair_width / 10))}]] \
        fold_source         [list width [format %g $fold_width] length 1 fingers [expr {int(round($fold_width / 5))}]] \
        cascode             [list width [format %g $cascode_width] length 0.5 fingers [expr {int(round($cascode_width / 5))}]] \
        sink                [list width [format %g $sink_width] length 2 fingers [fingers $sink_width 6]] \
        driver              [list width [format %g $driver_width] length 0.35 fingers [expr {int(round($driver_width / 10))}]] \
        load                [list width [format %g $load_width] length 1 fingers [expr {int(round($load_width / 5))}]] \
        miller_capacitor    [list side 10 units $miller_units] \
        zero_resistor       [concat [list length [format %g $zero_length] units 1] \
            [expr {$zero_width == 1.41 ? {} : [list width $zero_width]}]] \
        sense_resistor      [list length 34 units 1] \
        sense_capacitor     [list side 8 units 1] \
        error_tail          [list width 8 length 1 fingers 1] \
        error_pair          [list width 16 length 0.5 fingers 2] \
        error_fold_source   [list width 30 length 1 fingers 6] \
        error_cascode       [list width 20 length 0.5 fingers 4] \
        error_diode         [list width 4 length 2 fingers 1] \
        start_source        [list width 2 length 2 fingers 1] \
        start_sense         [list width 16 length 0.5 fingers 2] \
        start_clamp         [list width 2 length 8 fingers 1]]
    return $groups
}

proc ::narsize::ota::params_text {name sizes {source design/narsize.targets}} {
    set lines [list "# [string toupper $name] sizes, generated by bin/narsize size (narsize/ota.tcl) from $source." \
        "# Widths and lengths in um. A group gives each device of the group; units repeats it."]
    foreach {group values} [params_groups $sizes] {
        lappend lines [format "%-19s {%s}" $group $values]
    }
    return [join $lines \n]
}

# RUN
# The whole step: compensation, the filter at the compensated RC time constant, each amplifier
# sized for its GBW, and the predictions at every corner and temperature.
proc ::narsize::ota::run {targets_path {cmax 19.8e-12} {g0max 0.8} {a2_gbw 40e6}} {
    variable amplifiers
    variable corners
    variable temps
    set targets [read_targets $targets_path]
    # A2's share depends on G2, which the filter sets, so the two are solved twice.
    set gain2 1.0
    for {set pass 0} {$pass < 2} {incr pass} {
        set compensation [compensate [expr {(1 + $gain2) / (2 * acos(-1) * $a2_gbw)}]]
        set filter [narsize::filter::with_tau [dict get $compensation rc] {
            narsize::filter::optimise $cmax $g0max
        }]
        if {![dict get $filter feasible]} {
            error "ota: no filter design within the limits at an RC time constant of [dict get $compensation rc] s"
        }
        set values [narsize::filter::from_counts [dict get $filter counts]]
        set gain2 [dict get [stage a2 $values] gain]
    }
    set shares [dict create a0 [dict get $compensation share0] a1 [dict get $compensation share1] \
        a2 [dict get $compensation share2]]
    set designs [dict create]
    foreach name $amplifiers {
        set stage [stage $name $values]
        set gbw [expr {(1 + [dict get $stage gain]) / (2 * acos(-1) * [dict get $shares $name])}]
        set sizes [size $name $targets $gbw $stage]
        set predictions [dict create]
        foreach process $corners {
            foreach temp $temps {
                dict set predictions [list $process $temp] [predict_point $name $sizes $stage $process $temp]
            }
        }
        dict set designs $name [dict create stage $stage gbw_target $gbw sizes $sizes predictions $predictions]
    }
    return [dict create compensation $compensation filter $filter values $values designs $designs \
        window [cascade_window $designs $values]]
}

# The cascade's peak and residual at each corner and temperature with the predicted taus.
proc ::narsize::ota::cascade_window {designs values} {
    set rows {}
    dict for {key -} [dict get $designs a0 predictions] {
        lassign $key process temp
        set drift [narsize::resistor_model::factor $temp]
        set rc0 [expr {[dict get $values rf0] * [dict get $values cf0] * $drift}]
        set taus [list $rc0 [dict get $designs a1 predictions $key tau_s] \
            [dict get $designs a2 predictions $key tau_s] [dict get $designs a0 predictions $key tau_s]]
        set figures [narsize::filter::figures 1.0 $taus]
        set marks [narsize::filter::marks $figures]
        lappend rows [dict create process $process temp $temp taus $taus peak_time [dict get $figures peak_time] \
            residual [dict get $figures residual] held [expr {![llength $marks]}] marks $marks]
    }
    return $rows
}

proc ::narsize::ota::filter_params_text {counts {origin "(narsize/ota.tcl and narsize/filter.tcl)"}} {
    set lines [list "# Filter in unit counts, generated by bin/narsize size $origin." \
        "# Capacitors in 5 x 5 um cap_mim_m3_1 units, resistors in 0.69 x 0.5 um res_xhigh_po_0p69 segments."]
    dict for {name count} $counts {
        lappend lines [format "%-6s %d" $name $count]
    }
    return [join $lines \n]
}

# The predictions of one amplifier as a table with the corners and temperatures as rows.
proc ::narsize::ota::prediction_table {name design} {
    set lines [list "### [string toupper $name]" "" \
        [format "Gain %.3f, GBW target %.1f MHz at tt, 27 °C." [dict get $design stage gain] [expr {[dict get $design gbw_target] / 1e6}]] "" \
        "| process | T (°C) | AOL (dB) | GBW (MHz) | PM (°) | τ (ns) | ID1 (µA) | ID2 (µA) | IDD (mA) | noise (µVrms) |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    dict for {key row} [dict get $design predictions] {
        lassign $key process temp
        lappend lines [format "| %s | %s | %.1f | %.1f | %.1f | %.1f | %.0f | %.0f | %.3f | %.0f |" $process $temp \
            [dict get $row aol_db] [expr {[dict get $row gbw_hz] / 1e6}] [dict get $row pm_deg] \
            [expr {[dict get $row tau_s] * 1e9}] [dict get $row id1_ua] [dict get $row id2_ua] \
            [dict get $row idd_ma] [dict get $row noise_uv]]
    }
    return [join $lines \n]
}

# predict AMPLIFIER PROCESS VDD TEMP from the committed params and the filter, for narsize compare.
# The supply does not enter the predictions.
proc ::narsize::ota::predict {name process vdd temp {root .}} {
    set values [narsize::filter::from_counts [read_filter [file join $root design filter.params]]]
    set params [narsize::ota_cell::read_params [file join $root design ota_$name.params]]
    set order [dict get [narsize::shaper::read_assembly [file join $root design shaper.params]] order]
    set sizes [sizes_of $params]
    return [predict_point $name $sizes [ordered_stage $name $values $order] $process $temp]
}

proc ::narsize::ota::read_filter {path} {
    set names {cin cf0 c2a c2b rf0 r1a r2a r1b r2b}
    if {![file isfile $path]} {
        error "ota: no filter params at $path"
    }
    set counts [dict create]
    foreach entry [narsize::text::lines $path] {
        lassign $entry number line
        set where "$path:$number"
        if {![regexp {^(\S+)\s+(\S+)$} $line -> name count]} {
            error "ota: $where: garbled filter line: $line"
        }
        if {$name ni $names} {
            error "ota: $where: unknown part $name: must be one of [join $names {, }]"
        }
        if {[dict exists $counts $name]} {
            error "ota: $where: a second count for $name"
        }
        if {![narsize::text::finite $count]} {
            error "ota: $where: the count of $name is not a number: $count"
        }
        # A leading zero would read as octal.
        if {![regexp {^[1-9][0-9]*$} $count]} {
            error "ota: $where: the count of $name is not a whole number of at least 1: $count"
        }
        dict set counts $name $count
    }
    set missing [narsize::text::first_missing $names $counts]
    if {$missing ne ""} {
        error "ota: filter params have no $missing"
    }
    return $counts
}

# The sizes that predict_point needs, back from an amplifier's params.
proc ::narsize::ota::sizes_of {params} {
    set group {{params name key} {dict get $params $name $key}}
    set pair_width [apply $group $params input_pair width]
    set tail_width [apply $group $params tail width]
    set load_width [apply $group $params load width]
    set zero_length [apply $group $params zero_resistor length]
    set zero_width [expr {[dict exists $params zero_resistor width] ? [dict get $params zero_resistor width] : 1.41}]
    return [dict create pair_current [expr {$tail_width / 0.8 * 1e-6}] \
        pair_length [apply $group $params input_pair length] pair_width $pair_width \
        cascode_width [apply $group $params cascode width] fold_width [apply $group $params fold_source width] \
        sink_width [apply $group $params sink width] output_current [expr {$load_width / 20 * 10e-6}] \
        driver_width [apply $group $params driver width] load_width $load_width \
        miller_units [apply $group $params miller_capacitor units] zero_length $zero_length \
        zero_width $zero_width zero_resistance [zero_resistance $zero_width $zero_length]]
}

package provide narsize::ota 0.1
