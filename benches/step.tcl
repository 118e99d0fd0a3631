set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::shaper_bench

narsize::bench::main step {
    set cells [narsize::text::contents [dict get $settings netlist]]
    set nodes [narsize::shaper_bench::shaper_nodes $cells]
    lassign [narsize::shaper_bench::solve $settings $cells [narsize::shaper_bench::step_circuit] \
        [narsize::shaper_bench::step_control $nodes] step [list narsize::shaper_bench::step_rest $nodes]] - output method - supply idd
    lassign [narsize::shaper_bench::step_figures $output $nodes [dict get $settings vdd]] figures tightest
    narsize::bench::print $figures
    puts "nearest a rail: [lindex $tightest 0], on the [lindex $tightest 1] side"
    puts "operating point by $method"
    puts [narsize::bench::supply_line $idd $supply]
}
