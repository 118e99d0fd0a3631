set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::shaper_bench

narsize::bench::main supply {
    set cells [narsize::text::contents [dict get $settings netlist]]
    set circuit [narsize::shaper_bench::supply_circuit]
    lassign [narsize::shaper_bench::solve $settings $cells $circuit "" supply] output - method state supply idd
    lassign [narsize::shaper_bench::low_start $settings $cells $circuit $state $supply] kind second
    narsize::bench::print [dict merge [narsize::bench::figures $output idd_ma] [dict create second_state $second]]
    puts "operating point by $method"
    puts [narsize::bench::supply_line $idd $supply]
    puts "from the low state: $kind"
}
