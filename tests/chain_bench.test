package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::text
package require narsize::shaper_bench
set cases [file join $root tests cases chain_bench]
source [file join $cases real_shaper.tcl]

# STEP SIZE
test chain-bench-step-circuit-size {a 10 mV step moves each input 5 mV from the common mode} -body {
    lsearch -all -inline -regexp [split [narsize::shaper_bench::step_circuit 0.01] \n] {^vin}
} -result {{vinp inp 0 pwl(0 {vdd/2} 2e-08 {vdd/2} 2.1e-08 {vdd/2+0.005})} {vinn inn 0 pwl(0 {vdd/2} 2e-08 {vdd/2} 2.1e-08 {vdd/2-0.005})}}

test chain-bench-step-control-size {a 10 mV step runs at a reltol of 1e-5, and the bench's 1 V step at ngspice's own} -body {
    list [lindex [split [narsize::shaper_bench::step_control {outp} 0.01] \n] 0] \
        [lindex [split [narsize::shaper_bench::step_control {outp}] \n] 0] \
        [string equal [narsize::shaper_bench::step_control {outp}] [narsize::shaper_bench::step_control {outp} 1.0]]
} -result {{option reltol=1e-05} {tran 0.1n 6.4e-07 0 0.2n} 1}

foreach {name size} {zero 0 negative -0.01 word ten nan nan} {
    test chain-bench-step-size-$name "a step of $size V fails" -body {
        narsize::shaper_bench::step_circuit $size
    } -returnCodes error -result "the step's size is not a positive number: $size"
}

# STEP FIGURES
set peak_lines {{peak_v = 0.0071} {peaking_ns = 109.1} {residual_pct = 0.44}}
proc node_lines {index rest low high} {
    return [list "node${index}_rest = $rest at= 2.0e-08" "node${index}_low = $low at= 3.1e-07" \
        "node${index}_high = $high at= 1.3e-07"]
}

test chain-bench-step-result {the figures give each node's rest, low and high by name} -body {
    set output [join [concat $peak_lines [node_lines 1 0.601 0.600 0.605] [node_lines 2 0.45 0.44 0.452]] \n]
    set figures [narsize::shaper_bench::step_result $output {outp xdut.sa0n} 1.2]
    list [dict remove $figures headroom_mv nodes] [format %.1f [dict get $figures headroom_mv]] [dict get $figures nodes]
} -result {{peak_v 0.0071 peaking_ns 109.1 residual_pct 0.44} 440.0 {outp {low 0.6 high 0.605 rest 0.601} xdut.sa0n {low 0.44 high 0.452 rest 0.45}}}

test chain-bench-step-result-empty {an empty run output fails} -body {
    narsize::shaper_bench::step_result "" {outp} 1.2
} -returnCodes error -result {the run printed no peak_v}

test chain-bench-step-result-garbled {a node's rest that is not a number fails} -body {
    set output [join [concat $peak_lines [node_lines 1 0.601 0.600 0.605] [node_lines 2 nan 0.44 0.452]] \n]
    narsize::shaper_bench::step_result $output {outp xdut.sa0n} 1.2
} -returnCodes error -result {node2_rest is not a number: nan}

test chain-bench-step-result-missing-rest {a node without its rest fails} -body {
    set output [join [concat $peak_lines [node_lines 1 0.601 0.600 0.605] [lrange [node_lines 2 0.45 0.44 0.452] 1 2]] \n]
    narsize::shaper_bench::step_result $output {outp xdut.sa0n} 1.2
} -returnCodes error -result {the run printed no node2_rest}

# NOISE BY GROUP
# The lines in the forms that ngspice 45 prints them after noise with a summary at every point: the
# groups come to 3, 4, 12 and 84 uVrms, whose squares add up to 85 squared.
set small_cells [narsize::text::contents [file join $cases small_shaper.spice]]
set noise_lines {
    {onoise_total = 8.500000e-05}
    {onoise_total.m.xdut.xa0.xtail.msky130_fd_pr__nfet_01v8_lvt = 4.000000e-06}
    {onoise_total.m.xdut.xa0.xtail.msky130_fd_pr__nfet_01v8_lvt.1overf = 2.400000e-06}
    {onoise_total.m.xdut.xa0.xtail.msky130_fd_pr__nfet_01v8_lvt.id = 3.200000e-06}
    {onoise_total.m.xdut.xa1.xload_p.msky130_fd_pr__pfet_01v8_lvt = 1.200000e-05}
    {onoise_total.m.xdut.xa1.xload_p.msky130_fd_pr__pfet_01v8_lvt.id = 1.200000e-05}
    {onoise_total.m.xdut.xbias.xreference_diode.msky130_fd_pr__nfet_01v8_lvt = 0.000000e+00}
    {onoise_total_r.xdut.rnoise_xdivider_top = 0.000000e+00}
    {onoise_total_r.xdut.rnoise_xr1a_p_1 = 2.400000e-06}
    {onoise_total_r.xdut.rnoise_xr1a_p_1_1overf = 0.000000e+00}
    {onoise_total_r.xdut.rnoise_xr1a_p_1_thermal = 2.400000e-06}
    {onoise_total_r.xdut.xr1a_p_1.x0.rend1 = 1.800000e-06}
    {onoise_total_r.xdut.xr1a_p_1.x0.rend1_thermal = 1.800000e-06}
    {onoise_total_r.xdut.xa1.rnoise_xzero_resistor_p_1 = 8.400000e-05}
    {onoise_total_r.xdut.xa1.rnoise_xzero_resistor_p_1_thermal = 8.400000e-05}
    {inoise_total_r.xdut.rnoise_xr1a_p_1 = 1.000000e-02}
}
proc noise_log {total {lines ""}} {
    if {$lines eq ""} {
        set lines $::noise_lines
    }
    return [join [concat $lines [list [format "noise_uv = %.9g" $total]]] \n]
}
proc rounded {figures} {
    dict map {name value} $figures {format %.6g $value}
}

