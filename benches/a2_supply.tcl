set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::amp_bench

narsize::bench::main a2_supply {
    set cells [narsize::text::contents [dict get $settings netlist]]
    set counts [narsize::ota::read_filter [file join $root design filter.params]]
    set deck [narsize::bench::deck "A2 supply current in its shaper stage, the 10 uA reference included" \
        [dict get $settings header] $cells [narsize::amp_bench::rest_circuit $counts] \
        [narsize::amp_bench::supply_control] [dict get $settings temp]]
    set output [narsize::spice::batch [file join [dict get $settings folder] a2_supply] $deck]
    narsize::bench::print [narsize::amp_bench::supply_figures $output]
}
