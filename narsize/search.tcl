package require Tcl 8.6
package require math::optimize
package require narsize::text
package require narsize::filter
package require narsize::ota
package require narsize::shaper
package require narsize::chain

namespace eval ::narsize::search {
    variable amplifiers {a0 a1 a2}
    # The points that the search holds, all 27, as the benches put the chain start's latest peak at
    # tt, -40 C, 1.08 V, which no choice of extreme points holds. all_points gives them.
    variable points {}
    # The design's own margins, inside the specification's rows. At the low supply the peak lies
    # between the row's 0.90 V and the 0.95 V that the output swing allows, each bound moved in by
    # the peak's error, which guard sets.
    variable limits {
        peaking_ns {95 120} peak_v {0.93 1.07} residual_pct 0.8 idd_ma 1.95
        saturation_v 0.05 headroom_v 0.05 drive_ratio 1.5 steer 0.9 pm_deg 60
        low_supply 1.08 low_supply_peak_v {0.90 0.95}
    }
    # The peak's error against the benches, the rounds' agreement until a round has measured it
    variable peak_error 0.01
    # Each variable's range. Capacitors and the output capacitor count 5 x 5 um MIM units. The kit bins
    # the native device up to 101 um of total width, so the pair, 0.65 uA/um in 20 um steps, stops at 65 uA.
    variable ranges {
        tau {25e-9 50e-9} capacitor {20 120} gain {0.5 4.0}
        pair_current {10e-6 65e-6} pair_length {0.5 0.9} output_current {40e-6 400e-6} miller_units {2 20}
        zero_share {0.2 1.0} output_capacitor {0 60}
    }
    # Noise in uVrms that one unit of summed, normalised excess costs.
    variable penalty 1000.0
    variable folder [file dirname [file normalize [info script]]]
    variable workers {}
    variable cache [dict create]
    variable evaluations 0
    # The least cost after each evaluation, for the report's last steps
    variable history {}
    # A channel that gets a line for each new evaluation, or none
    variable log ""
    # The benches' corrections by point, which every prediction takes where given, and each variable's
    # range narrowed around a calibrated round's start
    variable corrections [dict create]
    variable narrowed [dict create]
    # The calibrated round's start by variable, and the share that each may move from it
    variable origin [dict create]
    variable step ""
}

# VARIABLES
# The search's unbounded variables: tau, each stage's feedback capacitor and gain, each amplifier's
# pair current, native length, output current, Miller units and nulling resistor as a share of the
# resistance that puts the zero on the second pole, and the output capacitor.
proc ::narsize::search::names {} {
    variable amplifiers
    set names tau
    foreach stage $amplifiers {
        lappend names $stage.capacitor $stage.gain
    }
    foreach amplifier $amplifiers {
        lappend names $amplifier.pair_current $amplifier.pair_length $amplifier.output_current $amplifier.miller_units \
            $amplifier.zero_share
    }
    lappend names output_capacitor
    return $names
}

proc ::narsize::search::range {name} {
    variable ranges
    variable narrowed
    if {[dict exists $narrowed $name]} {
        return [dict get $narrowed $name]
    }
    return [dict get $ranges [lindex [split $name .] end]]
}

# Each variable's range narrowed to the share STEP either side of its value in CHOICE, inside its own.
# Rounding to whole units can still carry a variable past the share, which the step check refuses.
proc ::narsize::search::narrow {choice share} {
    variable narrowed
    variable origin
    variable step
    set narrowed [dict create]
    set origin [values $choice]
    set step $share
    foreach {name value} [values $choice] {
        lassign [range $name] low high
        set spread [expr {abs($value) * $share}]
        dict set narrowed $name [list [expr {max($low, $value - $spread)}] [expr {min($high, $value + $spread)}]]
    }
}

