package require Tcl 8.6
package require narsize::text
package require narsize::spice
package require narsize::bench
package require narsize::shaper_bench
package require narsize::amp_bench
package require narsize::dc_margins
package require narsize::chain

namespace eval ::narsize::breakdown {
    # Six points where the 27 points have their extremes and ff, -40 C, 1.32 V, where a sizing
    # near the chain start had its noise farthest from the model's
    variable points {{tt 1.2 27} {ss 1.08 -40} {ss 1.32 -40} {ff 1.08 85} {ff 1.32 85} {ss 1.32 85} {ff 1.32 -40}}
    variable figures {aol_db gbw_hz p2_hz pm_deg rout_kohm}
    # Title, unit and scale of each figure in the tables
    variable display [dict create \
        aol_db {"open-loop gain" dB 1} \
        gbw_hz {GBW MHz 1e-6} \
        p2_hz {"second pole, 135 degrees of phase" MHz 1e-6} \
        pm_deg {"phase at GBW, from 180" deg 1} \
        rout_kohm {"output resistance of driver and load" kOhm 1} \
    ]
    # Each compared device of an amplifier's p side, with the model's type, size group, current and
    # drain and body voltages named by the model's operating point. A current is a key of the point or
    # a product of a number and a key.
    variable devices {
        tail              {n tail {2 i_pair} v_tail {}}
        input_pair_p      {native input_pair i_pair {v_fold - v_tail} v_tail}
        fold_source_p     {p fold_source i_fold {vdd - v_fold} {}}
        cascode_p         {p cascode i_cascode {v_fold - v_first} {}}
        sink_p            {n sink i_cascode v_first {}}
        driver_p          {n driver i_out vcm {}}
        load_p            {p load i_out {vdd - vcm} {}}
        pmos_bias_sink    {n pmos_bias_sink i_bias_sink {vdd - vsg_bias} {}}
        replica_sink      {n replica_sink i_replica_sink v_sr {}}
        replica_source    {p replica_source i_replica_source {vdd - v_fb} {}}
        cascode_bias_sink {n cascode_bias_sink i_cascode_bias v_cascode_gate {}}
    }
    variable types {n nfet_01v8_lvt p pfet_01v8_lvt native nfet_03v3_nvt}
    variable decade_points 20
    variable band {10 1e10}
    variable folder [file dirname [file normalize [info script]]]
}

# MODEL
# A voltage of the model's operating point POINT at supply VDD: a key, or two keys or vdd with a minus
proc ::narsize::breakdown::voltage {point vdd expression} {
    set values [dict merge $point [dict create vdd $vdd]]
    if {[llength $expression] == 1} {
        return [dict get $values $expression]
    }
    lassign $expression left sign right
    if {$sign ne "-"} {
        error "breakdown: not a difference of voltages: $expression"
    }
    return [expr {[dict get $values $left] - [dict get $values $right]}]
}

# Each compared device's VDS - VDSAT in the model at its operating point POINT, as a dict by device
proc ::narsize::breakdown::model_margins {point process vdd temp} {
    variable devices
    variable types
    set margins [dict create]
    dict for {device entry} $devices {
        lassign $entry type group current drain body
        set length [dict get $point lengths $group]
        set width [dict get $point widths $group]
        set current [expr {[llength $current] == 2 ? [lindex $current 0] * [dict get $point [lindex $current 1]] \
            : [dict get $point $current]}]
        set vds [voltage $point $vdd $drain]
        set vsb [expr {$body eq "" ? 0.0 : [voltage $point $vdd $body]}]
        set vdsat [narsize::chain::device [dict get $types $type] $process $temp vdsat $length $vds $vsb \
            id_w [expr {$current / $width}]]
        dict set margins $device [expr {$vds - abs($vdsat)}]
    }
    return $margins
}

