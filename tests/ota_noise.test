package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::spice
set narsize::ota::folder [file join $root build lut]

# narsize's noise model of A2 against ngspice's .noise of A2's schematic in its stage, at tt, 27 C,
# 1.2 V, group by group where ngspice splits the noise by device.
set values [narsize::filter::from_counts [narsize::ota::read_filter [file join $root design filter.params]]]
set stage [narsize::ota::stage a2 $values]
set sizes [narsize::ota::sizes_of [narsize::ota_cell::read_params [file join $root design ota_a2.params]]]
set small [narsize::ota::small_signal $sizes tt 27]
set prediction [narsize::ota::predict_point a2 $sizes $stage tt 27]
set cc [expr {[dict get $sizes miller_units] * $narsize::ota::miller_unit}]
set pi2 [expr {2 * acos(-1)}]
lassign [narsize::ota::nodes $sizes $small $stage] c1 c2
set gm2 [dict get $small gm2]
set rz [dict get $sizes zero_resistance]
set z [expr {1.0 / ($pi2 * $cc * ($rz - 1.0 / $gm2))}]
set response {{aol gbw p2 z f} {
    set p1 [expr {$gbw / $aol}]
    set real 1.0
    set imag 0.0
    foreach {kind corner} [list pole $p1 pole $p2 zero $z] {
        set b [expr {$f / $corner}]
        if {$kind eq "zero"} {
            set r [expr {$real - $imag * $b}]
            set imag [expr {$real * $b + $imag}]
            set real $r
        } else {
            set m [expr {1 + $b * $b}]
            set r [expr {($real + $imag * $b) / $m}]
            set imag [expr {($imag - $real * $b) / $m}]
            set real $r
        }
    }
    list [expr {$aol * $real}] [expr {$aol * $imag}]
}}
set groups [narsize::ota::noise_groups $sizes $small $stage tt 27 [expr {10 ** ([dict get $prediction aol_db] / 20)}] \
    [dict get $prediction gbw_hz] [dict get $prediction p2_hz] $z $c2 $cc $response]

set folder [file join [temporaryDirectory] ota_noise]
dict with values {
    set deck [join [list "* A2 noise by device" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" ".temp 27" \
        ".include [file join $root xschem ota_a2.spice]" \
        "vdd vdd 0 1.2" "vcm vcm 0 0.6" "vsignal drive vcm dc 0 ac 1" "iref vdd ibias 10u" \
        "xdut inp inn outp outn vcm ibias vdd 0 ota_a2" \
        "r1p drive inp $r1b noisy=0" "r1n vcm inn $r1b noisy=0" \
        "r2p outn inp $r2b noisy=0" "r2n outp inn $r2b noisy=0" "c2p outn inp $c2b" "c2n outp inn $c2b" \
        "cloadp outp 0 0.4p" "cloadn outn 0 0.4p" ".option rshunt=1e12 itl1=500" \
        ".nodeset v(outp)=0.6 v(outn)=0.6 v(xdut.o1p)=0.5 v(xdut.o1n)=0.5 v(xdut.cms)=0.6" \
        ".control" "noise v(outp, outn) vsignal dec 20 1k 1g 1" "print all" ".endc" ".end"] \n]
}
try {
    set output [narsize::spice::batch $folder $deck]
} finally {
    file delete -force $folder
}

# ngspice's integrated noise of each device, in volts, summed in power by group.
set simulated [dict create]
foreach line [split $output \n] {
    set line [string trim $line]
    if {[regexp {^onoise_total = (\S+)$} $line -> value]} {
        dict set simulated total $value
        continue
    }
    if {![regexp {^onoise_total\.m\.xdut\.x([a-z_]+)\.msky130_fd_pr__\w+ = (\S+)$} $line -> device value]} {
        continue
    }
    set group other
    foreach {prefix name} {input_pair pair fold_source fold sink sink driver second load second} {
        if {[string match ${prefix}_* $device]} {
            set group $name
        }
    }
    dict set simulated $group [expr {([dict exists $simulated $group] ? [dict get $simulated $group] : 0.0) + $value ** 2}]
}

test ota-noise-parsed {ngspice printed the total and each group} -body {
    lsort [dict keys $simulated]
} -result {fold other pair second sink total}

set modelled_second [expr {sqrt([dict get $groups second] ** 2 + [dict get $groups output_node] ** 2)}]
foreach {group modelled} [list pair [dict get $groups pair] fold [dict get $groups fold] sink [dict get $groups sink] second $modelled_second] {
    puts [format "A2 noise at tt, 27 C, 1.2 V, %s: narsize %.1f uVrms, ngspice %.1f uVrms" $group \
        [expr {$modelled * 1e6}] [expr {sqrt([dict get $simulated $group]) * 1e6}]]
}
puts [format "A2 noise at tt, 27 C, 1.2 V, devices narsize leaves out: ngspice %.1f uVrms" [expr {sqrt([dict get $simulated other]) * 1e6}]]

test ota-noise-total {narsize's A2 output noise at tt, 27 C, 1.2 V is ngspice's within 30 %} -body {
    set simulated_total [expr {[dict get $simulated total] * 1e6}]
    set modelled [dict get $prediction noise_uv]
    puts [format "A2 noise at tt, 27 C, 1.2 V, total: narsize %.1f uVrms, ngspice %.1f uVrms" $modelled $simulated_total]
    expr {abs($modelled / $simulated_total - 1) <= 0.3 ? "ok" : "$modelled against $simulated_total"}
} -result ok

cleanupTests
