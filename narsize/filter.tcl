package require Tcl 8.6
package require narsize::text
package require math::optimize
package require math::calculus

namespace eval ::narsize::filter {
    variable boltzmann 1.380649e-23
    # The 0.95 V nominal peak of a 1 V step: G0 G1 G2 * 2 exp(-2) = 0.95 (design review R3).
    variable peak_target 0.95
    variable tau 50e-9
    variable residual_time 554e-9
    # The specification's peaking-time window and residual limit.
    variable peak_window {90e-9 125e-9}
    variable residual_limit 0.01
    # Units: a 5 x 5 um cap_mim_m3_1 and a 0.69 x 0.5 um res_xhigh_po segment, both at tt, 27 C.
    variable capacitor_unit 53.0e-15
    variable resistor_unit 1572.45
    variable resistor_bounds {5e3 500e3}
    variable gain_bounds {0.3 5.0}
    variable roots 0
}

# STEP RESPONSE
# H(s) = H0 s td / (1 + s td) / (1 + s t1) / ... for the time constants TAUS, the first being td.
# The unit step gives a sum of exponentials. Equal time constants are pulled apart by one part in
# 1e4 on alternate sides, which moves no figure we print. Closer poles would lose digits to cancellation.
proc ::narsize::filter::separate {taus} {
    set out {}
    foreach value $taus {
        set original $value
        set step 0
        while {[llength [lmap other $out {expr {abs($other - $value) < 0.5e-4 * $original ? 1 : [continue]}}]]} {
            incr step
            # Alternate sides, so that three equal constants keep their mean.
            set sign [expr {$step % 2 ? 1 : -1}]
            set value [expr {$original * (1 + $sign * 1e-4 * (($step + 1) / 2))}]
        }
        lappend out $value
    }
    return $out
}

# The response, or with DERIVATIVE 1 its slope, at TIME.
proc ::narsize::filter::response {gain taus time derivative} {
    set taus [separate $taus]
    set poles [lmap tau $taus {expr {1.0 / $tau}}]
    set scale [expr {$gain * [lindex $taus 0]}]
    foreach tau $taus {
        set scale [expr {$scale / $tau}]
    }
    set sum 0.0
    foreach pole $poles {
        set product 1.0
        foreach other $poles {
            if {$other != $pole} {
                set product [expr {$product * ($other - $pole)}]
            }
        }
        set term [expr {exp(-$pole * $time) / $product}]
        if {$derivative} {
            set term [expr {-$pole * $term}]
        }
        set sum [expr {$sum + $term}]
    }
    return [expr {$scale * $sum}]
}

proc ::narsize::filter::step {gain taus time} {
    if {$time <= 0} {
        return 0.0
    }
    return [response $gain $taus $time 0]
}

proc ::narsize::filter::slope {gain taus time} {
    return [response $gain $taus $time 1]
}

# root_brent calls a command of one word, so a function with fixed arguments gets an alias.
proc ::narsize::filter::root {function low high arguments} {
    variable roots
    set name ::narsize::filter::root_[incr roots]
    interp alias {} $name {} apply $function {*}$arguments
    try {
        return [math::calculus::root_brent $name $low $high 1e-16]
    } finally {
        interp alias {} $name {}
    }
}

# Peak time, peak and residual of the step response, as a share of the peak, at the residual time.
# The peak is where the slope, which falls through zero once, is zero.
proc ::narsize::filter::figures {gain taus} {
    variable residual_time
    set longest [tcl::mathfunc::max {*}$taus]
    set peak_time [root {{gain taus time} {::narsize::filter::slope $gain $taus $time}} \
        [expr {0.2 * $longest}] [expr {8 * $longest}] [list $gain $taus]]
    set peak [step $gain $taus $peak_time]
    set residual [expr {[step $gain $taus $residual_time] / $peak}]
    return [dict create peak_time $peak_time peak $peak residual $residual]
}

# What FIGURES break of the peaking-time window and the residual limit; none means held.
proc ::narsize::filter::marks {figures} {
    variable peak_window
    variable residual_limit
    lassign $peak_window earliest latest
    set marks {}
    if {[dict get $figures peak_time] < $earliest} {
        lappend marks "peak early"
    }
    if {[dict get $figures peak_time] > $latest} {
        lappend marks "peak late"
    }
    if {[dict get $figures residual] > $residual_limit} {
        lappend marks "residual high"
    }
    return $marks
}

