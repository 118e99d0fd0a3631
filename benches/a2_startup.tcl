set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::amp_bench

narsize::bench::main a2_startup {
    set cells [narsize::text::contents [dict get $settings netlist]]
    set counts [narsize::amp_bench::design_counts $root]
    set errors {}
    foreach case {symmetric asymmetric} {
        set deck [narsize::bench::deck "A2 power-up in its shaper stage, $case" [dict get $settings header] $cells \
            [narsize::amp_bench::startup_circuit $counts [expr {$case eq "asymmetric"}]] \
            [narsize::amp_bench::startup_control] [dict get $settings temp]]
        set output [narsize::spice::batch [file join [dict get $settings folder] $case] $deck]
        lappend errors [narsize::amp_bench::startup_figures $output]
    }
    narsize::bench::print [narsize::amp_bench::startup_worst {*}$errors]
}
