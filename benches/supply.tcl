set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::shaper_bench

narsize::bench::main supply {
    set cells [narsize::text::contents [dict get $settings netlist]]
    set deck [narsize::bench::deck "shaper supply current" [dict get $settings header] $cells \
        [narsize::shaper_bench::supply_circuit] [narsize::shaper_bench::supply_control] [dict get $settings temp]]
    set output [narsize::spice::batch [file join [dict get $settings folder] supply] $deck]
    narsize::bench::print [narsize::bench::figures $output idd_ma]
}