proc ::narsize::filter::tau_for_residual {limit} {
    set function {{limit tau} {expr {[dict get [::narsize::filter::figures 1.0 [list $tau $tau $tau]] residual] - $limit}}}
    return [root $function 30e-9 80e-9 [list $limit]]
}

proc ::narsize::filter::tau_for_peak {time} {
    set function {{time tau} {expr {[dict get [::narsize::filter::figures 1.0 [list $tau $tau $tau]] peak_time] - $time}}}
    return [root $function 30e-9 80e-9 [list $time]]
}

# NOISE
# Per-side output variance of each resistor, a multiple of kT/C, for stages with one tau.
# A design is a dict of g0, g1, g2 and the per-side capacitors cf0, c2a and c2b in farads.
proc ::narsize::filter::noise_terms {design temp} {
    variable boltzmann
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    dict with design {
        set terms [dict create \
            rf0 [expr {3.0 / 8 * $kt / $cf0 * ($g1 * $g2) ** 2}] \
            r1a [expr {$kt / (2 * $c2a) * $g1 * $g2 ** 2}] \
            r2a [expr {$kt / (2 * $c2a) * $g2 ** 2}] \
            r1b [expr {$kt / $c2b * $g2}] \
            r2b [expr {$kt / $c2b}]]
    }
    return $terms
}

# Differential output noise of the resistors, both sides, in volts rms.
proc ::narsize::filter::noise {design temp} {
    set sum 0.0
    foreach value [dict values [noise_terms $design $temp]] {
        set sum [expr {$sum + $value}]
    }
    return [expr {sqrt(2 * $sum)}]
}

# COMPONENTS
# The capacitors and resistors of one side: Cin = G0 Cf0, each R from tau and its capacitor.
proc ::narsize::filter::components {design} {
    variable tau
    dict with design {
        set values [dict create cin [expr {$g0 * $cf0}] cf0 $cf0 c2a $c2a c2b $c2b \
            rf0 [expr {$tau / $cf0}] r2a [expr {$tau / $c2a}] r1a [expr {$tau / $c2a / $g1}] \
            r2b [expr {$tau / $c2b}] r1b [expr {$tau / $c2b / $g2}]]
    }
    return $values
}

proc ::narsize::filter::total_capacitance {values} {
    dict with values {
        return [expr {2 * ($cin + $cf0 + $c2a + $c2b)}]
    }
}

