package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests layout work]
file delete -force $work
file mkdir $work
# The generator writes into the tree it is run from, so each case runs a copy under build/tests
# and never touches build/layout, which signoff reads.
proc copy_tree {name} {
    set copy [file join $::work $name]
    file mkdir $copy
    foreach folder {layout narsize design} {
        file copy -force [file join $::root $folder] $copy
    }
    return $copy
}
set good [file join $work good build layout ota_a2.gds]

# Runs a Magic script from the project's root with extra environment, and gives its output.
proc run_magic {script {variables {}}} {
    global env
    foreach {name value} $variables {
        set env($name) $value
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    try {
        set output [exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1]
    } finally {
        foreach {name value} $variables {
            unset env($name)
        }
    }
    return $output
}

# Runs bin/check_guard_ring and gives its exit status and its output.
proc run_check {args} {
    global root
    set channel [open |[list [info nameofexecutable] [file join $root bin check_guard_ring] {*}$args 2>@1] r]
    set output [read $channel]
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [string trimright $output \n]]
}

proc variant {name} {
    global root work good
    set output [file join $work $name.gds]
    run_magic [file join $root tests cases layout guard_ring_variant.tcl] \
        [list VARIANT $name VARIANT_SOURCE $good VARIANT_OUTPUT $output]
    return $output
}

test layout-generator-writes-gds {the generator writes the GDS and names the cell's size} -body {
    set output [run_magic [file join [copy_tree good] layout ota_a2.tcl]]
    list [file isfile $good] [regexp -line {^ota_a2: [0-9.]+ um x [0-9.]+ um$} $output]
} -result {1 1}

test layout-generator-error-leaves-no-gds {a generator error leaves no GDS behind} -setup {
    set copy [copy_tree broken]
    set path [file join $copy design ota_a2.params]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -line {^input_pair .*$} $text "input_pair {width 30 length 0.5 fingers 3}" text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    set output [run_magic [file join $copy layout ota_a2.tcl]]
    list [file exists [file join $copy build layout ota_a2.gds]] \
        [regexp {ota_a2 layout failed: input_pair: a common-centroid pair needs an even number} $output]
} -result {0 1}

test layout-guard-ring-good {the generated layout passes the guard-ring check} -body {
    run_check $good
} -result {0 {PASS ota_a2: a closed p-tap ring tied to vss encloses every device}}

test layout-guard-ring-removed {a layout with the ring removed fails} -body {
    run_check [variant removed]
} -match glob -result {1 {FAIL ota_a2: no p-tap with local interconnect and metal1 over it outside the devices}}

test layout-guard-ring-gap {a ring with a gap fails} -body {
    run_check [variant gap]
} -match glob -result {1 {FAIL ota_a2: * device areas outside a closed p-tap ring, first *}}

test layout-guard-ring-untied {a ring not tied to vss fails} -body {
    run_check [variant untied]
} -match glob -result {1 {FAIL ota_a2: the guard ring is not tied to vss *}}

test layout-guard-ring-other-net {a ring tied to vss fails when another net is asked for} -body {
    run_check -net vdd $good
} -match glob -result {1 {FAIL ota_a2: the guard ring is not tied to vdd *}}

test layout-guard-ring-missing {a missing GDS fails} -body {
    run_check [file join $work missing.gds]
} -result [list 1 "FAIL no GDS at [file join $work missing.gds]"]

test layout-guard-ring-garbled {a GDS that is not one fails} -setup {
    set path [file join $work garbled.gds]
    set channel [open $path w]
    puts $channel "not a GDS stream"
    close $channel
} -body {
    run_check $path
} -match glob -result {1 {FAIL expected one top cell in *garbled.gds, found 0*}}

test layout-guard-ring-no-verdict {a Magic that writes no verdict fails} -body {
    run_check -magic true $good
} -result {1 {FAIL Magic wrote no verdict}}

cleanupTests
