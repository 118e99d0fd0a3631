set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::shaper_bench

narsize::bench::main noise {
    set cells [narsize::text::contents [dict get $settings netlist]]
    lassign [narsize::shaper_bench::solve $settings $cells [narsize::shaper_bench::noise_circuit] \
        [narsize::shaper_bench::noise_analysis] noise] - output method - supply idd
    narsize::bench::print [narsize::bench::figures $output noise_uv]
    puts "operating point by $method"
    puts [narsize::bench::supply_line $idd $supply]
}
