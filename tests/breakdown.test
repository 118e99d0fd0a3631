package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::breakdown

# RESPONSE FIGURES
# A two-pole gain of 60 dB with poles at 10 kHz and P2, sampled 20 points a decade from 10 Hz to 10 GHz
proc two_poles {p2 {gain 1000.0}} {
    set samples {}
    for {set k 0} {$k <= 180} {incr k} {
        set f [expr {10.0 * 10 ** ($k / 20.0)}]
        # 1 / ((1 + j f/p1)(1 + j f/p2))
        set a [expr {1.0 - $f * $f / (1e4 * $p2)}]
        set b [expr {$f / 1e4 + $f / $p2}]
        set magnitude [expr {$a * $a + $b * $b}]
        lappend samples $f [expr {$gain * $a / $magnitude}] [expr {-$gain * $b / $magnitude}]
    }
    return $samples
}

test breakdown-figures-two-poles {a gain of 60 dB with poles at 10 kHz and 100 MHz gives its GBW, second pole and phase} -body {
    set figures [narsize::breakdown::response_figures [two_poles 1e8]]
    list [format %.2f [dict get $figures aol_db]] [format %.2f [expr {[dict get $figures gbw_hz] / 1e6}]] \
        [format %.0f [expr {[dict get $figures p2_hz] / 1e6}]] [format %.0f [dict get $figures pm_deg]]
} -result {60.00 9.95 100 84}

test breakdown-figures-swapped {a second pole at 10 MHz instead of 100 MHz moves the phase at GBW by more than 20 degrees} -body {
    set near [narsize::breakdown::response_figures [two_poles 1e7]]
    set far [narsize::breakdown::response_figures [two_poles 1e8]]
    expr {[dict get $far pm_deg] - [dict get $near pm_deg] > 20}
} -result 1

test breakdown-figures-no-crossing {a gain that stays over 0 dB has no GBW and fails} -body {
    narsize::breakdown::response_figures [two_poles 1e12 1e9]
} -returnCodes error -result {breakdown: the open-loop gain does not fall through 0 dB}

test breakdown-figures-no-fall {a gain whose phase never falls 135 degrees has no second pole} -body {
    set samples {}
    foreach {f re im} [two_poles 1e8] {
        lappend samples $f [expr {hypot($re, $im)}] 0.0
    }
    dict get [narsize::breakdown::response_figures $samples] p2_hz
} -result {}

test breakdown-figures-empty {no samples fail} -body {
    narsize::breakdown::response_figures {}
} -returnCodes error -result {breakdown: no response}

# OPENED STAGE
set shaper_text [join {
    ".subckt shaper inp inn outp outn ibias vdd vss"
    "Xa0 sa0p sa0n oa0n oa0p vcm ibias_a0 vdd vss ota_a0"
    "Xa2 sa2p sa2n outp outn vcm ibias_a2 vdd vss ota_a2"
    ".ends shaper"
} \n]

test breakdown-opened {the stage's pins get a differential 1 V in series from its summing nodes, and its output nets are given} -body {
    lassign [narsize::breakdown::opened $shaper_text a0] text outputs
    list [lindex [split $text \n] 1] [lindex [split $text \n] 2] [lindex [split $text \n] 3] $outputs
} -result {{Xa0 pin_a0p pin_a0n oa0n oa0p vcm ibias_a0 vdd vss ota_a0} {vopen_a0p pin_a0p sa0p dc 0 ac 0.5} {vopen_a0n pin_a0n sa0n dc 0 ac 0.5 180} {oa0n oa0p}}

test breakdown-opened-missing {a shaper without the stage's instance fails} -body {
    narsize::breakdown::opened $shaper_text a1
} -returnCodes error -result {breakdown: the shaper has 0 instances xa1, not one}

