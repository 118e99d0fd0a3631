set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::amp_bench

narsize::bench::main a2_noise {
    set counts [narsize::amp_bench::design_counts $root]
    set circuit [narsize::amp_bench::noise_circuit $counts]
    narsize::amp_bench::run $settings $counts a2_noise "A2 output noise in its shaper stage, the stage's resistors noiseless" \
        [narsize::text::contents [dict get $settings netlist]] $circuit [narsize::amp_bench::noise_control] \
        narsize::amp_bench::noise_figures "" \
        [list narsize::amp_bench::quiet [narsize::amp_bench::stage_resistors [split $circuit \n]]]
}