# STAGE's open-loop response in the model's half circuit NETWORK, with POINTS the amplifiers'
# operating points: 1 V in series between its summing node and its pair, every loop closed, and the
# output's answer over the pair's input. Gives frequency, real and imaginary part of the gain, 20
# points a decade from 10 Hz to 10 GHz.
proc ::narsize::breakdown::model_response {network points stage} {
    variable decade_points
    variable band
    set index [dict get $network index]
    set size [llength [dict get $network nodes]]
    set g [narsize::chain::stamped [dict get $network conductance] $network $points 1]
    set c [dict get $network capacitance]
    foreach entry [dict get $network transconductors] {
        lassign $entry name summing fold first output
        if {$name eq $stage} {
            set drive [dict get $points $name gm1]
            set held $summing
            set into $fold
            set out $output
        }
    }
    if {![info exists held]} {
        error "breakdown: the chain has no stage $stage"
    }
    lassign $band low high
    set count [expr {int(round(log10($high / $low) * $decade_points))}]
    set samples {}
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$low * 10 ** (double($k) / $decade_points)}]
        set w [expr {2 * acos(-1) * $f}]
        set matrix {}
        for {set i 0} {$i < $size} {incr i} {
            lappend matrix [concat [lindex $g $i] [lmap x [lindex $c $i] {expr {-$w * $x}}]]
        }
        for {set i 0} {$i < $size} {incr i} {
            lappend matrix [concat [lmap x [lindex $c $i] {expr {$w * $x}}] [lindex $g $i]]
        }
        set vector [lrepeat [expr {2 * $size}] 0.0]
        lset vector $into $drive
        set v [narsize::chain::solve $matrix $vector]
        # The stage inverts, so its gain from the pair's input, the summing node and the 1 V, is the
        # output's negative over that input.
        set input_re [expr {[lindex $v $held] + 1.0}]
        set input_im [lindex $v [expr {$held + $size}]]
        set out_re [expr {-[lindex $v $out]}]
        set out_im [expr {-[lindex $v [expr {$out + $size}]]}]
        set magnitude [expr {$input_re * $input_re + $input_im * $input_im}]
        lappend samples $f [expr {($out_re * $input_re + $out_im * $input_im) / $magnitude}] \
            [expr {($out_im * $input_re - $out_re * $input_im) / $magnitude}]
    }
    return $samples
}

# The figures of a sampled open-loop response: the gain at the first sample, the first fall through
# 0 dB and the phase there from 180, and the first fall of the phase 135 degrees below its start, each
# frequency interpolated on a log scale. Fails where the gain has no crossing. A nulling zero can lift
# the phase back before it falls that far, and then the second pole is empty.
proc ::narsize::breakdown::response_figures {samples} {
    set previous ""
    set phase_start ""
    set unwrapped ""
    set gbw ""
    set p2 ""
    foreach {f re im} $samples {
        set db [expr {20 * log10(hypot($re, $im))}]
        set raw [expr {atan2($im, $re) * 180 / acos(-1)}]
        if {$unwrapped eq ""} {
            set unwrapped $raw
            set phase_start $raw
            set aol $db
        } else {
            set step [expr {$raw - $last_raw}]
            set step [expr {$step - 360 * round($step / 360.0)}]
            set unwrapped [expr {$unwrapped + $step}]
        }
        set last_raw $raw
        set relative [expr {$unwrapped - $phase_start}]
        if {$previous ne ""} {
            lassign $previous f0 db0 relative0
            if {$gbw eq "" && $db0 >= 0 && $db < 0} {
                set share [expr {$db0 / ($db0 - $db)}]
                set gbw [expr {$f0 * ($f / $f0) ** $share}]
                set pm [expr {180 + $relative0 + $share * ($relative - $relative0)}]
            }
            if {$p2 eq "" && $relative0 >= -135 && $relative < -135} {
                set share [expr {($relative0 + 135) / ($relative0 - $relative)}]
                set p2 [expr {$f0 * ($f / $f0) ** $share}]
            }
        }
        set previous [list $f $db $relative]
    }
    if {$previous eq ""} {
        error "breakdown: no response"
    }
    if {$gbw eq ""} {
        error "breakdown: the open-loop gain does not fall through 0 dB"
    }
    return [dict create aol_db $aol gbw_hz $gbw p2_hz $p2 pm_deg $pm]
}

