set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::shaper_bench

narsize::bench::main noise {
    set cells [narsize::text::contents [dict get $settings netlist]]
    set deck [narsize::bench::deck "shaper output noise" [dict get $settings header] $cells \
        [narsize::shaper_bench::noise_circuit] [narsize::shaper_bench::noise_control] [dict get $settings temp]]
    set output [narsize::spice::batch [file join [dict get $settings folder] noise] $deck]
    narsize::bench::print [narsize::bench::figures $output noise_uv]
}
