package require Tcl 8.6
package require narsize::text
package require narsize::spice
package require narsize::shaper
package require narsize::report
package require narsize::bench

namespace eval ::narsize::compare {
    # Points of the RC-CR-RC table: the check point and the slowest.
    variable order_points {{tt 1.2 27} {ss 1.08 -40}}
    variable amplifiers {a0 a1 a2}
    variable processes {tt ss ff}
    variable supplies {1.08 1.2 1.32}
    variable temps {-40 27 85}
    variable figures {aol_db gbw_hz pm_deg tau_s noise_uv idd_ma id1_ua id2_ua}
    # Title, unit and scale of each figure in the tables.
    variable display [dict create \
        aol_db {"open-loop gain" dB 1} \
        gbw_hz {GBW MHz 1e-6} \
        pm_deg {"phase margin" deg 1} \
        tau_s {"time constant" ns 1e9} \
        noise_uv {"output noise, 1 kHz to 1 GHz" uVrms 1} \
        idd_ma {"supply current" mA 1} \
        id1_ua {"input device current" uA 1} \
        id2_ua {"driver current" uA 1} \
    ]
    # How far a prediction may lie from ngspice's figure, as a share of ngspice's figure or, for the
    # gain, in dB. Each is under a factor of 2, which is 6 dB. The currents are mirror ratios of the
    # 10 uA reference, which only the mirrors' unequal drain voltages move.
    variable tolerances [dict create \
        aol_db {dB 3} \
        gbw_hz {share 0.30} \
        pm_deg {share 0.30} \
        tau_s {share 0.05} \
        noise_uv {share 0.30} \
        idd_ma {share 0.10} \
        id1_ua {share 0.10} \
        id2_ua {share 0.10} \
    ]
    # Instances of the amplifier whose drain currents give each current figure, both sides averaged.
    variable branches [dict create \
        id1_ua {Xinput_pair_p Xinput_pair_n} \
        id2_ua {Xdriver_p Xdriver_n} \
    ]
    # Bench, figure and scale of the configuration's rows that hold a figure, as A2's rows name them.
    variable targets [dict create \
        aol_db {ac aol_db 1} \
        gbw_hz {ac gbw_mhz 1e6} \
        pm_deg {loop pm_deg 1} \
        noise_uv {noise output_noise_uv 1} \
        idd_ma {supply idd_ma 1} \
    ]
    # Elements of each stage, per side, named as narsize::filter names its values. An input or load
    # whose name begins with c is a capacitor, otherwise a resistor. A2's load is a capacitor of its own.
    # Each stage's load is the next stage's input in the shaper's order.
    variable stages [dict create \
        a0 {input cin resistor rf0 capacitor cf0} \
        a1 {input r1a resistor r2a capacitor c2a} \
        a2 {input r1b resistor r2b capacitor c2b} \
    ]
    variable output_load 0.4e-12
    # A2's open-loop load in this comparison is fixed at 0.4 pF plus a 2 pF integrator capacitor.
    variable a2_open_load 2.4e-12
    variable reference_current 10e-6
    # Bench, title, unit and tolerance of each figure of the chain model against the shaper's benches,
    # in percent of ngspice's figure or, for the residual, in percentage points.
    variable chain_figures [dict create \
        peaking_ns {step "peaking time" ns percent 3} \
        peak_v {step "peak output for a 1 V step" V percent 3} \
        residual_pct {step residual % points 0.2} \
        noise_uv {noise "output noise" uVrms percent 5} \
        idd_ma {supply "supply current" mA percent 3} \
    ]
    variable contributions {filter a0 a1 a2 bodies}
    # The swings are compared where the gate drops are largest and the supply least.
    variable swing_point {ss 1.08 -40}
    variable swing_percent 10
    # Each output stage's current at rest, the largest in the real step, and what a linear response
    # to that step would need.
    variable drives [dict create rest "at rest" large "real step" linear "linear step"]
}

# DECKS
proc ::narsize::compare::stage {amplifier} {
    variable stages
    if {![dict exists $stages $amplifier]} {
        error "compare: unknown amplifier $amplifier: must be one of [join [dict keys $stages] {, }]"
    }
    return [dict get $stages $amplifier]
}

proc ::narsize::compare::value {network name} {
    if {![dict exists $network $name]} {
        error "compare: the filter network has no $name"
    }
    set value [dict get $network $name]
    if {![narsize::text::finite $value] || $value <= 0} {
        error "compare: the filter network's $name is not a positive number: $value"
    }
    return [format %.6g $value]
}

# One element of NAME's kind, a capacitor for c and a resistor otherwise. EXTRA goes on resistors only.
proc ::narsize::compare::element {label network name from to {extra ""}} {
    set value [value $network $name]
    if {[string index $name 0] eq "c"} {
        return "c$label $from $to $value"
    }
    return [string trim "r$label $from $to $value $extra"]
}

proc ::narsize::compare::subcircuit_name {text} {
    set names [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text]
    if {[llength $names] != 2} {
        error "compare: the amplifier's text holds [expr {[llength $names] / 2}] subcircuits, not one"
    }
    return [lindex $names 1]
}

# The MOS model of INSTANCE in the amplifier's TEXT.
proc ::narsize::compare::model_of {text instance} {
    set pattern [format {^\s*%s\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_\w+)\y} $instance]
    set found [regexp -all -inline -line -nocase $pattern $text]
    if {[llength $found] != 2} {
        error "compare: the amplifier's text holds [expr {[llength $found] / 2}] MOS instances $instance, not one"
    }
    return [lindex $found 1]
}

# The branch currents from the drain currents of the stage bench's instances, in uA a side.
proc ::narsize::compare::branch_lines {text} {
    variable branches
    set lines {}
    dict for {figure instances} $branches {
        set terms [lmap instance $instances {
            string tolower "@m.xstage.$instance.m[model_of $text $instance]\[id\]"
        }]
        lappend lines "let $figure = ([join $terms { + }]) / [llength $terms] * 1e6" "echo \"$figure = \$&$figure\""
    }
    return $lines
}

