package require Tcl 8.6
package require cmdline

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::text

# Every suite that the run must find, each as NAME.test, so that a deleted suite or a new one fails.
set suites {
    amp_bench bench breakdown calibrate chain chain_bench chain_points compare dc_margins filter filter_bench layout
    lut lut_checks narsize ota ota_cell ota_checks ota_noise report resistor_model runner search shaper spice tau text
}

# A row narsize:miss:NAME lists the failing test NAME as a known miss.
proc read_misses {path} {
    set misses {}
    foreach entry [narsize::text::lines $path] {
        lassign $entry number line
        if {![regexp {^(\S+)\s+\S} $line -> key]} {
            error "$path:$number: a row needs a key and a reason: $line"
        }
        if {![string match narsize:miss:* $key]} {
            continue
        }
        set name [string range $key [string length narsize:miss:] end]
        if {$name eq "*"} {
            continue
        }
        if {$name eq "" || [string first : $name] >= 0 || [regexp {[][*?\\]} $name]} {
            error "$path:$number: a miss is listed by the test's exact name: $key"
        }
        dict set misses $name $number
    }
    return $misses
}

# A block runs from tcltest's line "==== NAME DESCRIPTION FAILED" to its line "==== NAME FAILED".
# It is a comparison only when its sole findings are the result and the result it should have
# been, for tcltest compares the result only when the return code was the expected one.
proc failure_kind {lines} {
    set results 0
    set expected 0
    set others {}
    set findings [join {
        {(Test completed normally|Test generated [a-z ]+); Return code was: -?\d+}
        {Test setup failed:} {Test cleanup failed:} {Core file produced while running test!.*}
        {Error testing result: .*} {Error code was: .*}
        {Output was:} {Error testing output: .*} {Error output was:} {Error testing errorOutput: .*}
    } |]
    foreach line $lines {
        if {$line eq "---- Result was:"} {
            incr results
        } elseif {[regexp {^---- Result should have been \(\S+ matching\):$} $line]} {
            incr expected
        } elseif {[regexp "^---- ($findings)\$" $line -> finding]} {
            lappend others $finding
        } elseif {[string match "---- *" $line]} {
            lappend others ""
        }
    }
    if {$results == 1 && $expected == 1 && ![llength $others]} {
        return [list comparison ""]
    }
    foreach finding $others {
        if {$finding ne ""} {
            return [list other $finding]
        }
    }
    return [list unparsed "no finding that tcltest writes"]
}

# Gives a name, a kind and a detail for each failure block of a tcltest output.
proc failure_blocks {output} {
    set blocks {}
    set name ""
    foreach line [split $output \n] {
        if {$name eq ""} {
            if {[regexp {^==== (\S+)} $line -> name]} {
                set lines {}
            }
        } elseif {$line eq "==== $name FAILED"} {
            lappend blocks [list $name {*}[failure_kind $lines]]
            set name ""
        } else {
            lappend lines $line
        }
    }
    if {$name ne ""} {
        lappend blocks [list $name unparsed "no closing line ==== $name FAILED"]
    }
    return $blocks
}

# Each file runs in its own tclsh, in a folder of its own under build/tests where its temporary
# files land. Files run side by side, so each file's output is held and printed whole when it ends.
proc start_file {path} {
    set path [file normalize $path]
    set folder [file join $::root build tests [file rootname [file tail $path]]]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list [info nameofexecutable] $path 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    dict set ::running $channel [dict create path $path output ""]
    fileevent $channel readable [list read_file $channel]
}