# The model's stages and devices of DESIGN at one point, as a dict by stage of its figures and margins.
proc ::narsize::breakdown::model_point {design process vdd temp} {
    set stages [dict get $narsize::chain::orders [dict get $design order]]
    set bias [narsize::chain::bias_point $design $process $vdd $temp $narsize::chain::reference]
    set points [dict create]
    foreach stage $stages {
        dict set points $stage [narsize::chain::operating_point [dict get $design $stage] $process $vdd $temp \
            [dict get $bias copies $stage]]
    }
    set network [narsize::chain::network $design $stages $points $process $temp 0]
    set result [dict create]
    foreach stage $stages {
        set point [dict get $points $stage]
        set figures [response_figures [model_response $network $points $stage]]
        dict set figures rout_kohm [expr {1e-3 / ([dict get $point gds2] + [dict get $point gds_load])}]
        dict set result $stage [dict create figures $figures margins [model_margins $point $process $vdd $temp]]
    }
    return $result
}

# NGSPICE
# The deck TEXT with a differential 1 V in series between STAGE's summing nodes and its input pins,
# every loop closed, so that the operating point is the shaper's own. The amplifier's output over its
# pins is its open-loop gain with its real load. Gives the deck and the amplifier's output pins' nets
# inside the shaper.
proc ::narsize::breakdown::opened {text stage} {
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines "(?i)^x$stage\\s"]
    if {[llength $found] != 1} {
        error "breakdown: the shaper has [llength $found] instances x$stage, not one"
    }
    set position [lindex $found 0]
    set words [regexp -all -inline {\S+} [lindex $lines $position]]
    if {[llength $words] != 10} {
        error "breakdown: x$stage has [expr {[llength $words] - 2}] nets, not eight"
    }
    lassign [lrange $words 1 4] summing_p summing_n output_p output_n
    set pin_p pin_${stage}p
    set pin_n pin_${stage}n
    set added [list [join [lreplace $words 1 2 $pin_p $pin_n]] \
        "vopen_${stage}p $pin_p $summing_p dc 0 ac 0.5" "vopen_${stage}n $pin_n $summing_n dc 0 ac 0.5 180"]
    set lines [lreplace $lines $position $position {*}$added]
    # A pin starts where its summing node's .nodeset puts that node.
    foreach summing [list $summing_p $summing_n] pin [list $pin_p $pin_n] {
        set found [lsearch -regexp $lines "(?i)^\\.nodeset v\\(xdut\\.$summing\\)="]
        if {$found >= 0} {
            set line [string map [list "xdut.[string tolower $summing])" "xdut.$pin)"] [string tolower [lindex $lines $found]]]
            set lines [linsert $lines [expr {$found + 1}] $line]
        }
    }
    return [list [join $lines \n] [list $output_p $output_n]]
}

# A net inside the shaper as the bench names it
proc ::narsize::breakdown::bench_net {net} {
    set ports {inp inn outp outn ibias vdd vss}
    set position [lsearch -exact $ports [string tolower $net]]
    if {$position >= 0} {
        return [lindex $narsize::shaper_bench::ports $position]
    }
    return xdut.[string tolower $net]
}

proc ::narsize::breakdown::probe {stage device quantity} {
    return "@m.xdut.x$stage.[dict get $device instance].m[dict get $device model]\[$quantity\]"
}

# The AC run of STAGE opened, with the printed VDS and VDSAT of DEVICES and the gds of its driver and
# load, on OUTPUTS, its output pins' nets
proc ::narsize::breakdown::stage_control {stage outputs devices} {
    set lines [list op]
    dict for {name device} $devices {
        foreach quantity {vds vdsat gds} {
            lappend lines "print [probe $stage $device $quantity]"
        }
    }
    lassign [lmap net $outputs {bench_net $net}] output_p output_n
    # ngspice would solve the AC run's operating point from the state the op left, which can be
    # another solution, so it starts from a reset circuit as the checked operating point did.
    lappend lines "reset" "ac dec 20 10 10g" \
        "let gain = (v($output_p) - v($output_n)) / (v(xdut.pin_${stage}p) - v(xdut.pin_${stage}n))" \
        "let gain_db = db(gain)" \
        "let phase = 180 * cph(gain) / pi" \
        "let relative = phase - phase\[0\]" \
        "meas ac aol_db find gain_db at=10" \
        "let relative_least = vecmin(relative)" {echo "relative_least = $&relative_least"} \
        "if relative_least < -135" "meas ac p2_hz when relative=-135 fall=1" "end"
    lappend lines {*}[narsize::amp_bench::crossing_lines gain gbw_hz [list \
        "meas ac gbw_relative find relative at=gbw_hz" "let pm_deg = 180 + gbw_relative" {echo "pm_deg = $&pm_deg"}]]
    return [join $lines \n]
}

