set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::shaper_bench

narsize::bench::main supply {
    set cells [narsize::text::contents [dict get $settings netlist]]
    lassign [narsize::shaper_bench::solve $settings $cells [narsize::shaper_bench::supply_circuit] "" supply] \
        output - method
    narsize::bench::print [narsize::bench::figures $output idd_ma]
    puts "operating point by $method"
}
