package require Tcl 8.6
package require cmdline

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::text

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

# Each file runs in its own tclsh, in a folder of its own under build/tests where its temporary
# files land, and its output is passed through as it comes.
proc run_file {path} {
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
    set output ""
    while {[gets $channel line] >= 0} {
        puts $line
        append output $line \n
    }
    set problems {}
    try {
        close $channel
    } trap CHILDSTATUS {- options} {
        lappend problems "exit status [lindex [dict get $options -errorcode] 2]"
    } on error message {
        lappend problems $message
    }

    set summaries [regexp -all -inline -line \
        {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $output]
    set names {}
    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    set result [dict create passed 0 skipped 0 failed 0 names $names]
    if {[llength $summaries] == 5} {
        lassign $summaries - total passed skipped failed
        dict set result passed $passed
        dict set result skipped $skipped
        dict set result failed $failed
        if {$failed != [llength $names]} {
            lappend problems "$failed failed but [llength $names] failures were reported by name"
        }
    } else {
        lappend problems "[expr {[llength $summaries] / 5}] tcltest summary lines instead of one"
    }
    dict set result problem [join $problems ", "]
    return $result
}

# OPTIONS
set usage "tclsh tests/all.tcl ?-testdir FOLDER? ?-pending FILE?"
set spec [list \
    [list testdir.arg [file join $root tests] "folder of the .test files"] \
    [list pending.arg [file join $root signoff pending] "pending list with the narsize:miss rows"] \
]
try {
    set options [cmdline::getoptions argv $spec $usage]
} on error message {
    puts stderr $message
    exit 2
}
if {[llength $argv]} {
    puts stderr "unexpected arguments: $argv\n$usage"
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
set files [lsort [glob -nocomplain -directory [dict get $options testdir] -type f *.test]]
if {![llength $files]} {
    lappend problems "no .test file in [dict get $options testdir]"
}
set passed 0
set failed 0
set skipped 0
set failures {}
foreach file $files {
    set result [run_file $file]
    incr passed [dict get $result passed]
    incr failed [dict get $result failed]
    incr skipped [dict get $result skipped]
    lappend failures {*}[dict get $result names]
    if {[dict get $result problem] ne ""} {
        lappend problems "[file tail $file] did not finish cleanly: [dict get $result problem]"
    }
}

# VERDICT
set known {}
set unlisted {}
foreach name $failures {
    if {[dict exists $misses $name]} {
        lappend known $name
    } else {
        lappend unlisted $name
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
exit [expr {[llength $unlisted] || [llength $problems]}]
