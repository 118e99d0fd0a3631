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
} -result {6 36 35}

test lut-deck-pmos-negated {a PMOS deck sweeps negative gate and drain voltages} -body {
    set deck [narsize::lut::deck pfet_01v8_lvt tt 27 models.lib]
    list [regexp -line {^dc vg 0 -1.3 -0.01$} $deck] [regexp -line {^alter vd dc = -0.15$} $deck] [regexp -line {^alter vb dc = 0.2$} $deck]
} -result {1 1 1}

test lut-lengths-at-edges {each device sweeps every bin edge inside its range and the first length above it} -body {
    set missing {}
    dict for {name spec} $narsize::lut::devices {
        set swept [lmap length [dict get $spec lengths] {format %g $length}]
        foreach edge [dict get $spec edges] {
            if {$edge <= [dict get $spec least] || $edge >= [dict get $spec greatest]} {
                lappend missing "$name edge $edge outside"
            }
            foreach length [list $edge [expr {$edge + 0.005}]] {
                if {[format %g $length] ni $swept} {
                    lappend missing "$name $length"
                }
            }
        }
    }
    set missing
} -result {}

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
    nan {lut: noise value is not a number: onoise_total.m.x2.mmodel.id = nan}
    inf {lut: noise value is not a number: onoise_total.m.x1.mmodel.1overf = inf}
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

# BINS
# The case table holds gm/ID = 20 L at L = 0.35, 0.5, 0.75, 1, 1.005 and 1.5 um, where the kit's
# bins of nfet_01v8_lvt end at 0.5, 1 and 2 um.
proc binned {} {
    narsize::lut::load [file join $::cases bins] nfet_01v8_lvt tt 27
}

foreach {name length expected} {
    below-edge 0.425 8.5
    on-edge 0.5 10
    above-edge 1.005 20.1
    inside-bin 0.9 18
    next-bin 1.2 24
} {
    test lut-look-up-bin-$name "a look-up at a swept length or between two of one bin works" -body {
        near [narsize::lut::look_up [binned] gm_id -l $length -vds 0.3 -vgs 0.3] $expected
    } -result 1
}

foreach {name length message} {
    between-bins 0.6 {lut: L = 0.6 um lies between the swept 0.5 and 0.75 um, across the bin edge at 0.5 um of sky130_fd_pr__nfet_01v8_lvt}
    past-edge 1.002 {lut: L = 1.002 um lies between the swept 1 and 1.005 um, across the bin edge at 1 um of sky130_fd_pr__nfet_01v8_lvt}
} {
    test lut-look-up-bin-refuses-$name "an interpolation across a bin edge is refused" -body {
        narsize::lut::look_up [binned] gm_id -l $length -vds 0.3 -vgs 0.3
    } -returnCodes error -result $message
}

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

# BUILD
# These cases run ngspice on the made-up kit of the case files, whose decks take a fraction of a
# second, and whose ff section fails on every probe of nfet_01v8_lvt while ngspice exits 0.
set kit [file join $cases nokit]

