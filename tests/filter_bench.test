package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::filter
package require narsize::ota
package require narsize::shaper
package require narsize::bench

# The shaper's step and noise benches, run whole as signoff runs them, on the design's filter around
# ideal amplifiers, against narsize's own figures for the same unit counts. narsize's filter model
# takes the stages in the reference's order CR-RC-RC, where each resistor's noise passes the stages
# after it, so the stand-in takes that order too.
set counts [narsize::ota::read_filter [file join $root design filter.params]]
set predicted [narsize::filter::evaluate [narsize::filter::from_counts $counts]]
set folder [makeDirectory filter_bench]
set assembly [dict merge [narsize::shaper::read_assembly [file join $root design shaper.params]] {order cr-rc-rc}]
set netlist [makeFile [narsize::shaper::ideal_netlist $counts $assembly] ideal_shaper.spice $folder]

# Runs benches/NAME.tcl with the environment that signoff gives a command bench at tt and TEMP.
proc run_script {name temp} {
    set run [file join $::folder $name-$temp]
    file delete -force $run
    file mkdir $run
    set header [file join $run header.spice]
    set channel [open $header w]
    puts $channel [join [list "* tt temp=$temp vdd=1.2" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".option rshunt=1e12 itl1=500" ".temp $temp" ".param vdd=1.2"] \n]
    close $channel
    set saved [array get ::env SIGNOFF_*]
    try {
        array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $::netlist SIGNOFF_DIR $run \
            SIGNOFF_TEMP $temp SIGNOFF_VDD 1.2]
        return [exec tclsh [file join $::root benches $name.tcl]]
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
}

set step [narsize::bench::figures [run_script step 27] {peak_v peaking_ns residual_pct}]
set noise [dict create]
foreach temp {27 85} {
    dict set noise $temp [dict get [narsize::bench::figures [run_script noise $temp] noise_uv] noise_uv]
}

test filter-bench-peaking {the step bench's peaking time at 27 C is narsize's within 1 %} -body {
    set simulated [dict get $step peaking_ns]
    set expected [expr {[dict get $predicted peak_time] * 1e9}]
    puts [format "step bench on ideal amplifiers, peaking time at 27 C: bench %.2f ns, narsize %.2f ns" $simulated $expected]
    expr {abs($simulated / $expected - 1) <= 0.01 ? "ok" : "$simulated against $expected"}
} -result ok

test filter-bench-peak {the step bench's peak for a 1 V step at 27 C is narsize's within 1 %} -body {
    set simulated [dict get $step peak_v]
    set expected [dict get $predicted peak]
    puts [format "step bench on ideal amplifiers, peak at 27 C: bench %.4f V, narsize %.4f V" $simulated $expected]
    expr {abs($simulated / $expected - 1) <= 0.01 ? "ok" : "$simulated against $expected"}
} -result ok

test filter-bench-residual {the step bench's residual at 27 C is narsize's within 0.05 percentage point} -body {
    set simulated [dict get $step residual_pct]
    set expected [expr {[dict get $predicted residual] * 100}]
    puts [format "step bench on ideal amplifiers, residual at 27 C: bench %.3f %%, narsize %.3f %%" $simulated $expected]
    expr {abs($simulated - $expected) <= 0.05 ? "ok" : "$simulated against $expected"}
} -result ok

foreach temp {27 85} key {noise_27 noise_85} {
    test filter-bench-noise-$temp "the noise bench's resistor noise at $temp C is narsize's within 5 %" -body {
        set simulated [dict get $noise $temp]
        set expected [expr {[dict get $predicted $key] * 1e6}]
        puts [format "noise bench on ideal amplifiers at %s C: bench %.1f uVrms, narsize %.1f uVrms" $temp $simulated $expected]
        expr {abs($simulated / $expected - 1) <= 0.05 ? "ok" : "$simulated against $expected"}
    } -result ok
}

cleanupTests
