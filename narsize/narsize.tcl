package require Tcl 8.6

namespace eval ::narsize {
    namespace export main
    variable subcommands [dict create \
        help "print this list" \
        report "write the 27-point tables of a cell from a signoff run" \
        stretch "check the pending list against signoff's verdicts on the stretch rows" \
        lut "build the gm/ID tables of the three device types from ngspice sweeps" \
        filter "print the filter's optimum and write its noise map" \
        tau "print the sized cascade's peak and residual at the 27 points with the resistor drift" \
        compare "run the amplifiers' ngspice decks and print them beside the sizer's predictions, or with -block shaper the shaper's benches beside the chain model's" \
        size "size A0, A1 and A2 and write their params and predictions" \
        search "search the chain's sizing for the least noise at the worst point, and write it for size" \
        stages "open each amplifier's loop in the shaper at seven points, and print the chain model's stage figures beside ngspice's" \
        calibrate "correct the chain model by the shaper's benches at the 27 points, for search -calibration" \
        benchmark "time the chain model against the step bench at three points on one core" \
    ]
}

proc ::narsize::usage {} {
    variable subcommands
    set lines [list "usage: narsize SUBCOMMAND ?ARGUMENT ...?" "" "subcommands:"]
    dict for {name about} $subcommands {
        lappend lines [format "  %-12s %s" $name $about]
    }
    return [join $lines \n]
}

proc ::narsize::help {args} {
    if {[llength $args]} {
        return -code error -errorcode {NARSIZE USAGE} "help takes no arguments"
    }
    puts [usage]
}

