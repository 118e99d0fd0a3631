set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::amp_bench

narsize::bench::main a2_noise {
    set cells [narsize::text::contents [dict get $settings netlist]]
    set counts [narsize::ota::read_filter [file join $root design filter.params]]
    set circuit [narsize::amp_bench::noise_circuit $counts]
    set deck [narsize::bench::deck "A2 output noise in its shaper stage, the stage's resistors noiseless" \
        [dict get $settings header] $cells $circuit [narsize::amp_bench::noise_control] [dict get $settings temp]]
    set deck [narsize::amp_bench::quiet $deck [narsize::amp_bench::stage_resistors [split $circuit \n]]]
    set output [narsize::spice::batch [file join [dict get $settings folder] a2_noise] $deck]
    narsize::bench::print [narsize::amp_bench::noise_figures $output]
}
