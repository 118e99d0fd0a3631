package require Tcl 8.6
package require narsize::text

namespace eval ::narsize::calibrate {
    # Figures corrected by the bench's ratio to the model's. The residual is corrected by the
    # difference, since a ratio of two small residuals can turn a limit that the model keeps into one
    # that it lets pass.
    variable ratios {peaking_ns peak_v noise_uv idd_ma}
    variable differences {residual_pct}
    # A round moves each variable by at most this share of its value, which search's step checks
    # hold, and the share is halved when a correction shifts by more than the second share (a
    # difference by that many percentage points).
    variable step 0.1
    variable shift 0.01
    # A round's sizing is confirmed when a fresh bench run agrees with its prediction this closely on
    # the peak and the peak time at every point.
    variable agreement 0.01
    variable agreed {peak_v peaking_ns}
}

# The correction at each point of the model's PREDICTIONS, each a dict of figures, from the benches'
# figures BENCHES at the same points: a dict by point of figure and {ratio R} or {difference D}.
# A point or figure that the benches lack stops the round and is named.
proc ::narsize::calibrate::corrections {predictions benches} {
    variable ratios
    variable differences
    set corrections [dict create]
    dict for {point predicted} $predictions {
        if {![dict exists $benches $point]} {
            error "calibrate: the benches have no run at [join $point {, }]"
        }
        set measured [dict get $benches $point]
        foreach figure [concat $ratios $differences] {
            foreach {source values} [list model $predicted benches $measured] {
                if {![dict exists $values $figure] || ![narsize::text::finite [dict get $values $figure]]} {
                    error "calibrate: the $source give no $figure at [join $point {, }]"
                }
            }
            set model [dict get $predicted $figure]
            set bench [dict get $measured $figure]
            if {$figure in $differences} {
                dict set corrections $point $figure [list difference [expr {$bench - $model}]]
            } elseif {$model == 0} {
                error "calibrate: the model's $figure is 0 at [join $point {, }], so it has no ratio"
            } else {
                dict set corrections $point $figure [list ratio [expr {double($bench) / $model}]]
            }
        }
    }
    return $corrections
}

# PREDICTIONS with each point's figures corrected by that point's own CORRECTIONS
proc ::narsize::calibrate::corrected {predictions corrections} {
    dict for {point predicted} $predictions {
        if {![dict exists $corrections $point]} {
            error "calibrate: no correction at [join $point {, }]"
        }
        dict for {figure correction} [dict get $corrections $point] {
            lassign $correction kind value
            set model [dict get $predicted $figure]
            dict set predictions $point $figure [expr {$kind eq "ratio" ? $model * $value : $model + $value}]
        }
    }
    return $predictions
}

# The step share for the next round: LIMIT halved where a correction moved by more than the shift
# between the rounds' corrections OLD and NEW.
proc ::narsize::calibrate::next_step {limit old new} {
    variable shift
    dict for {point figures} $new {
        dict for {figure correction} $figures {
            if {![dict exists $old $point $figure]} {
                continue
            }
            lassign $correction kind value
            set before [lindex [dict get $old $point $figure] 1]
            set moved [expr {$kind eq "ratio" ? abs($value / $before - 1) : abs($value - $before)}]
            if {$moved > $shift} {
                return [expr {$limit / 2.0}]
            }
        }
    }
    return $limit
}

# Each point and figure of FIGURES with the share by which a fresh bench run BENCHES lies from the
# round's corrected PREDICTIONS there.
proc ::narsize::calibrate::shares_apart {predictions benches figures} {
    set shares {}
    dict for {point predicted} $predictions {
        foreach figure $figures {
            if {![dict exists $benches $point $figure]} {
                error "calibrate: the benches give no $figure at [join $point {, }]"
            }
            set bench [dict get $benches $point $figure]
            lappend shares [list $point $figure [expr {([dict get $predicted $figure] - $bench) / $bench}]]
        }
    }
    return $shares
}

# The points and figures where a fresh bench run BENCHES lies farther than the agreement from the
# round's corrected PREDICTIONS, each as point, figure and share apart; empty when the round agrees.
proc ::narsize::calibrate::disagreements {predictions benches} {
    variable agreement
    variable agreed
    set found {}
    foreach share [shares_apart $predictions $benches $agreed] {
        if {abs([lindex $share 2]) > $agreement} {
            lappend found $share
        }
    }
    return $found
}

# The largest share by which a fresh bench run BENCHES lies from the round's corrected PREDICTIONS
# in FIGURE at any point.
proc ::narsize::calibrate::measured_error {predictions benches figure} {
    set largest ""
    foreach share [shares_apart $predictions $benches [list $figure]] {
        set apart [expr {abs([lindex $share 2])}]
        if {$largest eq "" || $apart > $largest} {
            set largest $apart
        }
    }
    if {$largest eq ""} {
        error "calibrate: no predictions to measure the $figure error by"
    }
    return $largest
}

# FILE
# The calibration that search reads: the step share, the peak's error measured against the last
# round's prediction where there was one, and the corrections by point.
proc ::narsize::calibrate::file_text {step corrections header {peak_error ""}} {
    set lines [list "# $header" [list step $step]]
    if {$peak_error ne ""} {
        lappend lines [list peak_error $peak_error]
    }
    dict for {point figures} $corrections {
        lappend lines [list point $point $figures]
    }
    return [join $lines \n]
}

proc ::narsize::calibrate::read_file {path} {
    variable ratios
    variable differences
    if {![file isfile $path]} {
        error "calibrate: no calibration $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set step ""
    set peak_error ""
    set corrections [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {lindex $line 0} head]} {
            error "$path:$number: not a list: $line"
        }
        if {$head eq "step" && [llength $line] == 2 && [narsize::text::finite [lindex $line 1]] \
                && [lindex $line 1] > 0 && [lindex $line 1] <= 1} {
            set step [lindex $line 1]
            continue
        }
        if {$head eq "peak_error" && [llength $line] == 2 && [narsize::text::finite [lindex $line 1]] \
                && [lindex $line 1] >= 0 && [lindex $line 1] < 0.5} {
            set peak_error [lindex $line 1]
            continue
        }
        if {$head ne "point" || [llength $line] != 3 || [llength [lindex $line 1]] != 3} {
            error "$path:$number: neither a step share of at most 1, a peak error under 0.5 nor a point's corrections: $line"
        }
        set figures [lindex $line 2]
        if {[catch {dict size $figures}]} {
            error "$path:$number: the corrections are no dict: $line"
        }
        foreach figure [concat $ratios $differences] {
            set kind [expr {$figure in $ratios ? "ratio" : "difference"}]
            if {![dict exists $figures $figure] || [llength [dict get $figures $figure]] != 2
                    || [lindex [dict get $figures $figure] 0] ne $kind
                    || ![narsize::text::finite [lindex [dict get $figures $figure] 1]]} {
                error "$path:$number: no $kind for $figure: $line"
            }
        }
        dict set corrections [lindex $line 1] $figures
    }
    if {$step eq ""} {
        error "$path: no step share"
    }
    if {![dict size $corrections]} {
        error "$path: no point's corrections"
    }
    return [dict create step $step peak_error $peak_error corrections $corrections]
}

package provide narsize::calibrate 0.1