# A choice in whole units from the unbounded point X, each variable mapped onto its range by a sine.
proc ::narsize::search::choice {x order} {
    variable amplifiers
    set values [dict create]
    foreach name [names] value $x {
        lassign [range $name] low high
        dict set values $name [expr {$low + ($high - $low) * (1 + sin($value)) / 2}]
    }
    set choice [dict create order $order tau [dict get $values tau] \
        output_capacitor [expr {int(round([dict get $values output_capacitor]))}]]
    foreach stage $amplifiers {
        dict set choice stages $stage [dict create capacitor [expr {int(round([dict get $values $stage.capacitor]))}] \
            gain [dict get $values $stage.gain]]
    }
    foreach amplifier $amplifiers {
        dict set choice amplifiers $amplifier [dict create \
            pair_current [expr {double([format %de-6 [expr {5 * int(round([dict get $values $amplifier.pair_current] / 5e-6))}]])}] \
            pair_length [expr {double([format %.2f [expr {0.05 * round([dict get $values $amplifier.pair_length] / 0.05)}]])}] \
            output_current [expr {double([format %de-6 [expr {10 * int(round([dict get $values $amplifier.output_current] / 10e-6))}]])}] \
            miller_units [expr {int(round([dict get $values $amplifier.miller_units]))}] \
            zero_share [expr {double([format %.2f [expr {0.05 * round([dict get $values $amplifier.zero_share] / 0.05)}]])}]]
    }
    return $choice
}

# The variables of CHOICE by name, in the order of names
proc ::narsize::search::values {choice} {
    variable amplifiers
    set values [dict create tau [dict get $choice tau] output_capacitor [dict get $choice output_capacitor]]
    foreach stage $amplifiers {
        dict for {key value} [dict get $choice stages $stage] {
            dict set values $stage.$key $value
        }
    }
    foreach amplifier $amplifiers {
        dict for {key value} [dict get $choice amplifiers $amplifier] {
            dict set values $amplifier.$key $value
        }
    }
    return [concat {*}[lmap name [names] {list $name [dict get $values $name]}]]
}

# The unbounded point whose choice is CHOICE's, for a search that starts from a sizing.
proc ::narsize::search::point {choice} {
    set values [values $choice]
    set x {}
    foreach name [names] {
        lassign [range $name] low high
        # A variable at 0 keeps a narrowed range of no width, which any point maps onto.
        if {$high == $low} {
            lappend x 0.0
            continue
        }
        set share [expr {2 * ([dict get $values $name] - $low) / double($high - $low) - 1}]
        lappend x [expr {asin(min(1.0, max(-1.0, $share)))}]
    }
    return $x
}

# SIZING
# The filter's unit counts of CHOICE. Each stage's RC product is tau, the feedback resistor in whole
# segments against the feedback capacitor's units, and the input element sets the gain.
proc ::narsize::search::counts {choice} {
    set unit_rc [expr {$narsize::filter::capacitor_unit * $narsize::filter::resistor_unit}]
    set counts [dict create]
    dict for {stage values} [dict get $choice stages] {
        set capacitor [dict get $values capacitor]
        set gain [dict get $values gain]
        set resistor [expr {max(1, int(round([dict get $choice tau] / ($unit_rc * $capacitor))))}]
        set parts [dict get $narsize::shaper::stages $stage]
        lassign [dict get $parts feedback] feedback_c feedback_r
        if {[string index $feedback_c 0] ne "c"} {
            lassign [list $feedback_c $feedback_r] feedback_r feedback_c
        }
        set input [dict get $parts input]
        dict set counts $feedback_c $capacitor
        dict set counts $feedback_r $resistor
        if {[string index $input 0] eq "c"} {
            dict set counts $input [expr {max(1, int(round($gain * $capacitor)))}]
        } else {
            dict set counts $input [expr {max(1, int(round($resistor / $gain)))}]
        }
    }
    return $counts
}

# Each amplifier's stage as narsize::ota takes it, its load being the next stage's input element,
# or for the last stage the bench's load and the output capacitor.
proc ::narsize::search::stages {counts order output_capacitor} {
    set values [narsize::filter::from_counts $counts]
    set names [dict get $narsize::shaper::orders $order]
    set stages [dict create]
    foreach name $names {
        set stage [narsize::ota::ordered_stage $name $values $order]
        if {[narsize::shaper::load_element $name $order] eq ""} {
            dict set stage load_r 0.0
            dict set stage load_c [expr {$narsize::chain::load + $output_capacitor * [narsize::chain::mim $narsize::shaper::capacitor_side]}]
        }
        dict set stages $name $stage
    }
    return $stages
}

