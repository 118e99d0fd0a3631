package require Tcl 8.6
package require narsize::filter
package require narsize::lut
package require narsize::resistor_model
package require narsize::text

namespace eval ::narsize::tau {
    # A2's input pair: 26 uA in 40 um of nfet_03v3_nvt at L = 0.5 um and a VDS near 0.2 V.
    variable pair [dict create length 0.5 vds 0.15 density 0.65e-6]
    variable reference {tt 1.2 27}
}

# GBW
# Reads the GBW table of A2's report: rows of process, VDD, temperature and MHz.
proc ::narsize::tau::read_gbw {path} {
    if {![file exists $path]} {
        error "tau: no A2 report at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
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

# gm/ID of the native pair at a corner and temperature, at A2's current density.
proc ::narsize::tau::pair_gm_id {folder process temp} {
    variable pair
    set table [narsize::lut::load $folder nfet_03v3_nvt $process $temp]
    return [narsize::lut::look_up $table gm_id -l [dict get $pair length] -vds [dict get $pair vds] \
        -id_w [dict get $pair density]]
}

# TABLE
# At each point, each stage's tau is its RC product with the resistor drift, and the amplifiers add
# (1 + G) / (2 pi GBW): to the integrators' taus, and as a pole of its own after A0.
proc ::narsize::tau::table {values gbw folder} {
    variable reference
    set design [dict get [narsize::filter::evaluate_design $values] design]
    set gains [list [dict get $design g0] [dict get $design g1] [dict get $design g2]]
    set rc [dict get [narsize::filter::evaluate_design $values] taus]
    lassign $reference ref_process ref_vdd ref_temp
    set reference_gbw [dict get $gbw $reference]
    set reference_gm_id [pair_gm_id $folder $ref_process $ref_temp]
    set rows {}
    dict for {point measured} $gbw {
        lassign $point process vdd temp
        set drift [narsize::resistor_model::factor $temp]
        set scaled [expr {$reference_gbw * [pair_gm_id $folder $process $temp] / $reference_gm_id}]
        # A0 and A1 are not sized yet: they take A2's GBW at tt, 27 C, 1.2 V, scaled by the pair's gm/ID.
        set stage_gbw [list $scaled $scaled $measured]
        set shares [lmap gain $gains bandwidth $stage_gbw {expr {(1 + $gain) / (2 * acos(-1) * $bandwidth)}}]
        set taus [list [expr {[lindex $rc 0] * $drift}] \
            [expr {[lindex $rc 1] * $drift + [lindex $shares 1]}] \
            [expr {[lindex $rc 2] * $drift + [lindex $shares 2]}] [lindex $shares 0]]
        set figures [narsize::filter::figures 1.0 $taus]
        set marks [narsize::filter::marks $figures]
        lappend rows [dict create process $process vdd $vdd temp $temp drift $drift a2_gbw $measured \
            stage_gbw $stage_gbw taus $taus peak_time [dict get $figures peak_time] \
            residual [dict get $figures residual] marks $marks]
    }
    return $rows
}

proc ::narsize::tau::format_table {rows} {
    set lines [list "| process | VDD (V) | T (°C) | k(T) | A2 GBW (MHz) | A0, A1 GBW (MHz) | τ1, τ2 (ns) | peak (ns) | residual (%) | |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set taus [dict get $row taus]
        lappend lines [format "| %s | %s | %s | %.3f | %.1f | %.1f | %.1f, %.1f | %.1f | %.2f | %s |" \
            [dict get $row process] [dict get $row vdd] [dict get $row temp] [dict get $row drift] \
            [expr {[dict get $row a2_gbw] / 1e6}] [expr {[lindex [dict get $row stage_gbw] 0] / 1e6}] \
            [expr {[lindex $taus 1] * 1e9}] [expr {[lindex $taus 2] * 1e9}] \
            [expr {[dict get $row peak_time] * 1e9}] [expr {[dict get $row residual] * 100}] \
            [join [dict get $row marks] ", "]]
    }
    return [join $lines \n]
}

package provide narsize::tau 0.1
