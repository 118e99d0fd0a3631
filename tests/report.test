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

# A git repository of one commit, with one tracked file, in the suite's temporary folder.
proc repository {name} {
    set folder [makeDirectory $name]
    exec git -C $folder init -q
    set channel [open [file join $folder tracked.txt] w]
    puts $channel first
    close $channel
    exec git -C $folder add tracked.txt
    exec git -C $folder -c user.name=narsize -c user.email=narsize@example.invalid -c commit.gpgsign=false \
        commit -q -m first
    return $folder
}

proc within {folder script} {
    set here [pwd]
    cd $folder
    try {
        uplevel 1 $script
    } finally {
        cd $here
    }
}

# A signoff run folder with the test runs as its spec folder and the named verdict case, if any,
# as its report.json.
proc signoff_run {name verdicts} {
    set folder [makeDirectory $name]
    file copy [file join $::cases runs] [file join $folder spec]
    if {$verdicts ne ""} {
        file copy [file join $::cases verdicts $verdicts.json] [file join $folder report.json]
    }
    return $folder
}

proc write_run {folder} {
    narsize::report::write [file join $::cases config.toml] [file join $::cases config.toml] \
        [file join $folder spec] [file join $::cases figures.list]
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

# VERDICTS
test report-verdicts {a binding row's verdict comes from its spec item, a stretch row's from its note} -body {
    narsize::report::verdicts [file join $cases report.json]
} -result {supply_case miss corners pass margin_case pass native_case miss}

test report-verdicts-signoff {signoff's own report.json, unmodified, gives the A2 rows and the binding rows} -body {
    set verdicts [narsize::report::verdicts [file join $root tests fixtures report report.json]]
    lmap name {ota_a2_gain ota_a2_gbw ota_a2_noise peaking_time corners} {dict get $verdicts $name}
} -result {pass pass miss miss pass}

test report-verdicts-schematic {a row held on the schematic takes its ROW/schematic item, and a stretch row its note} -body {
    set verdicts [narsize::report::verdicts [file join $cases verdicts schematic.json]]
    lmap name {supply_case margin_case native_case} {narsize::report::verdict $verdicts [row $name]}
} -result {{pass on the schematic} {miss on the schematic} {pass on the schematic}}

test report-verdicts-schematic-signoff {signoff's own report.json of the shaper gives its rows on the schematic} -body {
    set verdicts [narsize::report::verdicts [file join $root tests fixtures report shaper.json]]
    lmap name {peaking_time supply_current shaper_startup shaper_headroom ota_a2_gain} {dict get $verdicts $name}
} -result {{miss on the schematic} {pass on the schematic} {pass on the schematic} {miss on the schematic} miss}

test report-verdicts-schematic-beside-pass {a schematic item beside a passing row's item fails} -body {
    narsize::report::verdicts [file join $cases verdicts schematicpass.json]
} -returnCodes error -match glob -result {*schematicpass.json: row supply_case has a schematic item beside a verdict of pass}

test report-verdicts-missing {a missing report.json fails} -body {
    narsize::report::verdicts [file join $cases nosuch.json]
} -returnCodes error -match glob -result {no signoff report at *nosuch.json}

foreach {name message} {
    garbled {*garbled.json: not JSON}
    trailing {*trailing.json: not JSON}
    nospec {*nospec.json: no spec check with items and notes}
    nostatus {*nostatus.json: a spec item without a name and status: *}
    twice {*twice.json: row supply_case is judged twice}
} {
    test report-verdicts-$name "a report.json that is $name fails" -body {
        narsize::report::verdicts [file join $cases verdicts $name.json]
    } -returnCodes error -match glob -result $message
}

foreach {name row message} {
    unjudged margin_case {signoff's report judges no row margin_case}
    notapplicable supply_case {signoff's report gives row supply_case as n/a, neither a pass nor a miss}
    notmeasured margin_case {signoff's report gives row margin_case as not measured, neither a pass nor a miss}
} {
    test report-verdict-$name "a row that report.json leaves $name fails" -body {
        set verdicts [narsize::report::verdicts [file join $cases verdicts $name.json]]
        narsize::report::verdict $verdicts [row $row]
    } -returnCodes error -result $message
}

test report-verdict-pass-miss {a passing item gives a pass, a failing one a miss} -body {
    set verdicts [narsize::report::verdicts [file join $cases report.json]]
    lmap name {supply_case margin_case native_case} {narsize::report::verdict $verdicts [row $name]}
} -result {miss pass miss}

# TABLE
test report-table-miss {a row that signoff misses is marked a miss, and the worst point where it holds is marked} -body {
    narsize::report::table "Supply current" mA [values runs idd_ma] [row supply_case] [corners] miss
} -result {### Supply current

Target: at most 0.6 mA, row `supply_case`. Signoff's verdict: miss.

| process | VDD (V) | T (°C) | Supply current (mA) | |
|---|---|---|---|---|
| tt | 1.08 | -40 | 0.6001 | worst |
| tt | 1.2 | 27 | 0.31 |  |
| ss | 1.08 | -40 | 0.28 |  |
| ss | 1.2 | 27 | 0.59 |  |}

test report-table-pass {a row that signoff passes is marked a pass} -body {
    narsize::report::table "Phase margin" deg [values runs pm_deg] [row margin_case] [corners] pass
} -match glob -result {*row `margin_case`. Signoff's verdict: pass.*}

test report-table-worst-own-point {the worst is picked among the points where the row holds} -body {
    narsize::report::table "Phase margin" deg [values runs pm_deg] [row margin_case] [corners] pass
} -match glob -result {*| tt | 1.08 | -40 | 59.99 |  |*| ss | 1.08 | -40 | 65 | worst |*}

test report-table-no-row {a figure without a row has no target and no mark} -body {
    narsize::report::table "Supply current" mA [values runs idd_ma] "" [corners] ""
} -match glob -result {*No target.*| tt | 1.08 | -40 | 0.6001 |  |*}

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

test report-write {the report has a table a figure, each with signoff's verdict on its row} -setup {
    set repository [repository clean]
} -body {
    set text [within $repository {
        narsize::report::write [file join $cases config.toml] [file join $cases config.toml] \
            [file join $cases runs] [file join $cases figures.list]
    }]
    list [regexp -all {\n### } $text] [regexp {row `supply_case`. Signoff's verdict: miss.} $text] \
        [regexp {row `margin_case`. Signoff's verdict: pass.} $text] \
        [regexp {\| ss \| 1.08 \| -40 \| 65 \| worst \|} $text] \
        [regexp "at commit [exec git -C $repository rev-parse --short HEAD]\\." $text]
} -cleanup {
    removeDirectory clean
} -result {2 1 1 1 1}

test report-write-block {the title names the block given, and A2 by default} -setup {
    set run [signoff_run block flipped]
} -body {
    set arguments [list [file join $cases config.toml] [file join $cases config.toml] [file join $run spec] \
        [file join $cases figures.list] abc1234]
    list [lindex [split [narsize::report::write {*}$arguments] \n] 0] \
        [lindex [split [narsize::report::write {*}$arguments "the shaper"] \n] 0]
} -cleanup {
    removeDirectory block
} -result {{# Figures of A2 at the PVT points} {# Figures of the shaper at the PVT points}}

test report-write-flipped {the verdicts are signoff's, even where the figures would judge otherwise} -setup {
    set repository [repository clean]
    set run [signoff_run flipped flipped]
} -body {
    set text [within $repository {write_run $run}]
    list [regexp {row `supply_case`. Signoff's verdict: pass.} $text] [regexp {row `margin_case`. Signoff's verdict: miss.} $text]
} -cleanup {
    removeDirectory clean
    removeDirectory flipped
} -result {1 1}

test report-write-no-verdicts {a signoff run without report.json fails} -setup {
    set repository [repository clean]
    set run [signoff_run noreport ""]
} -body {
    within $repository {write_run $run}
} -cleanup {
    removeDirectory clean
    removeDirectory noreport
} -returnCodes error -match glob -result {no signoff report at *noreport/report.json}

test report-write-unjudged {a listed figure whose row report.json does not judge fails} -setup {
    set repository [repository clean]
    set run [signoff_run unjudged unjudged]
} -body {
    within $repository {write_run $run}
} -cleanup {
    removeDirectory clean
    removeDirectory unjudged
} -returnCodes error -result {signoff's report judges no row margin_case}

test report-write-missing-figure {a listed figure that no run printed fails} -setup {
    set repository [repository clean]
    set path [makeFile "bench.nosuch_v V Nothing\n" nosuch.list]
} -body {
    within $repository {
        narsize::report::write [file join $cases config.toml] [file join $cases config.toml] \
            [file join $cases runs] $path
    }
} -cleanup {
    removeFile nosuch.list
    removeDirectory clean
} -returnCodes error -match glob -result {run * printed no nosuch_v}

# COMMIT
test report-commit-clean {a clean tree gives its commit} -setup {
    set repository [repository clean]
} -body {
    expr {[within $repository {narsize::report::commit}] eq [exec git -C $repository rev-parse --short HEAD]}
} -cleanup {
    removeDirectory clean
} -result 1

test report-commit-untracked {an untracked file leaves the tree clean} -setup {
    set repository [repository untracked]
    close [open [file join $repository untracked.txt] w]
} -body {
    expr {[within $repository {narsize::report::commit}] eq [exec git -C $repository rev-parse --short HEAD]}
} -cleanup {
    removeDirectory untracked
} -result 1

test report-commit-changed {a tracked file with an uncommitted change is refused} -setup {
    set repository [repository changed]
    set channel [open [file join $repository tracked.txt] a]
    puts $channel second
    close $channel
} -body {
    within $repository {narsize::report::commit}
} -cleanup {
    removeDirectory changed
} -returnCodes error -result {the tree has uncommitted changes to tracked files; commit them first}

test report-commit-staged {a staged change that is not committed is refused} -setup {
    set repository [repository staged]
    close [open [file join $repository added.txt] w]
    exec git -C $repository add added.txt
} -body {
    within $repository {narsize::report::commit}
} -cleanup {
    removeDirectory staged
} -returnCodes error -result {the tree has uncommitted changes to tracked files; commit them first}

test report-commit-dirty-write {a report is not written from a tree with uncommitted changes} -setup {
    set repository [repository dirty]
    set channel [open [file join $repository tracked.txt] a]
    puts $channel second
    close $channel
} -body {
    within $repository {
        narsize::report::write [file join $cases config.toml] [file join $cases config.toml] \
            [file join $cases runs] [file join $cases figures.list]
    }
} -cleanup {
    removeDirectory dirty
} -returnCodes error -result {the tree has uncommitted changes to tracked files; commit them first}

cleanupTests