# The whole sizing of CHOICE: the filter's counts, each amplifier's sizes and stage, and the
# chain's design as narsize::chain reads it from the params files.
proc ::narsize::search::sizing {choice} {
    variable amplifiers
    set counts [counts $choice]
    set order [dict get $choice order]
    set stages [stages $counts $order [dict get $choice output_capacitor]]
    set design [dict create filter $counts order $order output_capacitor [dict get $choice output_capacitor] \
        bias $narsize::shaper::bias]
    set sizes [dict create]
    foreach amplifier $amplifiers {
        set values [dict get $choice amplifiers $amplifier]
        set size [narsize::ota::first_stage [dict get $values pair_current] [dict get $values pair_length]]
        set size [narsize::ota::output_stage $size [dict get $values output_current]]
        dict set size miller_units [dict get $values miller_units]
        set size [narsize::ota::null_zero $size [dict get $stages $amplifier] [dict get $values zero_share]]
        dict set sizes $amplifier $size
        dict set design $amplifier [narsize::ota::params_groups $size]
    }
    return [dict create counts $counts stages $stages sizes $sizes design $design]
}

# WORKERS
# One tclsh a worker, each keeping its device tables between requests.
proc ::narsize::search::start {count} {
    variable workers
    variable folder
    set script [file join $folder chain_worker.tcl]
    stop
    for {set k 0} {$k < $count} {incr k} {
        set channel [open |[list [info nameofexecutable] $script $narsize::ota::folder 2>@1] r+]
        fconfigure $channel -buffering line
        lappend workers $channel
    }
}

proc ::narsize::search::stop {} {
    variable workers
    foreach channel $workers {
        catch {close $channel}
    }
    set workers {}
}

# The chain's predictions of DESIGN at each of POINTS, as a dict by point, the points shared out
# among the workers.
proc ::narsize::search::predict {design points} {
    variable workers
    if {![llength $workers]} {
        error "search: no workers started"
    }
    set predictions [dict create]
    set remaining $points
    while {[llength $remaining]} {
        set batch [lrange $remaining 0 [llength $workers]-1]
        set remaining [lrange $remaining [llength $workers] end]
        foreach point $batch channel $workers {
            if {$point ne ""} {
                puts $channel [list $design {*}$point]
            }
        }
        foreach point $batch channel $workers {
            if {$point eq ""} {
                continue
            }
            if {[gets $channel line] < 0} {
                error "search: a worker ended without an answer for [join $point {, }]"
            }
            if {[catch {lassign $line status result}] || $status ni {ok error}} {
                error "search: a worker's answer is garbled: [string range $line 0 200]"
            }
            if {$status eq "error"} {
                error "search: the chain fails at [join $point {, }]: $result"
            }
            dict set predictions $point $result
        }
    }
    return $predictions
}