# Checks of the operating point of one instance, as the signoff benches make them.
proc ::narsize::compare::checks {bench positive negative} {
    set lines [list \
        "let ${bench}_common = (v($positive) + v($negative)) / 2 - v(vcm)" \
        "if abs(${bench}_common) gt 0.1" \
        "  echo \"Error: $bench bench output common mode \$&${bench}_common V from vcm, not the amplifier's operating point\"" \
        "end"]
    set terms {}
    foreach node [list $positive $negative] {
        lappend terms "(v($node) lt -0.05)" "(v($node) gt v(${bench}_vdd) + 0.05)"
    }
    lappend lines "let ${bench}_off_rails = [join $terms { + }]" \
        "if ${bench}_off_rails gt 0" \
        "  echo \"Error: $bench bench has an output outside the supply, not the amplifier's operating point\"" \
        "end"
    return $lines
}

# The ngspice deck of AMPLIFIER, whose subcircuit is SUBCIRCUIT, in its stage of the filter NETWORK
# in the shaper's ORDER at one process, supply and temperature. Three instances, each with its own
# supply, make the open-loop, the loop-gain and the closed-loop benches.
proc ::narsize::compare::deck {amplifier process vdd temp subcircuit network library {order cr-rc-rc}} {
    variable output_load
    variable a2_open_load
    variable reference_current
    set spec [stage $amplifier]
    set name [subcircuit_name $subcircuit]
    set input [dict get $spec input]
    set resistor [dict get $spec resistor]
    set capacitor [dict get $spec capacitor]
    set load [narsize::shaper::load_element $amplifier $order]
    set vcm [format %g [expr {$vdd / 2.0}]]
    set lines [list "* $amplifier at $process, $vdd V, $temp C, written by narsize::compare::deck" \
        ".lib $library $process" ".temp $temp" \
        "* A 1 TOhm shunt on every node keeps the res_xhigh_po bodies, which are behavioural in ngspice," \
        "* from overflowing while gmin stepping solves the operating point, and 500 Newton iterations" \
        "* before gmin stepping keep some points from reaching it at all." \
        ".options rshunt=1e12 itl1=500" $subcircuit "vcm vcm 0 $vcm"]
    foreach bench {open loop stage} {
        lappend lines "vdd$bench ${bench}_vdd 0 $vdd" "iref$bench ${bench}_vdd ${bench}_ibias $reference_current"
    }

    lappend lines "* OPEN LOOP" \
        "* The 1 GH inductors close the loop at DC only, so the outputs sit at the common mode." \
        "xopen open_inp open_inn open_outp open_outn vcm open_ibias open_vdd 0 $name" \
        "lopenp open_outp open_feedp 1g" "lopenn open_outn open_feedn 1g" \
        [element openfeedp $network $resistor open_feedp open_inn] \
        [element openfeedn $network $resistor open_feedn open_inp]
    if {[string index $input 0] ne "c"} {
        lappend lines [element openinp $network $input vcm open_inp] [element openinn $network $input vcm open_inn]
    }
    lappend lines "copeninp open_inp open_sp 1" "copeninn open_inn open_sn 1" \
        "vopensignal open_sp open_sn dc 0 ac 1" "vopenreturn open_sn vcm dc 0"
    if {$load eq ""} {
        set value [format %g $a2_open_load]
        lappend lines "copenloadp open_outp 0 $value" "copenloadn open_outn 0 $value"
    } else {
        # The load of the stage and the feedback network seen from the output, its far end at the
        # virtual ground: resistors to vcm and the feedback capacitor to ground.
        lappend lines "* Each output carries the stage's load [string totitle $load] and its feedback\
                [string totitle $resistor] to vcm, and [string totitle $capacitor] to ground." \
            [element openloadp $network $load open_outp vcm] [element openloadn $network $load open_outn vcm] \
            [element openfeedloadp $network $resistor open_outp vcm] \
            [element openfeedloadn $network $resistor open_outn vcm] \
            [element openfeedcapp $network $capacitor open_outp 0] \
            [element openfeedcapn $network $capacitor open_outn 0]
    }

    lappend lines "* LOOP" \
        "* Middlebrook's double injection at the outputs: x is the feedback side, y the amplifier side." \
        "xloop loop_inp loop_inn loop_yp loop_yn vcm loop_ibias loop_vdd 0 $name" \
        "vinjectp loop_xp loop_yp dc 0 ac 0.5" "vinjectn loop_xn loop_yn dc 0 ac 0.5 180" \
        "iinjectp 0 loop_yp dc 0 ac 0" "iinjectn 0 loop_yn dc 0 ac 0 180" \
        [element loopinp $network $input vcm loop_inp] [element loopinn $network $input vcm loop_inn] \
        [element loopfeedp $network $resistor loop_xn loop_inp] \
        [element loopfeedn $network $resistor loop_xp loop_inn] \
        [element loopfeedcapp $network $capacitor loop_xn loop_inp] \
        [element loopfeedcapn $network $capacitor loop_xp loop_inn]
    if {$load eq ""} {
        lappend lines "cloadloopp loop_xp 0 [format %g $output_load]" "cloadloopn loop_xn 0 [format %g $output_load]"
    } else {
        lappend lines [element looploadp $network $load loop_xp vcm] [element looploadn $network $load loop_xn vcm]
    }

    lappend lines "* STAGE" "* The passives are noiseless, so the output noise is the amplifier's own." \
        "xstage stage_inp stage_inn stage_outp stage_outn vcm stage_ibias stage_vdd 0 $name" \
        "vsignal stage_drive vcm dc 0 ac 1" \
        [element stageinp $network $input stage_drive stage_inp noisy=0] \
        [element stageinn $network $input vcm stage_inn noisy=0] \
        [element stagefeedp $network $resistor stage_outn stage_inp noisy=0] \
        [element stagefeedn $network $resistor stage_outp stage_inn noisy=0] \
        [element stagefeedcapp $network $capacitor stage_outn stage_inp] \
        [element stagefeedcapn $network $capacitor stage_outp stage_inn]
    if {$load eq ""} {
        lappend lines "cloadstagep stage_outp 0 [format %g $output_load]" "cloadstagen stage_outn 0 [format %g $output_load]"
    } else {
        lappend lines [element stageloadp $network $load stage_outp vcm noisy=0] \
            [element stageloadn $network $load stage_outn vcm noisy=0]
    }

    set nodes {}
    foreach {bench nets} {open {open_outp open_outn open_inp open_inn} loop {loop_yp loop_yn loop_inp loop_inn}
            stage {stage_outp stage_outn stage_inp stage_inn}} {
        foreach net $nets {
            lappend nodes "v($net)=$vcm"
        }
        foreach net {cms zp zn} {
            lappend nodes "v(x$bench.$net)=$vcm"
        }
        lappend nodes "v(x$bench.o1p)=0.5" "v(x$bench.o1n)=0.5"
    }
    lappend lines "* The sense node and the Miller zero nodes reach the rest only through behavioural resistor bodies," \
        "* and the first-stage outputs sit near a driver's VGS. Without these starts ngspice finds false solutions." \
        ".nodeset [join $nodes]"

    # The sources are altered rather than the circuit reset, so each analysis starts from the solved
    # operating point. A fresh solution can overflow a res_xhigh_po body during gmin stepping.
    lappend lines ".control" "op" \
        "* A solution with the outputs off the common mode is not the amplifier's, and voids the run." \
        {*}[checks open open_outp open_outn] {*}[checks loop loop_yp loop_yn] {*}[checks stage stage_outp stage_outn] \
        "let idd_ma = -i(vddstage) * 1000" {echo "idd_ma = $&idd_ma"} {*}[branch_lines $subcircuit] \
        "ac dec 40 10 1g" \
        "let open_db = db(v(open_outp) - v(open_outn))" \
        "meas ac open_gain find open_db at=10" \
        "meas ac open_crossing when open_db=0" \
        "let aol_db = open_gain" {echo "aol_db = $&aol_db"} \
        "let gbw_hz = open_crossing" {echo "gbw_hz = $&gbw_hz"} \
        "let stage_response = v(stage_outp) - v(stage_outn)"
    if {$amplifier eq "a0"} {
        set tau [expr {[value $network $resistor] * [value $network $capacitor]}]
        set gain [expr {[value $network $input] / [value $network $capacitor]}]
        # A0's high-pass corner is the filter's, so its time constant comes from the low-pass factor,
        # the response over the ideal high-pass of its passives. The factor's magnitude need not reach
        # -3 dB at all, because the capacitors feed the input through to the output above the loop's
        # crossing, so the corner is taken where its phase has fallen by 45 degrees, as a single pole's does.
        lappend lines "* A0's time constant is the corner of its response over the ideal high-pass, where that lags by 45 degrees." \
            [format "let highpass = %.6g * j(2 * pi * frequency * %.6g) / (1 + j(2 * pi * frequency * %.6g))" $gain $tau $tau] \
            "let stage_phase = 180 * cph(stage_response / highpass) / pi" \
            "meas ac stage_phase_low find stage_phase at=10" \
            "let stage_lag = stage_phase - stage_phase_low" \
            "meas ac stage_corner when stage_lag=-45 fall=1"
    } else {
        lappend lines "let stage_db = db(stage_response)" \
            "meas ac stage_gain find stage_db at=10" \
            "let stage_relative = stage_db - stage_gain" \
            "meas ac stage_corner when stage_relative=-3.0103 fall=1"
    }
    lappend lines "let tau_s = 1 / (2 * pi * stage_corner)" {echo "tau_s = $&tau_s"} \
        {*}[narsize::bench::middlebrook loop_yp loop_yn loop_xp loop_xn] \
        "meas ac loop_crossing when loop_db=0" \
        "meas ac loop_phase_deg find loop_phase at=loop_crossing" \
        "let pm_deg = 180 + loop_phase_deg" {echo "pm_deg = $&pm_deg"} \
        "noise v(stage_outp, stage_outn) vsignal dec 20 1k 1g" \
        "let noise_uv = onoise_total * 1e6" {echo "noise_uv = $&noise_uv"} \
        ".endc" ".end"
    return [join $lines \n]
}

