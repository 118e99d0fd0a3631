package require Tcl 8.6

namespace eval ::narsize {
    namespace export main
    variable subcommands [dict create \
        help "print this list" \
        report "write the 27-point tables of a cell from a signoff run" \
        lut "build the gm/ID tables of the three device types from ngspice sweeps" \
        filter "print the filter's optimum and write its noise map" \
        tau "print the cascade's peak and residual at the 27 points with the resistor drift" \
    ]
}

proc ::narsize::usage {} {
    variable subcommands
    set lines [list "usage: narsize SUBCOMMAND ?ARGUMENT ...?" "" "subcommands:"]
    dict for {name about} $subcommands {
        lappend lines [format "  %-12s %s" $name $about]
    }
    return [join $lines \n]
}

proc ::narsize::help {args} {
    if {[llength $args]} {
        return -code error -errorcode {NARSIZE USAGE} "help takes no arguments"
    }
    puts [usage]
}

proc ::narsize::report {args} {
    package require cmdline
    package require narsize::report
    set options {
        {config.arg signoff/frontend.toml "signoff configuration"}
        {limits.arg signoff/frontend.limits.toml "the specification's limits, for the corners"}
        {runs.arg build/signoff/frontend/spec "signoff's spec run folder"}
        {figures.arg design/ota_a2.report "figures to tabulate, with title and unit"}
        {out.arg doc/ota_a2_figures.md "report to write"}
    }
    try {
        set values [cmdline::getoptions args $options "narsize report ?options?"]
    } trap {CMDLINE USAGE} message {
        return -code error -errorcode {NARSIZE USAGE} $message
    }
    if {[llength $args]} {
        return -code error -errorcode {NARSIZE USAGE} "report takes options only: $args"
    }
    set text [report::write [dict get $values config] [dict get $values limits] \
        [dict get $values runs] [dict get $values figures]]
    set channel [open [dict get $values out] w]
    puts -nonewline $channel $text
    close $channel
}

proc ::narsize::lut {args} {
    package require cmdline
    package require narsize::lut
    set options {
        {out.arg build/lut "folder of the tables and the run folders"}
        {jobs.arg 0 "ngspice runs at once, 0 for one a core"}
        {devices.arg "" "device types, all when empty"}
        {corners.arg "" "corners, all when empty"}
        {temps.arg "" "temperatures, all when empty"}
        {plots.arg "" "folder for the PNG plots, none when empty"}
    }
    try {
        set values [cmdline::getoptions args $options "narsize lut ?options?"]
    } trap {CMDLINE USAGE} message {
        return -code error -errorcode {NARSIZE USAGE} $message
    }
    if {[llength $args]} {
        return -code error -errorcode {NARSIZE USAGE} "lut takes options only: $args"
    }
    set jobs [dict get $values jobs]
    if {![string is integer -strict $jobs] || $jobs < 0} {
        return -code error -errorcode {NARSIZE USAGE} "lut: -jobs needs a whole number: $jobs"
    }
    if {$jobs == 0} {
        set jobs [cores]
    }
    set folder [dict get $values out]
    file mkdir $folder
    set start [clock milliseconds]
    lut::build $folder $jobs [dict get $values devices] [dict get $values corners] [dict get $values temps]
    puts [format "lut: tables in %s, %d ngspice runs at once, %.1f s" $folder $jobs \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {[dict get $values plots] ne ""} {
        lut::plot $folder [dict get $values plots]
    }
}

proc ::narsize::filter {args} {
    package require cmdline
    package require narsize::filter
    set options {
        {cmax.arg 19.8 "total filter capacitance per channel, pF"}
        {g0max.arg 0.8 "largest first-stage gain"}
        {map.arg "" "folder for the noise map's table and plot, none when empty"}
    }
    try {
        set values [cmdline::getoptions args $options "narsize filter ?options?"]
    } trap {CMDLINE USAGE} message {
        return -code error -errorcode {NARSIZE USAGE} $message
    }
    if {[llength $args]} {
        return -code error -errorcode {NARSIZE USAGE} "filter takes options only: $args"
    }
    foreach key {cmax g0max} {
        if {![string is double -strict [dict get $values $key]] || [dict get $values $key] <= 0} {
            return -code error -errorcode {NARSIZE USAGE} "filter: -$key needs a positive number"
        }
    }
    set cmax [expr {[dict get $values cmax] * 1e-12}]
    set result [filter::optimise $cmax [dict get $values g0max]]
    puts [filter::describe $result $cmax [dict get $values g0max]]
    if {![dict get $result feasible]} {
        return -code error -errorcode {NARSIZE INFEASIBLE} "filter: no design within the limits"
    }
    if {[dict get $values map] ne ""} {
        set rows [filter::map [lmap value {10 15 20 25 30 40 50 60} {expr {$value * 1e-12}}] {0.5 0.8 1.0 1.5}]
        foreach path [filter::write_map $rows [dict get $values map]] {
            puts "wrote $path"
        }
    }
}

proc ::narsize::tau {args} {
    package require cmdline
    package require narsize::tau
    set options {
        {cmax.arg 19.8 "total filter capacitance per channel, pF"}
        {g0max.arg 0.8 "largest first-stage gain"}
        {report.arg doc/ota_a2_figures.md "A2's report, for its GBW at the 27 points"}
        {lut.arg build/lut "folder of the device tables"}
    }
    try {
        set values [cmdline::getoptions args $options "narsize tau ?options?"]
    } trap {CMDLINE USAGE} message {
        return -code error -errorcode {NARSIZE USAGE} $message
    }
    if {[llength $args]} {
        return -code error -errorcode {NARSIZE USAGE} "tau takes options only: $args"
    }
    set result [filter::optimise [expr {[dict get $values cmax] * 1e-12}] [dict get $values g0max]]
    if {![dict get $result feasible]} {
        return -code error -errorcode {NARSIZE INFEASIBLE} "tau: no filter design within the limits"
    }
    set rows [tau::table [filter::from_counts [dict get $result counts]] \
        [tau::read_gbw [dict get $values report]] [dict get $values lut]]
    puts [tau::format_table $rows]
    set missed [llength [lmap row $rows {if {![llength [dict get $row marks]]} continue; set row}]]
    puts "$missed of [llength $rows] points leave the window"
}

proc ::narsize::cores {} {
    if {![catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

proc ::narsize::main {args} {
    variable subcommands
    if {![llength $args]} {
        return -code error -errorcode {NARSIZE USAGE} "no subcommand given\n[usage]"
    }
    set args [lassign $args name]
    if {![dict exists $subcommands $name]} {
        return -code error -errorcode {NARSIZE USAGE} \
            "unknown subcommand \"$name\": must be [join [dict keys $subcommands] {, }]"
    }
    $name {*}$args
}

package provide narsize 0.1