# CHECKS
# Every check of SIZING's PREDICTIONS, as a list of dicts with the check, where it is, the value,
# the limit and the excess past the limit as a share of it, zero when the check holds.
proc ::narsize::search::checks {sizing predictions} {
    variable limits
    variable amplifiers
    set checks {}
    set add {{name where value limit excess} {
        upvar 1 checks checks
        lappend checks [dict create name $name where $where value $value limit $limit excess [expr {max(0.0, $excess)}]]
    }}
    dict with limits {}
    # The search leaves the second-pole rule free, so every loop's phase margin is checked at each
    # process and temperature of the points, from narsize::ota's model of the amplifier in its stage.
    set places [dict create]
    foreach point [dict keys $predictions] {
        lassign $point process vdd temp
        dict set places [list $process $temp] {}
    }
    foreach amplifier $amplifiers {
        foreach place [dict keys $places] {
            lassign $place process temp
            set margin [dict get [narsize::ota::loop [dict get $sizing sizes $amplifier] \
                [dict get $sizing stages $amplifier] $process $temp] pm]
            apply $add pm_deg $process/$temp/$amplifier $margin $pm_deg [expr {($pm_deg - $margin) / $pm_deg}]
        }
    }
    set order [dict get $sizing design order]
    set stages [dict get $narsize::shaper::orders $order]
    set last [lindex $stages end]
    dict for {point figures} $predictions {
        lassign $point process vdd temp
        set where [join $point /]
        lassign $peaking_ns early late
        set value [dict get $figures peaking_ns]
        apply $add peaking_ns $where $value $peaking_ns [expr {max(($early - $value) / $early, ($value - $late) / $late)}]
        set band $peak_v
        if {$vdd == $low_supply} {
            variable peak_error
            lassign $low_supply_peak_v low high
            set band [list [expr {$low * (1 + $peak_error)}] [expr {$high * (1 - $peak_error)}]]
        }
        lassign $band low high
        set value [dict get $figures peak_v]
        apply $add peak_v $where $value $band [expr {max(($low - $value) / $low, ($value - $high) / $high)}]
        set value [dict get $figures residual_pct]
        apply $add residual_pct $where $value $residual_pct [expr {($value - $residual_pct) / $residual_pct}]
        set value [dict get $figures idd_ma]
        apply $add idd_ma $where $value $idd_ma [expr {($value - $idd_ma) / $idd_ma}]
        # Every node keeps its distance from the rails, and the stages before the last keep their
        # output devices saturated. The last stage's outputs must reach within 75 mV of a rail at
        # 1.08 V for the peak row, so they are held to the rails alone.
        dict for {node ends} [dict get $figures swings] {
            lassign $ends low high
            set distance [expr {min($low, $vdd - $high)}]
            apply $add headroom_v $where/$node $distance $headroom_v [expr {($headroom_v - $distance) / $headroom_v}]
        }
        foreach stage $stages {
            if {$stage eq $last} {
                continue
            }
            set params [dict get $sizing design $stage]
            set drive [dict get $figures drive $stage]
            set current [dict get $drive rest]
            set vcm [expr {$vdd / 2.0}]
            set driver [narsize::chain::device nfet_01v8_lvt $process $temp vdsat [dict get $params driver length] $vcm 0 \
                id_w [expr {$current / [dict get $params driver width]}]]
            set load [narsize::chain::device pfet_01v8_lvt $process $temp vdsat [dict get $params load length] $vcm 0 \
                id_w [expr {$current / [dict get $params load width]}]]
            foreach node [list o${stage}p o${stage}n] {
                lassign [dict get $figures swings $node] low high
                set margin [expr {min($low - abs($driver), $vdd - $high - abs($load))}]
                apply $add saturation_v $where/$node $margin $saturation_v [expr {($saturation_v - $margin) / $saturation_v}]
            }
        }
        foreach stage $stages {
            set drive [dict get $figures drive $stage]
            set ratio [expr {[dict get $drive rest] / max([dict get $drive large], 1e-12)}]
            apply $add drive_ratio $where/$stage $ratio $drive_ratio [expr {($drive_ratio - $ratio) / $drive_ratio}]
        }
        set value [dict get $figures steer a0]
        apply $add steer $where/a0 $value $steer [expr {($value - $steer) / $steer}]
    }
    return $checks
}

# The benches' corrections and the peak's measured error from the calibration at PATH, which every
# prediction and the low supply's band take from now on. Gives the calibration read.
proc ::narsize::search::take_calibration {path} {
    variable corrections
    package require narsize::calibrate
    set calibrated [narsize::calibrate::read_file $path]
    set corrections [dict get $calibrated corrections]
    guard [dict get $calibrated peak_error]
    return $calibrated
}

# The peak's ERROR that the low supply's band takes, the rounds' agreement when none was measured.
proc ::narsize::search::guard {error} {
    variable peak_error
    set peak_error [expr {$error eq "" ? $narsize::calibrate::agreement : $error}]
}

# Each variable's move from a calibrated round's start, against the round's step share
proc ::narsize::search::step_checks {choice} {
    variable origin
    variable step
    set checks {}
    if {![dict size $origin]} {
        return $checks
    }
    dict for {name value} [values $choice] {
        set start [dict get $origin $name]
        set move [expr {$start == 0 ? ($value == 0 ? 0.0 : 1.0) : abs($value - $start) / abs($start)}]
        lappend checks [dict create name step where $name value $move limit $step excess [expr {max(0.0, ($move - $step) / $step)}]]
    }
    return $checks
}

# PREDICTIONS with the benches' corrections, where the search has them
proc ::narsize::search::calibrated {predictions} {
    variable corrections
    if {![dict size $corrections]} {
        return $predictions
    }
    package require narsize::calibrate
    return [narsize::calibrate::corrected $predictions $corrections]
}

# The highest noise of PREDICTIONS and its point.
proc ::narsize::search::worst_noise {predictions} {
    set worst ""
    dict for {point figures} $predictions {
        set noise [dict get $figures noise_uv]
        if {$worst eq "" || $noise > [lindex $worst 0]} {
            set worst [list $noise $point]
        }
    }
    if {$worst eq ""} {
        error "search: no predictions"
    }
    return $worst
}

