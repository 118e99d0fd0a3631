set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::amp_bench

narsize::bench::main a2_swing {
    set counts [narsize::ota::read_filter [file join $root design filter.params]]
    narsize::amp_bench::run $settings a2_swing "A2 closed-loop gain at 0.95 V differential output against its small-signal gain" \
        [narsize::text::contents [dict get $settings netlist]] [narsize::amp_bench::swing_circuit $counts] \
        [narsize::amp_bench::swing_control] narsize::amp_bench::swing_figures
}