# PARSE
# The figures of the LOG of the run in FOLDER, which narsize::spice has judged. A missing, garbled
# or repeated figure fails.
proc ::narsize::compare::parse {log folder} {
    variable figures
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $figures} {
            continue
        }
        if {[dict exists $found $name]} {
            error "compare: $folder/run.log prints $name twice"
        }
        if {![narsize::text::finite $value]} {
            error "compare: $folder/run.log: $name is not a number: $value"
        }
        dict set found $name $value
    }
    set missing [narsize::text::first_missing $figures $found]
    if {$missing ne ""} {
        error "compare: $folder/run.log prints no $missing"
    }
    return $found
}

# RUN
# Runs each deck of DECKS, a list of folder and deck text, in its own folder through narsize::spice,
# JOBS at once. Gives a dict from folder to its figures, or to the error of its run.
proc ::narsize::compare::run {decks jobs} {
    set folders {}
    foreach {folder text} $decks {
        narsize::spice::write_deck $folder $text
        lappend folders $folder
    }
    set results [dict create]
    dict for {folder outcome} [narsize::spice::parallel $folders $jobs ::narsize::compare::progress] {
        lassign $outcome kind text
        if {$kind eq "error"} {
            dict set results $folder [dict create error "compare: $text"]
        } elseif {[catch {parse $text $folder} figures]} {
            dict set results $folder [dict create error $figures]
        } else {
            dict set results $folder [dict create figures $figures]
        }
    }
    return $results
}

proc ::narsize::compare::progress {done total folder} {
    puts "compare: $done of $total: $folder"
    flush stdout
}

# TARGETS
# The target of each figure at one point, from the rows of the signoff configuration and its limits
# that hold the amplifier's figures. A figure without a row has an empty target.
proc ::narsize::compare::targets {paths amplifier point} {
    variable targets
    variable display
    set tables [narsize::report::read_tables $paths]
    set corners [narsize::report::tables_of $tables corner]
    set rows [narsize::report::tables_of $tables spec]
    set found [dict create]
    dict for {figure entry} $targets {
        lassign $entry bench name scale
        set unit [lindex [dict get $display $figure] 1]
        set show [lindex [dict get $display $figure] 2]
        foreach row $rows {
            if {[dict get $row figure] ne "${amplifier}_$bench.$name"
                    || ![narsize::report::applies $row $point $corners]} {
                continue
            }
            set bounds {}
            foreach key {min max} {
                if {[dict exists $row $key]} {
                    if {![narsize::text::finite [dict get $row $key]]} {
                        error "compare: the $key of [dict get $row figure] is not a number: [dict get $row $key]"
                    }
                    dict set bounds $key [expr {[dict get $row $key] * $scale * $show}]
                }
            }
            set text [bounds_text $bounds $unit]
            if {[dict exists $found $figure]} {
                dict append found $figure ", $text"
            } else {
                dict set found $figure $text
            }
        }
    }
    return $found
}

