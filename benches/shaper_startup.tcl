set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::shaper_bench

narsize::bench::main shaper_startup {
    set cells [narsize::text::contents [dict get $settings netlist]]
    set outputs [dict create]
    foreach case {symmetric asymmetric} {
        set deck [narsize::bench::deck "shaper start-up, $case" [dict get $settings header] $cells \
            [narsize::shaper_bench::startup_circuit [expr {$case eq "asymmetric"}] "" \
                [dict get $narsize::shaper_bench::kick_rails $case]] \
            [narsize::shaper_bench::startup_control 1] [dict get $settings temp]]
        dict set outputs $case [narsize::spice::batch [file join [dict get $settings folder] $case] $deck]
    }
    lassign [narsize::shaper_bench::kick_figures $outputs [dict get $settings vdd]] kicks kinds
    narsize::bench::print [dict merge [narsize::shaper_bench::startup_figures $outputs] $kicks]
    puts "after each kick: [join $kinds {; }]"
}
