set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::amp_bench

narsize::bench::main a2_supply {
    set counts [narsize::amp_bench::design_counts $root]
    narsize::amp_bench::run $settings $counts a2_supply "A2 supply current in its shaper stage, the 10 uA reference included" \
        [narsize::text::contents [dict get $settings netlist]] [narsize::amp_bench::rest_circuit $counts] \
        [narsize::amp_bench::supply_control] narsize::amp_bench::supply_figures
}