test breakdown-opened-nets {an instance with a net missing fails} -body {
    narsize::breakdown::opened "Xa0 sa0p sa0n oa0n oa0p vcm ibias_a0 vdd ota_a0" a0
} -returnCodes error -result {breakdown: xa0 has 7 nets, not eight}

test breakdown-bench-net {a shaper port is the bench's net, an inner net is under xdut} -body {
    list [narsize::breakdown::bench_net outp] [narsize::breakdown::bench_net oa0n] [narsize::breakdown::bench_net vss]
} -result {outp xdut.oa0n 0}

# NGSPICE FIGURES
set devices [dict create driver_p {instance xdriver_p model sky130_fd_pr__nfet_01v8_lvt} \
    load_p {instance xload_p model sky130_fd_pr__pfet_01v8_lvt}]

proc stage_log {{extra ""}} {
    set lines [list "gain_start_db = 50" "gain_least_db = -30" "gain_after_db = -3.1" \
        "aol_db = 50" "relative_least = -150" "p2_hz = 2e8" "gbw_hz = 3e7" "pm_deg = 80"]
    foreach {device gds} {xdriver_p.msky130_fd_pr__nfet_01v8_lvt 2e-5 xload_p.msky130_fd_pr__pfet_01v8_lvt 3e-5} {
        lappend lines "@m.xdut.xa0.$device\[vds\] = 0.6" "@m.xdut.xa0.$device\[vdsat\] = -0.1" "@m.xdut.xa0.$device\[gds\] = $gds"
    }
    if {$extra ne ""} {
        lappend lines $extra
    }
    return [join $lines \n]
}

test breakdown-stage-figures {the figures, each device's VDS - VDSAT and the output resistance are read from the log} -body {
    set result [narsize::breakdown::stage_figures [stage_log] a0 $devices]
    list [dict get $result figures rout_kohm] [dict get $result margins]
} -result {20.0 {driver_p 0.5 load_p 0.5}}

test breakdown-stage-no-fall {where the phase never falls 135 degrees ngspice's second pole is empty} -body {
    dict get [narsize::breakdown::stage_figures [string map {"relative_least = -150" "relative_least = -96" "p2_hz = 2e8" ""} \
        [stage_log]] a0 $devices] figures p2_hz
} -result {}

test breakdown-stage-no-pole {a phase that falls 135 degrees without its second pole printed fails} -body {
    narsize::breakdown::stage_figures [string map {"p2_hz = 2e8" ""} [stage_log]] a0 $devices
} -returnCodes error -result {the run printed no p2_hz}

test breakdown-stage-missing {a device quantity not printed fails} -body {
    narsize::breakdown::stage_figures [string map {"\[gds\] = 3e-5" ""} [stage_log]] a0 $devices
} -returnCodes error -result {breakdown: ngspice printed no @m.xdut.xa0.xload_p.msky130_fd_pr__pfet_01v8_lvt[gds]}

test breakdown-stage-garbled {a device quantity printed as nan fails} -body {
    narsize::breakdown::stage_figures [string map {"\[gds\] = 3e-5" "\[gds\] = nan"} [stage_log]] a0 $devices
} -returnCodes error -result {breakdown: @m.xdut.xa0.xload_p.msky130_fd_pr__pfet_01v8_lvt[gds] is not a number: nan}

test breakdown-stage-twice {a device quantity printed twice fails} -body {
    narsize::breakdown::stage_figures [stage_log "@m.xdut.xa0.xdriver_p.msky130_fd_pr__nfet_01v8_lvt\[vds\] = 0.6"] a0 $devices
} -returnCodes error -result {breakdown: @m.xdut.xa0.xdriver_p.msky130_fd_pr__nfet_01v8_lvt[vds] printed twice}

test breakdown-tables-error {a point without an answer is named with its reason among the tables} -body {
    narsize::breakdown::tables [dict create {ff 1.32 -40} {error "no operating point of the shaper's"}]
} -result "### ff, 1.32 V, -40 °C\n\nNo figures: no operating point of the shaper's"