# The compared devices of STAGE's amplifier in CELLS, each with its instance and model
proc ::narsize::breakdown::stage_devices {cells stage} {
    variable devices
    set found [dict create]
    foreach device [narsize::dc_margins::mos_devices $cells ota_$stage] {
        dict set found [string range [dict get $device instance] 1 end] $device
    }
    set chosen [dict create]
    foreach name [dict keys $devices] {
        if {![dict exists $found $name]} {
            error "breakdown: ota_$stage has no device x$name"
        }
        dict set chosen $name [dict get $found $name]
    }
    return $chosen
}

# ngspice's figures and margins of STAGE from the AC run's OUTPUT
proc ::narsize::breakdown::stage_figures {output stage devices} {
    narsize::amp_bench::crossing $output gain "[string toupper $stage]'s open-loop gain"
    set figures [narsize::bench::figures $output {aol_db gbw_hz pm_deg relative_least}]
    if {[dict get $figures relative_least] < -135} {
        set figures [dict merge $figures [narsize::bench::figures $output p2_hz]]
    } else {
        dict set figures p2_hz ""
    }
    set figures [dict remove $figures relative_least]
    set printed [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(@\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            set name [string tolower $name]
            if {[dict exists $printed $name]} {
                error "breakdown: $name printed twice"
            }
            if {![narsize::text::finite $value]} {
                error "breakdown: $name is not a number: $value"
            }
            dict set printed $name $value
        }
    }
    set margins [dict create]
    set values [dict create]
    dict for {name device} $devices {
        foreach quantity {vds vdsat gds} {
            set probe [string tolower [probe $stage $device $quantity]]
            if {![dict exists $printed $probe]} {
                error "breakdown: ngspice printed no $probe"
            }
            dict set values $name $quantity [dict get $printed $probe]
        }
        dict set margins $name [expr {abs([dict get $values $name vds]) - abs([dict get $values $name vdsat])}]
    }
    dict set figures rout_kohm [expr {1e-3 / ([dict get $values driver_p gds] + [dict get $values load_p gds])}]
    return [dict create figures $figures margins $margins]
}

# Each stage of the shaper in CELLS opened in turn at the point of SETTINGS, on the shaper's own
# operating point, as a dict by stage of its figures and margins.
proc ::narsize::breakdown::bench_point {settings cells stages} {
    set power_up [narsize::shaper_bench::power_up $cells]
    set result [dict create]
    foreach stage $stages {
        set devices [stage_devices $cells $stage]
        lassign [opened $cells $stage] - outputs
        set finish [list apply {{stage text} {lindex [narsize::breakdown::opened $text $stage] 0}} $stage]
        lassign [narsize::bench::solve $settings $cells $power_up [narsize::shaper_bench::supply_circuit] \
            [stage_control $stage $outputs $devices] open_$stage "shaper with $stage opened" "" $finish] - output
        dict set result $stage [stage_figures $output $stage $devices]
    }
    return $result
}

# RUN
# The header of a point, the kit's combined models at its corner with signoff's options
proc ::narsize::breakdown::header {process vdd temp} {
    set library [narsize::spice::library]
    return [join [list "* $process temp=$temp vdd=$vdd" ".lib $library $process" ".option seed=1 rshunt=1e12 itl1=500" \
        ".temp $temp" ".param vdd=$vdd"] \n]
}

# One POINT of the params in DESIGN, the model from the tables in LUT and ngspice on the schematics in
# SCHEMATIC, run in FOLDER: a dict of model and bench, each by stage.
proc ::narsize::breakdown::run_point {design schematic lut folder point} {
    lassign $point process vdd temp
    set narsize::ota::folder $lut
    set params [narsize::chain::read_design $design]
    set stages [dict get $narsize::chain::orders [dict get $params order]]
    set model [model_point $params $process $vdd $temp]
    file mkdir $folder
    set path [file join $folder header.spice]
    set channel [open $path w]
    puts $channel [header $process $vdd $temp]
    close $channel
    set cells {}
    foreach cell {ota_a2 shaper} {
        set netlist [file join $schematic $cell.spice]
        if {![file isfile $netlist]} {
            error "breakdown: no schematic netlist $netlist"
        }
        lappend cells [narsize::text::contents $netlist]
    }
    set settings [dict create folder $folder header $path temp [expr {double($temp)}] vdd [expr {double($vdd)}]]
    set narsize::bench::kept [file join $folder kept]
    set bench [bench_point $settings [join $cells \n] $stages]
    return [dict create stages $stages model $model bench $bench]
}