# COST
# The worst point's noise plus the penalty on the summed excess of every check. A choice is
# evaluated once, as the search's rounding maps many points onto it.
proc ::narsize::search::evaluate {choice} {
    variable cache
    variable penalty
    variable evaluations
    variable history
    variable log
    if {[dict exists $cache $choice]} {
        return [dict get $cache $choice]
    }
    set sizing [sizing $choice]
    set predictions [calibrated [predict [dict get $sizing design] [all_points]]]
    set checks [concat [checks $sizing $predictions] [step_checks $choice]]
    set excess 0.0
    foreach check $checks {
        set excess [expr {$excess + [dict get $check excess]}]
    }
    set noise [lindex [worst_noise $predictions] 0]
    set result [dict create cost [expr {$noise + $penalty * $excess}] noise $noise excess $excess \
        sizing $sizing predictions $predictions checks $checks]
    dict set cache $choice $result
    incr evaluations
    set cost [dict get $result cost]
    lappend history [expr {[llength $history] ? min($cost, [lindex $history end]) : $cost}]
    if {$log ne ""} {
        puts $log [format "evaluation %d: cost %.1f, worst noise %.1f uVrms, excess %.4f" $evaluations \
            [dict get $result cost] $noise $excess]
    }
    return $result
}

proc ::narsize::search::cost {order args} {
    return [dict get [evaluate [choice $args $order]] cost]
}

# SEARCH
# Nelder-Mead from START, an unbounded point, for at most ITERATIONS iterations in each of two
# passes, the second from the first one's end so that the simplex opens up again. Each further
# start of STARTS begins from START moved by 0.3 on every variable, the signs alternating in a
# pattern of its own, and the least cost of all starts is kept.
proc ::narsize::search::run {order start iterations {starts 1}} {
    variable narrowed
    # A calibrated round's ranges are only the step share wide, where a simplex of 0.3 leaves every
    # current and unit count rounded back onto the start's grid, so it opens to 1.
    set scale [expr {[dict size $narrowed] ? 1.0 : 0.3}]
    set best ""
    set ends {}
    for {set index 0} {$index < $starts} {incr index} {
        set x [lmap value $start position [lsearch -all $start *] {
            expr {$index == 0 ? $value : $value + 0.3 * (($position / $index) % 2 ? -1 : 1)}
        }]
        foreach pass {1 2} {
            set result [math::optimize::nelderMead [list ::narsize::search::cost $order] $x \
                -maxiter $iterations -ftol 1e-4 -scale [lrepeat [llength $x] $scale]]
            set x [dict get $result x]
        }
        set choice [choice $x $order]
        set result [dict merge [evaluate $choice] [dict create choice $choice start [expr {$index + 1}]]]
        lappend ends [dict get $result cost]
        if {$best eq "" || [dict get $result cost] < [dict get $best cost]} {
            set best $result
        }
    }
    return [dict merge $best [dict create ends $ends]]
}

# The least cost before and after the last COUNT evaluations, as the search's settling.
proc ::narsize::search::settling {{count 20}} {
    variable history
    if {[llength $history] <= $count} {
        error "search: [llength $history] evaluations, too few to see the last $count"
    }
    return [list [lindex $history end-$count] [lindex $history end]]
}

# The checks that fail, worst first by excess.
proc ::narsize::search::failures {checks} {
    set failed [lmap check $checks {expr {[dict get $check excess] > 0 ? $check : [continue]}}]
    return [lsort -decreasing -command {apply {{a b} {
        expr {[dict get $a excess] < [dict get $b excess] ? -1 : [dict get $a excess] > [dict get $b excess] ? 1 : 0}
    }}} $failed]
}

# The refusal of a sizing whose CHECKS fail, naming the check that blocks it most, or nothing.
proc ::narsize::search::verdict {checks} {
    set failed [failures $checks]
    if {![llength $failed]} {
        return ""
    }
    set worst [lindex $failed 0]
    set value [dict get $worst value]
    return [format "search: no sizing found that meets every check: %d of %d fail, the farthest %s at %s with %.4g against %s" \
        [llength $failed] [llength $checks] [dict get $worst name] [dict get $worst where] $value [join [dict get $worst limit] " to "]]
}

