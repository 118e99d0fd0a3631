package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases tau]
lappend auto_path [file join $root narsize]
package require narsize::tau

# GBW
test tau-read-gbw {the GBW table gives 27 points in hertz, other tables left alone} -body {
    set values [narsize::tau::read_gbw [file join $cases good.md]]
    list [dict size $values] [dict get $values {ss 1.32 85}]
} -result {27 40000000.0}

foreach {name message} {
    short {tau: the A2 report gives GBW at 26 points, not 27}
    garbled {tau: garbled GBW row: | tt | 1.2 | 85 | 4O |  |}
    nosection {tau: the A2 report gives GBW at 0 points, not 27}
    nan {tau: garbled GBW row: | tt | 1.2 | 85 | nan |  |}
    inf {tau: garbled GBW row: | tt | 1.2 | 85 | inf |  |}
    twice {tau: the A2 report gives GBW at tt, 1.2 V, 85 C twice}
} {
    test tau-read-gbw-$name "a report that is $name fails" -body {
        narsize::tau::read_gbw [file join $cases $name.md]
    } -returnCodes error -result $message
}

test tau-read-gbw-missing {a missing report fails} -body {
    narsize::tau::read_gbw [file join $cases nosuch.md]
} -returnCodes error -match glob -result {tau: no A2 report at *}

# MARKS
# tau::table and ota::cascade_window mark a point with narsize::filter::marks.
proc marks {peak_time residual} {
    narsize::filter::marks [dict create peak_time $peak_time residual $residual]
}

test tau-marks-peak-at-90 {a peak at 90 ns is in the window} -body {
    marks 90e-9 0.005
} -result {}

test tau-marks-peak-just-early {a peak at 89.99 ns is early} -body {
    marks 89.99e-9 0.005
} -result {{peak early}}

test tau-marks-peak-at-125 {a peak at 125 ns is in the window} -body {
    marks 125e-9 0.005
} -result {}

test tau-marks-peak-just-late {a peak at 125.01 ns is late} -body {
    marks 125.01e-9 0.005
} -result {{peak late}}

test tau-marks-residual-at-limit {a residual of 1 % is within the limit} -body {
    marks 100e-9 0.01
} -result {}

test tau-marks-residual-just-high {a residual of 1.001 % is high} -body {
    marks 100e-9 0.01001
} -result {{residual high}}

test tau-marks-both {an early peak and a high residual are both marked} -body {
    marks 80e-9 0.02
} -result {{peak early} {residual high}}

# TABLE
# With amplifiers far faster than the filter only the drift moves tau: 50 ns grows to 58.6 ns at
# -40 C, past the residual limit, and shrinks to 43.1 ns at 85 C, before the 90 ns peak.
proc fast {} {
    set values [dict create]
    foreach process {tt ss ff} {
        foreach vdd {1.08 1.2 1.32} {
            foreach temp {-40 27 85} {
                dict set values [list $process $vdd $temp] {1e13 1e13 1e13}
            }
        }
    }
    return $values
}

proc filter_of_50ns {} {
    narsize::filter::components [dict create g0 0.8 g1 2.5 g2 1.755 cf0 3e-12 c2a 2.5e-12 c2b 2e-12]
}

proc tau_at {rows point index} {
    foreach row $rows {
        if {[list [dict get $row process] [dict get $row vdd] [dict get $row temp]] eq $point} {
            return [lindex [dict get $row taus] $index]
        }
    }
    error "no row at $point"
}

test tau-marks {cold points are marked slow and hot ones early, from the resistor drift alone} -body {
    set rows [narsize::tau::table [filter_of_50ns] [fast]]
    set marks [dict create]
    foreach row $rows {
        dict set marks [dict get $row temp] [dict get $row marks]
    }
    list [dict get $marks -40] [dict get $marks 27] [dict get $marks 85]
} -result {{{residual high}} {} {{peak early}}}

test tau-amplifier-share {a 40 MHz A2 adds (1 + G2) / (2 pi GBW) to the last stage's tau} -body {
    set gbws [fast]
    dict set gbws {tt 1.2 27} {1e13 1e13 40e6}
    set tau [tau_at [narsize::tau::table [filter_of_50ns] $gbws] {tt 1.2 27} 2]
    set expected [expr {50e-9 * [narsize::resistor_model::factor 27] + 2.755 / (2 * acos(-1) * 40e6)}]
    expr {abs($tau - $expected) < 1e-12 ? "ok" : "$tau, not $expected"}
} -result ok

test tau-a0-pole {a 20 MHz A0 adds a pole of (1 + G0) / (2 pi GBW) and moves no integrator} -body {
    set gbws [fast]
    dict set gbws {ss 1.08 -40} {20e6 1e13 1e13}
    set rows [narsize::tau::table [filter_of_50ns] $gbws]
    list [format %.4f [expr {[tau_at $rows {ss 1.08 -40} 3] * 2 * acos(-1) * 20e6}]] \
        [expr {abs([tau_at $rows {ss 1.08 -40} 1] - 50e-9 * [narsize::resistor_model::factor -40]) < 1e-12}]
} -result {1.8000 1}

# STAGE GBW
# A stand-in predictor: A0 at 30 MHz and A1 at 20 MHz at tt, 10 % more at ss.
proc predictor {amplifier process vdd temp} {
    set base [dict get {a0 30e6 a1 20e6} $amplifier]
    dict create gbw_hz [expr {$process eq "ss" ? 1.1 * $base : $base}]
}

test tau-stage-gbws {each point takes A0's and A1's predicted GBW and A2's measured one} -body {
    set gbws [narsize::tau::stage_gbws {{tt 1.2 27} 40e6 {ss 1.08 -40} 45e6} predictor]
    dict map {point row} $gbws {lmap gbw $row {format %.4g [expr {$gbw / 1e6}]}}
} -result {{tt 1.2 27} {30 20 40} {ss 1.08 -40} {33 22 45}}

test tau-stage-gbws-nan {a predicted GBW that is not a number fails} -body {
    narsize::tau::stage_gbws {{tt 1.2 27} 40e6} {apply {{amplifier process vdd temp} {dict create gbw_hz nan}}}
} -returnCodes error -result {tau: the predicted GBW of a0 at tt, 1.2 V, 27 C is not a positive number: nan}

test tau-stage-gbws-zero {a predicted GBW of zero fails} -body {
    narsize::tau::stage_gbws {{tt 1.2 27} 40e6} {apply {{amplifier process vdd temp} {dict create gbw_hz 0}}}
} -returnCodes error -result {tau: the predicted GBW of a0 at tt, 1.2 V, 27 C is not a positive number: 0}

cleanupTests