test chain-bench-noise-groups {each device's own total falls in its group by its instance path, and its parts are not counted again} -body {
    rounded [narsize::shaper_bench::noise_groups [noise_log 85] $small_cells]
} -result {filter 3 a0 4 a1 12 a2 0 bodies 84 bias 0 total 85}

test chain-bench-noise-no-sources {the plain noise bench's log, without noise by source, fails} -body {
    narsize::shaper_bench::noise_groups "noise_uv = 391.014" $small_cells
} -returnCodes error -result {the run gives no noise by source}

test chain-bench-noise-empty {an empty run output fails} -body {
    narsize::shaper_bench::noise_groups "" $small_cells
} -returnCodes error -result {the run gives no noise by source}

test chain-bench-noise-garbled-value {a source's noise that is not a number fails} -body {
    narsize::shaper_bench::noise_groups [noise_log 85 [linsert $noise_lines end {onoise_total_r.xdut.rnoise_xr1a_p_2 = nan}]] $small_cells
} -returnCodes error -result {the noise of r.xdut.rnoise_xr1a_p_2 is printed as nan}

test chain-bench-noise-garbled-line {a noise line cut short fails} -body {
    narsize::shaper_bench::noise_groups [noise_log 85 [linsert $noise_lines end {onoise_total.m.xdut.xa0.xtail.msky130_fd_pr__nfet_01v8_lvt.rd =}]] $small_cells
} -returnCodes error -result {an unparsed noise line: onoise_total.m.xdut.xa0.xtail.msky130_fd_pr__nfet_01v8_lvt.rd =}

test chain-bench-noise-twice {a source printed twice fails} -body {
    narsize::shaper_bench::noise_groups [noise_log 85 [linsert $noise_lines end {onoise_total_r.xdut.rnoise_xr1a_p_1 = 2.400000e-06}]] $small_cells
} -returnCodes error -result {the noise of r.xdut.rnoise_xr1a_p_1 is printed twice}

test chain-bench-noise-no-total {a run without the total fails} -body {
    narsize::shaper_bench::noise_groups [join $noise_lines \n] $small_cells
} -returnCodes error -result {the run printed no noise_uv}

test chain-bench-noise-unknown-device {a contribution from a device that is not in the cells fails} -body {
    narsize::shaper_bench::noise_groups [noise_log 85 [linsert $noise_lines end {onoise_total_r.xdut.rstray = 0.000000e+00}]] $small_cells
} -returnCodes error -result {the noise of r.xdut.rstray falls in no group}

test chain-bench-noise-no-group {a contribution from a leaf of no group's kind, a capacitor of the filter, fails} -body {
    narsize::shaper_bench::noise_groups [noise_log 85 [linsert $noise_lines end {onoise_total_r.xdut.xcin_p_1.x0.rseries = 0.000000e+00}]] $small_cells
} -returnCodes error -result {the noise of r.xdut.xcin_p_1.x0.rseries falls in no group}

test chain-bench-noise-outside-shaper {a contribution from the bench's own circuit fails} -body {
    narsize::shaper_bench::noise_groups [noise_log 85 [linsert $noise_lines end {onoise_total_r.rload = 0.000000e+00}]] $small_cells
} -returnCodes error -result {the noise of r.rload falls in no group}

# The groups' sum of squares against the total's square: 1.0101 and 0.9899 times it fail, 1.0099 and 0.9901 pass.
foreach {name ratio} {over-past 1.0101 under-past 0.9899} {
    test chain-bench-noise-sum-$name "groups whose sum of squares is $ratio times the total's square fail" -body {
        narsize::shaper_bench::noise_groups [noise_log [expr {85 / sqrt($ratio)}]] $small_cells
    } -returnCodes error -match glob -result {the groups' sum of squares is 7225 uV^2 against the total's *}
}
foreach {name ratio} {over-inside 1.0099 under-inside 0.9901} {
    test chain-bench-noise-sum-$name "groups whose sum of squares is $ratio times the total's square pass" -body {
        dict get [rounded [narsize::shaper_bench::noise_groups [noise_log [expr {85 / sqrt($ratio)}]] $small_cells]] total
    } -result [format %.6g [expr {85 / sqrt($ratio)}]]
}