# REPORT
proc ::narsize::search::all_points {} {
    variable points
    if {![llength $points]} {
        foreach process $narsize::chain::processes {
            foreach vdd $narsize::chain::supplies {
                foreach temp $narsize::chain::temps {
                    lappend points [list $process $vdd $temp]
                }
            }
        }
    }
    return $points
}

# The least and greatest of each check over PREDICTIONS, with its limit and the number of points
# or nodes past it, as table rows.
proc ::narsize::search::margin_rows {checks} {
    set spans [dict create]
    foreach check $checks {
        set name [dict get $check name]
        set value [dict get $check value]
        if {![dict exists $spans $name]} {
            dict set spans $name [list $value $value 0 0 [dict get $check limit]]
        }
        lassign [dict get $spans $name] least greatest count failed limit
        dict set spans $name [list [expr {min($least, $value)}] [expr {max($greatest, $value)}] \
            [incr count] [expr {$failed + ([dict get $check excess] > 0)}] $limit]
    }
    set rows {}
    dict for {name span} $spans {
        lassign $span least greatest count failed limit
        if {[llength $limit] == 2} {
            set bound [join $limit " to "]
        } elseif {$name in {residual_pct idd_ma steer}} {
            set bound "at most $limit"
        } else {
            set bound "at least $limit"
        }
        lappend rows [format "| %s | %s | %.4g | %.4g | %d of %d |" $name $bound $least $greatest $failed $count]
    }
    return $rows
}

# The report of RESULT, the search's end, with PREDICTIONS at the 27 points.
proc ::narsize::search::report {result predictions commit start iterations penalty {starts 1}} {
    variable evaluations
    variable history
    set choice [dict get $result choice]
    set checks [checks [dict get $result sizing] $predictions]
    set failed [failures $checks]
    lassign [worst_noise $predictions] noise point
    set settled ""
    if {[llength $history] > 20} {
        lassign [settling 20] before after
        set settled [format " Over its last 20 evaluations the least cost went from %.2f to %.2f." $before $after]
    }
    set ended ""
    if {[dict exists $result ends] && [llength [dict get $result ends]] > 1} {
        set ended " The starts ended at costs of [join [lmap cost [dict get $result ends] {format %.1f $cost}] {, }]."
    }
    set lines [list "# Chain sizing" "" \
        "Generated by `bin/narsize search` at commit $commit, from `$start`, with $iterations Nelder-Mead iterations in each of two passes from each of $starts starts, the best from start [dict get $result start], a penalty of $penalty uVrms a unit of excess and $evaluations chain evaluations of [llength [names]] variables at [llength [all_points]] points.$ended$settled The figures are the chain model's at the 27 points." "" \
        "```" [choice_text $choice] "```" "" \
        "| check | limit | least | greatest | past the limit |" "|---|---|---|---|---|"]
    lappend lines {*}[margin_rows $checks] ""
    lappend lines "| point | peak time (ns) | peak (V) | residual (%) | noise (uVrms) | supply (mA) |" "|---|---|---|---|---|---|"
    dict for {key figures} $predictions {
        lappend lines [format "| %s | %.1f | %.3f | %.2f | %.1f | %.3f |" [join $key ", "] [dict get $figures peaking_ns] \
            [dict get $figures peak_v] [dict get $figures residual_pct] [dict get $figures noise_uv] [dict get $figures idd_ma]]
    }
    lappend lines "" "Noise by contribution at [join $point {, }] (uVrms):" "" "| group | noise |" "|---|---|"
    dict for {group value} [dict get $predictions $point contributions] {
        lappend lines [format "| %s | %.1f |" $group $value]
    }
    lappend lines "" [format "The worst noise is %.1f uVrms at %s. %d of %d checks fail at the 27 points." \
        $noise [join $point {, }] [llength $failed] [llength $checks]]
    return [join $lines \n]
}