# Each of POINTS in a worker of its own, JOBS at once, with the other arguments of run_point and the
# point's folder under OUT. Gives a dict by point of the result, or of {error MESSAGE} where the
# point's run found no answer. A worker that dies or answers garbled fails the whole run.
proc ::narsize::breakdown::run {design schematic lut out points jobs} {
    variable folder
    set script [file join $folder breakdown_worker.tcl]
    set results [dict create]
    set remaining $points
    while {[llength $remaining]} {
        set batch [lrange $remaining 0 $jobs-1]
        set remaining [lrange $remaining $jobs end]
        set channels {}
        foreach point $batch {
            set run [file join $out [join $point _]]
            lappend channels [open |[list [info nameofexecutable] $script $design $schematic $lut $run $point 2>@1] r]
        }
        foreach point $batch channel $channels {
            set answer [read $channel]
            if {[catch {close $channel} message]} {
                error "breakdown: the worker at [join $point {, }] failed: [string trim $message]"
            }
            if {[catch {lassign [lindex [split [string trim $answer] \n] end] status result}] || $status ni {ok error}} {
                error "breakdown: the worker at [join $point {, }] gave no answer: [string range $answer 0 300]"
            }
            if {$status eq "error"} {
                set result [list error $result]
            }
            dict set results $point $result
        }
    }
    return $results
}

# REPORT
proc ::narsize::breakdown::apart {figure predicted measured} {
    if {$figure in {aol_db pm_deg}} {
        return [format %+.1f [expr {$predicted - $measured}]]
    }
    return [format %+.1f [expr {100.0 * ($predicted - $measured) / $measured}]]
}

# The tables of one POINT from the model's and ngspice's results, each a dict by stage
proc ::narsize::breakdown::point_tables {point stages model bench} {
    variable figures
    variable display
    variable devices
    lassign $point process vdd temp
    set lines [list "### $process, $vdd V, $temp °C" "" \
        "| figure | stage | narsize | ngspice | apart |" "|---|---|---|---|---|"]
    foreach figure $figures {
        lassign [dict get $display $figure] title unit scale
        set unit [expr {$figure in {aol_db pm_deg} ? "$unit, apart in $unit" : "$unit, apart in %"}]
        foreach stage $stages {
            set predicted [dict get $model $stage figures $figure]
            set measured [dict get $bench $stage figures $figure]
            set cells {}
            foreach value [list $predicted $measured] {
                lappend cells [expr {$value eq "" ? "none below 10 GHz" : [format %.4g [expr {$value * $scale}]]}]
            }
            set distance ""
            if {$predicted ne "" && $measured ne ""} {
                set distance [apart $figure $predicted $measured]
            }
            lappend lines "| $title ($unit) | [string toupper $stage] | [join $cells { | }] | $distance |"
        }
    }
    lappend lines "" "VDS − VDSAT of the p side's devices (mV), narsize against ngspice" "" \
        "| device | [join [lmap stage $stages {string toupper $stage}] { | }] |" \
        "|---|[join [lrepeat [llength $stages] ---] |]|"
    foreach device [dict keys $devices] {
        set cells {}
        foreach stage $stages {
            lappend cells [format "%.0f against %.0f" [expr {1e3 * [dict get $model $stage margins $device]}] \
                [expr {1e3 * [dict get $bench $stage margins $device]}]]
        }
        lappend lines "| $device | [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Every point's tables from the results of run
proc ::narsize::breakdown::tables {results} {
    set parts {}
    dict for {point result} $results {
        if {[lindex $result 0] eq "error"} {
            lassign $point process vdd temp
            lappend parts "### $process, $vdd V, $temp °C\n\nNo figures: [lindex $result 1]"
            continue
        }
        lappend parts [point_tables $point [dict get $result stages] [dict get $result model] [dict get $result bench]]
    }
    return [join $parts \n\n]
}

package provide narsize::breakdown 0.1
