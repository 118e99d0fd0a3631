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

# The rows of a configuration of the cases.
proc rows_of {file} {
    narsize::report::spec_rows [narsize::report::read_tables [list [file join $::cases $file]]]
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

test report-read-row-twice {two rows of one name that differ fail} -setup {
    set path [makeFile "\[\[spec\]\]\nname = \"x\"\nmax = 1\n\n\[\[spec\]\]\nname = \"x\"\nmax = 2\n" twice.toml]
} -body {
    narsize::report::spec_rows [narsize::report::read_tables [list $path]]
} -cleanup {
    removeFile twice.toml
} -returnCodes error -result {two [[spec]] rows are named x}

test report-read-row-unnamed {a row without a name fails} -setup {
    set path [makeFile "\[\[spec\]\]\nfigure = \"bench.idd_ma\"\nmax = 1\n" unnamed.toml]
} -body {
    narsize::report::spec_rows [narsize::report::read_tables [list $path]]
} -cleanup {
    removeFile unnamed.toml
} -returnCodes error -match glob -result {a \[\[spec\]\] row without a name: *}

test report-read-same-file-twice {a file given as both configuration and limits gives each row once} -body {
    set path [file join $cases config.toml]
    lmap row [narsize::report::spec_rows [narsize::report::read_tables [list $path $path]]] {dict get $row name}
} -result {supply_case margin_case native_case}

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
    narsize::report::table "Supply current" mA [values runs idd_ma] [list [row supply_case]] [corners] miss
} -result {### Supply current

Target: at most 0.6 mA, row `supply_case`. Signoff's verdict: miss.

| process | VDD (V) | T (°C) | Supply current (mA) | |
|---|---|---|---|---|
| tt | 1.08 | -40 | 0.6001 | worst |
| tt | 1.2 | 27 | 0.31 |  |
| ss | 1.08 | -40 | 0.28 |  |
| ss | 1.2 | 27 | 0.59 |  |}

