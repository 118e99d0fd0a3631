set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::amp_bench

narsize::bench::main a2_ac {
    set cells [narsize::text::contents [dict get $settings netlist]]
    set counts [narsize::ota::read_filter [file join $root design filter.params]]
    set deck [narsize::bench::deck "A2 open-loop gain in its shaper stage" [dict get $settings header] $cells \
        [narsize::amp_bench::ac_circuit $counts] [narsize::amp_bench::ac_control] [dict get $settings temp]]
    set output [narsize::spice::batch [file join [dict get $settings folder] a2_ac] $deck]
    narsize::bench::print [narsize::amp_bench::ac_figures $output]
}
