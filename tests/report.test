package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases report]
lappend auto_path [file join $root narsize]
package require narsize::report

proc tables {} {
    narsize::report::read_tables [list [file join $::cases config.toml]]
}

proc corners {} {
    narsize::report::tables_of [tables] corner
}

proc row {name} {
    foreach row [narsize::report::tables_of [tables] spec] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
}

proc values {folder figure} {
    narsize::report::values [file join $::cases $folder] bench $figure [corners]
}

# CONFIGURATION
test report-read-rows {rows, corners and their keys are read} -body {
    set row [row native_case]
    list [llength [corners]] [dict get $row figure] [dict get $row min] [dict get $row corners]
} -result {2 bench.native_vds_min_v 0.1 ss}

test report-read-missing {a missing configuration fails} -body {
    narsize::report::read_tables [list [file join $cases nosuch.toml]]
} -returnCodes error -match glob -result {couldn't open*}

test report-read-garbled {a line of a table that is no key and value fails} -setup {
    set path [makeFile "\[\[spec\]\]\nname \"x\"\n" garbled.toml]
} -body {
    narsize::report::read_tables [list $path]
} -cleanup {
    removeFile garbled.toml
} -returnCodes error -match glob -result {*cannot read the line: name "x"}

# RUNS
test report-point-default {a corner's folder takes the corner's own supply and temperature} -body {
    narsize::report::point ss [corners]
} -result {ss 1.08 -40}

test report-point-moved {a folder with temp and vdd gives those} -body {
    narsize::report::point tt_temp_-40.0_vdd_1.08 [corners]
} -result {tt 1.08 -40}

test report-point-unknown-corner {a folder of an unknown corner fails} -body {
    narsize::report::point xx_vdd_1 [corners]
} -returnCodes error -result {run folder xx_vdd_1 names no corner of the configuration}

test report-values {each run gives its point and value, from run.log or command.log} -body {
    values runs idd_ma
} -result {{ss 1.08 -40} 0.28 {ss 1.2 27} 0.59 {tt 1.2 27} 0.31 {tt 1.08 -40} 0.6001}

foreach {name message} {
    empty {run * printed no idd_ma}
    garbled {figure idd_ma is not a number: 0.3l}
    twice {figure idd_ma printed twice}
    badfolder {run folder xx_vdd_1 names no corner of the configuration}
    disagree {runs at ss 1.08 -40 printed idd_ma as 0.28 and 0.29}
} {
    test report-values-$name "a run folder that is $name fails" -body {
        values [file join broken $name] idd_ma
    } -returnCodes error -match glob -result $message
}

test report-values-no-log {a run folder without a log fails} -setup {
    set folder [makeDirectory nolog]
    file mkdir [file join $folder bench tt]
} -body {
    narsize::report::values $folder bench idd_ma [corners]
} -cleanup {
    removeDirectory nolog
} -returnCodes error -match glob -result {run * has no log}

test report-values-no-bench {a bench that never ran fails} -body {
    narsize::report::values [file join $cases runs] nosuch idd_ma [corners]
} -returnCodes error -match glob -result {no run of bench nosuch*}

# WORST
test report-worst-least-first {against a minimum the least value is worst, first in order} -body {
    narsize::report::worst {{a} 1 {b} 2} {min 0}
} -result a

test report-worst-least-last {against a minimum the least value is worst, last in order} -body {
    narsize::report::worst {{b} 2 {a} 1} {min 0}
} -result a

test report-worst-greatest-first {against a maximum the greatest value is worst, first in order} -body {
    narsize::report::worst {{a} 2 {b} 1} {max 3}
} -result a

test report-worst-greatest-last {against a maximum the greatest value is worst, last in order} -body {
    narsize::report::worst {{b} 1 {a} 2} {max 3}
} -result a

test report-worst-window {against both bounds the value farthest from the middle is worst, in either order} -body {
    list [narsize::report::worst {{a} 43 {b} 36.5} {min 36 max 44}] \
        [narsize::report::worst {{b} 36.5 {a} 43} {min 36 max 44}]
} -result {b b}

test report-meets-just-past-max {0.6001 mA misses a 0.6 mA maximum} -body {
    list [narsize::report::meets 0.6 {max 0.6}] [narsize::report::meets 0.6001 {max 0.6}]
} -result {1 0}

test report-meets-just-past-min {59.99 degrees misses a 60 degree minimum} -body {
    list [narsize::report::meets 60 {min 60}] [narsize::report::meets 59.99 {min 60}]
} -result {1 0}

test report-applies-corner-and-point {a row held at ss, 1.08 V, -40 C applies there only} -body {
    set row [row native_case]
    lmap point {{ss 1.08 -40} {ss 1.2 27} {tt 1.08 -40}} {narsize::report::applies $row $point [corners]}
} -result {1 0 0}

test report-applies-own-point {a row without an at table holds at each corner's own point only} -body {
    set row [row margin_case]
    lmap point {{tt 1.2 27} {tt 1.08 -40} {ss 1.08 -40} {ss 1.2 27}} {narsize::report::applies $row $point [corners]}
} -result {1 0 1 0}

test report-applies-at-lists {a row with supply and temperature lists holds at each combination} -body {
    set row [row supply_case]
    lmap point {{tt 1.08 27} {ss 1.2 -40} {tt 1.32 27}} {narsize::report::applies $row $point [corners]}
} -result {1 1 0}

# TABLE
test report-table-marks {the worst point and each miss are marked} -body {
    narsize::report::table "Supply current" mA [values runs idd_ma] [row supply_case] [corners]
} -result {### Supply current

Target: at most 0.6 mA, row `supply_case`.

| process | VDD (V) | T (°C) | Supply current (mA) | |
|---|---|---|---|---|
| tt | 1.08 | -40 | 0.6001 | worst miss |
| tt | 1.2 | 27 | 0.31 |  |
| ss | 1.08 | -40 | 0.28 |  |
| ss | 1.2 | 27 | 0.59 |  |}

test report-table-just-under {a native VDS of 0.09996 V at the judged point is a miss} -body {
    narsize::report::table "Native VDS" V [values runs native_vds_min_v] [row native_case] [corners]
} -match glob -result {*| ss | 1.08 | -40 | 0.09996 | worst miss |*}

# REPORT
test report-figures-garbled {a figure line without a title fails} -body {
    narsize::report::read_figures [file join $cases garbled.list]
} -returnCodes error -match glob -result {*expected bench.figure, unit and title: bench.idd_ma mA}

test report-figures-empty {a figure list with no figure fails} -setup {
    set path [makeFile "# nothing\n" empty.list]
} -body {
    narsize::report::read_figures $path
} -cleanup {
    removeFile empty.list
} -returnCodes error -match glob -result {*no figure listed}

test report-write {the report has a table a figure, each against its row, judged where the row holds} -body {
    set text [narsize::report::write [file join $cases config.toml] [file join $cases config.toml] \
        [file join $cases runs] [file join $cases figures.list]]
    list [regexp -all {\n### } $text] [regexp {row `supply_case`} $text] [regexp {row `margin_case`} $text] \
        [regexp {\| tt \| 1.08 \| -40 \| 59.99 \|  \|} $text] [regexp {\| ss \| 1.08 \| -40 \| 65 \| worst \|} $text]
} -result {2 1 1 1 1}

test report-write-missing-figure {a listed figure that no run printed fails} -setup {
    set path [makeFile "bench.nosuch_v V Nothing\n" nosuch.list]
} -body {
    narsize::report::write [file join $cases config.toml] [file join $cases config.toml] \
        [file join $cases runs] $path
} -cleanup {
    removeFile nosuch.list
} -returnCodes error -match glob -result {run * printed no nosuch_v}

cleanupTests