# Whole counts of the units. Each feedback resistor takes the count nearest its value or one either
# side, and its capacitor the count nearest the stage's tau. Cin takes the count nearest G0 Cf0 or one
# either side, and each input resistor a count within two of its gain. Within Cmax and G0max where
# those are given, we keep the quietest choice whose gain product is within 1 % and whose time
# constants are within 2 % of the targets, or, when there is none, the one that comes closest.
proc ::narsize::filter::round_to_units {values {cmax ""} {g0max ""}} {
    variable capacitor_unit
    variable resistor_unit
    variable tau
    set target [product]
    set nearby {{value unit spread} {
        set centre [expr {int(round($value / $unit))}]
        set list {}
        for {set count [expr {$centre - $spread}]} {$count <= $centre + $spread} {incr count} {
            if {$count >= 1} {
                lappend list $count
            }
        }
        return $list
    }}
    set nearest {{value unit} {expr {max(1, int(round($value / $unit)))}}}
    dict with values {
        set exact_g0 [expr {$cin / $cf0}]
        set exact_g1 [expr {$r2a / $r1a}]
        set exact_g2 [expr {$r2b / $r1b}]
        set feedback [lmap name {rf0 r2a r2b} {apply $nearby [dict get $values $name] $resistor_unit 1}]
    }
    set best ""
    set best_rank ""
    foreach rf0 [lindex $feedback 0] {
        set cf0 [apply $nearest [expr {$tau / ($rf0 * $resistor_unit)}] $capacitor_unit]
        foreach cin [apply $nearby [expr {$exact_g0 * $cf0 * $capacitor_unit}] $capacitor_unit 1] {
            foreach r2a [lindex $feedback 1] {
                set c2a [apply $nearest [expr {$tau / ($r2a * $resistor_unit)}] $capacitor_unit]
                foreach r2b [lindex $feedback 2] {
                    set c2b [apply $nearest [expr {$tau / ($r2b * $resistor_unit)}] $capacitor_unit]
                    foreach r1a [apply $nearby [expr {$r2a * $resistor_unit / $exact_g1}] $resistor_unit 2] {
                        foreach r1b [apply $nearby [expr {$r2b * $resistor_unit / $exact_g2}] $resistor_unit 2] {
                            set gain [expr {double($cin) / $cf0 * $r2a / $r1a * $r2b / $r1b}]
                            set error [expr {($gain / $target - 1) ** 2}]
                            set close [expr {abs($gain / $target - 1) <= 0.01}]
                            foreach r [list $rf0 $r2a $r2b] c [list $cf0 $c2a $c2b] {
                                set ratio [expr {$r * $resistor_unit * $c * $capacitor_unit / $tau}]
                                set error [expr {$error + ($ratio - 1) ** 2}]
                                if {abs($ratio - 1) > 0.02} {
                                    set close 0
                                }
                            }
                            set counts [dict create cin $cin cf0 $cf0 c2a $c2a c2b $c2b \
                                rf0 $rf0 r2a $r2a r1a $r1a r2b $r2b r1b $r1b]
                            # Close choices rank by noise, the others after them by their error.
                            if {$close} {
                                set rank [noise [dict get [evaluate_design [from_counts $counts]] design] 27]
                            } else {
                                set rank [expr {1.0 + $error}]
                            }
                            if {$best_rank ne "" && $rank >= $best_rank} {
                                continue
                            }
                            if {$cmax ne "" && [llength [violations [from_counts $counts] $cmax $g0max]]} {
                                continue
                            }
                            set best_rank $rank
                            set best $counts
                        }
                    }
                }
            }
        }
    }
    if {$best eq ""} {
        error "filter: no whole counts of the units within the limits"
    }
    return $best
}

proc ::narsize::filter::from_counts {counts} {
    variable capacitor_unit
    variable resistor_unit
    set values [dict create]
    dict for {name count} $counts {
        set unit [expr {[string index $name 0] eq "c" ? $capacitor_unit : $resistor_unit}]
        dict set values $name [expr {$count * $unit}]
    }
    return $values
}

# Gains and time constants of a set of component values.
proc ::narsize::filter::evaluate_design {values} {
    dict with values {
        set design [dict create g0 [expr {$cin / $cf0}] g1 [expr {$r2a / $r1a}] g2 [expr {$r2b / $r1b}] \
            cf0 $cf0 c2a $c2a c2b $c2b]
        set taus [list [expr {$rf0 * $cf0}] [expr {$r2a * $c2a}] [expr {$r2b * $c2b}]]
    }
    return [dict create design $design taus $taus]
}

# Gains, time constants, figures and noise of a set of component values.
proc ::narsize::filter::evaluate {values} {
    set both [evaluate_design $values]
    set design [dict get $both design]
    set taus [dict get $both taus]
    set gain [expr {[dict get $design g0] * [dict get $design g1] * [dict get $design g2]}]
    return [dict merge [figures $gain $taus] [dict create design $design taus $taus gain $gain \
        capacitance [total_capacitance $values] noise_27 [noise $design 27] noise_85 [noise $design 85]]]
}

# CONSTRAINTS
# Every limit that VALUES break, as text; none means feasible.
proc ::narsize::filter::violations {values cmax g0max} {
    variable resistor_bounds
    variable gain_bounds
    lassign $resistor_bounds rlow rhigh
    lassign $gain_bounds glow ghigh
    set found {}
    set capacitance [total_capacitance $values]
    if {$capacitance > $cmax * (1 + 1e-9)} {
        lappend found [format "total capacitance %.3g pF over Cmax %.3g pF" [expr {$capacitance * 1e12}] [expr {$cmax * 1e12}]]
    }
    dict with values {
        set gains [dict create G0 [expr {$cin / $cf0}] G1 [expr {$r2a / $r1a}] G2 [expr {$r2b / $r1b}]]
    }
    if {[dict get $gains G0] > $g0max * (1 + 1e-9)} {
        lappend found [format "G0 %.4g over G0max %.4g" [dict get $gains G0] $g0max]
    }
    # The search ends on a bound within its tolerance, so the design bounds hold to 0.1 %.
    dict for {name gain} $gains {
        if {$gain < $glow * 0.999 || $gain > $ghigh * 1.001} {
            lappend found [format "%s %.4g outside %g to %g" $name $gain $glow $ghigh]
        }
    }
    foreach name {rf0 r1a r2a r1b r2b} {
        set value [dict get $values $name]
        if {$value < $rlow * 0.999 || $value > $rhigh * 1.001} {
            lappend found [format "%s %.4g kOhm outside %g to %g kOhm" $name [expr {$value / 1e3}] \
                [expr {$rlow / 1e3}] [expr {$rhigh / 1e3}]]
        }
    }
    return $found
}

