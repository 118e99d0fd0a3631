package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases spice]
lappend auto_path [file join $root narsize]
package require narsize::spice

# A finished run folder from the case files LOG and ERR and the exit status STATUS.
proc run_folder {name log err status} {
    set folder [makeDirectory spice_$name]
    foreach {case target} [list $log run.log $err run.err] {
        if {$case ne "none"} {
            file copy -force [file join $::cases $case] [file join $folder $target]
        }
    }
    if {$status ne "none"} {
        set channel [open [file join $folder status] w]
        puts $channel $status
        close $channel
    }
    return $folder
}

test spice-check-clean {a run with warnings on stderr and status 0 gives its log} -body {
    string trim [narsize::spice::check [run_folder clean clean.log warnings.err 0]]
} -result "Circuit: * t\nv(a) = 1.000000e+00"

test spice-check-error-on-stderr {an error line on stderr fails a run that exited 0} -body {
    narsize::spice::check [run_folder stderr clean.log error_stderr.err 0]
} -returnCodes error -match glob -result {*run.err: Error: no such device or model name m.x9.msky130_fd_pr__nfet_01v8_lvt}

test spice-check-error-on-stdout {an error line on stdout fails a run that exited 0} -body {
    narsize::spice::check [run_folder stdout error_stdout.log warnings.err 0]
} -returnCodes error -match glob -result {*run.log: Error: no such device or model name m.x9}

test spice-check-aborted {an aborted analysis fails} -body {
    narsize::spice::check [run_folder aborted clean.log aborted.err 0]
} -returnCodes error -match glob -result {*run simulation(s) aborted}

test spice-check-status {a non-zero exit status fails} -body {
    narsize::spice::check [run_folder status clean.log warnings.err 1]
} -returnCodes error -match glob -result {*ended with exit status 1}

test spice-check-no-status {a run without its status file fails} -body {
    narsize::spice::check [run_folder nostatus clean.log warnings.err none]
} -returnCodes error -match glob -result {*has no status}

test spice-check-no-log {a run without its log fails} -body {
    narsize::spice::check [run_folder nolog none warnings.err 0]
} -returnCodes error -match glob -result {*has no run.log}

test spice-batch-error {a deck that probes a missing device fails though ngspice exits 0} -body {
    narsize::spice::batch [file join [temporaryDirectory] spice_batch] [join [list "* probe of a missing device" \
        "v1 a 0 1" "r1 a 0 1k" ".control" "op" "print @m.x9.mnone\[gm\]" "print v(a)" ".endc" ".end"] \n]
} -returnCodes error -match glob -result {*run.err: Error: no such device*}

test spice-batch-clean {a clean deck gives its printed lines} -body {
    set log [narsize::spice::batch [file join [temporaryDirectory] spice_batch] [join [list "* divider" \
        "v1 a 0 1" "r1 a b 1k" "r2 b 0 1k" ".control" "op" "print v(b)" ".endc" ".end"] \n]]
    regexp -line {^v\(b\) = (\S+)$} $log -> value
    format %.3f $value
} -result 0.500

test spice-one-thread {a run folder's start-up file gives ngspice one thread} -body {
    set log [narsize::spice::batch [file join [temporaryDirectory] spice_threads] [join [list "* threads" \
        "v1 a 0 1" "r1 a 0 1k" ".control" "op" "echo threads \$num_threads" ".endc" ".end"] \n]]
    regexp -line -inline {^threads .*$} $log
} -result {{threads 1}}

test spice-init-lines {a run folder's start-up file sets one thread, then the kit's lines} -body {
    set folder [file join [temporaryDirectory] spice_init]
    narsize::spice::write_deck $folder "* empty"
    set lines [split [string trim [narsize::text::contents [file join $folder .spiceinit]]] \n]
    list [lindex $lines 0] [lsearch -inline -all -regexp $lines {^set (ngbehavior|ng_nomodcheck)}]
} -result {{set num_threads=1} {{set ngbehavior=hsa} {set ng_nomodcheck}}}

# Runs write_deck with PDK_ROOT set to ROOT, or unset where ROOT is empty.
proc write_with_kit {root} {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
    if {$root ne ""} {
        set ::env(PDK_ROOT) $root
    }
    try {
        narsize::spice::write_deck [file join [temporaryDirectory] spice_init] "* empty"
    } finally {
        unset -nocomplain ::env(PDK_ROOT)
        array set ::env $saved
    }
}

test spice-init-no-kit-file {a kit without its ngspice start-up file fails the run folder} -body {
    write_with_kit [file join $cases no_kit]
} -returnCodes error -match glob -result {ngspice: the kit has no start-up file */no_kit/sky130A/libs.tech/ngspice/spinit}

test spice-init-no-mode {a kit start-up file that sets no ngbehavior fails the run folder} -body {
    write_with_kit [file join $cases modeless_kit]
} -returnCodes error -match glob -result {ngspice: the kit's start-up file */modeless_kit/sky130A/libs.tech/ngspice/spinit sets no ngbehavior}

test spice-init-no-root {a run folder without PDK_ROOT fails} -body {
    write_with_kit ""
} -returnCodes error -result {ngspice: PDK_ROOT is not set, so the kit's start-up file cannot be read}

# A multi-finger device carries the current of its fingers only in the kit's compatibility mode.
test spice-kit-mode-fingers {an nf = 4 device carries the current of four devices of a quarter of its width} -body {
    set model sky130_fd_pr__nfet_01v8_lvt
    set lines [list "* fingers" ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ff" ".temp 85" \
        "vg g 0 0.6" "vfingers fingers 0 0.6" "vsingles singles 0 0.6" "xfingers fingers g 0 0 $model W=20 L=1 nf=4"]
    foreach index {1 2 3 4} {
        lappend lines "xsingle$index singles g 0 0 $model W=5 L=1 nf=1"
    }
    lappend lines ".control" "op" "print i(vfingers)" "print i(vsingles)" ".endc" ".end"
    set log [narsize::spice::batch [file join [temporaryDirectory] spice_fingers] [join $lines \n]]
    regexp -line {^i\(vfingers\) = (\S+)$} $log -> fingers
    regexp -line {^i\(vsingles\) = (\S+)$} $log -> singles
    set apart [expr {abs($fingers / $singles - 1)}]
    expr {$apart <= 0.01 ? "within 1 %" : [format "%.2f %% apart (%.4g against %.4g A)" [expr {100 * $apart}] $fingers $singles]}
} -result {within 1 %}

test spice-parallel-mixed {a parallel run gives each folder's log or its error} -body {
    set good [file join [temporaryDirectory] spice_good]
    set bad [file join [temporaryDirectory] spice_bad]
    narsize::spice::write_deck $good [join [list "* good" "v1 a 0 1" "r1 a 0 1k" ".control" "op" "print v(a)" ".endc" ".end"] \n]
    narsize::spice::write_deck $bad [join [list "* bad" "v1 a 0 1" "r1 a 0 1k" ".control" "op" "print @m.x9.mnone\[gm\]" ".endc" ".end"] \n]
    set results [narsize::spice::parallel [list $good $bad] 2]
    list [lindex [dict get $results $good] 0] [lindex [dict get $results $bad] 0]
} -result {log error}

test spice-parallel-jobs {a count of runs at once that is no whole number is refused} -body {
    narsize::spice::parallel {} 0
} -returnCodes error -result {ngspice runs at once must be a whole number of at least 1: 0}

foreach name {spice_good spice_bad spice_batch spice_threads spice_init spice_fingers} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