# FILE
# The search's result as the file that narsize size reads.
proc ::narsize::search::choice_text {choice} {
    variable amplifiers
    set lines [list "# Chain sizing, generated by bin/narsize search (narsize/search.tcl)." \
        "# Tau in ns, capacitors in 5 x 5 um cap_mim_m3_1 units, currents in uA, lengths in um."]
    lappend lines [format "%-17s %s" order [dict get $choice order]]
    lappend lines [format "%-17s %.3f" tau [expr {[dict get $choice tau] * 1e9}]]
    lappend lines [format "%-17s %d" output_capacitor [dict get $choice output_capacitor]]
    foreach stage $amplifiers {
        set values [dict get $choice stages $stage]
        lappend lines [format "%-17s {capacitor %d gain %.4f}" stage_$stage [dict get $values capacitor] [dict get $values gain]]
    }
    foreach amplifier $amplifiers {
        set values [dict get $choice amplifiers $amplifier]
        lappend lines [format "%-17s {pair_current %g pair_length %.2f output_current %g miller_units %d zero_share %.2f}" \
            $amplifier [expr {round([dict get $values pair_current] * 1e6)}] [dict get $values pair_length] \
            [expr {round([dict get $values output_current] * 1e6)}] [dict get $values miller_units] \
            [dict get $values zero_share]]
    }
    return [join $lines \n]
}

proc ::narsize::search::read_choice {path} {
    variable amplifiers
    if {![file isfile $path]} {
        error "search: no chain sizing at $path"
    }
    set entries [dict create]
    foreach entry [narsize::text::lines $path] {
        lassign $entry number line
        set where "$path:$number"
        if {[catch {llength $line} count] || $count != 2} {
            error "search: $where: garbled sizing line: $line"
        }
        lassign $line name value
        if {[dict exists $entries $name]} {
            error "search: $where: a second line for $name"
        }
        dict set entries $name [list $where $value]
    }
    set need [concat order tau output_capacitor [lmap stage $amplifiers {string cat stage_ $stage}] $amplifiers]
    foreach name [dict keys $entries] {
        if {$name ni $need} {
            error "search: [lindex [dict get $entries $name] 0]: unknown line $name: must be one of [join $need {, }]"
        }
    }
    set missing [narsize::text::first_missing $need $entries]
    if {$missing ne ""} {
        error "search: $path has no $missing"
    }
    # Counts must be whole, and currents and lengths on the grid that the search writes, which is
    # the grid that the amplifiers' whole-micron widths are sized on.
    set number {{entries name key low high {step ""}} {
        lassign [dict get $entries $name] where value
        if {$key ne ""} {
            if {[catch {dict get $value $key} value]} {
                error "search: $where: $name has no $key"
            }
        }
        set label [string trim "$name $key"]
        if {![narsize::text::finite $value] || $value < $low || $value > $high} {
            error "search: $where: $label is not a number from $low to $high: $value"
        }
        if {$step ne ""} {
            set steps [expr {double($value) / $step}]
            if {abs($steps - round($steps)) > 1e-6} {
                if {$step == 1} {
                    error "search: $where: $label is not a whole number: $value"
                }
                error "search: $where: $label is not a whole multiple of $step: $value"
            }
            set value [expr {$step == 1 ? int(round($steps)) : round($steps) * $step}]
        }
        return $value
    }}
    lassign [dict get $entries order] where order
    if {![dict exists $narsize::shaper::orders $order]} {
        error "search: $where: unknown order $order: must be one of [join [dict keys $narsize::shaper::orders] {, }]"
    }
    set choice [dict create order $order \
        tau [expr {[apply $number $entries tau "" 25 50] * 1e-9}] \
        output_capacitor [apply $number $entries output_capacitor "" 0 60 1]]
    foreach stage $amplifiers {
        dict set choice stages $stage [dict create \
            capacitor [apply $number $entries stage_$stage capacitor 20 120 1] \
            gain [apply $number $entries stage_$stage gain 0.5 4.0]]
    }
    # An amplifier without zero_share keeps the nulling resistor that puts the zero on the second pole.
    foreach amplifier $amplifiers {
        lassign [dict get $entries $amplifier] where value
        set zero_share 1.0
        if {![catch {dict exists $value zero_share} given] && $given} {
            set zero_share [expr {double([format %.2f [apply $number $entries $amplifier zero_share 0.2 1.0 0.05]])}]
        }
        dict set choice amplifiers $amplifier [dict create \
            pair_current [expr {double([format %de-6 [apply $number $entries $amplifier pair_current 10 65 5]])}] \
            pair_length [expr {double([format %.2f [apply $number $entries $amplifier pair_length 0.5 0.9 0.05]])}] \
            output_current [expr {double([format %de-6 [apply $number $entries $amplifier output_current 40 400 10]])}] \
            miller_units [apply $number $entries $amplifier miller_units 2 20 1] zero_share $zero_share]
    }
    return $choice
}

package provide narsize::search 0.1