proc ::narsize::compare::bounds_text {bounds unit} {
    if {[dict exists $bounds min] && [dict exists $bounds max]} {
        return [format "%g to %g %s" [dict get $bounds min] [dict get $bounds max] $unit]
    }
    if {[dict exists $bounds min]} {
        return [format "at least %g %s" [dict get $bounds min] $unit]
    }
    return [format "at most %g %s" [dict get $bounds max] $unit]
}

# TABLE
# ROWS is a dict from figure to a dict of target (text, or empty), predicted and ngspice, in the
# figure's own unit. The miss is the ngspice figure's distance from the prediction.
proc ::narsize::compare::table {amplifier corner rows} {
    variable figures
    variable display
    lassign $corner process vdd temp
    set lines [list "### [string toupper $amplifier] at $process, $vdd V, $temp °C" "" \
        "| figure | specification | predicted | ngspice | miss (%) |" "|---|---|---|---|---|"]
    foreach figure $figures {
        if {![dict exists $rows $figure]} {
            error "compare: the table of $amplifier has no row $figure"
        }
        set row [dict get $rows $figure]
        foreach key {predicted ngspice} {
            if {![dict exists $row $key]} {
                error "compare: the $figure row of $amplifier has no $key figure"
            }
            set number [dict get $row $key]
            if {![narsize::text::finite $number]} {
                error "compare: the $figure row of $amplifier has a $key figure that is not a number: $number"
            }
        }
        set predicted [dict get $row predicted]
        set measured [dict get $row ngspice]
        if {$predicted == 0} {
            error "compare: the $figure row of $amplifier has a zero prediction, against which no miss can be taken"
        }
        lassign [dict get $display $figure] title unit scale
        set target [expr {[dict exists $row target] ? [dict get $row target] : ""}]
        lappend lines [format "| %s (%s) | %s | %.4g | %.4g | %+.1f |" $title $unit $target \
            [expr {$predicted * $scale}] [expr {$measured * $scale}] [miss $predicted $measured]]
    }
    return [join $lines \n]
}

proc ::narsize::compare::miss {predicted measured} {
    return [expr {($measured - $predicted) / double($predicted) * 100}]
}

# AGREEMENT
# Whether the PREDICTED figure lies within its tolerance of ngspice's MEASURED one: ok, or the miss.
proc ::narsize::compare::agreement {figure predicted measured} {
    variable tolerances
    if {![dict exists $tolerances $figure]} {
        error "compare: no tolerance for $figure"
    }
    foreach {key number} [list predicted $predicted ngspice $measured] {
        if {![narsize::text::finite $number]} {
            error "compare: the $key $figure is not a number: $number"
        }
    }
    lassign [dict get $tolerances $figure] kind limit
    if {$kind eq "dB"} {
        set apart [expr {$predicted - $measured}]
        if {abs($apart) <= $limit} {
            return ok
        }
        return [format "predicted %.4g dB, ngspice %.4g dB, %+.2f dB apart, past %g dB" $predicted $measured $apart $limit]
    }
    if {$measured == 0} {
        error "compare: ngspice's $figure is zero, against which no share can be taken"
    }
    set apart [expr {$predicted / double($measured) - 1}]
    if {abs($apart) <= $limit} {
        return ok
    }
    return [format "predicted %.4g, ngspice %.4g, %+.1f %% apart, past %g %%" $predicted $measured \
        [expr {$apart * 100}] [expr {$limit * 100}]]
}

# PREDICTIONS
# The sizer's predictions of one amplifier at one point, checked to hold every figure as a number.
proc ::narsize::compare::predictions {predictor amplifier point} {
    variable figures
    lassign $point process vdd temp
    set predicted [{*}$predictor $amplifier $process $vdd $temp]
    if {[catch {dict size $predicted}]} {
        error "compare: the predictions of $amplifier at $process, $vdd V, $temp C are not a dict"
    }
    foreach figure $figures {
        if {![dict exists $predicted $figure]} {
            error "compare: no prediction of $figure for $amplifier at $process, $vdd V, $temp C"
        }
        set value [dict get $predicted $figure]
        if {![narsize::text::finite $value]} {
            error "compare: the prediction of $figure for $amplifier at $process, $vdd V, $temp C is not a number: $value"
        }
    }
    return $predicted
}

# The sizer's predict command, or an error when the sizer cannot be loaded.
proc ::narsize::compare::sizer {} {
    if {[catch {package require narsize::ota} message]} {
        error "compare: no predictions: the sizer narsize::ota cannot be loaded: $message"
    }
    if {[info commands ::narsize::ota::predict] eq ""} {
        error "compare: no predictions: the sizer narsize::ota has no command predict"
    }
    return ::narsize::ota::predict
}

# COMPARE
# Runs the decks of AMPLIFIERS at POINTS, each {process vdd temp}, with the subcircuit text of each
# amplifier in SUBCIRCUITS. Gives the tables, one an amplifier and point, the errors of the runs that
# failed, and the figures of the others by {amplifier point}.
proc ::narsize::compare::sweep {folder jobs amplifiers points subcircuits network predictor target_paths {order cr-rc-rc}} {
    set library [narsize::spice::library]
    set decks {}
    set jobs_of [dict create]
    set predicted [dict create]
    foreach amplifier $amplifiers {
        stage $amplifier
        foreach point $points {
            dict set predicted [list $amplifier $point] [predictions $predictor $amplifier $point]
            lassign $point process vdd temp
            set run [file join $folder ${amplifier}_${process}_${vdd}_$temp]
            lappend decks $run [deck $amplifier $process $vdd $temp [dict get $subcircuits $amplifier] $network $library $order]
            dict set jobs_of $run [list $amplifier $point]
        }
    }
    set results [run $decks $jobs]
    set tables {}
    set failures {}
    set measured [dict create]
    dict for {run job} $jobs_of {
        lassign $job amplifier point
        set result [dict get $results $run]
        if {[dict exists $result error]} {
            lappend failures [dict get $result error]
            continue
        }
        dict set measured $job [dict get $result figures]
        set goals [targets $target_paths $amplifier $point]
        set rows [dict create]
        dict for {figure value} [dict get $result figures] {
            dict set rows $figure [dict create \
                target [expr {[dict exists $goals $figure] ? [dict get $goals $figure] : ""}] \
                predicted [dict get $predicted $job $figure] ngspice $value]
        }
        lappend tables [table $amplifier $point $rows]
    }
    return [dict create tables $tables failures $failures figures $measured]
}