# OPTIMISER
# Minimises the resistor noise over G0, the split of G1 G2 and the split of Cmax between the
# capacitors, with the gain product fixed for the nominal peak and one tau in every stage.
# Bounds enter as smooth maps, so nelderMead searches an unbounded space.
proc ::narsize::filter::product {} {
    variable peak_target
    return [expr {$peak_target / (2 * exp(-2))}]
}

proc ::narsize::filter::design_of {point cmax g0max} {
    variable gain_bounds
    lassign $gain_bounds glow ghigh
    lassign $point x0 x1 x2 x3 x4
    set high [expr {min($g0max, $ghigh)}]
    set g0 [expr {$glow + ($high - $glow) * (sin($x0) + 1) / 2}]
    set rest [expr {[product] / $g0}]
    set share [expr {(sin($x1) + 1) / 2}]
    set g1 [expr {$rest ** $share}]
    set g2 [expr {$rest / $g1}]
    set weights [list [expr {exp($x2)}] [expr {exp($x3)}] 1.0]
    set total [expr {[lindex $weights 0] + [lindex $weights 1] + 1.0}]
    # The design may leave part of Cmax unused, down to 5 %, where the resistor bounds ask for it.
    set used [expr {0.05 + 0.95 * (sin($x4) + 1) / 2}]
    set side [expr {$used * $cmax / 2}]
    lassign [lmap weight $weights {expr {$weight / $total * $side}}] input c2a c2b
    # The input share holds Cin and Cf0, with Cin = G0 Cf0.
    set cf0 [expr {$input / (1 + $g0)}]
    return [dict create g0 $g0 g1 $g1 g2 $g2 cf0 $cf0 c2a $c2a c2b $c2b]
}

# How far VALUES lie outside the resistor and gain bounds, as a sum of squared relative excesses.
proc ::narsize::filter::excess {values} {
    variable resistor_bounds
    variable gain_bounds
    set sum 0.0
    dict with values {
        set gains [list [expr {$cin / $cf0}] [expr {$r2a / $r1a}] [expr {$r2b / $r1b}]]
        set resistors [list $rf0 $r1a $r2a $r1b $r2b]
    }
    foreach {bounds items} [list $resistor_bounds $resistors $gain_bounds $gains] {
        lassign $bounds low high
        foreach value $items {
            if {$value < $low} {
                set sum [expr {$sum + ($low / $value - 1) ** 2}]
            } elseif {$value > $high} {
                set sum [expr {$sum + ($value / $high - 1) ** 2}]
            }
        }
    }
    return $sum
}

# The noise with a smooth penalty that leads the search back inside the bounds.
proc ::narsize::filter::cost {cmax g0max args} {
    set design [design_of $args $cmax $g0max]
    return [expr {[noise $design 27] * (1 + 1e4 * [excess [components $design]])}]
}