# REAL SHAPER
test chain-bench-cells {the real shaper's cells come after the cells they place, with their parameters in lower case} -body {
    set text [real_shaper::cells]
    list [lrange [split $text \n] 0 1] [regexp -all -inline -line {^\.subckt \S+} $text] \
        [regexp -line {\s[WL]=} $text] [regexp -all -line {^Xa2 .* ota_a2$} $text]
} -result {{{* The cells of bench step} {* shaper}} {{.subckt shaper_bias} {.subckt ota_a1} {.subckt ota_a0} {.subckt ota_a2} {.subckt shaper}} 0 1}

test chain-bench-header {the header holds the kit's tt section with its includes made absolute, then signoff's options} -body {
    set lines [split [string trimright [real_shaper::header tt 27 1.2] \n] \n]
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined]
    list [lindex $lines 0] [lindex $lines 1] [llength [lsearch -all -glob $lines ".include $library/*"]] \
        [llength [lsearch -all -glob $lines ".include*"]] [lrange $lines end-2 end]
} -result {{* tt temp=27 vdd=1.2} {.param MC_MM_SWITCH=0} 13 13 {{.option seed=1 rshunt=1e12 itl1=500} {.temp 27} {.param vdd=1.2}}}

test chain-bench-header-no-corner {a corner that the kit's library lacks fails} -body {
    real_shaper::header nokit 27 1.2
} -returnCodes error -match glob -result {*has no section nokit}

# The three real runs at tt, 27 C and 1.2 V, made once for the suite and kept with their error
set reference_folder [makeDirectory real_shaper]
proc reference {} {
    if {![info exists ::reference]} {
        set started [clock milliseconds]
        set code [catch {narsize::shaper_bench::reference_figures [real_shaper::settings $::reference_folder] \
            [real_shaper::cells]} result]
        set ::reference [list $code $result]
        puts [format "the real shaper's three runs took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
    lassign $::reference code result
    if {$code} {
        error $result
    }
    return $result
}

# Every figure of FIGURES that is not a finite number, nodes included
proc not_finite {figures} {
    set found {}
    dict for {name value} $figures {
        if {$name eq "nodes"} {
            dict for {node levels} $value {
                dict for {level volts} $levels {
                    if {![narsize::text::finite $volts]} {
                        lappend found "$node $level $volts"
                    }
                }
            }
        } elseif {![narsize::text::finite $value]} {
            lappend found "$name $value"
        }
    }
    return $found
}

test chain-bench-real-step {the real 1 V step at tt, 27 C, 1.2 V gives the figures that signoff's step bench printed there} -body {
    set figures [dict get [reference] step]
    puts [format "real shaper, 1 V step: peak %.6g V, peaking %.6g ns, residual %.6g %%, headroom %.6g mV, %d nodes" \
        [dict get $figures peak_v] [dict get $figures peaking_ns] [dict get $figures residual_pct] \
        [dict get $figures headroom_mv] [dict size [dict get $figures nodes]]]
    list [not_finite $figures] [format %.6g [dict get $figures peak_v]] [format %.6g [dict get $figures peaking_ns]] \
        [format %.6g [dict get $figures residual_pct]]
} -result {{} 0.923761 108.8 0.146284}

test chain-bench-real-small-step {the real 10 mV step at tt, 27 C, 1.2 V gives finite figures for the 1 V step's nodes} -body {
    set all [reference]
    set figures [dict get $all small_step]
    puts [format "real shaper, %g V step scaled to 1 V: peak %.6g V, peaking %.6g ns, residual %.6g %%" \
        [dict get $all small_step_v] [expr {[dict get $figures peak_v] / [dict get $all small_step_v]}] \
        [dict get $figures peaking_ns] [dict get $figures residual_pct]]
    list [not_finite $figures] [dict get $all small_step_v] \
        [string equal [dict keys [dict get $figures nodes]] [dict keys [dict get $all step nodes]]]
} -result {{} 0.01 1}

test chain-bench-real-noise {the real shaper's noise at tt, 27 C, 1.2 V comes in finite groups, its total as signoff's noise bench printed} -body {
    set figures [dict get [reference] noise]
    puts "real shaper, output noise by group in uVrms: [rounded $figures]"
    list [not_finite $figures] [dict keys $figures] [format %.6g [dict get $figures total]]
} -result {{} {filter a0 a1 a2 bodies bias total} 290.728}

cleanupTests