# CHAIN
# The 27 points in the configuration's corner order, then by supply, then by temperature.
proc ::narsize::compare::chain_points {corners} {
    variable supplies
    variable temps
    set points {}
    set processes {}
    foreach corner $corners {
        set process [dict get $corner process]
        if {$process in $processes} {
            continue
        }
        lappend processes $process
        foreach vdd $supplies {
            foreach temp $temps {
                lappend points [list $process $vdd $temp]
            }
        }
    }
    return $points
}

proc ::narsize::compare::where {point {degrees C}} {
    lassign $point process vdd temp
    return "$process, $vdd V, $temp $degrees"
}

# The shaper benches' figures at the 27 points from the spec folder RUNS of a signoff run, as a dict
# from point to a dict of figure and value.
proc ::narsize::compare::bench_figures {runs corners} {
    variable chain_figures
    set benches [dict create]
    dict for {figure entry} $chain_figures {
        dict lappend benches [lindex $entry 0] $figure
    }
    set found [dict create]
    dict for {bench names} $benches {
        set folder [file join $runs $bench]
        if {![file isdirectory $folder]} {
            error "compare: no bench folder $folder"
        }
        # report::values names the run of a missing figure but not the file of a garbled or doubled
        # one, so each log is read here first.
        foreach run [lsort [glob -nocomplain -directory $folder -type d *]] {
            set log [file join $run command.log]
            if {![file exists $log]} {
                error "compare: $run has no command.log"
            }
            if {[catch {narsize::report::figures [narsize::text::contents $log]} printed]} {
                error "compare: $log: $printed"
            }
            set missing [narsize::text::first_missing $names $printed]
            if {$missing ne ""} {
                error "compare: $log prints no $missing"
            }
        }
        foreach figure $names {
            if {[catch {narsize::report::values $runs $bench $figure $corners} values]} {
                error "compare: $values"
            }
            foreach point [chain_points $corners] {
                if {![dict exists $values $point]} {
                    error "compare: $folder has no run at [where $point]"
                }
                dict set found $point $figure [dict get $values $point]
            }
        }
    }
    return $found
}

# The analysis folder of the step run at POINT, of the way to the operating point that the run's
# command.log names.
proc ::narsize::compare::step_folder {runs corners point} {
    set folder [file join $runs step]
    set found ""
    foreach run [lsort [glob -nocomplain -directory $folder -type d *]] {
        if {[catch {narsize::report::point [file tail $run] $corners} at]} {
            error "compare: $at"
        }
        if {$at eq $point} {
            set found $run
            break
        }
    }
    if {$found eq ""} {
        error "compare: $folder has no run at [where $point]"
    }
    set log [file join $found command.log]
    if {![file exists $log]} {
        error "compare: $found has no command.log"
    }
    if {![regexp -line {^operating point by (.*\S)\s*$} [narsize::text::contents $log] -> words]} {
        error "compare: $log does not say how the operating point was solved"
    }
    set method ""
    foreach {name text -} [narsize::bench::methods {} {}] {
        if {$text eq $words} {
            set method $name
        }
    }
    if {$method eq ""} {
        error "compare: $log names no way to an operating point that the benches take: $words"
    }
    set analysis [file join $found step-$method-analysis]
    if {![file isdirectory $analysis]} {
        error "compare: the step run at [where $point] has no folder [file tail $analysis]"
    }
    return $analysis
}

# The excursions of the nodes that the step's analysis run in FOLDER measures, as a dict from node
# to {rest low high}. A node inside the shaper is named as the shaper's netlist names it, a bench
# net on one of its ports by that port.
proc ::narsize::compare::step_swings {folder} {
    if {[catch {narsize::spice::check $folder} log]} {
        error "compare: $log"
    }
    set path [file join $folder deck.sp]
    if {![file exists $path]} {
        error "compare: the step run $folder has no deck.sp"
    }
    set deck [narsize::text::contents $path]
    if {![regexp -line -nocase {^\s*xdut\s+(.*\S)\s*$} $deck -> words]} {
        error "compare: $path has no instance xdut"
    }
    set nets [lrange $words 0 end-1]
    set cell [lindex $words end]
    if {![regexp -line -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*\\S)\\s*\$" $deck -> ports]} {
        error "compare: $path has no subcircuit $cell"
    }
    set ports [lsearch -all -inline -not -glob $ports *=*]
    if {[llength $ports] != [llength $nets]} {
        error "compare: $path connects [llength $nets] nets to the [llength $ports] ports of $cell"
    }
    set port_of [dict create]
    foreach net $nets port $ports {
        dict set port_of [string tolower $net] [string tolower $port]
    }
    set measured [dict create]
    foreach line [split $deck \n] {
        if {![regexp -nocase {^\s*meas\s+tran\s+node\d+_} $line]} {
            continue
        }
        if {![regexp -nocase {^\s*meas\s+tran\s+node(\d+)_(rest|low|high)\s+(find|min|max)\s+v\(([^)]+)\)} $line -> index kind how node]
                || [dict get {rest find low min high max} [string tolower $kind]] ne [string tolower $how]} {
            error "compare: $path: cannot read the line: [string trim $line]"
        }
        set kind [string tolower $kind]
        if {[dict exists $measured $index $kind]} {
            error "compare: $path measures node${index}_$kind twice"
        }
        dict set measured $index $kind [string tolower $node]
    }
    set names [dict create]
    dict for {index kinds} $measured {
        foreach kind {rest low high} {
            if {![dict exists $kinds $kind]} {
                error "compare: $path measures no node${index}_$kind"
            }
        }
        set node [dict get $kinds rest]
        foreach kind {low high} {
            if {[dict get $kinds $kind] ne $node} {
                error "compare: $path measures node${index}_$kind at [dict get $kinds $kind] and node${index}_rest at $node"
            }
        }
        if {[string match xdut.* $node]} {
            set node [string range $node 5 end]
        } elseif {[dict exists $port_of $node]} {
            set node [dict get $port_of $node]
        }
        dict set names $index $node
    }
    if {![dict size $names]} {
        error "compare: $path measures no node"
    }
    set values [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*node\d+_(rest|low|high)\y} $line]} {
            continue
        }
        if {![regexp {^\s*node(\d+)_(rest|low|high)\s*=\s*(\S+)(?:\s+at=\s*(\S+))?\s*$} $line -> index kind value time]
                || ![narsize::text::finite $value] || ($time ne "" && ![narsize::text::finite $time])} {
            error "compare: $folder/run.log: cannot read the line: [string trim $line]"
        }
        if {![dict exists $names $index]} {
            error "compare: $folder/run.log: node$index has no name in deck.sp"
        }
        if {[dict exists $values $index $kind]} {
            error "compare: $folder/run.log prints node${index}_$kind twice"
        }
        dict set values $index $kind $value
    }
    set swings [dict create]
    dict for {index node} $names {
        foreach kind {rest low high} {
            if {![dict exists $values $index $kind]} {
                error "compare: $folder/run.log prints no node${index}_$kind, of $node"
            }
        }
        set low [dict get $values $index low]
        set high [dict get $values $index high]
        if {$low > $high} {
            error "compare: $folder/run.log gives $node a low of $low over its high of $high"
        }
        if {[dict exists $swings $node]} {
            error "compare: $path names $node twice"
        }
        dict set swings $node [list [dict get $values $index rest] $low $high]
    }
    return $swings
}

