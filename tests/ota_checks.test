package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::compare
set narsize::ota::folder [file join $root build lut]

# The sizer's predictions for A0, A1 and A2 at tt, 27 C, 1.2 V against the amplifiers' own benches
# in their stages, on the generated schematics, each figure within its tolerance in narsize::compare:
# the open-loop gain within 3 dB, GBW, phase margin and noise within 30 %, the stage's time constant
# within 5 %, the supply current and the input device and driver currents within 10 %.
set subcircuits [dict create]
foreach amplifier {a0 a1 a2} {
    set params [narsize::ota_cell::read_params [file join $root design ota_$amplifier.params]]
    dict set subcircuits $amplifier [narsize::ota_cell::netlist $params ota_$amplifier]
}
set network [narsize::filter::from_counts [narsize::ota::read_filter [file join $root design filter.params]]]
set order [dict get [narsize::shaper::read_assembly [file join $root design shaper.params]] order]
set folder [makeDirectory ota_checks]
set here [pwd]
cd $root
try {
    set outcome [narsize::compare::sweep $folder 3 {a0 a1 a2} {{tt 1.2 27}} $subcircuits $network \
        ::narsize::ota::predict [list [file join $root signoff frontend.toml] [file join $root signoff frontend.limits.toml]] $order]
} finally {
    cd $here
}
removeDirectory ota_checks

test ota-checks-ran {every bench ran} -body {
    dict get $outcome failures
} -result {}

foreach amplifier {a0 a1 a2} {
    set measured [dict get $outcome figures [list $amplifier {tt 1.2 27}]]
    set predicted [narsize::ota::predict $amplifier tt 1.2 27 $root]
    foreach figure $narsize::compare::figures {
        lassign [dict get $narsize::compare::tolerances $figure] kind limit
        set within [expr {$kind eq "dB" ? "$limit dB" : "[expr {round($limit * 100)}] %"}]
        test ota-check-$figure-$amplifier "$amplifier's predicted $figure at tt, 27 C, 1.2 V is ngspice's within $within" -body {
            set value [dict get $measured $figure]
            set guess [dict get $predicted $figure]
            puts [format "%s %s at tt, 27 C, 1.2 V: predicted %.4g, ngspice %.4g" $amplifier $figure $guess $value]
            narsize::compare::agreement $figure $guess $value
        } -result ok
    }
}

cleanupTests