test breakdown-tables-signs {a distance keeps its sign, and a stage without a second pole has no distance} -body {
    set figures {aol_db 50.0 gbw_hz 2e7 p2_hz 3e8 pm_deg 80.0 rout_kohm 20.0}
    set model [dict create a0 [dict create figures [dict replace $figures gbw_hz 2.2e7] margins {}]]
    set bench [dict create a0 [dict create figures [dict replace $figures p2_hz "" aol_db 51.0] margins {}]]
    set devices $narsize::breakdown::devices
    set narsize::breakdown::devices {}
    try {
        set lines [split [narsize::breakdown::point_tables {tt 1.2 27} a0 $model $bench] \n]
    } finally {
        set narsize::breakdown::devices $devices
    }
    list [lindex $lines 4] [lindex $lines 5] [lindex $lines 6]
} -result {{| open-loop gain (dB, apart in dB) | A0 | 50 | 51 | -1.0 |} {| GBW (MHz, apart in %) | A0 | 22 | 20 | +10.0 |} {| second pole, 135 degrees of phase (MHz, apart in %) | A0 | 300 | none below 10 GHz |  |}}

# MODEL VOLTAGES
test breakdown-voltage {a node, or a difference of two nodes or vdd, of the model's operating point} -body {
    list [narsize::breakdown::voltage {v_fold 0.75 v_first 0.53} 1.2 v_first] \
        [narsize::breakdown::voltage {v_fold 0.75 v_first 0.53} 1.2 {vdd - v_fold}]
} -result {0.53 0.44999999999999996}

test breakdown-voltage-garbled {an expression that is no difference fails} -body {
    narsize::breakdown::voltage {v_fold 0.75} 1.2 {vdd + v_fold}
} -returnCodes error -result {breakdown: not a difference of voltages: vdd + v_fold}

# AGAINST NGSPICE
# The model's stage figures of the flow's sizing at tt, 27 C, 1.2 V against ngspice's, opened in the
# schematic: tight enough to catch a factor of 2 in GBW or a second pole swapped with the first.
test breakdown-against-ngspice {each stage's gain within 3 dB, GBW within 20 %, second pole within a factor of 2 and phase within 10 degrees} -body {
    set result [narsize::breakdown::run_point [file join $root design] [file join $root xschem] [file join $root build lut] \
        [makeDirectory against] {tt 1.2 27}]
    set problems {}
    foreach stage [dict get $result stages] {
        set model [dict get $result model $stage figures]
        set bench [dict get $result bench $stage figures]
        puts [format "%s: aol %.2f against %.2f dB, gbw %.4g against %.4g Hz, p2 %.4g against %.4g Hz, pm %.1f against %.1f deg" \
            $stage [dict get $model aol_db] [dict get $bench aol_db] [dict get $model gbw_hz] [dict get $bench gbw_hz] \
            [dict get $model p2_hz] [dict get $bench p2_hz] [dict get $model pm_deg] [dict get $bench pm_deg]]
        if {abs([dict get $model aol_db] - [dict get $bench aol_db]) > 3} {
            lappend problems "$stage aol"
        }
        if {abs([dict get $model gbw_hz] / [dict get $bench gbw_hz] - 1) > 0.2} {
            lappend problems "$stage gbw"
        }
        if {[dict get $model p2_hz] eq "" || [dict get $bench p2_hz] eq ""} {
            lappend problems "$stage p2 missing"
        } else {
            set ratio [expr {[dict get $model p2_hz] / [dict get $bench p2_hz]}]
            if {$ratio > 2 || $ratio < 0.5} {
                lappend problems "$stage p2"
            }
        }
        if {abs([dict get $model pm_deg] - [dict get $bench pm_deg]) > 10} {
            lappend problems "$stage pm"
        }
    }
    join $problems {, }
} -cleanup {
    removeDirectory against
} -result {}

cleanupTests
