package require Tcl 8.6
package require narsize::text

namespace eval ::narsize::spice {
    variable error_pattern {^\s*(error|fatal)\y|simulation\(s\) aborted}
}

# ngspice exits 0 after most errors and prints them to either stream, so a run is judged by its
# lines as well as by its exit status.
proc ::narsize::spice::errors {text} {
    variable error_pattern
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase $error_pattern $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

# RUN FOLDERS
# A run folder holds deck.sp, and after the run run.log (stdout), run.err (stderr) and status.
proc ::narsize::spice::command {folder} {
    return "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2> run.err; echo \$? > status"
}

proc ::narsize::spice::finished {folder} {
    set path [file join $folder status]
    expr {[file exists $path] && [file size $path] > 0}
}

# The log of a finished run, or an error for a missing file, a non-zero or missing exit status
# or an error line in either stream.
proc ::narsize::spice::check {folder} {
    set texts [dict create]
    foreach name {status run.log run.err} {
        set path [file join $folder $name]
        if {![file exists $path]} {
            error "ngspice run $folder has no $name"
        }
        dict set texts $name [narsize::text::contents $path]
    }
    set status [string trim [dict get $texts status]]
    if {$status ne "0"} {
        error "ngspice in $folder ended with exit status [expr {$status eq "" ? "(none)" : $status}]"
    }
    foreach name {run.log run.err} {
        set lines [errors [dict get $texts $name]]
        if {[llength $lines]} {
            error "ngspice in $folder: $name: [lindex $lines 0]"
        }
    }
    return [dict get $texts run.log]
}

# KIT
# The path of one of the kit's files, named WHAT in its errors, under sky130A in PDK_ROOT.
proc ::narsize::spice::kit_file {what args} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "ngspice: PDK_ROOT is not set, so the kit's $what cannot be read"
    }
    set path [file join $::env(PDK_ROOT) sky130A {*}$args]
    if {![file isfile $path]} {
        error "ngspice: the kit has no $what $path"
    }
    return $path
}

proc ::narsize::spice::library {} {
    kit_file "combined models" libs.tech combined sky130.lib.spice
}

# ngspice reads a run folder's .spiceinit in place of the kit's start-up file, which sets the
# compatibility mode that the kit's models are written for. Without it a device of nf fingers
# carries about 3 % less current than its fingers do, so each run folder carries the kit's lines.
proc ::narsize::spice::kit_init {} {
    set path [kit_file "start-up file" libs.tech ngspice spinit]
    set text [narsize::text::contents $path]
    if {![regexp -line {^\s*set\s+ngbehavior\s*=} $text]} {
        error "ngspice: the kit's start-up file $path sets no ngbehavior"
    }
    return [string trimright $text \n]
}

# ngspice takes its OpenMP thread count from its own variable num_threads, 2 by default, and not
# from OMP_NUM_THREADS. Two runs of two spinning threads on two cores took 15 times as long as one
# thread each, so every run folder's start-up file sets one thread before the kit's lines.
proc ::narsize::spice::write_deck {folder text} {
    set init [kit_init]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel $init
    close $channel
}

# Runs TEXT as deck.sp in a fresh FOLDER with one thread and gives its log.
proc ::narsize::spice::batch {folder text} {
    write_deck $folder $text
    exec sh -c [command $folder]
    return [check $folder]
}

# Runs the decks of FOLDERS, each already holding deck.sp, JOBS at once. REPORT is called with
# the count done, the total and the folder as each run ends. Gives a dict from folder to its log,
# or to {error MESSAGE} where the run failed.
proc ::narsize::spice::parallel {folders jobs {report ""}} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "ngspice runs at once must be a whole number of at least 1: $jobs"
    }
    set queue $folders
    set total [llength $queue]
    set done 0
    set running {}
    set results [dict create]
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $jobs} {
            set queue [lassign $queue folder]
            file delete -force [file join $folder status]
            exec sh -c [command $folder] &
            lappend running $folder
        }
        after 100
        foreach folder $running {
            if {![finished $folder]} {
                continue
            }
            set running [lsearch -all -inline -not -exact $running $folder]
            incr done
            if {[catch {check $folder} log]} {
                dict set results $folder [list error $log]
            } else {
                dict set results $folder [list log $log]
            }
            if {$report ne ""} {
                {*}$report $done $total $folder
            }
        }
    }
    return $results
}

package provide narsize::spice 0.1
