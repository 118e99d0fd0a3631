package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::filter
package require narsize::resistor_model
package require narsize::spice

# The default optimum in kit resistor segments and MIM units around ideal amplifiers, through the
# resistor model, against narsize's own figures for its rounded design.
set result [narsize::filter::optimise 19.8e-12 0.8]
set rounded [dict get $result rounded]
set netlist [narsize::filter::bench_netlist [dict get $result counts]]

proc run_bench {temp} {
    set body [narsize::resistor_model::add_companions $::netlist $temp]
    set deck [join [list "* filter bench at $temp C" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" ".temp $temp" \
        "vinp inp 0 dc 0 ac 0.5 pwl(0 0 10n 0 11n 0.5)" "einn inn 0 inp 0 -1" $body \
        ".control" "noise v(o2p, o2n) vinp dec 10 1k 1g" "let noise_uv = onoise_total * 1e6" \
        {echo "noise_uv = $&noise_uv"} "tran 0.1n 700n" "let out = v(o2n) - v(o2p)" \
        "meas tran peak max out" "meas tran peak_at max_at out" \
        "let peaking_ns = (peak_at - 10.5e-9) * 1e9" {echo "peaking_ns = $&peaking_ns"} \
        "meas tran late find out at=564.5n" "let residual_pct = 100 * late / peak" \
        {echo "residual_pct = $&residual_pct"} ".endc" ".end"] \n]
    set folder [file join [temporaryDirectory] filter_bench_$temp]
    try {
        set output [narsize::spice::batch $folder $deck]
    } finally {
        file delete -force $folder
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(noise_uv|peaking_ns|residual_pct) = (\S+)$} [string trim $line] -> name value]} {
            dict set values $name $value
        }
    }
    foreach name {noise_uv peaking_ns residual_pct} {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "filter bench at $temp C printed no $name"
        }
    }
    return $values
}

set runs [dict create 27 [run_bench 27] 85 [run_bench 85]]

foreach temp {27 85} key {noise_27 noise_85} {
    test filter-bench-noise-$temp "the bench's resistor noise at $temp C is narsize's within 5 %" -body {
        set simulated [dict get $runs $temp noise_uv]
        set predicted [expr {[dict get $rounded $key] * 1e6}]
        puts [format "filter bench noise at %s C: bench %.1f uVrms, narsize %.1f uVrms" $temp $simulated $predicted]
        expr {abs($simulated / $predicted - 1) <= 0.05 ? "ok" : "$simulated against $predicted"}
    } -result ok
}

test filter-bench-peaking {the bench's peaking time at 27 C is narsize's within 2 %} -body {
    set simulated [dict get $runs 27 peaking_ns]
    set predicted [expr {[dict get $rounded peak_time] * 1e9}]
    puts [format "filter bench peaking time at 27 C: bench %.2f ns, narsize %.2f ns" $simulated $predicted]
    expr {abs($simulated / $predicted - 1) <= 0.02 ? "ok" : "$simulated against $predicted"}
} -result ok

test filter-bench-residual {the bench's residual at 27 C is narsize's within 0.1 percentage point} -body {
    set simulated [dict get $runs 27 residual_pct]
    set predicted [expr {[dict get $rounded residual] * 100}]
    puts [format "filter bench residual at 27 C: bench %.3f %%, narsize %.3f %%" $simulated $predicted]
    expr {abs($simulated - $predicted) <= 0.1 ? "ok" : "$simulated against $predicted"}
} -result ok

cleanupTests
