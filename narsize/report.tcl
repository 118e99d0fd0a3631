package require Tcl 8.6
package require narsize::text
package require json

namespace eval ::narsize::report {}

# CONFIGURATION
# Reads the [[corner]] and [[spec]] tables of signoff configurations. Only flat keys with numbers,
# strings, booleans and arrays are read; anything else in those tables is kept as text.
proc ::narsize::report::read_tables {paths} {
    set tables {}
    foreach path $paths {
        set current ""
        foreach entry [narsize::text::lines $path] {
            lassign $entry number line
            if {[regexp {^\[\[(\w+)\]\]$} $line -> kind]} {
                if {$current ne ""} {
                    lappend tables $current
                }
                set current [dict create kind $kind]
                continue
            }
            if {[regexp {^\[} $line]} {
                if {$current ne ""} {
                    lappend tables $current
                }
                set current ""
                continue
            }
            if {$current eq ""} {
                continue
            }
            if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
                error "$path:$number: cannot read the line: $line"
            }
            set value [string trim $value]
            if {[regexp {^"(.*)"$} $value -> inner]} {
                set value $inner
            } elseif {[regexp {^\[(.*)\]$} $value -> inner]} {
                set value [lmap item [split $inner ,] {string trim [string trim $item] \"}]
            }
            dict set current $key $value
        }
        if {$current ne ""} {
            lappend tables $current
        }
    }
    return $tables
}

proc ::narsize::report::tables_of {tables kind} {
    lmap table $tables {
        if {[dict get $table kind] ne $kind} continue
        set table
    }
}

# A row's name is its own. A file given as both configuration and limits gives its rows twice,
# alike, and they are read once.
proc ::narsize::report::spec_rows {tables} {
    set rows {}
    set named [dict create]
    foreach row [tables_of $tables spec] {
        if {![dict exists $row name]} {
            error "a \[\[spec\]\] row without a name: $row"
        }
        set name [dict get $row name]
        if {[dict exists $named $name]} {
            if {[dict get $named $name] ne $row} {
                error "two \[\[spec\]\] rows are named $name"
            }
            continue
        }
        dict set named $name $row
        lappend rows $row
    }
    return $rows
}

# RUNS
# A run folder is CORNER, then _temp_T and _vdd_V where the bench ran away from the corner's own values.
proc ::narsize::report::point {folder corners} {
    if {![regexp {^([a-z]+)(?:_temp_(-?[0-9.]+))?(?:_vdd_([0-9.]+))?$} $folder -> name temp vdd]} {
        error "run folder $folder is not a corner and point"
    }
    set corner ""
    foreach candidate $corners {
        if {[dict get $candidate name] eq $name} {
            set corner $candidate
        }
    }
    if {$corner eq ""} {
        error "run folder $folder names no corner of the configuration"
    }
    if {$temp eq ""} {
        set temp [dict get $corner temp]
    }
    if {$vdd eq ""} {
        set vdd [dict get $corner vdd]
    }
    return [list [dict get $corner process] [format %g $vdd] [format %g $temp]]
}

# Figures are lines NAME = NUMBER. A name given twice, or a value that is no number, fails.
proc ::narsize::report::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "figure $name printed twice"
        }
        if {![narsize::text::finite $value]} {
            error "figure $name is not a number: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# Gives a dict from point {process vdd temp} to the value of FIGURE in each run of BENCH.
proc ::narsize::report::values {folder bench figure corners} {
    set runs [glob -nocomplain -directory [file join $folder $bench] -type d *]
    if {![llength $runs]} {
        error "no run of bench $bench in $folder"
    }
    set values [dict create]
    foreach run [lsort $runs] {
        set log ""
        foreach name {run.log command.log} {
            if {[file exists [file join $run $name]]} {
                set log [file join $run $name]
            }
        }
        if {$log eq ""} {
            error "run $run has no log"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        set printed [figures $text]
        if {![dict exists $printed $figure]} {
            error "run $run printed no $figure"
        }
        # A row held at one corner's own point runs there again; both runs must agree.
        set where [point [file tail $run] $corners]
        set value [dict get $printed $figure]
        if {[dict exists $values $where] && [dict get $values $where] != $value} {
            error "runs at $where printed $figure as [dict get $values $where] and $value"
        }
        dict set values $where $value
    }
    return $values
}

# WORST
# The worst value is the least against a minimum, the greatest against a maximum,
# and the farthest from the middle against both. Ties keep the first point.
proc ::narsize::report::worst {values row} {
    set worst ""
    set badness ""
    dict for {point value} $values {
        if {[dict exists $row min] && [dict exists $row max]} {
            set score [expr {abs($value - ([dict get $row min] + [dict get $row max]) / 2.0)}]
        } elseif {[dict exists $row min]} {
            set score [expr {-$value}]
        } elseif {[dict exists $row max]} {
            set score $value
        } else {
            return ""
        }
        if {$badness eq "" || $score > $badness} {
            set badness $score
            set worst $point
        }
    }
    return $worst
}

# Whether ROW holds at POINT. A row holds at its corners, or at all, and at the supplies and
# temperatures of its at table; where that table is silent, at the corner's own value.
proc ::narsize::report::applies {row point corners} {
    lassign $point process vdd temp
    set at [expr {[dict exists $row at] ? [dict get $row at] : ""}]
    foreach corner $corners {
        if {[dict exists $row corners] && [dict get $corner name] ni [dict get $row corners]} {
            continue
        }
        if {[dict get $corner process] ne $process} {
            continue
        }
        set held 1
        foreach {key value} [list vdd $vdd temp $temp] {
            if {[regexp "$key\\s*=\\s*(\\\[\[^\\\]\]*\\\]|\[-0-9.\]+)" $at -> allowed]} {
                set allowed [lmap item [split [string trim $allowed {[]}] ,] {format %g [string trim $item]}]
            } else {
                set allowed [list [format %g [dict get $corner $key]]]
            }
            if {$value ni $allowed} {
                set held 0
            }
        }
        if {$held} {
            return 1
        }
    }
    return 0
}

# VERDICTS
# Signoff judges a binding row as an item of its spec check, and a stretch row only in a note
# "stretch row NAME, STATUS: ...". Gives a dict from row name to pass, miss or signoff's own word
# for anything else, such as "not measured".
proc ::narsize::report::verdicts {path} {
    if {![file exists $path]} {
        error "no signoff report at $path"
    }
    set text [narsize::text::contents $path]
    # json2dict takes trailing text after the first value, and validate passes some truncated files.
    if {[catch {json::validate $text} valid] || !$valid || [catch {json::json2dict $text} report]} {
        error "$path: not JSON"
    }
    if {[catch {dict get $report checks spec items} items] || [catch {dict get $report checks spec notes} notes]} {
        error "$path: no spec check with items and notes"
    }
    set judged {}
    set schematic {}
    foreach item $items {
        if {[catch {dict get $item name} name] || [catch {dict get $item status} status]} {
            error "$path: a spec item without a name and status: $item"
        }
        set verdict [expr {$status eq "fail" ? "miss" : $status}]
        # A cell without a layout fails its row's item, and signoff holds the schematic to ROW/schematic.
        if {[regexp {^(\w+)/schematic$} $name -> row]} {
            lappend schematic $row "$verdict on the schematic"
        } else {
            lappend judged $name $verdict
        }
    }
    foreach note $notes {
        if {[regexp {^stretch row (\w+), ([^:]+)} $note -> name status]} {
            set words [dict create met pass missed miss "met on the schematic" "pass on the schematic" \
                "missed on the schematic" "miss on the schematic"]
            lappend judged $name [expr {[dict exists $words $status] ? [dict get $words $status] : $status}]
        }
    }
    set verdicts [dict create]
    foreach {name verdict} $judged {
        if {[dict exists $verdicts $name]} {
            error "$path: row $name is judged twice"
        }
        dict set verdicts $name $verdict
    }
    foreach {name verdict} $schematic {
        if {[dict exists $verdicts $name] && [dict get $verdicts $name] ni {miss}} {
            error "$path: row $name has a schematic item beside a verdict of [dict get $verdicts $name]"
        }
        dict set verdicts $name $verdict
    }
    return $verdicts
}

proc ::narsize::report::verdict {verdicts row} {
    set name [dict get $row name]
    if {![dict exists $verdicts $name]} {
        error "signoff's report judges no row $name"
    }
    set verdict [dict get $verdicts $name]
    if {$verdict ni {pass miss "pass on the schematic" "miss on the schematic"}} {
        error "signoff's report gives row $name as $verdict, neither a pass nor a miss"
    }
    return $verdict
}

# TABLE
# Points in the configuration's corner order, then by supply, then by temperature.
proc ::narsize::report::compare {order first second} {
    lassign $first process_a vdd_a temp_a
    lassign $second process_b vdd_b temp_b
    set by_process [expr {[lsearch -exact $order $process_a] - [lsearch -exact $order $process_b]}]
    if {$by_process != 0} {
        return $by_process
    }
    if {$vdd_a != $vdd_b} {
        return [expr {$vdd_a < $vdd_b ? -1 : 1}]
    }
    if {$temp_a != $temp_b} {
        return [expr {$temp_a < $temp_b ? -1 : 1}]
    }
    return 0
}

# The verdicts beside the targets are signoff's, one a row. The table marks the worst point of each
# row among the points where that row holds.
proc ::narsize::report::table {title unit values rows corners verdicts} {
    if {[llength $rows] != [llength $verdicts]} {
        error "the table of $title has [llength $rows] rows and [llength $verdicts] verdicts"
    }
    set lines [list "### $title" ""]
    set marks [dict create]
    foreach row $rows verdict $verdicts {
        set judged [dict create]
        dict for {point value} $values {
            if {[applies $row $point $corners]} {
                dict set judged $point $value
            }
        }
        set worst [expr {[dict size $judged] ? [worst $judged $row] : ""}]
        if {$worst ne ""} {
            dict lappend marks $worst [dict get $row name]
        }
        set bounds {}
        if {[dict exists $row min]} {
            lappend bounds "at least [dict get $row min] $unit"
        }
        if {[dict exists $row max]} {
            lappend bounds "at most [dict get $row max] $unit"
        }
        lappend lines "Target: [join $bounds { and }], row `[dict get $row name]`. Signoff's verdict: $verdict." ""
    }
    if {![llength $rows]} {
        lappend lines "No target." ""
    }
    lappend lines "| process | VDD (V) | T (°C) | $title ($unit) | |" "|---|---|---|---|---|"
    set order [lmap corner $corners {dict get $corner process}]
    set points [lsort -command [list ::narsize::report::compare $order] [dict keys $values]]
    foreach point $points {
        lassign $point process vdd temp
        set value [dict get $values $point]
        set mark ""
        if {[dict exists $marks $point]} {
            set mark [expr {[llength $rows] == 1 ? "worst" : "worst of [names [dict get $marks $point]]"}]
        }
        lappend lines [format "| %s | %s | %s | %.4g | %s |" $process $vdd $temp $value $mark]
    }
    return [join $lines \n]
}

proc ::narsize::report::names {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# REPORT
# FIGURES lists one figure a line: bench.figure, unit and title.
proc ::narsize::report::read_figures {path} {
    set figures {}
    foreach entry [narsize::text::lines $path] {
        lassign $entry number line
        if {![regexp {^(\w+)\.(\w+)\s+(\S+)\s+(.+)$} $line -> bench figure unit title]} {
            error "$path:$number: expected bench.figure, unit and title: $line"
        }
        lappend figures [list $bench $figure $unit $title]
    }
    if {![llength $figures]} {
        error "$path: no figure listed"
    }
    return $figures
}

# A figure names the commit that made it, so a tree with uncommitted changes to tracked files has none.
proc ::narsize::report::commit {} {
    if {[catch {exec git rev-parse --short HEAD} hash]} {
        error "no git commit to name: $hash"
    }
    if {[catch {exec git status --porcelain --untracked-files=no} changes]} {
        error "cannot read the state of the tree: $changes"
    }
    if {$changes ne ""} {
        error "the tree has uncommitted changes to tracked files; commit them first"
    }
    return $hash
}

# Signoff writes report.json beside the spec folder of the same run.
proc ::narsize::report::write {config limits runs figures_path {run ""} {block A2}} {
    if {$run eq ""} {
        set run [commit]
    }
    set tables [read_tables [list $config $limits]]
    set corners [tables_of $tables corner]
    set rows [spec_rows $tables]
    set verdicts [verdicts [file join [file dirname $runs] report.json]]
    set parts [list \
        "# Figures of $block at the PVT points" "" \
        "Generated by `bin/narsize report` from the runs of `signoff run signoff/frontend.toml` at commit $run. Each table gives signoff's verdict on each row of its figure and marks the worst point where that row holds." ""]
    foreach item [read_figures $figures_path] {
        lassign $item bench figure unit title
        set held [lmap row $rows {
            if {![dict exists $row figure] || [dict get $row figure] ne "$bench.$figure"} continue
            set row
        }]
        set words [lmap row $held {verdict $verdicts $row}]
        lappend parts [table $title $unit [values $runs $bench $figure $corners] $held $corners $words] ""
    }
    return [join $parts \n]
}

# STRETCH ROWS
# The keys of signoff's pending list, each a key and a reason, as a dict from key to line number.
proc ::narsize::report::pending {path} {
    if {![file exists $path]} {
        error "no pending list at $path"
    }
    set keys [dict create]
    foreach entry [narsize::text::lines $path] {
        lassign $entry number line
        if {![regexp {^(\S+)\s+\S} $line -> key]} {
            error "$path:$number: a row needs a key and a reason: $line"
        }
        dict set keys $key $number
    }
    return $keys
}

# A stretch row NAME is listed as narsize:stretch:NAME, and an amplifier's target ota_X_ITEM also
# as narsize:ota_X:ITEM.
proc ::narsize::report::pending_keys {name} {
    set keys [list narsize:stretch:$name]
    if {[regexp {^(ota_[^_]+)_(.+)$} $name -> amplifier item]} {
        lappend keys narsize:$amplifier:$item
    }
    return $keys
}

# Gives each stretch row of both files with its figure, signoff's verdict, the pending row that lists
# it and a problem: a miss that no row lists, or a pass that a row still lists. A row that signoff
# did not measure is neither.
proc ::narsize::report::stretch_rows {config limits report pending} {
    set rows {}
    foreach row [spec_rows [read_tables [list $config $limits]]] {
        set flag [expr {[dict exists $row stretch] ? [dict get $row stretch] : "false"}]
        if {$flag ni {true false}} {
            error "row [dict get $row name]: stretch is neither true nor false: $flag"
        }
        if {$flag} {
            lappend rows $row
        }
    }
    if {![llength $rows]} {
        error "no stretch row in $config or $limits"
    }
    set verdicts [verdicts $report]
    set listed [pending $pending]
    set entries {}
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $verdicts $name]} {
            error "signoff's report judges no stretch row $name"
        }
        set verdict [dict get $verdicts $name]
        set keys [pending_keys $name]
        set key ""
        foreach candidate $keys {
            if {[dict exists $listed $candidate]} {
                set key $candidate
                break
            }
        }
        set problem ""
        if {$verdict in {miss "miss on the schematic"} && $key eq ""} {
            set problem "stretch row $name misses ($verdict), and $pending lists it by no row [join $keys { or }]"
        } elseif {$verdict in {pass "pass on the schematic"} && $key ne ""} {
            set problem "stretch row $name passes ($verdict), and $pending still lists it as $key: drop the row"
        }
        set figure [expr {[dict exists $row figure] ? [dict get $row figure] : ""}]
        lappend entries [dict create name $name figure $figure verdict $verdict listed $key problem $problem]
    }
    return $entries
}

package provide narsize::report 0.1