proc ::narsize::filter::optimise {cmax g0max {warm ""}} {
    set results {}
    # Several starts, because the penalised surface has flat shelves. A warm start from a
    # neighbouring optimum keeps the map monotonic.
    set starts {{0 0 0 0 1.5} {1 -0.5 0.5 0 1.5} {-1 0.5 -0.5 0.3 0.5} {1.5 0 1 1 1.5}}
    if {$warm ne ""} {
        lappend starts $warm
    }
    foreach start $starts {
        # A second search from the first one's end lets the simplex open up again.
        set result [math::optimize::nelderMead [list ::narsize::filter::cost $cmax $g0max] $start \
            -maxiter 4000 -ftol 1e-10]
        set result [math::optimize::nelderMead [list ::narsize::filter::cost $cmax $g0max] [dict get $result x] \
            -maxiter 4000 -ftol 1e-10]
        lappend results $result
    }
    set best [least $results]
    set design [design_of [dict get $best x] $cmax $g0max]
    set values [components $design]
    set problems [violations $values $cmax $g0max]
    set result [dict create feasible [expr {![llength $problems]}] problems $problems design $design \
        point [dict get $best x] values $values noise [noise $design 27]]
    if {[llength $problems]} {
        return $result
    }
    set counts [round_to_units $values $cmax $g0max]
    set rounded [from_counts $counts]
    return [dict merge $result [dict create counts $counts rounded [evaluate $rounded] \
        rounded_problems [violations $rounded $cmax $g0max]]]
}

# The search result with the least cost y among RESULTS; a tie keeps the first.
proc ::narsize::filter::least {results} {
    if {![llength $results]} {
        error "filter: no search result to choose from"
    }
    set best ""
    foreach result $results {
        if {$best eq "" || [dict get $result y] < [dict get $best y]} {
            set best $result
        }
    }
    return $best
}

# MAP
# The optimum's noise at 27 C against Cmax for several G0max, as rows of Cmax, G0max, noise and
# feasibility. An infeasible point keeps its row, marked, and its noise is the penalised search's.
proc ::narsize::filter::map {cmax_values g0max_values} {
    set rows {}
    foreach g0max $g0max_values {
        set warm ""
        set previous ""
        foreach cmax [lsort -real $cmax_values] {
            set result [optimise $cmax $g0max $warm]
            set warm [dict get $result point]
            set noise [dict get $result noise]
            set feasible [dict get $result feasible]
            # A design that fits a smaller Cmax fits this one, so the search's result never stands
            # when it is noisier than the last feasible point's.
            if {$previous ne "" && (!$feasible || $noise > $previous)} {
                set noise $previous
                set feasible 1
            }
            if {$feasible} {
                set previous $noise
            }
            lappend rows [list $cmax $g0max $noise $feasible]
        }
    }
    return $rows
}

proc ::narsize::filter::write_map {rows folder label} {
    if {![narsize::text::run_label $label]} {
        error "filter: the map needs a run label of one line without quotes: '$label'"
    }
    if {[auto_execok gnuplot] eq ""} {
        error "filter: gnuplot is missing"
    }
    file mkdir $folder
    set csv [file join $folder filter_map.csv]
    set channel [open $csv w]
    puts $channel "# Generated by bin/narsize filter, run $label: the optimum's resistor noise at 27 C against Cmax and G0max."
    puts $channel "cmax_pf,g0max,noise_uv,feasible"
    foreach row $rows {
        lassign $row cmax g0max noise feasible
        puts $channel [format "%g,%g,%.2f,%d" [expr {$cmax * 1e12}] $g0max [expr {$noise * 1e6}] $feasible]
    }
    close $channel
    set data [file join $folder filter_map.dat]
    set channel [open $data w]
    set titles {}
    set last ""
    foreach row $rows {
        lassign $row cmax g0max noise feasible
        if {$g0max ne $last} {
            if {$last ne ""} {
                puts $channel "\n"
            }
            lappend titles "G0max = $g0max"
            set last $g0max
        }
        if {$feasible} {
            puts $channel [format "%g %g" [expr {$cmax * 1e12}] [expr {$noise * 1e6}]]
        }
    }
    close $channel
    set png [file join $folder filter_map.png]
    set parts {}
    set index 0
    foreach title $titles {
        lappend parts "'$data' index $index using 1:2 with linespoints title '$title'"
        incr index
    }
    set script [join [list "set terminal png size 800,550 noenhanced" "set output '$png'" \
        "set title 'Resistor noise of the optimum at 27 C, both sides, run $label'" "set grid" \
        "set xlabel 'Cmax, total filter capacitance per channel (pF)'" "set ylabel 'output noise (uVrms)'" \
        "plot [join $parts {, }]"] \n]
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        error "filter: gnuplot failed: $message"
    }
    file delete $data
    if {![file exists $png] || [file size $png] == 0} {
        error "filter: gnuplot wrote no $png"
    }
    return [list $csv $png]
}

