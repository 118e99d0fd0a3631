set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::amp_bench

narsize::bench::main a2_ac {
    set counts [narsize::amp_bench::design_counts $root]
    narsize::amp_bench::run $settings $counts a2_ac "A2 open-loop gain in its shaper stage" \
        [narsize::text::contents [dict get $settings netlist]] [narsize::amp_bench::ac_circuit $counts] \
        [narsize::amp_bench::ac_control] narsize::amp_bench::ac_figures
}
