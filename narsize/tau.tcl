package require Tcl 8.6
package require narsize::filter
package require narsize::resistor_model
package require narsize::text

namespace eval ::narsize::tau {}

# GBW
# Reads the GBW table of A2's report: rows of process, VDD, temperature and MHz.
proc ::narsize::tau::read_gbw {path} {
    if {![file exists $path]} {
        error "tau: no A2 report at $path"
    }
    set text [narsize::text::contents $path]
    set inside 0
    set values [dict create]
    foreach line [split $text \n] {
        if {[string match "### *" $line]} {
            set inside [expr {[string trim $line] eq "### GBW"}]
            continue
        }
        if {!$inside || ![string match "|*" $line] || [string match "|---*" $line] || [string match "| process*" $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] < 4} {
            error "tau: garbled GBW row: $line"
        }
        lassign $cells process vdd temp gbw
        foreach value [list $vdd $temp $gbw] {
            if {![narsize::text::finite $value]} {
                error "tau: garbled GBW row: $line"
            }
        }
        set point [list $process [format %g $vdd] [format %g $temp]]
        if {[dict exists $values $point]} {
            error "tau: the A2 report gives GBW at $process, [format %g $vdd] V, [format %g $temp] C twice"
        }
        dict set values $point [expr {$gbw * 1e6}]
    }
    if {[dict size $values] != 27} {
        error "tau: the A2 report gives GBW at [dict size $values] points, not 27"
    }
    return $values
}

# GBW of A0, A1 and A2 at each point of MEASURED, A2's GBW after extraction: A0's and A1's are the
# sizer's predictions for their params, which leave out the supply.
proc ::narsize::tau::stage_gbws {measured predictor} {
    set gbws [dict create]
    dict for {point a2} $measured {
        lassign $point process vdd temp
        set row {}
        foreach amplifier {a0 a1} {
            set predicted [dict get [{*}$predictor $amplifier $process $vdd $temp] gbw_hz]
            if {![narsize::text::finite $predicted] || $predicted <= 0} {
                error "tau: the predicted GBW of $amplifier at $process, $vdd V, $temp C is not a positive number: $predicted"
            }
            lappend row $predicted
        }
        dict set gbws $point [lappend row $a2]
    }
    return $gbws
}

# TABLE
# At each point, each stage's tau is its RC product with the resistor drift, and the amplifiers add
# (1 + G) / (2 pi GBW): to the integrators' taus, and as a pole of its own after A0.
proc ::narsize::tau::table {values gbws} {
    set both [narsize::filter::evaluate_design $values]
    set design [dict get $both design]
    set gains [list [dict get $design g0] [dict get $design g1] [dict get $design g2]]
    set rc [dict get $both taus]
    set rows {}
    dict for {point stage_gbw} $gbws {
        lassign $point process vdd temp
        set drift [narsize::resistor_model::factor $temp]
        set shares [lmap gain $gains bandwidth $stage_gbw {expr {(1 + $gain) / (2 * acos(-1) * $bandwidth)}}]
        set taus [list [expr {[lindex $rc 0] * $drift}] \
            [expr {[lindex $rc 1] * $drift + [lindex $shares 1]}] \
            [expr {[lindex $rc 2] * $drift + [lindex $shares 2]}] [lindex $shares 0]]
        set figures [narsize::filter::figures 1.0 $taus]
        set marks [narsize::filter::marks $figures]
        lappend rows [dict create process $process vdd $vdd temp $temp drift $drift \
            stage_gbw $stage_gbw taus $taus peak_time [dict get $figures peak_time] \
            residual [dict get $figures residual] marks $marks]
    }
    return $rows
}

proc ::narsize::tau::format_table {rows} {
    set lines [list "| process | VDD (V) | T (°C) | k(T) | A0, A1, A2 GBW (MHz) | A0 pole, τ1, τ2 (ns) | peak (ns) | residual (%) | |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set taus [dict get $row taus]
        lappend lines [format "| %s | %s | %s | %.3f | %s | %.1f, %.1f, %.1f | %.1f | %.2f | %s |" \
            [dict get $row process] [dict get $row vdd] [dict get $row temp] [dict get $row drift] \
            [join [lmap gbw [dict get $row stage_gbw] {format %.1f [expr {$gbw / 1e6}]}] ", "] \
            [expr {[lindex $taus 3] * 1e9}] [expr {[lindex $taus 1] * 1e9}] [expr {[lindex $taus 2] * 1e9}] \
            [expr {[dict get $row peak_time] * 1e9}] [expr {[dict get $row residual] * 100}] \
            [join [dict get $row marks] ", "]]
    }
    return [join $lines \n]
}

package provide narsize::tau 0.1
