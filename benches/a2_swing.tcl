set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::amp_bench

narsize::bench::main a2_swing {
    set cells [narsize::text::contents [dict get $settings netlist]]
    set counts [narsize::ota::read_filter [file join $root design filter.params]]
    set deck [narsize::bench::deck "A2 closed-loop gain at 0.95 V differential output against its small-signal gain" \
        [dict get $settings header] $cells [narsize::amp_bench::swing_circuit $counts] \
        [narsize::amp_bench::swing_control] [dict get $settings temp]]
    set output [narsize::spice::batch [file join [dict get $settings folder] a2_swing] $deck]
    narsize::bench::print [narsize::amp_bench::swing_figures $output]
}