# The chain model's predictions at POINT from PREDICTOR, a command prefix called with the process,
# the supply and the temperature, checked to hold every figure, contribution, swing and drive as numbers.
proc ::narsize::compare::chain_predictions {predictor point} {
    variable chain_figures
    variable contributions
    variable amplifiers
    variable drives
    lassign $point process vdd temp
    set at [where $point]
    set predicted [{*}$predictor $process $vdd $temp]
    if {[catch {dict size $predicted}]} {
        error "compare: the chain's predictions at $at are not a dict"
    }
    set figures [list {*}[dict keys $chain_figures] peak_small_v]
    foreach key [list {*}$figures contributions swings drive] {
        if {![dict exists $predicted $key]} {
            error "compare: the chain predicts no $key at $at"
        }
    }
    foreach figure $figures {
        set value [dict get $predicted $figure]
        if {![narsize::text::finite $value]} {
            error "compare: the chain's $figure at $at is not a number: $value"
        }
    }
    set terms [dict get $predicted contributions]
    if {[catch {dict size $terms}]} {
        error "compare: the chain's noise contributions at $at are not a dict"
    }
    foreach term [dict keys $terms] {
        if {$term ni $contributions} {
            error "compare: the chain gives a noise contribution of $term at $at, which the contribution table has no column for"
        }
    }
    foreach term $contributions {
        if {![dict exists $terms $term]} {
            error "compare: the chain gives no noise contribution of $term at $at"
        }
        set value [dict get $terms $term]
        if {![narsize::text::finite $value]} {
            error "compare: the chain's noise contribution of $term at $at is not a number: $value"
        }
    }
    set swings [dict get $predicted swings]
    if {[catch {dict size $swings}]} {
        error "compare: the chain's swings at $at are not a dict"
    }
    dict for {node ends} $swings {
        if {[llength $ends] != 2 || ![narsize::text::finite [lindex $ends 0]] || ![narsize::text::finite [lindex $ends 1]]
                || [lindex $ends 0] > [lindex $ends 1]} {
            error "compare: the chain's swing of $node at $at is not a low and a high: $ends"
        }
    }
    set drive [dict get $predicted drive]
    if {[catch {dict size $drive}]} {
        error "compare: the chain's drive at $at is not a dict"
    }
    foreach amplifier $amplifiers {
        if {![dict exists $drive $amplifier] || [catch {dict size [dict get $drive $amplifier]}]} {
            error "compare: the chain gives no drive of $amplifier at $at"
        }
        foreach kind [dict keys $drives] {
            if {![dict exists $drive $amplifier $kind]} {
                error "compare: the chain gives no $kind drive of $amplifier at $at"
            }
            set value [dict get $drive $amplifier $kind]
            if {![narsize::text::finite $value]} {
                error "compare: the chain's $kind drive of $amplifier at $at is not a number: $value"
            }
        }
    }
    return $predicted
}

# The binding rows of the specification on each figure of the chain, by figure.
proc ::narsize::compare::chain_rows {tables} {
    variable chain_figures
    set found [dict create]
    dict for {figure entry} $chain_figures {
        set name [lindex $entry 0].$figure
        set rows {}
        foreach row [narsize::report::tables_of $tables spec] {
            if {![dict exists $row figure] || [dict get $row figure] ne $name
                    || ([dict exists $row stretch] && [string is true -strict [dict get $row stretch]])} {
                continue
            }
            foreach key {min max} {
                if {[dict exists $row $key] && ![narsize::text::finite [dict get $row $key]]} {
                    error "compare: the $key of row [dict get $row name] is not a number: [dict get $row $key]"
                }
            }
            if {![dict exists $row min] && ![dict exists $row max]} {
                error "compare: row [dict get $row name] has no min and no max"
            }
            lappend rows $row
        }
        if {![llength $rows]} {
            error "compare: the specification has no binding row on $name"
        }
        dict set found $figure $rows
    }
    return $found
}