proc with_kit {script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $::kit
    try {
        uplevel 1 $script
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The corners, temperatures and lengths of a table's rows.
proc rows_of {path} {
    set pairs {}
    set lengths {}
    foreach line [lrange [split [string trim [contents $path]] \n] 1 end] {
        lassign [split $line ,] - corner temp length
        lappend pairs "$corner $temp"
        lappend lengths $length
    }
    list [lsort -unique $pairs] [lsort -unique -real $lengths]
}

test lut-build-partial {a run of one corner and temperature into an empty folder writes its two tables and gives their paths} -body {
    set folder [makeDirectory build_partial]
    set paths [with_kit {narsize::lut::build $folder 1 nfet_03v3_nvt tt 27}]
    list [lmap path $paths {file tail $path}] [rows_of [lindex $paths 0]] [lindex [rows_of [lindex $paths 1]] 0] \
        [glob -nocomplain -directory $folder *.new]
} -result {{nfet_03v3_nvt.csv nfet_03v3_nvt_noise.csv} {{{tt 27}} {0.5 0.6 0.605 0.7 0.8 0.9}} {{tt 27}} {}}

test lut-build-refuses-partial-over-fuller {a partial run into a folder whose table holds other corners is refused before any deck runs} -body {
    set folder [makeDirectory build_refused]
    file copy -force [file join $cases table nfet_01v8_lvt.csv] $folder
    set before [contents [file join $folder nfet_01v8_lvt.csv]]
    set code [catch {with_kit {narsize::lut::build $folder 1 nfet_01v8_lvt tt 27}} message]
    list $code [string match {lut: */nfet_01v8_lvt.csv holds rows of ss -40 C outside this selection: run them too or write to another folder} $message] \
        [expr {[contents [file join $folder nfet_01v8_lvt.csv]] eq $before}] [file exists [file join $folder runs]]
} -result {1 1 1 0}

test lut-build-refuses-garbled-table {a partial run over a table of other columns is refused} -body {
    set folder [makeDirectory build_garbled]
    makeFile "device,corner,temp,l\nnfet_01v8_lvt,tt,27,0.35" nfet_01v8_lvt.csv $folder
    with_kit {narsize::lut::build $folder 1 nfet_01v8_lvt tt 27}
} -returnCodes error -match glob -result {lut: */nfet_01v8_lvt.csv does not have the expected columns}

test lut-build-full-over-other-columns {a run of every corner and temperature replaces a table of other columns} -body {
    set folder [makeDirectory build_full]
    makeFile "device,corner,temp,l\nnfet_03v3_nvt,tt,27,0.5" nfet_03v3_nvt.csv $folder
    set paths [with_kit {narsize::lut::build $folder 2 nfet_03v3_nvt}]
    list [llength $paths] [lindex [rows_of [lindex $paths 0]] 0] [lindex [rows_of [lindex $paths 1]] 0]
} -result {2 {{ff -40} {ff 27} {ff 85} {ss -40} {ss 27} {ss 85} {tt -40} {tt 27} {tt 85}} {{ff -40} {ff 27} {ff 85} {ss -40} {ss 27} {ss 85} {tt -40} {tt 27} {tt 85}}}

test lut-build-error-line {a deck whose ngspice prints an error line and exits 0 fails the build and writes no table} -body {
    set folder [makeDirectory build_error]
    set code [catch {with_kit {narsize::lut::build $folder 1 nfet_01v8_lvt ff 27}} message]
    list $code $message [glob -nocomplain -directory $folder *.csv *.new]
} -match glob -result {1 {lut: 1 of 1 ngspice runs failed, the first: ngspice in *nfet_01v8_lvt_ff_27: run.err: Error: no such vector*} {}}

test lut-build-failing-deck-keeps-table {a run with a failing deck leaves the table in the folder as it was} -body {
    set folder [makeDirectory build_failing]
    file copy -force [file join $cases table nfet_01v8_lvt.csv] $folder
    set before [contents [file join $folder nfet_01v8_lvt.csv]]
    set code [catch {with_kit {narsize::lut::build $folder 2 nfet_01v8_lvt}} message]
    list $code [string match {lut: 3 of 9 ngspice runs failed*run.err: Error: no such vector*} $message] \
        [expr {[contents [file join $folder nfet_01v8_lvt.csv]] eq $before}] [glob -nocomplain -directory $folder *.new]
} -result {1 1 1 {}}

test lut-build-failing-write-keeps-table {a table that cannot be written leaves every table in the folder as it was} -body {
    set folder [makeDirectory build_unwritable]
    set old "[join $narsize::lut::columns ,]\nnfet_03v3_nvt,tt,27,0.5,0,0.05,0,1,1,1,1,1,1"
    makeFile $old nfet_03v3_nvt.csv $folder
    file mkdir [file join $folder nfet_03v3_nvt_noise.csv.new]
    set code [catch {with_kit {narsize::lut::build $folder 1 nfet_03v3_nvt tt 27}} message]
    list $code [string match {couldn't open *nfet_03v3_nvt_noise.csv.new*} $message] \
        [string trim [contents [file join $folder nfet_03v3_nvt.csv]]] [glob -nocomplain -directory $folder *.new]
} -result [list 1 1 "[join $narsize::lut::columns ,]\nnfet_03v3_nvt,tt,27,0.5,0,0.05,0,1,1,1,1,1,1" {}]

# PLOTS
foreach {name label} {empty "" blank " " quote "it's" two-lines "a\nb"} {
    test lut-plot-label-$name "a plot without a one-line run label is refused" -body {
        narsize::lut::plot [file join $cases table] [file join [temporaryDirectory] plots] $label
    } -returnCodes error -match glob -result {lut: a plot needs a run label of one line without quotes*}
}

cleanupTests
