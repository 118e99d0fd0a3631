set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::shaper_bench

narsize::bench::main step {
    set cells [narsize::text::contents [dict get $settings netlist]]
    set nodes [narsize::shaper_bench::shaper_nodes $cells]
    set state [narsize::shaper_bench::settle $settings $cells]
    set deck [narsize::bench::deck "shaper step response" [dict get $settings header] $cells \
        [narsize::shaper_bench::step_circuit $state] [narsize::shaper_bench::step_control $nodes] \
        [dict get $settings temp]]
    set output [narsize::spice::batch [file join [dict get $settings folder] step] $deck]
    lassign [narsize::shaper_bench::step_figures $output $nodes [dict get $settings vdd]] figures tightest
    narsize::bench::print $figures
    puts "nearest a rail: [lindex $tightest 0], on the [lindex $tightest 1] side"
}
