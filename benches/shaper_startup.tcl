set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::shaper_bench

narsize::bench::main shaper_startup {
    set cells [narsize::text::contents [dict get $settings netlist]]
    set outputs [dict create]
    foreach case {symmetric asymmetric} {
        set deck [narsize::bench::deck "shaper start-up, $case" [dict get $settings header] $cells \
            [narsize::shaper_bench::startup_circuit [expr {$case eq "asymmetric"}]] \
            [narsize::shaper_bench::startup_control] [dict get $settings temp]]
        dict set outputs $case [narsize::spice::batch [file join [dict get $settings folder] $case] $deck]
    }
    narsize::bench::print [narsize::shaper_bench::startup_figures $outputs]
}