test report-table-pass {a row that signoff passes is marked a pass} -body {
    narsize::report::table "Phase margin" deg [values runs pm_deg] [list [row margin_case]] [corners] pass
} -match glob -result {*row `margin_case`. Signoff's verdict: pass.*}

test report-table-worst-own-point {the worst is picked among the points where the row holds} -body {
    narsize::report::table "Phase margin" deg [values runs pm_deg] [list [row margin_case]] [corners] pass
} -match glob -result {*| tt | 1.08 | -40 | 59.99 |  |*| ss | 1.08 | -40 | 65 | worst |*}

test report-table-no-row {a figure without a row has no target and no mark} -body {
    narsize::report::table "Supply current" mA [values runs idd_ma] {} [corners] {}
} -match glob -result {*No target.*| tt | 1.08 | -40 | 0.6001 |  |*}

test report-table-two-rows {two rows on one figure each have their bound, their verdict and their worst point} -body {
    narsize::report::table "Supply current" mA [values runs idd_ma] [rows_of shared.toml] [corners] {pass miss}
} -result {### Supply current

Target: at most 0.61 mA, row `supply_case`. Signoff's verdict: pass.

Target: at most 0.3 mA, row `supply_stretch`. Signoff's verdict: miss.

| process | VDD (V) | T (°C) | Supply current (mA) | |
|---|---|---|---|---|
| tt | 1.08 | -40 | 0.6001 | worst of supply_case |
| tt | 1.2 | 27 | 0.31 |  |
| ss | 1.08 | -40 | 0.28 |  |
| ss | 1.2 | 27 | 0.59 | worst of supply_stretch |}

test report-table-two-rows-reversed {the two rows in the other order keep their own bound, verdict and worst point} -body {
    narsize::report::table "Supply current" mA [values runs idd_ma] [rows_of shared_reversed.toml] [corners] {miss pass}
} -result {### Supply current

Target: at most 0.3 mA, row `supply_stretch`. Signoff's verdict: miss.

Target: at most 0.61 mA, row `supply_case`. Signoff's verdict: pass.

| process | VDD (V) | T (°C) | Supply current (mA) | |
|---|---|---|---|---|
| tt | 1.08 | -40 | 0.6001 | worst of supply_case |
| tt | 1.2 | 27 | 0.31 |  |
| ss | 1.08 | -40 | 0.28 |  |
| ss | 1.2 | 27 | 0.59 | worst of supply_stretch |}

test report-table-two-rows-same-worst {where two rows have one worst point, its mark names both, in either order} -body {
    set rows [lmap row [rows_of shared.toml] {dict unset row corners}]
    lmap order [list $rows [lreverse $rows]] {
        set text [narsize::report::table "Supply current" mA [values runs idd_ma] $order [corners] {miss miss}]
        lsearch -all -inline [split $text \n] {*worst*}
    }
} -result {{{| tt | 1.08 | -40 | 0.6001 | worst of supply_case and supply_stretch |}} {{| tt | 1.08 | -40 | 0.6001 | worst of supply_stretch and supply_case |}}}

test report-table-verdict-count {a table without one verdict a row fails} -body {
    narsize::report::table "Supply current" mA [values runs idd_ma] [rows_of shared.toml] [corners] {pass}
} -returnCodes error -result {the table of Supply current has 2 rows and 1 verdicts}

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

test report-write-two-rows {each row on a figure has its own bound and verdict, in either order of the configuration} -setup {
    set run [signoff_run shared shared]
} -body {
    lmap file {shared.toml shared_reversed.toml} {
        set text [narsize::report::write [file join $cases $file] [file join $cases corners.toml] \
            [file join $run spec] [file join $cases figures.list] abc1234]
        list [regexp {\nTarget: at most 0.61 mA, row `supply_case`. Signoff's verdict: pass.\n} $text] \
            [regexp {\nTarget: at most 0.3 mA, row `supply_stretch`. Signoff's verdict: miss.\n} $text] \
            [regexp {\| tt \| 1.08 \| -40 \| 0.6001 \| worst of supply_case \|} $text] \
            [regexp {\| ss \| 1.2 \| 27 \| 0.59 \| worst of supply_stretch \|} $text] \
            [regexp {### Phase margin\n\nNo target.\n} $text]
    }
} -cleanup {
    removeDirectory shared
} -result {{1 1 1 1 1} {1 1 1 1 1}}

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

# STRETCH ROWS
set stretch [file join $cases stretch]

proc stretch_rows {report pending} {
    narsize::report::stretch_rows [file join $::stretch design.toml] [file join $::stretch limits.toml] \
        [file join $::stretch $report] $pending
}

proc problems {entries} {
    lmap entry $entries {
        if {[dict get $entry problem] eq ""} continue
        dict get $entry problem
    }
}

# The pending list of the stretch cases, without its rows keyed DROP and with a row for each key of ADD,
# in the suite's temporary folder.
proc pending_list {name drop add} {
    set lines {}
    foreach line [split [narsize::text::contents [file join $::stretch listed.pending]] \n] {
        regexp {^\S*} $line key
        if {$key ni $drop} {
            lappend lines $line
        }
    }
    foreach key $add {
        lappend lines [format "%-41s %s" $key "unmet: a row of the case"]
    }
    return [makeFile [join $lines \n] $name]
}

# Runs bin/narsize and gives its exit status, its standard output and its standard error.
proc run_apart {args} {
    set errors [file join [temporaryDirectory] narsize.err]
    set channel [open |[list [info nameofexecutable] [file join $::root bin narsize] {*}$args 2> $errors] r]
    set output [read $channel]
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set error [narsize::text::contents $errors]
    file delete $errors
    return [list $status [string trimright $output \n] [string trimright $error \n]]
}

test report-stretch-listed {each stretch row of both files has signoff's verdict and its pending row, and a listed miss passes} -body {
    lmap entry [stretch_rows report.json [file join $stretch listed.pending]] {
        list [dict get $entry name] [dict get $entry figure] [dict get $entry verdict] [dict get $entry listed] \
            [dict get $entry problem]
    }
} -result {{headroom_case bench.headroom_mv {miss on the schematic} narsize:stretch:headroom_case {}} {ota_a2_gain a2.aol_db miss narsize:ota_a2:gain {}} {ota_a2_cmfb_pm a2.cmfb_pm_deg pass {} {}} {noise_stretch noise.noise_uv {miss on the schematic} narsize:stretch:noise_stretch {}} {delay_case delay.delay_ns {not measured} narsize:stretch:delay_case {}}}

test report-stretch-unlisted-miss {a stretch row that misses without a pending row fails, for the wildcard rows list none} -setup {
    set path [pending_list unlisted.pending narsize:stretch:headroom_case {}]
} -body {
    problems [stretch_rows report.json $path]
} -cleanup {
    removeFile unlisted.pending
} -match glob -result {{stretch row headroom_case misses (miss on the schematic), and *unlisted.pending lists it by no row narsize:stretch:headroom_case}}

test report-stretch-unlisted-miss-ota {an amplifier's stretch row that misses without either pending row fails} -setup {
    set path [pending_list unlisted.pending narsize:ota_a2:gain {}]
} -body {
    problems [stretch_rows report.json $path]
} -cleanup {
    removeFile unlisted.pending
} -match glob -result {{stretch row ota_a2_gain misses (miss), and *unlisted.pending lists it by no row narsize:stretch:ota_a2_gain or narsize:ota_a2:gain}}

test report-stretch-ota-by-name {an amplifier's stretch row may also be listed by its own name} -setup {
    set path [pending_list byname.pending narsize:ota_a2:gain narsize:stretch:ota_a2_gain]
} -body {
    set entries [stretch_rows report.json $path]
    list [dict get [lindex $entries 1] listed] [problems $entries]
} -cleanup {
    removeFile byname.pending
} -result {narsize:stretch:ota_a2_gain {}}

test report-stretch-ota-other-split {a key that splits an amplifier's row otherwise, or names another item, does not list it} -setup {
    set path [pending_list split.pending narsize:ota_a2:gain {narsize:ota:a2_gain narsize:ota_a2_gain:gain narsize:ota_a2:gai narsize:ota_a2:gain_db}]
} -body {
    problems [stretch_rows report.json $path]
} -cleanup {
    removeFile split.pending
} -match glob -result {{stretch row ota_a2_gain misses (miss), and *split.pending lists it by no row narsize:stretch:ota_a2_gain or narsize:ota_a2:gain}}

test report-stretch-listed-pass {a listed stretch row that passes fails, listed as narsize:ota_X:ITEM with an item of two words} -setup {
    set path [pending_list passed.pending {} narsize:ota_a2:cmfb_pm]
} -body {
    problems [stretch_rows report.json $path]
} -cleanup {
    removeFile passed.pending
} -match glob -result {{stretch row ota_a2_cmfb_pm passes (pass), and *passed.pending still lists it as narsize:ota_a2:cmfb_pm: drop the row}}

test report-stretch-listed-pass-by-name {a stretch row that passes, listed by its own name, fails} -setup {
    set path [pending_list passed.pending {} narsize:stretch:ota_a2_cmfb_pm]
} -body {
    problems [stretch_rows report.json $path]
} -cleanup {
    removeFile passed.pending
} -match glob -result {{stretch row ota_a2_cmfb_pm passes (pass), and *passed.pending still lists it as narsize:stretch:ota_a2_cmfb_pm: drop the row}}

test report-stretch-listed-pass-schematic {a listed stretch row that passes on the schematic fails} -body {
    problems [stretch_rows schematic.json [file join $stretch listed.pending]]
} -match glob -result {{stretch row headroom_case passes (pass on the schematic), and *listed.pending still lists it as narsize:stretch:headroom_case: drop the row}}

test report-stretch-not-measured {a stretch row that signoff did not measure is no problem, listed or not} -setup {
    set path [pending_list unmeasured.pending narsize:stretch:delay_case {}]
} -body {
    set entries [stretch_rows report.json $path]
    list [lindex $entries end] [problems $entries] [problems [stretch_rows report.json [file join $stretch listed.pending]]]
} -cleanup {
    removeFile unmeasured.pending
} -result {{name delay_case figure delay.delay_ns verdict {not measured} listed {} problem {}} {} {}}

test report-stretch-absent {a stretch row that signoff's report does not judge fails} -body {
    stretch_rows absent.json [file join $stretch listed.pending]
} -returnCodes error -result {signoff's report judges no stretch row ota_a2_cmfb_pm}

test report-stretch-no-report {a missing report fails} -body {
    stretch_rows nosuch.json [file join $stretch listed.pending]
} -returnCodes error -match glob -result {no signoff report at *nosuch.json}

test report-stretch-garbled-report {a report that is not JSON fails} -body {
    stretch_rows ../verdicts/garbled.json [file join $stretch listed.pending]
} -returnCodes error -match glob -result {*garbled.json: not JSON}

test report-stretch-no-pending {a missing pending list fails} -body {
    stretch_rows report.json [file join $stretch nosuch.pending]
} -returnCodes error -match glob -result {no pending list at *nosuch.pending}

test report-stretch-garbled-pending {a pending row without its reason fails} -body {
    stretch_rows report.json [file join $stretch garbled.pending]
} -returnCodes error -match glob -result {*garbled.pending:3: a row needs a key and a reason: narsize:stretch:headroom_case}

test report-stretch-none {configurations without a stretch row fail} -body {
    set path [file join $cases corners.toml]
    narsize::report::stretch_rows $path $path [file join $stretch report.json] [file join $stretch listed.pending]
} -returnCodes error -match glob -result {no stretch row in *corners.toml or *corners.toml}

test report-stretch-flag-garbled {a row whose stretch is neither true nor false fails} -setup {
    set path [makeFile "\[\[spec\]\]\nname = \"x\"\nfigure = \"bench.idd_ma\"\nmax = 1\nstretch = yes\n" flag.toml]
} -body {
    narsize::report::stretch_rows $path [file join $stretch limits.toml] [file join $stretch report.json] \
        [file join $stretch listed.pending]
} -cleanup {
    removeFile flag.toml
} -returnCodes error -result {row x: stretch is neither true nor false: yes}

test report-stretch-command {bin/narsize stretch prints a line a stretch row and exits 0 where the pending list agrees} -body {
    run_apart stretch -config [file join $stretch design.toml] -limits [file join $stretch limits.toml] \
        -report [file join $stretch report.json] -pending [file join $stretch listed.pending]
} -result {0 {headroom_case        miss on the schematic listed as narsize:stretch:headroom_case
ota_a2_gain          miss                  listed as narsize:ota_a2:gain
ota_a2_cmfb_pm       pass                  not listed
noise_stretch        miss on the schematic listed as narsize:stretch:noise_stretch
delay_case           not measured          listed as narsize:stretch:delay_case} {}}

test report-stretch-command-problems {bin/narsize stretch exits 1 and names each problem} -setup {
    set path [pending_list problems.pending narsize:stretch:headroom_case narsize:ota_a2:cmfb_pm]
} -body {
    lassign [run_apart stretch -config [file join $stretch design.toml] -limits [file join $stretch limits.toml] \
        -report [file join $stretch report.json] -pending $path] status output error
    list $status [llength [split $output \n]] [split [string map [list $path PENDING] $error] \n]
} -cleanup {
    removeFile problems.pending
} -result {1 5 {{narsize: stretch: 2 of 5 stretch rows disagree with PENDING:} {stretch row headroom_case misses (miss on the schematic), and PENDING lists it by no row narsize:stretch:headroom_case} {stretch row ota_a2_cmfb_pm passes (pass), and PENDING still lists it as narsize:ota_a2:cmfb_pm: drop the row}}}

test report-stretch-command-unreadable {bin/narsize stretch exits 1 where the check cannot run} -body {
    run_apart stretch -config [file join $stretch design.toml] -limits [file join $stretch limits.toml] \
        -report [file join $stretch absent.json] -pending [file join $stretch listed.pending]
} -result {1 {} {narsize: signoff's report judges no stretch row ota_a2_cmfb_pm}}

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