proc read_file {channel} {
    while {[gets $channel line] >= 0} {
        dict with ::running $channel {
            append output $line \n
        }
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set path [dict get $::running $channel path]
    set output [dict get $::running $channel output]
    dict unset ::running $channel
    set problems {}
    try {
        close $channel
    } trap CHILDSTATUS {- options} {
        lappend problems "exit status [lindex [dict get $options -errorcode] 2]"
    } on error message {
        lappend problems $message
    }
    puts -nonewline $output
    flush stdout
    dict set ::results $path [file_result $output $problems]
    set ::finished $path
}

proc file_result {output problems} {
    set summaries [regexp -all -inline -line \
        {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $output]
    set blocks [failure_blocks $output]
    set result [dict create passed 0 skipped 0 failed 0 blocks $blocks]
    if {[llength $summaries] == 5} {
        lassign $summaries - total passed skipped failed
        dict set result passed $passed
        dict set result skipped $skipped
        dict set result failed $failed
        if {$total == 0} {
            lappend problems "no case"
        } elseif {$total != $passed + $skipped + $failed} {
            lappend problems "a total of $total is not $passed passed, $skipped skipped and $failed failed"
        }
        if {$skipped > 0} {
            lappend problems "$skipped skipped"
        }
        if {$failed != [llength $blocks]} {
            lappend problems "$failed failed but [llength $blocks] failure blocks were written"
        }
    } else {
        lappend problems "[expr {[llength $summaries] / 5}] tcltest summary lines instead of one"
    }
    foreach block $blocks {
        lassign $block name kind detail
        if {$kind eq "unparsed"} {
            lappend problems "failure block of $name not parsed: $detail"
        }
    }
    dict set result problem [join $problems ", "]
    return $result
}

proc run_files {files jobs} {
    set ::running [dict create]
    set ::results [dict create]
    set waiting $files
    while {[llength $waiting] || [dict size $::running]} {
        while {[llength $waiting] && [dict size $::running] < $jobs} {
            start_file [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
        }
        vwait ::finished
    }
    return $::results
}

# OPTIONS
set usage "tclsh tests/all.tcl ?-testdir FOLDER? ?-pending FILE? ?-suites NAMES? ?-jobs N?"
set spec [list \
    [list testdir.arg [file join $root tests] "folder of the .test files"] \
    [list pending.arg [file join $root signoff pending] "pending list with the narsize:miss rows"] \
    [list suites.arg [join $suites] "names of the suites that the folder must hold"] \
    [list jobs.arg 2 "suites that run at once"] \
]
try {
    set options [cmdline::getoptions argv $spec $usage]
    if {[llength $argv]} {
        error "unexpected arguments: $argv\n$usage"
    }
    set suites [lsort -unique [dict get $options suites]]
    set jobs [dict get $options jobs]
    if {![string is digit -strict $jobs] || $jobs < 1} {
        error "-jobs needs a whole number of at least 1: $jobs"
    }
} on error message {
    puts stderr $message
    puts "0 passed, 1 failed"
    exit 2
}

# MISSES
set problems {}
set misses {}
try {
    set misses [read_misses [dict get $options pending]]
} on error message {
    lappend problems "pending list: $message"
}

# SUITES
# tcltest reads TCLTEST_OPTIONS in every suite's tclsh, where -skip, -match or -limitconstraints
# leave cases out and -outfile takes the output away from the runner.
if {[info exists env(TCLTEST_OPTIONS)] && [string trim $env(TCLTEST_OPTIONS)] ne ""} {
    lappend problems "TCLTEST_OPTIONS is set to \"$env(TCLTEST_OPTIONS)\": the suites run only with tcltest's defaults"
}
set files [lsort [glob -nocomplain -directory [dict get $options testdir] -type f *.test]]
if {![llength $files]} {
    lappend problems "no .test file in [dict get $options testdir]"
}
set found [lmap file $files {file rootname [file tail $file]}]
foreach name $suites {
    if {$name ni $found} {
        lappend problems "$name.test is missing from [dict get $options testdir]"
    }
}
foreach name $found {
    if {$name ni $suites} {
        lappend problems "$name.test is not among the runner's suites: add it to the list in tests/all.tcl"
    }
}
set passed 0
set failed 0
set skipped 0
set blocks {}
set results [run_files $files $jobs]
foreach file $files {
    set result [dict get $results [file normalize $file]]
    incr passed [dict get $result passed]
    incr failed [dict get $result failed]
    incr skipped [dict get $result skipped]
    lappend blocks {*}[dict get $result blocks]
    if {[dict get $result problem] ne ""} {
        lappend problems "[file tail $file]: [dict get $result problem]"
    }
}

# VERDICT
# A listed miss is known only when it failed by its comparison.
set known {}
set unlisted {}
set wrong {}
set failures {}
foreach block $blocks {
    lassign $block name kind detail
    lappend failures $name
    if {![dict exists $misses $name]} {
        lappend unlisted $name
    } elseif {$kind eq "comparison"} {
        lappend known $name
    } else {
        lappend wrong "$name ($detail)"
    }
}
foreach name [dict keys $misses] {
    if {$name ni $failures} {
        lappend problems "narsize:miss:$name is listed, but no test of that name failed: drop the row"
    }
}

puts ""
if {[llength $known]} {
    puts "known misses, listed in the pending list: [join $known {, }]"
}
if {[llength $wrong]} {
    puts "listed misses that failed other than by their comparison, counted as unlisted: [join $wrong {, }]"
}
if {[llength $unlisted]} {
    puts "failures not listed as misses: [join $unlisted {, }]"
}
foreach problem $problems {
    puts "error: $problem"
}
# A problem counts as one failure, so that the closing line never reads clean when the run was not.
incr failed [llength $problems]
puts "$skipped skipped"
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] || [llength $wrong] || [llength $problems]}]