proc ::narsize::report {args} {
    package require narsize::report
    set options {
        {config.arg signoff/frontend.toml "signoff configuration"}
        {limits.arg signoff/frontend.limits.toml "the specification's limits, for the corners"}
        {runs.arg build/signoff/frontend/spec "signoff's spec run folder"}
        {figures.arg design/ota_a2.report "figures to tabulate, with title and unit"}
        {out.arg doc/ota_a2_figures.md "report to write"}
        {label.arg "" "commit of the signoff run, the current one when empty"}
        {block.arg A2 "the block that the figures are of, for the title"}
    }
    set values [options report $options $args]
    set label [dict get $values label]
    if {$label eq ""} {
        set label [run_commit report "the report"]
    }
    set text [report::write [dict get $values config] [dict get $values limits] \
        [dict get $values runs] [dict get $values figures] $label [dict get $values block]]
    set channel [open [dict get $values out] w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote [dict get $values out]"
}

proc ::narsize::stretch {args} {
    package require narsize::report
    set options {
        {config.arg signoff/frontend.toml "signoff configuration, with the design's stretch rows"}
        {limits.arg signoff/frontend.limits.toml "the specification's limits, with its stretch rows"}
        {report.arg build/signoff/frontend/report.json "signoff's report of the run"}
        {pending.arg signoff/pending "signoff's pending list"}
    }
    set values [options stretch $options $args]
    set pending [dict get $values pending]
    set entries [report::stretch_rows [dict get $values config] [dict get $values limits] \
        [dict get $values report] $pending]
    set problems {}
    foreach entry $entries {
        set key [dict get $entry listed]
        puts [format "%-20s %-21s %s" [dict get $entry name] [dict get $entry verdict] \
            [expr {$key eq "" ? "not listed" : "listed as $key"}]]
        if {[dict get $entry problem] ne ""} {
            lappend problems [dict get $entry problem]
        }
    }
    if {[llength $problems]} {
        return -code error -errorcode {NARSIZE PENDING} \
            "stretch: [llength $problems] of [llength $entries] stretch rows disagree with $pending:\n[join $problems \n]"
    }
}

proc ::narsize::lut {args} {
    package require narsize::lut
    set options {
        {out.arg build/lut "folder of the tables and the run folders"}
        {jobs.arg 0 "ngspice runs at once, 0 for one a core"}
        {devices.arg "" "device types, all when empty"}
        {corners.arg "" "corners, all when empty"}
        {temps.arg "" "temperatures, all when empty"}
        {plots.arg "" "folder for the PNG plots, none when empty"}
        {label.arg "" "run named in the plot titles, the commit when empty"}
    }
    set values [options lut $options $args]
    set partial [lmap key {devices corners temps} {if {[dict get $values $key] eq ""} continue; set key}]
    if {[llength $partial] && [file normalize [dict get $values out]] eq [file normalize build/lut]} {
        return -code error -errorcode {NARSIZE USAGE} \
            "lut: a selection of [join $partial {, }] goes to a folder of its own with -out, as make reads the whole tables from build/lut"
    }
    set jobs [dict get $values jobs]
    if {![string is integer -strict $jobs] || $jobs < 0} {
        return -code error -errorcode {NARSIZE USAGE} "lut: -jobs needs a whole number: $jobs"
    }
    set label [dict get $values label]
    if {[dict get $values plots] ne "" && $label eq ""} {
        set label [run_commit lut "the plot titles"]
    }
    if {$jobs == 0} {
        set jobs [cores]
    }
    set folder [dict get $values out]
    file mkdir $folder
    set start [clock milliseconds]
    set paths [lut::build $folder $jobs [dict get $values devices] [dict get $values corners] [dict get $values temps]]
    puts [format "lut: tables in %s, %d ngspice runs at once, %.1f s" $folder $jobs \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    foreach path $paths {
        puts "wrote $path"
    }
    if {[dict get $values plots] ne ""} {
        foreach path [lut::plot $folder [dict get $values plots] $label] {
            puts "wrote $path"
        }
    }
}

proc ::narsize::filter {args} {
    package require narsize::filter
    set options {
        {cmax.arg 19.8 "total filter capacitance per channel, pF"}
        {g0max.arg 0.8 "largest first-stage gain"}
        {map.arg "" "folder for the noise map's table and plot, none when empty"}
        {label.arg "" "run named in the map, the commit when empty"}
    }
    set values [options filter $options $args]
    lassign [filter_limits filter $values] cmax g0max
    set label [dict get $values label]
    if {[dict get $values map] ne "" && $label eq ""} {
        set label [run_commit filter "the map"]
    }
    puts [filter::describe [optimum filter $cmax $g0max] $cmax $g0max]
    if {[dict get $values map] ne ""} {
        set rows [filter::map [lmap value {10 15 20 25 30 40 50 60} {expr {$value * 1e-12}}] {0.5 0.8 1.0 1.5}]
        foreach path [filter::write_map $rows [dict get $values map] $label] {
            puts "wrote $path"
        }
    }
}

proc ::narsize::tau {args} {
    package require narsize::tau
    package require narsize::ota
    set options {
        {filter.arg design/filter.params "the filter in unit counts"}
        {design.arg design "folder of the amplifiers' params, for A0's and A1's predicted GBW"}
        {report.arg doc/ota_a2_figures.md "A2's report, for its GBW after extraction at the 27 points"}
        {lut.arg build/lut "folder of the device tables"}
    }
    set values [options tau $options $args]
    set ota::folder [dict get $values lut]
    set network [filter::from_counts [ota::read_filter [dict get $values filter]]]
    set measured [tau::read_gbw [dict get $values report]]
    set design [dict get $values design]
    set sizes [dict create]
    foreach amplifier {a0 a1} {
        dict set sizes $amplifier [ota::sizes_of [ota_cell::read_params [file join $design ota_$amplifier.params]]]
    }
    set predictor [list apply {{sizes network amplifier process vdd temp} {
        narsize::ota::predict_point $amplifier [dict get $sizes $amplifier] \
            [narsize::ota::stage $amplifier $network] $process $temp
    }} $sizes $network]
    set rows [tau::table $network [tau::stage_gbws $measured $predictor]]
    puts [tau::format_table $rows]
    set missed [llength [lmap row $rows {if {![llength [dict get $row marks]]} continue; set row}]]
    puts "$missed of [llength $rows] points leave the window"
}

# Cmax in farads and G0max from the options of filter or tau, or a usage error. Above the
# optimiser's bound on every gain, G0max would not change the optimum, so it is refused.
proc ::narsize::filter_limits {name values} {
    package require narsize::text
    foreach key {cmax g0max} {
        set value [dict get $values $key]
        if {![narsize::text::finite $value] || $value <= 0} {
            return -code error -errorcode {NARSIZE USAGE} "$name: -$key needs a positive number"
        }
    }
    set bound [lindex $filter::gain_bounds 1]
    if {[dict get $values g0max] > $bound} {
        return -code error -errorcode {NARSIZE USAGE} \
            "$name: -g0max [dict get $values g0max] is over $bound, the optimiser's bound on every gain"
    }
    return [list [expr {[dict get $values cmax] * 1e-12}] [dict get $values g0max]]
}

# The filter optimum in whole units, or an error that names what it cannot meet.
proc ::narsize::optimum {name cmax g0max} {
    set result [filter::optimise $cmax $g0max]
    set limits [format "Cmax = %g pF and G0max = %g" [expr {$cmax * 1e12}] $g0max]
    if {![dict get $result feasible]} {
        return -code error -errorcode {NARSIZE INFEASIBLE} \
            "$name: no filter design within the limits for $limits: [join [dict get $result problems] {; }]"
    }
    set misses [filter::rounding_misses $result]
    if {[llength $misses]} {
        return -code error -errorcode {NARSIZE INFEASIBLE} \
            "$name: no filter design in whole units for $limits: [join $misses {; }]"
    }
    return $result
}

proc ::narsize::size {args} {
    package require narsize::ota
    set options {
        {search.arg "" "a chain search's sizing, held to the search's checks at the 27 points; none for the first sizing, the per-amplifier compensation from -targets"}
        {calibration.arg "" "the benches' corrections that the search's sizing was found with, which its checks take"}
        {unmet "write the params of a search's sizing that fails checks too, printing the farthest, for a calibrated round's benches or a sizing whose misses are listed"}
        {jobs.arg 0 "chain workers for a sizing's checks, as many as the cores when 0"}
        {targets.arg design/narsize.targets "hand-set sizing targets"}
        {lut.arg build/lut "folder of the device tables"}
        {design.arg design "folder for the params files"}
        {report.arg doc/ota_predictions.md "the prediction tables, none when empty"}
        {label.arg "" "commit named in the prediction tables, the current one when empty"}
    }
    set values [options size $options $args]
    set commit [dict get $values label]
    if {[dict get $values report] ne "" && $commit eq ""} {
        set commit [run_commit size "the predictions report"]
    }
    set ota::folder [dict get $values lut]
    if {[dict get $values search] ne ""} {
        return [size_chain $values $commit]
    }
    set result [ota::run [dict get $values targets]]
    set folder [dict get $values design]
    set texts [dict create]
    foreach name $ota::amplifiers {
        dict set texts [file join $folder ota_$name.params] [ota::params_text $name [dict get $result designs $name sizes]]
    }
    dict set texts [file join $folder filter.params] [ota::filter_params_text [dict get $result filter counts]]
    dict set texts [file join $folder shaper.params] [join [list \
        "# Shaper assembly, generated by bin/narsize size (narsize/ota.tcl) for the first sizing." \
        "# The stages' order and the 5 x 5 um cap_mim_m3_1 units from each output to vss." \
        [format "%-17s %s" order cr-rc-rc] [format "%-17s %d" output_capacitor 0]] \n]
    dict for {path text} $texts {
        set channel [open $path w]
        puts $channel $text
        close $channel
        puts "wrote $path"
    }
    set compensation [dict get $result compensation]
    set summary [format "RC time constant %.2f ns, amplifier shares at tt, 27 C: A0 %.2f ns, A1 %.2f ns, A2 %.2f ns; model margin %.1f %% at %s" \
        [expr {[dict get $compensation rc] * 1e9}] [expr {[dict get $compensation share0] * 1e9}] \
        [expr {[dict get $compensation share1] * 1e9}] [expr {[dict get $compensation share2] * 1e9}] \
        [expr {[dict get $compensation margin] * 100}] [join [dict get $compensation worst] {, }]]
    puts $summary
    set held 0
    foreach row [dict get $result window] {
        incr held [dict get $row held]
    }
    puts "the cascade with the predicted taus holds the window at $held of [llength [dict get $result window]] corners and temperatures"
    if {[dict get $values report] ne ""} {
        set parts [list "# Predicted figures of A0, A1 and A2" "" \
            "Generated by `bin/narsize size` at commit $commit from the device tables and `[dict get $values targets]`. The supply does not enter the predictions, so each row holds at 1.08, 1.2 and 1.32 V alike." "" \
            "$summary." ""]
        foreach name $ota::amplifiers {
            lappend parts [ota::prediction_table $name [dict get $result designs $name]] ""
        }
        lappend parts "### Cascade" "" "| process | T (°C) | peak (ns) | residual (%) | in the window |" "|---|---|---|---|---|"
        foreach row [dict get $result window] {
            lappend parts [format "| %s | %s | %.1f | %.2f | %s |" [dict get $row process] [dict get $row temp] \
                [expr {[dict get $row peak_time] * 1e9}] [expr {[dict get $row residual] * 100}] \
                [expr {[dict get $row held] ? "yes" : "no"}]]
        }
        set channel [open [dict get $values report] w]
        puts $channel [join $parts \n]
        close $channel
        puts "wrote [dict get $values report]"
    }
}

# The params from a chain search's sizing, and the amplifiers' predictions in their stages. A sizing
# that fails one of the search's checks at the 27 points is refused before any file is written.
proc ::narsize::size_chain {values commit} {
    package require narsize::search
    set path [dict get $values search]
    set jobs [workers_option size [dict get $values jobs]]
    set choice [search::read_choice $path]
    set sizing [search::sizing $choice]
    if {[dict get $values calibration] ne ""} {
        search::take_calibration [dict get $values calibration]
    }
    search::start [expr {min($jobs, [llength [search::all_points]])}]
    try {
        set predictions [search::calibrated [search::predict [dict get $sizing design] [search::all_points]]]
        set checks [search::checks $sizing $predictions]
    } finally {
        search::stop
    }
    set failed [search::failures $checks]
    if {[llength $failed]} {
        set worst [lindex $failed 0]
        set refusal [format \
            "size: the sizing in %s fails %d of the search's %d checks at the 27 points, the farthest %s at %s with %.4g against %s" \
            $path [llength $failed] [llength $checks] [dict get $worst name] [dict get $worst where] \
            [dict get $worst value] [join [dict get $worst limit] " to "]]
        if {![dict get $values unmet]} {
            return -code error -errorcode {NARSIZE INFEASIBLE} $refusal
        }
        puts "$refusal; written as -unmet asks"
    } else {
        puts "size: the sizing in $path meets the search's [llength $checks] checks at the 27 points"
    }
    set folder [dict get $values design]
    set texts [dict create]
    foreach name $ota::amplifiers {
        dict set texts [file join $folder ota_$name.params] [ota::params_text $name [dict get $sizing sizes $name] $path]
    }
    dict set texts [file join $folder filter.params] [ota::filter_params_text [dict get $sizing counts] "(narsize/search.tcl) from $path"]
    dict set texts [file join $folder shaper.params] [join [list \
        "# Shaper assembly, generated by bin/narsize size (narsize/search.tcl) from $path." \
        "# The stages' order and the 5 x 5 um cap_mim_m3_1 units from each output to vss." \
        [format "%-17s %s" order [dict get $choice order]] \
        [format "%-17s %d" output_capacitor [dict get $choice output_capacitor]]] \n]
    dict for {file text} $texts {
        set channel [open $file w]
        puts $channel $text
        close $channel
        puts "wrote $file"
    }
    set designs [dict create]
    foreach name $ota::amplifiers {
        set sizes [dict get $sizing sizes $name]
        set stage [dict get $sizing stages $name]
        set predictions [dict create]
        foreach process $ota::corners {
            foreach temp $ota::temps {
                dict set predictions [list $process $temp] [ota::predict_point $name $sizes $stage $process $temp]
            }
        }
        dict set designs $name [dict create stage $stage gbw_target [dict get [ota::second_pole $sizes $stage] gbw] \
            predictions $predictions]
    }
    set summary [format "Order %s, RC time constant %.2f ns, %d output capacitor units a side" [dict get $choice order] \
        [expr {[dict get $choice tau] * 1e9}] [dict get $choice output_capacitor]]
    puts $summary
    if {[dict get $values report] ne ""} {
        set parts [list "# Predicted figures of A0, A1 and A2" "" \
            "Generated by `bin/narsize size` at commit $commit from the device tables and `$path`. Each amplifier is predicted alone in its stage of the chain, with the next stage's input element as its load. The supply does not enter these predictions, so each row holds at 1.08, 1.2 and 1.32 V alike. The GBW target is the sizing's own GBW at tt, 27 °C." "" \
            "$summary." ""]
        foreach name $ota::amplifiers {
            lappend parts [ota::prediction_table $name [dict get $designs $name]] ""
        }
        set channel [open [dict get $values report] w]
        puts $channel [string trimright [join $parts \n] \n]
        close $channel
        puts "wrote [dict get $values report]"
    }
}

proc ::narsize::search {args} {
    package require narsize::search
    set options [list \
        {order.arg "" "the stages' order, cr-rc-rc or rc-cr-rc, which must be the start's; the start's when empty"} \
        {start.arg design/chain.search "the sizing the search starts from"} \
        {iterations.arg 150 "Nelder-Mead iterations in each of the two passes"} \
        [list penalty.arg $search::penalty "noise in uVrms that one unit of summed, normalised excess costs"] \
        {starts.arg 1 "starts of the search, the first from -start and each further one moved from it"} \
        {jobs.arg 0 "chain workers, as many as the cores when 0"} \
        {lut.arg build/lut "folder of the device tables"} \
        {out.arg design/chain.search "file for the sizing found"} \
        {report.arg doc/chain_search.md "the sizing's checks at the 27 points, none when empty"} \
        {label.arg "" "commit named in the report, the current one when empty"} \
        {calibration.arg "" "corrections from bin/narsize calibrate, which every prediction takes, and the step share each variable may move from the start; none when empty"} \
        {round "end without an error where the sizing fails checks, for a calibrated round's benches"} \
        {step.arg "" "the share each variable may move from the start, the calibration's when empty"} \
    ]
    set values [options search $options $args]
    dict with values {}
    if {$step ne "" && $calibration eq ""} {
        return -code error -errorcode {NARSIZE USAGE} "search: -step needs a -calibration"
    }
    if {$order ne "" && ![dict exists $shaper::orders $order]} {
        return -code error -errorcode {NARSIZE USAGE} \
            "search: unknown order $order: must be one of [join [dict keys $shaper::orders] {, }]"
    }
    foreach key {iterations starts} {
        set value [dict get $values $key]
        if {![string is integer -strict $value] || $value < 1} {
            return -code error -errorcode {NARSIZE USAGE} "search: -$key needs a whole number of at least 1"
        }
    }
    set jobs [workers_option search $jobs]
    if {![text::finite $penalty] || $penalty <= 0} {
        return -code error -errorcode {NARSIZE USAGE} "search: -penalty needs a positive number"
    }
    set search::penalty $penalty
    set commit $label
    if {$report ne "" && $commit eq ""} {
        set commit [run_commit search "the sizing report"]
    }
    set ota::folder $lut
    set choice [search::read_choice $start]
    if {$order eq ""} {
        set order [dict get $choice order]
    } elseif {$order ne [dict get $choice order]} {
        return -code error -errorcode {NARSIZE USAGE} \
            "search: -order $order is not the order [dict get $choice order] of the start $start"
    }
    puts "search: order $order, from $start"
    if {$calibration ne ""} {
        set calibrated [search::take_calibration $calibration]
        if {$step eq ""} {
            set step [dict get $calibrated step]
        } elseif {![text::finite $step] || $step <= 0 || $step > $calibrate::step} {
            return -code error -errorcode {NARSIZE USAGE} \
                "search: -step needs a share above 0 and at most the rounds' $calibrate::step: $step"
        }
        search::narrow $choice $step
        puts "search: corrected by $calibration, each variable within $step of the start"
    }
    search::start $jobs
    set search::log stdout
    try {
        set result [search::run $order [search::point $choice] $iterations $starts]
        set all [search::calibrated [search::predict [dict get $result sizing design] [search::all_points]]]
    } finally {
        search::stop
    }
    set channel [open $out w]
    puts $channel [search::choice_text [dict get $result choice]]
    close $channel
    puts "wrote $out"
    set text [search::report $result $all $commit $start $iterations $penalty $starts]
    puts [lindex [split $text \n] end]
    if {$report ne ""} {
        set channel [open $report w]
        puts $channel $text
        close $channel
        puts "wrote $report"
    }
    set refusal [search::verdict [concat [search::checks [dict get $result sizing] $all] \
        [search::step_checks [dict get $result choice]]]]
    if {$refusal ne "" && $round} {
        puts "$refusal; written for a calibrated round"
    } elseif {$refusal ne ""} {
        return -code error -errorcode {NARSIZE INFEASIBLE} $refusal
    }
}

proc ::narsize::compare {args} {
    package require narsize::compare
    package require narsize::filter
    package require narsize::ota_cell
    set options {
        {block.arg amplifiers "amplifiers, or shaper for the chain model beside the shaper's benches"}
        {out.arg build/compare "folder of the run folders"}
        {jobs.arg 2 "ngspice runs at once, or chain model workers for the shaper"}
        {amplifiers.arg "a0 a1 a2" "amplifiers"}
        {corners.arg "tt ss ff" "processes"}
        {points.arg "" "supply and temperature pairs as VDD,T, all nine when empty"}
        {runs.arg build/signoff/frontend/spec "signoff's spec run folder, for the shaper"}
        {design.arg design "folder of the params, for the shaper"}
        {lut.arg build/lut "folder of the device tables, for the shaper"}
        {report.arg "" "file for the shaper's tables, printed when empty"}
        {label.arg "" "commit named in the shaper's report file, the current one when empty"}
        {config.arg signoff/frontend.toml "signoff configuration, for the targets"}
        {limits.arg signoff/frontend.limits.toml "the specification's limits, for the corners"}
    }
    set values [options compare $options $args]
    set block [dict get $values block]
    set others [dict create amplifiers {runs design lut report label} shaper {out amplifiers corners points}]
    if {![dict exists $others $block]} {
        return -code error -errorcode {NARSIZE USAGE} "compare: unknown block $block: must be amplifiers or shaper"
    }
    foreach entry $options {
        set key [regsub {\.arg$} [lindex $entry 0] {}]
        if {$key in [dict get $others $block] && [dict get $values $key] ne [lindex $entry 1]} {
            return -code error -errorcode {NARSIZE USAGE} "compare: -$key does not apply to -block $block"
        }
    }
    set jobs [dict get $values jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error -errorcode {NARSIZE USAGE} "compare: -jobs needs a whole number of at least 1: $jobs"
    }
    if {$block eq "shaper"} {
        set path [dict get $values report]
        set label [dict get $values label]
        if {$path ne "" && $label eq ""} {
            set label [run_commit compare "the report"]
        }
        set predictor [compare::chain [dict get $values design] [dict get $values lut]]
        set paths [list [dict get $values config] [dict get $values limits]]
        package require narsize::shaper
        set order [dict get [lindex $predictor end] order]
        set other [lindex [lmap name [dict keys $shaper::orders] {expr {$name eq $order ? [continue] : $name}}] 0]
        set requests [compare::chain_points [report::tables_of [report::read_tables $paths] corner]]
        foreach point $compare::order_points {
            lappend requests [list {*}$point $other]
        }
        set predictor [compare::prefetch $predictor $requests $jobs]
        set text [compare::chain_report [dict get $values runs] $paths $predictor]
        append text \n\n [compare::order_table $predictor $compare::order_points $other]
        if {$path eq ""} {
            puts $text
            return
        }
        set channel [open $path w]
        puts $channel [join [list "# Chain model beside the shaper's benches" "" \
            "Generated by `bin/narsize compare -block shaper` at commit $label, from the device tables, the params in\
            `[dict get $values design]` and the benches of `signoff run signoff/frontend.toml` at the same commit." "" $text] \n]
        close $channel
        puts "wrote $path"
        return
    }
    set amplifiers [dict get $values amplifiers]
    foreach amplifier $amplifiers {
        if {$amplifier ni $compare::amplifiers} {
            return -code error -errorcode {NARSIZE USAGE} \
                "compare: unknown amplifier $amplifier: must be one of [join $compare::amplifiers {, }]"
        }
    }
    foreach process [dict get $values corners] {
        if {$process ni $compare::processes} {
            return -code error -errorcode {NARSIZE USAGE} \
                "compare: unknown corner $process: must be one of [join $compare::processes {, }]"
        }
    }
    set pairs [dict get $values points]
    if {$pairs eq ""} {
        foreach vdd $compare::supplies {
            foreach temp $compare::temps {
                lappend pairs $vdd,$temp
            }
        }
    }
    set points {}
    foreach process [dict get $values corners] {
        foreach pair $pairs {
            if {![regexp {^([^,]+),([^,]+)$} $pair -> vdd temp] || $vdd ni $compare::supplies || $temp ni $compare::temps} {
                return -code error -errorcode {NARSIZE USAGE} "compare: a point is VDD,T with VDD one of\
                    [join $compare::supplies {, }] and T one of [join $compare::temps {, }]: $pair"
            }
            lappend points [list $process $vdd $temp]
        }
    }
    if {![llength $amplifiers] || ![llength $points]} {
        return -code error -errorcode {NARSIZE USAGE} "compare: no amplifier or no point to run"
    }
    # The decks take the params and the filter counts that the sizer predicts from.
    set predictor [compare::sizer]
    set subcircuits [dict create]
    foreach amplifier $amplifiers {
        set params [ota_cell::read_params [file join design ota_$amplifier.params]]
        dict set subcircuits $amplifier [ota_cell::netlist $params ota_$amplifier]
    }
    set network [filter::from_counts [ota::read_filter [file join design filter.params]]]
    set order [dict get [shaper::read_assembly [file join design shaper.params]] order]
    set folder [dict get $values out]
    file mkdir $folder
    set outcome [compare::sweep $folder $jobs $amplifiers $points $subcircuits $network $predictor \
        [list [dict get $values config] [dict get $values limits]] $order]
    puts [join [dict get $outcome tables] \n\n]
    set failures [dict get $outcome failures]
    if {[llength $failures]} {
        return -code error "compare: [llength $failures] of [expr {[llength $amplifiers] * [llength $points]}]\
            runs failed:\n[join $failures \n]"
    }
}

# The chain workers that -jobs VALUE of subcommand NAME asks for, one a core for 0.
proc ::narsize::workers_option {name value} {
    if {![string is integer -strict $value] || $value < 0} {
        return -code error -level 2 -errorcode {NARSIZE USAGE} "$name: -jobs needs a whole number, 0 for one a core"
    }
    return [expr {$value == 0 ? [cores] : $value}]
}

# Refuses VALUE of option KEY of subcommand NAME unless it is a whole number of at least 1.
proc ::narsize::count_option {name key value} {
    if {![string is integer -strict $value] || $value < 1} {
        return -code error -level 2 -errorcode {NARSIZE USAGE} "$name: -$key needs a whole number of at least 1: $value"
    }
}

# Refuses any of the options KEYS of subcommand NAME, in VALUES, that names no folder.
proc ::narsize::folder_options {name values keys} {
    foreach key $keys {
        if {![file isdirectory [dict get $values $key]]} {
            return -code error -level 2 -errorcode {NARSIZE USAGE} "$name: -$key names no folder: [dict get $values $key]"
        }
    }
}

# The model's predictions of the params in DESIGN at the 27 points against the step, noise and supply
# benches of signoff's spec folder RUNS. Given the last round's calibration, it also names where the
# benches disagree with the predictions that it corrected.
proc ::narsize::calibrate {args} {
    package require narsize::calibrate
    package require narsize::compare
    set options {
        {runs.arg build/signoff/frontend/spec "signoff's spec run folder of the sizing in -design"}
        {design.arg design "folder of the params"}
        {lut.arg build/lut "folder of the device tables"}
        {jobs.arg 2 "chain model workers"}
        {previous.arg "" "the last round's calibration, none for the first round"}
        {out.arg design/chain.calibration "file for the corrections"}
        {label.arg "" "commit named in the file, the current one when empty"}
        {config.arg signoff/frontend.toml "signoff configuration"}
        {limits.arg signoff/frontend.limits.toml "the specification's limits, for the corners"}
    }
    set values [options calibrate $options $args]
    dict with values {}
    count_option calibrate jobs $jobs
    folder_options calibrate $values {runs design lut}
    if {$label eq ""} {
        set label [run_commit calibrate "the calibration"]
    }
    set corners [report::tables_of [report::read_tables [list $config $limits]] corner]
    set points [compare::chain_points $corners]
    set predictor [compare::prefetch [compare::chain $design $lut] $points $jobs]
    set predictions [dict create]
    foreach point $points {
        dict set predictions $point [{*}$predictor {*}$point]
    }
    set benches [compare::bench_figures $runs $corners]
    set corrections [calibrate::corrections $predictions $benches]
    set step $calibrate::step
    set peak_error ""
    if {$previous ne ""} {
        set last [calibrate::read_file $previous]
        set step [calibrate::next_step [dict get $last step] [dict get $last corrections] $corrections]
        set expected [calibrate::corrected $predictions [dict get $last corrections]]
        set peak_error [calibrate::measured_error $expected $benches peak_v]
        set apart [calibrate::disagreements $expected $benches]
        if {[llength $apart]} {
            set farthest [lindex [lsort -decreasing -command {apply {{a b} {
                expr {abs([lindex $a 2]) < abs([lindex $b 2]) ? -1 : abs([lindex $a 2]) > abs([lindex $b 2]) ? 1 : 0}
            }}} $apart] 0]
            puts [format "calibrate: the benches lie past 1 %% from the corrected predictions at %d of %d, farthest %s at %s by %+.2f %%" \
                [llength $apart] [expr {2 * [llength $points]}] [lindex $farthest 1] [join [lindex $farthest 0] {, }] \
                [expr {100 * [lindex $farthest 2]}]]
        } else {
            puts "calibrate: the benches agree with the corrected predictions within 1 % on the peak and the peak time"
        }
    }
    set channel [open $out w]
    puts $channel [calibrate::file_text $step $corrections \
        "Generated by bin/narsize calibrate at commit $label from the params in $design and the benches in $runs." \
        $peak_error]
    close $channel
    if {$peak_error ne ""} {
        puts [format "calibrate: the peak lies within %.2f %% of its corrected prediction at every point" [expr {100 * $peak_error}]]
    }
    puts "calibrate: step share $step, wrote $out"
}

# The design, schematic and table folders that stages and benchmark read
proc ::narsize::design_options {} {
    return {
        {design.arg design "folder of the params"}
        {schematic.arg xschem "folder of the schematics' netlists"}
        {lut.arg build/lut "folder of the device tables"}
    }
}

proc ::narsize::stages {args} {
    package require narsize::breakdown
    set options [concat [design_options] {
        {out.arg build/stages "folder of the run folders"}
        {jobs.arg 2 "points at once, each one ngspice run at a time"}
        {report.arg "" "file for the tables, printed when empty"}
        {label.arg "" "commit named in the report file, the current one when empty"}
    }]
    set values [options stages $options $args]
    set jobs [dict get $values jobs]
    count_option stages jobs $jobs
    folder_options stages $values {design schematic lut}
    set path [dict get $values report]
    set label [dict get $values label]
    if {$path ne "" && $label eq ""} {
        set label [run_commit stages "the report"]
    }
    set results [breakdown::run [file normalize [dict get $values design]] [file normalize [dict get $values schematic]] \
        [file normalize [dict get $values lut]] [file normalize [dict get $values out]] $breakdown::points $jobs]
    set text [breakdown::tables $results]
    if {$path eq ""} {
        puts $text
        return
    }
    set channel [open $path w]
    puts $channel [join [list "# Stages of the chain model beside ngspice" "" \
        "Generated by `bin/narsize stages` at commit $label, from the device tables, the params in\
        `[dict get $values design]` and the schematics in `[dict get $values schematic]`." "" $text] \n]
    close $channel
    puts "wrote $path"
}

# The model's point is timed warm, its tables loaded, as a search meets it. The bench runs its own
# power-up, as each of signoff's benches at a point does when none is kept.
proc ::narsize::benchmark {args} {
    package require narsize::breakdown
    set options [concat [design_options] {
        {out.arg build/benchmark "folder of the bench runs"}
        {repeats.arg 3 "model runs a point, averaged"}
    }]
    set values [options benchmark $options $args]
    set repeats [dict get $values repeats]
    count_option benchmark repeats $repeats
    folder_options benchmark $values {design schematic lut}
    set ota::folder [file normalize [dict get $values lut]]
    set design [chain::read_design [dict get $values design]]
    set cells [join [lmap cell {ota_a2 shaper} {text::contents [file join [dict get $values schematic] $cell.spice]}] \n]
    puts "| point | model (s) | step bench (s) | ratio |"
    puts "|---|---|---|---|"
    foreach point {{tt 1.2 27} {ss 1.08 -40} {ff 1.32 85}} {
        lassign $point process vdd temp
        chain::predict_point $design $process $vdd $temp
        set model [expr {[lindex [time {chain::predict_point $design $process $vdd $temp} $repeats] 0] / 1e6}]
        set folder [file normalize [file join [dict get $values out] [join $point _]]]
        file delete -force $folder
        file mkdir $folder
        set header [file join $folder header.spice]
        set channel [open $header w]
        puts $channel [breakdown::header $process $vdd $temp]
        close $channel
        set settings [dict create folder $folder header $header temp [expr {double($temp)}] vdd [expr {double($vdd)}]]
        set start [clock milliseconds]
        shaper_bench::step_response $settings $cells
        set bench [expr {([clock milliseconds] - $start) / 1e3}]
        puts [format "| %s, %s V, %s °C | %.2f | %.1f | %.0f |" $process $vdd $temp $model $bench [expr {$bench / $model}]]
    }
}

# The options of subcommand NAME. tcllib's getoptions raises the same error for -help, an unknown
# option and a missing value, and names none of them, so the options are read one at a time.
proc ::narsize::options {name spec arguments} {
    package require cmdline
    set values [dict create]
    set flags {}
    foreach entry $spec {
        set flag [lindex $entry 0]
        lappend flags $flag
        if {[regsub {\.arg$} $flag {} key]} {
            dict set values $key [lindex $entry 1]
        } else {
            dict set values $flag 0
        }
    }
    while {[set found [cmdline::getKnownOpt arguments $flags option value]] != 0} {
        if {$found == 1} {
            dict set values $option $value
        } elseif {$option in {help ?}} {
            return -code error -errorcode {NARSIZE HELP} \
                [string trimright [cmdline::usage $spec "$name ?options?"] \n]
        } elseif {$found == -2} {
            return -code error -errorcode {NARSIZE USAGE} "$name: option -$option needs a value"
        } else {
            set known [lmap flag $flags {regsub {\.arg$} -$flag {}}]
            return -code error -errorcode {NARSIZE USAGE} \
                "$name: unknown option -$option: must be [join $known {, }] or -help"
        }
    }
    if {[llength $arguments]} {
        return -code error -errorcode {NARSIZE USAGE} "$name takes options only: $arguments"
    }
    return $values
}

# The commit that a generated figure names. It is asked for before a run, as a tree with
# uncommitted changes has none.
proc ::narsize::run_commit {name what} {
    package require narsize::report
    try {
        return [report::commit]
    } on error message {
        error "$name: $what must name the run's commit: $message"
    }
}

proc ::narsize::cores {} {
    if {![catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

proc ::narsize::main {args} {
    variable subcommands
    if {![llength $args]} {
        return -code error -errorcode {NARSIZE USAGE} "no subcommand given\n[usage]"
    }
    set args [lassign $args name]
    if {$name in {-help --help -?}} {
        set name help
    }
    if {![dict exists $subcommands $name]} {
        return -code error -errorcode {NARSIZE USAGE} \
            "unknown subcommand \"$name\": must be [join [dict keys $subcommands] {, }]"
    }
    $name {*}$args
}

package provide narsize 0.1
