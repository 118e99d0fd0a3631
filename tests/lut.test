package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases lut]
lappend auto_path [file join $root narsize]
package require narsize::lut

proc table {} {
    narsize::lut::load [file join $::cases table] nfet_01v8_lvt tt 27
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# DECK
test lut-deck-lengths {a deck has one device a swept length and one sweep a VSB and VDS} -body {
    set deck [narsize::lut::deck nfet_03v3_nvt ss -40 models.lib]
    list [regexp -all -line {^x\d+ } $deck] [regexp -all -line {^dc vg } $deck] [regexp -all -line {^noise } $deck]
} -result {5 18 35}

test lut-deck-pmos-negated {a PMOS deck sweeps negative gate and drain voltages} -body {
    set deck [narsize::lut::deck pfet_01v8_lvt tt 27 models.lib]
    list [regexp -line {^dc vg 0 -1.3 -0.01$} $deck] [regexp -line {^alter vd dc = -0.15$} $deck] [regexp -line {^alter vb dc = 0.2$} $deck]
} -result {1 1 1}

test lut-deck-unknown-device {a device that is not tabulated is refused} -body {
    narsize::lut::deck nokit_nfet tt 27 models.lib
} -returnCodes error -match glob -result {lut: unknown device nokit_nfet*}

# PARSE
test lut-parse-dc {a sweep output gives one row a gate voltage} -body {
    llength [narsize::lut::parse_dc [file join $cases dc_good.txt] {a b} 3]
} -result 3

foreach {name message} {
    empty {lut: empty sweep output*}
    truncated {lut: * has 2 points of a sweep of 3}
    garbled {lut: *:3: 2 values instead of 3}
    nan {lut: *:3: not a number: nan}
    header {lut: * does not have the expected columns}
} {
    test lut-parse-dc-$name "a sweep output that is $name fails" -body {
        narsize::lut::parse_dc [file join $cases dc_$name.txt] {a b} 3
    } -returnCodes error -match glob -result $message
}

test lut-parse-dc-missing {a missing sweep output fails} -body {
    narsize::lut::parse_dc [file join $cases nosuch.txt] {a b} 3
} -returnCodes error -match glob -result {lut: no sweep output*}

test lut-parse-noise {the noise log gives the thermal and flicker voltages of each device} -body {
    set channel [open [file join $cases noise_good.log] r]
    set found [narsize::lut::parse_noise [read $channel] model 2 {0 0.05}]
    close $channel
    dict get $found {0.05 2}
} -result {id 7e-14 1overf 8e-14}

foreach {name message} {
    missing {lut: no 1overf noise of device 2 at 0.05 V}
    twice {lut: noise of device 2 at 0.05 V printed twice}
    garbled {lut: noise value is not a number: *}
    early {lut: noise line out of place: *}
} {
    test lut-parse-noise-$name "a noise log that is $name fails" -body {
        set channel [open [file join $cases noise_$name.log] r]
        set text [read $channel]
        close $channel
        narsize::lut::parse_noise $text model 2 {0 0.05}
    } -returnCodes error -match glob -result $message
}

# LOAD
test lut-load-corner {a corner that was not swept is refused} -body {
    narsize::lut::load [file join $cases table] nfet_01v8_lvt sf 27
} -returnCodes error -match glob -result {lut: corner sf was not swept*}

test lut-load-temperature {a temperature that was not swept is refused} -body {
    narsize::lut::load [file join $cases table] nfet_01v8_lvt tt 0
} -returnCodes error -match glob -result {lut: temperature 0 was not swept*}

test lut-load-missing {a missing table fails} -body {
    narsize::lut::load [file join $cases nosuch] nfet_01v8_lvt tt 27
} -returnCodes error -match glob -result {lut: no table *}

test lut-load-garbled {a short row fails} -body {
    narsize::lut::load [file join $cases garbled] nfet_01v8_lvt tt 27
} -returnCodes error -match glob -result {lut: *: a row of 8 values*}

test lut-load-no-rows {a table without the asked temperature's rows fails} -body {
    narsize::lut::load [file join $cases table] nfet_01v8_lvt ff 85
} -returnCodes error -match glob -result {lut: * has no rows of nfet_01v8_lvt at ff, 85 C}

# LOOK-UP
test lut-look-up-vgs {a quantity between two gate voltages is interpolated} -body {
    near [narsize::lut::look_up [table] gm_id -l 0.35 -vds 0.3 -vgs 0.35] 17.5
} -result 1

test lut-look-up-length {a length between two swept lengths is interpolated} -body {
    near [narsize::lut::look_up [table] gm_id -l 0.425 -vds 0.3 -vgs 0.35] 18.5
} -result 1

test lut-look-up-vds {a VDS between two swept values is interpolated} -body {
    near [narsize::lut::look_up [table] gm_id -l 0.35 -vds 0.45 -vgs 0.3] 17.5
} -result 1

test lut-look-up-ratio {a ratio of two columns} -body {
    list [narsize::lut::look_up [table] gm_w/gds_w -l 0.35 -vds 0.3 -vgs 0.3] \
        [narsize::lut::look_up [table] gm_gds -l 0.35 -vds 0.3 -vgs 0.3]
} -result {200.0 200.0}

test lut-look-up-gm-id-peak-inside {gm/ID is read on the falling side when the peak lies inside the sweep} -body {
    near [narsize::lut::look_up [table] vgs -l 0.35 -vds 0.3 -gm_id 12] 0.43
} -result 1

test lut-look-up-gm-id-peak-first {gm/ID is read on the falling side when the peak comes first} -body {
    near [narsize::lut::look_up [table] vgs -l 0.35 -vds 0.6 -gm_id 12] 0.36
} -result 1

test lut-look-up-current {a current density between two gate voltages is interpolated on its logarithm} -body {
    near [narsize::lut::look_up [table] vgs -l 0.35 -vds 0.3 -id_w [expr {sqrt(1e-7 * 1e-6)}]] 0.35
} -result 1

test lut-look-up-native-long {a native device at L = 1 um is refused (design review m3)} -body {
    narsize::lut::look_up [dict create device nfet_03v3_nvt curves {}] gm_id -l 1 -vds 0.3 -vgs 0.3
} -returnCodes error -result {lut: L = 1 um is outside the modelled 0.5 to 0.908 um of sky130_fd_pr__nfet_03v3_nvt}

test lut-look-up-short {an lvt device under 0.35 um is refused} -body {
    narsize::lut::look_up [table] gm_id -l 0.3 -vds 0.3 -vgs 0.3
} -returnCodes error -match glob -result {lut: L = 0.3 um is outside the modelled 0.35 to 4 um*}

test lut-look-up-unswept-length {a length inside the model's range but outside the sweep is refused} -body {
    narsize::lut::look_up [table] gm_id -l 0.6 -vds 0.3 -vgs 0.3
} -returnCodes error -result {lut: L 0.6 is outside the swept 0.35 to 0.5}

foreach {name arguments message} {
    vds {-l 0.35 -vds 0.7 -vgs 0.3} {lut: VDS 0.7 is outside the swept 0.3 to 0.6}
    vgs {-l 0.35 -vds 0.3 -vgs 0.55} {lut: VGS 0.55 V is outside the swept 0.2 to 0.5 V}
    gm-id-high {-l 0.35 -vds 0.3 -gm_id 20.5} {lut: gm/ID 20.5 is outside the swept 5 to 20 S/A}
    gm-id-low {-l 0.35 -vds 0.3 -gm_id 4.9} {lut: gm/ID 4.9 is outside the swept 5 to 20 S/A}
    vsb {-l 0.35 -vds 0.3 -vsb 0.1 -vgs 0.3} {lut: VSB 0.1 is outside the swept 0 to 0}
    two {-l 0.35 -vds 0.3 -vgs 0.3 -gm_id 10} {lut: look_up needs one of -vgs, -gm_id and -id_w}
    none {-l 0.35 -vds 0.3} {lut: look_up needs one of -vgs, -gm_id and -id_w}
    garbled {-l 0.35 -vds 0.3O -vgs 0.3} {lut: -vds needs a number: 0.3O}
} {
    test lut-look-up-refuses-$name "look_up refuses $name" -body {
        narsize::lut::look_up [table] gm_id {*}$arguments
    } -returnCodes error -result $message
}

test lut-look-up-unknown-quantity {an unknown quantity is refused} -body {
    narsize::lut::look_up [table] gain -l 0.35 -vds 0.3 -vgs 0.3
} -returnCodes error -match glob -result {lut: unknown quantity gain*}

cleanupTests
