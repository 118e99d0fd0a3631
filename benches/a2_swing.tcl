set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::amp_bench

narsize::bench::main a2_swing {
    set cells [narsize::text::contents [dict get $settings netlist]]
    set counts [narsize::amp_bench::design_counts $root]
    set nodes [narsize::amp_bench::amp_nodes $cells]
    narsize::amp_bench::run $settings $counts a2_swing "A2 closed-loop gain at 0.95 V differential output against its small-signal gain" \
        $cells [narsize::amp_bench::swing_circuit $counts] [narsize::amp_bench::swing_control $nodes] \
        narsize::amp_bench::swing_figures [list narsize::amp_bench::swing_rest $nodes]
}
