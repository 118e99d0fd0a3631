set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::amp_bench

narsize::bench::main a2_loop {
    set counts [narsize::amp_bench::design_counts $root]
    narsize::amp_bench::run $settings $counts a2_loop "A2 differential and common-mode loop gains in its shaper stage" \
        [narsize::amp_bench::break_sense [narsize::text::contents [dict get $settings netlist]]] \
        [narsize::amp_bench::loop_circuit $counts] [narsize::amp_bench::loop_control] narsize::amp_bench::loop_figures
}