# REPORT
# The optimum as markdown tables: the continuous and whole-unit designs, the parts, and the
# whole-unit design's figures.
proc ::narsize::filter::describe {result cmax g0max} {
    if {![dict get $result feasible]} {
        error "filter: no optimum to describe: [join [dict get $result problems] {; }]"
    }
    set lines [list [format "Filter optimum for Cmax = %g pF and G0max = %g." [expr {$cmax * 1e12}] $g0max] "" \
        "| | G0 | G1 | G2 | Cf0 (pF) | C2a (pF) | C2b (pF) | noise at 27 °C (µVrms) |" "|---|---|---|---|---|---|---|---|"]
    set rounded [dict get $result rounded]
    foreach label {continuous "in units"} design [list [dict get $result design] [dict get $rounded design]] \
        noise [list [dict get $result noise] [dict get $rounded noise_27]] {
        lappend lines [format "| %s | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f | %.1f |" $label \
            [dict get $design g0] [dict get $design g1] [dict get $design g2] [expr {[dict get $design cf0] * 1e12}] \
            [expr {[dict get $design c2a] * 1e12}] [expr {[dict get $design c2b] * 1e12}] [expr {$noise * 1e6}]]
    }
    set counts [dict get $result counts]
    set values [from_counts $counts]
    set names {cin cf0 c2a c2b rf0 r1a r2a r1b r2b}
    set cells [lmap name $names {
        if {[string index $name 0] eq "c"} {
            format "%.3f pF" [expr {[dict get $values $name] * 1e12}]
        } else {
            format "%.2f kΩ" [expr {[dict get $values $name] / 1e3}]
        }
    }]
    lappend lines "" "| part | [join [lmap name $names {string totitle $name}] { | }] |" \
        "|---[string repeat |--- [llength $names]]|" \
        "| units or segments | [join [lmap name $names {dict get $counts $name}] { | }] |" \
        "| value | [join $cells { | }] |"
    set taus [lmap tau [dict get $rounded taus] {format %.2f [expr {$tau * 1e9}]}]
    lappend lines "" \
        "| | gain product | τ (ns) | capacitance (pF) | peak for a 1 V step (V) | peak time (ns) | residual (%) | noise at 27 °C (µVrms) | noise at 85 °C (µVrms) |" \
        "|---|---|---|---|---|---|---|---|---|" \
        [format "| in units | %.3f | %s | %.2f | %.4f | %.2f | %.3f | %.1f | %.1f |" \
            [dict get $rounded gain] [join $taus {, }] [expr {[dict get $rounded capacitance] * 1e12}] \
            [dict get $rounded peak] [expr {[dict get $rounded peak_time] * 1e9}] [expr {[dict get $rounded residual] * 100}] \
            [expr {[dict get $rounded noise_27] * 1e6}] [expr {[dict get $rounded noise_85] * 1e6}]]
    return [join $lines \n]
}

# Where the whole-unit design leaves what round_to_units aims for, a gain product within 1 % and
# each time constant within 2 %, or breaks a limit. With no close choice that rounding keeps the
# nearest one, which can miss the peak by 10 % or more.
proc ::narsize::filter::rounding_misses {result} {
    variable tau
    set rounded [dict get $result rounded]
    set misses [dict get $result rounded_problems]
    set gain [dict get $rounded gain]
    if {abs($gain / [product] - 1) > 0.01} {
        lappend misses [format "gain product %.4f more than 1 %% from %.4f" $gain [product]]
    }
    foreach stage {"Rf0 Cf0" "R2a C2a" "R2b C2b"} time [dict get $rounded taus] {
        if {abs($time / $tau - 1) > 0.02} {
            lappend misses [format "%s time constant %.2f ns more than 2 %% from %.2f ns" $stage \
                [expr {$time * 1e9}] [expr {$tau * 1e9}]]
        }
    }
    return $misses
}


# Runs SCRIPT in the caller with the stages' RC time constant set to TAU, as the amplifier sizing
# shortens it by the amplifiers' shares.
proc ::narsize::filter::with_tau {value script} {
    variable tau
    set saved $tau
    set tau $value
    try {
        return [uplevel 1 $script]
    } finally {
        set tau $saved
    }
}

package provide narsize::filter 0.1