# The specification's text at POINT and whether VALUE misses it, from the ROWS that hold there.
proc ::narsize::compare::chain_target {rows point corners value} {
    set texts {}
    set missed 0
    foreach row $rows {
        if {![narsize::report::applies $row $point $corners]} {
            continue
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        lappend texts [string trim [bounds_text [dict filter $row key min max] $unit]]
        if {([dict exists $row min] && $value < [dict get $row min]) || ([dict exists $row max] && $value > [dict get $row max])} {
            set missed 1
        }
    }
    return [list [join $texts {, }] $missed]
}

# How far the chain's PREDICTED figure lies from ngspice's MEASURED one, signed, in the unit of the
# figure's tolerance, and whether that is past the tolerance.
proc ::narsize::compare::chain_apart {figure predicted measured} {
    variable chain_figures
    lassign [lrange [dict get $chain_figures $figure] 3 4] kind limit
    if {$kind eq "points"} {
        set apart [expr {double($predicted) - $measured}]
    } elseif {$measured == 0} {
        error "compare: ngspice's $figure is zero, against which no share can be taken"
    } else {
        set apart [expr {($predicted / double($measured) - 1) * 100}]
    }
    return [list $apart [expr {abs($apart) > $limit}]]
}

# The key of the largest value of DISTANCES, a dict in table order. Ties keep the first.
proc ::narsize::compare::farthest {distances} {
    set found ""
    set most ""
    dict for {key distance} $distances {
        if {$most eq "" || $distance > $most} {
            set most $distance
            set found $key
        }
    }
    return $found
}

# One figure's table at POINTS, from PREDICTED and MEASURED, each a dict from point to a dict of
# figures, and the figure's binding ROWS.
proc ::narsize::compare::figure_table {figure points predicted measured rows corners} {
    variable chain_figures
    lassign [dict get $chain_figures $figure] - title unit kind limit
    set words [expr {$kind eq "points" ? "points" : "%"}]
    set lines [list "### [string totitle $title 0 0] ($unit)" "" \
        "| process | VDD (V) | T (°C) | specification | narsize | ngspice | apart ($words) |" "|---|---|---|---|---|---|---|"]
    set distances [dict create]
    set aparts [dict create]
    set past 0
    set misses 0
    foreach point $points {
        lassign $point process vdd temp
        set narsize [dict get $predicted $point $figure]
        set ngspice [dict get $measured $point $figure]
        lassign [chain_apart $figure $narsize $ngspice] apart beyond
        lassign [chain_target $rows $point $corners $ngspice] target missed
        dict set distances $point [expr {abs($apart)}]
        dict set aparts $point $apart
        incr past $beyond
        incr misses $missed
        set shown [format [expr {$kind eq "points" ? "%+.2f" : "%+.1f"}] $apart]
        lappend lines [format "| %s | %s | %s | %s | %.4g | %.4g%s | %s%s |" $process $vdd $temp $target \
            $narsize $ngspice [expr {$missed ? " miss" : ""}] $shown [expr {$beyond ? " past" : ""}]]
    }
    set worst [farthest $distances]
    set tolerance [expr {$kind eq "points" ? "$limit points" : "$limit %"}]
    set distance [format [expr {$kind eq "points" ? "%+.2f points" : "%+.1f %%"}] [dict get $aparts $worst]]
    lappend lines "" "narsize lies past its tolerance of $tolerance at $past of [llength $points] points, farthest at\
        [where $worst °C] with $distance. The bench misses the specification at $misses of [llength $points] points."
    return [join $lines \n]
}

# The chain's output noise by contribution at POINTS, from PREDICTED, a dict from point to predictions.
proc ::narsize::compare::contribution_table {points predicted} {
    variable contributions
    set heads [lmap term $contributions {expr {[string match a? $term] ? [string toupper $term] : $term}}]
    set lines [list "### Output noise by contribution (uVrms)" "" \
        "| process | VDD (V) | T (°C) | [join $heads { | }] | total |" \
        "|[string repeat ---| [expr {[llength $contributions] + 4}]]"]
    foreach point $points {
        lassign $point process vdd temp
        set terms [dict get $predicted $point contributions]
        set cells [lmap term $contributions {format %.4g [dict get $terms $term]}]
        lappend lines [format "| %s | %s | %s | %s | %.4g |" $process $vdd $temp [join $cells { | }] \
            [dict get $predicted $point noise_uv]]
    }
    lappend lines "" "The bodies are the resistor bodies inside the amplifiers. The bias cell's noise is common to both sides\
        and reaches the differential output only through mismatch, so the half circuit has no bias contribution.\
        The total is the chain's own figure."
    return [join $lines \n]
}

# The chain's small-step peak at POINTS beside its real step's, from PREDICTED, a dict from point
# to predictions. The benches run no small step at the 27 points.
proc ::narsize::compare::small_table {points predicted} {
    set lines [list "### The model's peak output for a small step scaled to 1 V (V)" "" \
        "| process | VDD (V) | T (°C) | small step | real 1 V step |" "|---|---|---|---|---|"]
    foreach point $points {
        lassign $point process vdd temp
        lappend lines [format "| %s | %s | %s | %.4g | %.4g |" $process $vdd $temp \
            [dict get $predicted $point peak_small_v] [dict get $predicted $point peak_v]]
    }
    lappend lines "" "The benches run no small step at these points, so the small step's peak has no ngspice figure here."
    return [join $lines \n]
}

# Each output stage's DRIVE at POINT, a dict from amplifier to its currents in A.
proc ::narsize::compare::drive_table {drive point} {
    variable amplifiers
    variable drives
    lassign $point process vdd temp
    set lines [list "### Output stage current at $process, $vdd V, $temp °C (uA)" "" \
        "| amplifier | [join [dict values $drives] { | }] |" "|[string repeat ---| [expr {[dict size $drives] + 1}]]"]
    foreach amplifier $amplifiers {
        set cells [lmap kind [dict keys $drives] {format %.4g [expr {[dict get $drive $amplifier $kind] * 1e6}]}]
        lappend lines "| [string toupper $amplifier] | [join $cells { | }] |"
    }
    lappend lines "" "The real step's current is the largest that the stage gives in the real 1 V step, and the linear\
        step's what a linear response to that step would need."
    return [join $lines \n]
}

# The chain's node swings PREDICTED, a dict from node to {low high}, beside the bench's MEASURED ones,
# a dict from node to {rest low high}, at POINT. Each end may lie a tenth of the bench's swing from
# the bench's.
proc ::narsize::compare::swing_table {predicted measured point folder} {
    variable swing_percent
    lassign $point process vdd temp
    set lines [list "### Node swings at $process, $vdd V, $temp °C (V)" "" \
        "| node | ngspice low | ngspice high | narsize low | narsize high | apart (% of swing) | within $swing_percent % |" \
        "|---|---|---|---|---|---|---|"]
    set distances [dict create]
    set held 0
    dict for {node ends} $predicted {
        if {![dict exists $measured $node]} {
            error "compare: the step run $folder measures no node $node, which the chain predicts"
        }
        lassign [dict get $measured $node] - low high
        lassign $ends narsize_low narsize_high
        set swing [expr {double($high) - $low}]
        set off [expr {max(abs($narsize_low - $low), abs($narsize_high - $high))}]
        if {$swing > 0} {
            set distance [expr {$off / $swing * 100}]
            set within [expr {$distance <= $swing_percent}]
            set shown [format %.1f $distance]
        } else {
            set within [expr {$off == 0}]
            set distance [expr {$within ? 0 : Inf}]
            set shown "no swing"
        }
        dict set distances $node $distance
        incr held $within
        lappend lines [format "| %s | %.4g | %.4g | %.4g | %.4g | %s | %s |" $node $low $high \
            $narsize_low $narsize_high $shown [expr {$within ? "yes" : "no"}]]
    }
    set count [dict size $predicted]
    if {!$count} {
        lappend lines "" "The chain predicts no node swing."
        return [join $lines \n]
    }
    set worst [farthest $distances]
    set distance [dict get $distances $worst]
    set how [expr {$distance == Inf ? "which does not swing on the bench" : [format "%.1f %% of its swing apart" $distance]}]
    lappend lines "" "$held of $count nodes lie within $swing_percent % of the bench's swing at both ends. The farthest is $worst, $how."
    return [join $lines \n]
}

# The chain's predictions from PREDICTOR beside the benches in the spec folder RUNS at the 27 points,
# with the corners and rows of the configuration files PATHS.
proc ::narsize::compare::chain_report {runs paths predictor} {
    variable chain_figures
    variable swing_point
    set tables [narsize::report::read_tables $paths]
    set corners [narsize::report::tables_of $tables corner]
    set rows [chain_rows $tables]
    set points [chain_points $corners]
    if {$swing_point ni $points} {
        error "compare: the configuration has no point [where $swing_point] for the swings"
    }
    set measured [bench_figures $runs $corners]
    set folder [step_folder $runs $corners $swing_point]
    set swings [step_swings $folder]
    # The bench's files are all read before the predictions, which take seconds a point.
    set predicted [dict create]
    foreach point $points {
        dict set predicted $point [chain_predictions $predictor $point]
    }
    set parts [list "## The chain model beside the shaper's benches" "" \
        "The benches' figures are from $runs. A miss beside ngspice's figure marks it outside the specification,\
        and past beside the distance marks narsize outside its tolerance of ngspice's figure." ""]
    foreach figure [dict keys $chain_figures] {
        lappend parts [figure_table $figure $points $predicted $measured [dict get $rows $figure] $corners] ""
    }
    lappend parts [small_table $points $predicted] "" [contribution_table $points $predicted] "" \
        [swing_table [dict get $predicted $swing_point swings] $swings $swing_point $folder] "" \
        [drive_table [dict get $predicted $swing_point drive] $swing_point]
    return [join $parts \n]
}

# ORDER
# The model's figures of the same function in the other ORDER at POINTS, which no bench measures.
proc ::narsize::compare::order_table {predictor points order} {
    set name [string toupper $order]
    set lines [list "### The same function in the order $name, narsize only" "" \
        "| process | VDD (V) | T (°C) | peak time (ns) | peak (V) | small-step peak (V) | residual (%) | noise (uVrms) |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach point $points {
        lassign $point process vdd temp
        set figures [{*}$predictor $process $vdd $temp $order]
        set values {}
        foreach key {peaking_ns peak_v peak_small_v residual_pct noise_uv} {
            if {![dict exists $figures $key] || ![narsize::text::finite [dict get $figures $key]]} {
                error "compare: the $name prediction at [where $point] has no number for $key"
            }
            lappend values [dict get $figures $key]
        }
        lappend lines [format "| %s | %s | %s | %.1f | %.3f | %.3f | %.2f | %.1f |" $process $vdd $temp {*}$values]
    }
    return [join $lines \n]
}

# The chain model's predictor with the params in DESIGN and the device tables in LUT, or an error
# when the model cannot be loaded.
proc ::narsize::compare::chain {design lut} {
    if {![file isdirectory $lut]} {
        error "compare: no folder of device tables $lut"
    }
    if {[catch {package require narsize::chain} message]} {
        error "compare: no predictions: the chain model narsize::chain cannot be loaded: $message"
    }
    foreach command {read_design predict_point} {
        if {[info commands ::narsize::chain::$command] eq ""} {
            error "compare: no predictions: the chain model narsize::chain has no command $command"
        }
    }
    package require narsize::ota
    namespace eval ::narsize::ota [list variable folder $lut]
    return [list ::narsize::chain::predict_point [narsize::chain::read_design $design]]
}

# PREDICTOR, when it is the chain model's, run beforehand at each of REQUESTS (a process, supply and
# temperature, and an order where it is not the design's) on JOBS workers. A request that was not made
# or failed there is run again here, so its error is the model's own.
proc ::narsize::compare::prefetch {predictor requests jobs} {
    lassign $predictor command design
    if {$command ne "::narsize::chain::predict_point" || [llength $predictor] != 2} {
        return $predictor
    }
    package require narsize::search
    narsize::search::start [expr {min($jobs, [llength $requests])}]
    try {
        set answers [narsize::search::predict $design $requests]
    } on error {} {
        set answers [dict create]
    } finally {
        narsize::search::stop
    }
    return [list ::narsize::compare::prefetched $answers $predictor]
}

proc ::narsize::compare::prefetched {answers predictor args} {
    if {[dict exists $answers $args]} {
        return [dict get $answers $args]
    }
    if {[llength $args] == 4 && [dict exists $answers [lrange $args 0 2]]
            && [lindex $args 3] eq [dict get [lindex $predictor 1] order]} {
        return [dict get $answers [lrange $args 0 2]]
    }
    return [{*}$predictor {*}$args]
}

package provide narsize::compare 0.1
