package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::chain
package require narsize::shaper_bench
set narsize::ota::folder [file join $root build lut]
set design [narsize::chain::read_design [file join $root design]]

# LINEAR ALGEBRA
test chain-solve {Gaussian elimination with a pivot solves a 3 by 3 system} -body {
    set x [narsize::chain::solve {{0 2 1} {1 1 0} {2 0 3}} {7 3 11}]
    lmap value $x {format %.9f $value}
} -result {1.000000000 2.000000000 3.000000000}

test chain-solve-singular {a singular network fails} -body {
    narsize::chain::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {*singular*}

# TABLES
test chain-odd {an odd table gives the mirrored value and slope below zero and holds its last value} -body {
    set table {0.0 1.0 1.5}
    lmap v {0.05 -0.15 0.5} {lmap x [narsize::chain::odd $table 0.1 $v] {format %.6g $x}}
} -result {{0.5 10} {-1.25 5} {1.5 0}}

test chain-triode {a drain current ratio falls to zero at zero volts and holds beyond the table} -body {
    set pairs {0.1 0.5 0.3 0.9 0.6 1.0}
    lmap v {-0.1 0.05 0.2 0.9} {lmap x [narsize::chain::triode $pairs $v] {format %.6g $x}}
} -result {{0 0} {0.25 5} {0.7 2} {1 0}}

# STEP FIGURES
# Two humps of unequal height, in both orders, with the residual read 554 ns after the origin.
proc humps {first second} {
    set samples {}
    for {set k 0} {$k <= 640} {incr k} {
        set t [expr {$k * 1e-9}]
        set y [expr {$first * exp(-1.0 * (($t - 100e-9) / 20e-9) ** 2) + $second * exp(-1.0 * (($t - 300e-9) / 20e-9) ** 2) + 0.01}]
        lappend samples $t $y
    }
    return $samples
}

test chain-peak-first {the greater hump is the peak when it comes first} -body {
    set figures [narsize::chain::step_figures [humps 1.0 0.8]]
    format "%.3f %.1f %.4f" [dict get $figures peak] [expr {[dict get $figures time] * 1e9}] [dict get $figures residual]
} -result {1.010 100.0 0.0099}

test chain-peak-second {the greater hump is the peak when it comes second} -body {
    set figures [narsize::chain::step_figures [humps 0.8 1.0]]
    format "%.3f %.1f" [dict get $figures peak] [expr {[dict get $figures time] * 1e9}]
} -result {1.010 300.0}

test chain-peak-at-edge {a response still rising at the window's end has no peak} -body {
    set samples {}
    for {set k 0} {$k <= 640} {incr k} {
        lappend samples [expr {$k * 1e-9}] [expr {$k * 1e-3}]
    }
    narsize::chain::step_figures $samples
} -returnCodes error -match glob -result {*no peak inside*}

test chain-short-response {a response that ends before 554 ns has no residual} -body {
    set samples {}
    for {set k 0} {$k <= 500} {incr k} {
        lappend samples [expr {$k * 1e-9}] [expr {exp(-1.0 * (($k - 100) / 20.0) ** 2)}]
    }
    narsize::chain::step_figures $samples
} -returnCodes error -match glob -result {*ends before*}

# DESIGN
proc design_copy {name} {
    set folder [makeDirectory $name]
    foreach file [glob -directory [file join $::root design] *.params] {
        file copy -force $file $folder
    }
    return $folder
}

test chain-design {the committed params give each amplifier's groups and the filter's counts} -body {
    list [dict get $design filter cf0] [dict get $design a2 driver width] [dict get $design bias source_width]
} -result {58 160 20}

test chain-design-missing-filter {a design without filter params fails} -body {
    set folder [design_copy no_filter]
    file delete [file join $folder filter.params]
    narsize::chain::read_design $folder
} -returnCodes error -match glob -result {*no filter params*}

test chain-design-missing-assembly {a design without the shaper's assembly params fails} -body {
    set folder [design_copy no_assembly]
    file delete [file join $folder shaper.params]
    narsize::chain::read_design $folder
} -returnCodes error -match glob -result {*no assembly params*}

test chain-design-missing-amplifier {a design without A1's params fails} -body {
    set folder [design_copy no_a1]
    file delete [file join $folder ota_a1.params]
    narsize::chain::read_design $folder
} -returnCodes error -match glob -result {*no params of a1*}

test chain-design-garbled {a garbled line in A0's params fails} -body {
    set folder [design_copy garbled]
    set channel [open [file join $folder ota_a0.params] a]
    puts $channel "tail {width twenty}"
    close $channel
    narsize::chain::read_design $folder
} -returnCodes error -match glob -result {*ota_a0.params*}

test chain-design-missing-group {params without a group that the model reads fail at the prediction} -body {
    set broken $design
    dict unset broken a1 sink
    narsize::chain::predict_point $broken tt 1.2 27
} -returnCodes error -match glob -result {*no width of sink*}

test chain-missing-table {a missing device table fails} -body {
    set saved $narsize::ota::folder
    set narsize::ota::tables [dict create]
    set narsize::ota::folder [makeDirectory empty_lut]
    try {
        narsize::chain::predict_point $design tt 1.2 27
    } finally {
        set narsize::ota::folder $saved
        set narsize::ota::tables [dict create]
    }
} -returnCodes error -match glob -result {*no table*}

test chain-unknown-order {an order that is not one of the two fails} -body {
    narsize::chain::predict_point $design tt 1.2 27 rc-rc-cr
} -returnCodes error -match glob -result {*unknown order rc-rc-cr*}

# IDEAL AMPLIFIERS
# The half circuit with amplifiers of 5 GHz GBW, a 1 nS first stage and a 1 S cascode against narsize's figures of
# the same filter as H(s), and its resistor noise against the kT/C sums. Only the network, the time
# steps and the noise integral are under test here.
proc ideal_points {stages} {
    set ideal [dict create gm1 [expr {2 * acos(-1) * 5e9 * 1e-12}] share 1.0 gm2 1.0 gds2 0.0 gds_load 0.0 cgg1 0.0 \
        first_conductance 1e-9 first_capacitance 1e-15 zero_resistance 1.0 miller 1e-12 output_conductance 0.0 \
        output_capacitance 1e-15 gm_cascode 1.0 gds_cascode 0.0 fold_conductance 0.0 fold_capacitance 0.0]
    set points [dict create]
    foreach stage $stages {
        dict set points $stage $ideal
    }
    return $points
}

# The network with its amplifiers' noise sources removed, as the ideal points have no devices.
proc ideal_network {design order} {
    set points [ideal_points $order]
    set network [narsize::chain::network $design $order $points tt 27 0]
    return [list $network $points]
}

test chain-ideal-step {ideal amplifiers give narsize's peak time, peak and residual of H(s)} -body {
    lassign [ideal_network $design {a0 a1 a2}] network points
    set response [narsize::chain::step_response $network $points {} 0.01 1]
    set figures [narsize::chain::step_figures [dict get $response samples]]
    set expected [narsize::filter::evaluate [narsize::filter::from_counts [dict get $design filter]]]
    set problems {}
    foreach {key scale tolerance} {time 1 0.005 peak 100 0.005} {
        set value [expr {[dict get $figures $key] * $scale}]
        set reference [dict get $expected [expr {$key eq "time" ? "peak_time" : "peak"}]]
        if {abs($value / $reference - 1) > $tolerance} {
            lappend problems "$key $value against $reference"
        }
    }
    if {abs([dict get $figures residual] - [dict get $expected residual]) > 0.0005} {
        lappend problems "residual [dict get $figures residual] against [dict get $expected residual]"
    }
    join $problems {; }
} -result {}

test chain-ideal-order {the order RC-CR-RC of the same filter gives the same step as CR first} -body {
    lassign [ideal_network $design {a0 a1 a2}] network points
    set first [narsize::chain::step_figures [dict get [narsize::chain::step_response $network $points {} 0.01 1] samples]]
    lassign [ideal_network $design {a1 a0 a2}] network points
    set second [narsize::chain::step_figures [dict get [narsize::chain::step_response $network $points {} 0.01 1] samples]]
    format "%.4f %.4f" [expr {[dict get $second peak] / [dict get $first peak]}] [expr {[dict get $second time] / [dict get $first time]}]
} -result {1.0000 1.0000}

test chain-ideal-noise {ideal amplifiers give the filter's resistor noise of the kT/C sums within 2 %} -body {
    lassign [ideal_network $design {a0 a1 a2}] network points
    set noise [narsize::chain::noise $network $points]
    set values [narsize::filter::from_counts [dict get $design filter]]
    set expected [expr {[narsize::filter::noise [dict get [narsize::filter::evaluate_design $values] design] 27] * 1e6}]
    set filter [dict get $noise groups filter]
    expr {abs($filter / $expected - 1) <= 0.02 ? "ok" : "$filter against $expected uVrms"}
} -result ok

test chain-noise-groups {the chain's noise comes in the groups filter, A0, A1, A2 and bodies, with no bias group} -body {
    lassign [ideal_network $design {a0 a1 a2}] network points
    dict keys [dict get [narsize::chain::noise $network $points] groups]
} -result {filter a0 a1 a2 bodies}

test chain-output-capacitor {the output capacitor's units add to the last output's capacitance alone} -body {
    set with $design
    dict set with output_capacitor 10
    dict set with order cr-rc-rc
    set without $with
    dict set without output_capacitor 0
    lassign [ideal_network $with {a0 a1 a2}] first
    lassign [ideal_network $without {a0 a1 a2}] second
    set i [dict get $first output]
    set changed {}
    foreach row_a [dict get $first capacitance] row_b [dict get $second capacitance] r [lsearch -all [dict get $first nodes] *] {
        foreach a $row_a b $row_b c [lsearch -all $row_a *] {
            if {$a != $b} {
                lappend changed [list $r $c [format %.4g [expr {$a - $b}]]]
            }
        }
    }
    list [expr {$i == [llength [dict get $first nodes]] - 1}] $changed
} -result [list 1 [list [list 14 14 5.3e-13]]]

# A pair that the step steers fully must come out at 1, not at a rounding above it.
test chain-steer-range {each pair's share of its full steering lies between 0 and 1 in the real step} -body {
    set steer [dict get [narsize::chain::predict_point $design ss 1.08 -40] steer]
    list [lsort [dict keys $steer]] [lmap {stage value} $steer {expr {$value >= 0 && $value <= 1}}]
} -result {{a0 a1 a2} {1 1 1}}

# NODE SWINGS
# Two stages with unequal rest voltages and unequal excursions down and up, so that a mirrored or
# swapped end shows. The Miller nodes' excursions would give swings far outside the rails.
set swing_nodes {sa0 o1a0 za0 outa0 sa1 o1a1 za1 outa1}
set swing_lows {-0.1 -0.2 -9 -0.3 -0.05 -0.15 -9 -0.25}
set swing_highs {0.2 0.1 9 0.4 0.1 0.05 9 0.35}
set swing_points {a0 {vcm 0.6 v_first 0.5} a1 {vcm 0.55 v_first 0.45}}
set swing_nets {a0 {sa0p sa0n oa0p oa0n} a1 {sa1p sa1n outp outn}}

test chain-node-swings {each node of the half circuit gives its own swing and its other side's mirrored about the rest voltage} -body {
    set swings [narsize::chain::node_swings $swing_nodes $swing_lows $swing_highs $swing_points $swing_nets]
    dict map {node ends} $swings {lmap value $ends {format %.3g $value}}
} -result {sa0p {0.5 0.8} sa0n {0.4 0.7} xa0.o1n {0.3 0.6} xa0.o1p {0.4 0.7} oa0p {0.3 1} oa0n {0.2 0.9} sa1p {0.5 0.65} sa1n {0.45 0.6} xa1.o1n {0.3 0.5} xa1.o1p {0.4 0.6} outp {0.3 0.9} outn {0.2 0.8}}

test chain-node-swings-garbled {a node name that cannot be read fails rather than being taken for the node before it} -body {
    narsize::chain::node_swings [lreplace $swing_nodes 2 2 z_a0] $swing_lows $swing_highs $swing_points $swing_nets
} -returnCodes error -result {chain: cannot read the network's node z_a0}

test chain-node-swings-unknown-stage {a node of a stage without an operating point fails} -body {
    narsize::chain::node_swings [lreplace $swing_nodes 4 4 sa7] $swing_lows $swing_highs $swing_points $swing_nets
} -returnCodes error -result {chain: cannot read the network's node sa7}

test chain-node-swings-short {a step that gives fewer lows than there are nodes fails} -body {
    narsize::chain::node_swings $swing_nodes [lrange $swing_lows 0 end-1] $swing_highs $swing_points $swing_nets
} -returnCodes error -result {chain: the step gives 7 lows and 8 highs for 8 nodes}

# BENCHES
# The chain against the shaper's own benches on the real schematic at tt, 27 C, 1.2 V, and its
# large-signal part against the step bench's node excursions at ss, -40 C, 1.08 V. Each bench runs once.
source [file join $root tests cases chain_bench real_shaper.tcl]
set cells [real_shaper::cells]
set settings [real_shaper::settings [makeDirectory reference]]
set reference [narsize::shaper_bench::reference_figures $settings $cells]
lassign [narsize::shaper_bench::solve $settings $cells [narsize::shaper_bench::supply_circuit] "" supply] supply_output
set reference_supply [dict get [narsize::bench::figures $supply_output idd_ma] idd_ma]
set predicted [narsize::chain::predict_point $design tt 1.2 27]

# Whether PREDICTED lies within TOLERANCE of MEASURED, as a share or, for KIND point, in points.
proc within {name predicted measured tolerance {kind share}} {
    set apart [expr {$kind eq "share" ? $predicted / double($measured) - 1 : $predicted - $measured}]
    puts [format "%s: narsize %.4g, ngspice %.4g, %s %+.3g" $name $predicted $measured \
        [expr {$kind eq "share" ? "apart by a share of" : "apart by"}] $apart]
    expr {abs($apart) <= $tolerance ? "ok" : [format "%.4g against %.4g" $predicted $measured]}
}

test chain-within {the agreement check passes just inside its tolerance and fails just past it} -body {
    list [within inside 1.0499 1.0 0.05] [within past 1.0501 1.0 0.05] [within under 0.9501 1.0 0.05] \
        [within points 0.81 0.6 0.2 point] [within points 0.79 0.6 0.2 point]
} -match glob -result {ok {1.05 against 1} ok {0.81 against 0.6} ok}

test chain-bench-peaking {the real step's peak time is the step bench's within 3 %} -body {
    within "peak time (ns)" [dict get $predicted peaking_ns] [dict get $reference step peaking_ns] 0.03
} -result ok

test chain-bench-peak {the real 1 V step's peak is the step bench's within 3 %} -body {
    within "peak (V)" [dict get $predicted peak_v] [dict get $reference step peak_v] 0.03
} -result ok

test chain-bench-peak-small {the small step's peak scaled to 1 V is the step bench's within 3 %} -body {
    within "small-step peak (V)" [dict get $predicted peak_small_v] \
        [expr {[dict get $reference small_step peak_v] / [dict get $reference small_step_v]}] 0.03
} -result ok

test chain-bench-residual {the real step's residual is the step bench's within 0.2 point} -body {
    within "residual (%)" [dict get $predicted residual_pct] [dict get $reference step residual_pct] 0.2 point
} -result ok

test chain-bench-noise {the output noise is the noise bench's within 5 %} -body {
    within "noise (uVrms)" [dict get $predicted noise_uv] [dict get $reference noise total] 0.05
} -result ok

test chain-bench-supply {the supply current is the supply bench's within 3 %} -body {
    within "supply (mA)" [dict get $predicted idd_ma] $reference_supply 0.03
} -result ok

foreach group {filter a0 a1 a2 bodies} {
    test chain-bench-noise-$group "the noise of group $group is ngspice's within 15 %" -body {
        within "noise of $group (uVrms)" [dict get $predicted contributions $group] [dict get $reference noise $group] 0.15
    } -result ok
}

set cold_settings [real_shaper::settings [makeDirectory cold] -40 1.08 ss]
set cold_step [narsize::shaper_bench::step_response $cold_settings $cells]
set cold [narsize::chain::predict_point $design ss 1.08 -40]

test chain-bench-swings {each node of the half circuit reaches the step bench's lowest and highest voltage within 10 % of its swing} -body {
    set misses {}
    dict for {node range} [dict get $cold swings] {
        lassign $range low high
        set key xdut.$node
        if {$node in {outp outn}} {
            set key $node
        }
        if {![dict exists $cold_step nodes $key]} {
            error "the step bench has no node $key"
        }
        set bench_low [dict get $cold_step nodes $key low]
        set bench_high [dict get $cold_step nodes $key high]
        set swing [expr {$bench_high - $bench_low}]
        set worst [expr {max(abs($low - $bench_low), abs($high - $bench_high)) / $swing}]
        puts [format "%-10s bench %.3f to %.3f V, narsize %.3f to %.3f V, %.0f %% of the swing" $node $bench_low $bench_high \
            $low $high [expr {$worst * 100}]]
        if {$worst > 0.10} {
            lappend misses $node
        }
    }
    join $misses " "
} -result {}

cleanupTests
