package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases dc_margins]
lappend auto_path [file join $root narsize]
package require narsize::dc_margins

proc slurp {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc devices {} {
    narsize::dc_margins::mos_devices [slurp netlist.spice] ota_a2
}

proc record {drain gate source model vds vdsat} {
    dict create instance x model sky130_fd_pr__$model nets [list $drain $gate $source vss] \
        vds $vds vdsat $vdsat margin [expr {abs($vds) - abs($vdsat)}]
}

proc figure {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return [lindex $line 1]
        }
    }
    error "no figure $name"
}

# NETLIST
test dc-netlist-finds-mos {the MOS devices of the named subcircuit, continued lines joined, the shorted dummy left out} -body {
    lmap device [devices] {list [dict get $device instance] [dict get $device nets]}
} -result {{x0 {fp inp tail vss}} {x1 {tail inp fp vss}} {x2 {fp pb vdd vdd}} {x3 {outp o1p vss vss}}}

test dc-label-swapped {a finger with drain and source swapped gets the same name} -body {
    lmap device [devices] {narsize::dc_margins::label $device}
} -result {fp_inp_tail fp_inp_tail fp_pb_vdd outp_o1p_vss}

test dc-netlist-start {the start-up detector's devices, in either orientation, keep no margin, and its clamps do} -body {
    set text [join {
        ".subckt ota_a2 o1p cms pb vdd vss"
        "X1 vss cms start vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5"
        "X2 start pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8"
        "X3 vss start o1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5"
        ".ends"} \n]
    lmap device [narsize::dc_margins::mos_devices $text ota_a2] {dict get $device instance}
} -result {x3}

test dc-netlist-missing-cell {a netlist without the cell fails} -body {
    narsize::dc_margins::mos_devices [slurp netlist.spice] nosuch
} -returnCodes error -result {netlist: no subcircuit nosuch}

test dc-netlist-no-mos {a cell without MOS devices fails} -body {
    narsize::dc_margins::mos_devices ".subckt ota_a2 a b\nR1 a b 1k\n.ends" ota_a2
} -returnCodes error -result {netlist: subcircuit ota_a2 has no MOS device}

test dc-netlist-short-instance {a MOS instance with three nets fails} -body {
    narsize::dc_margins::mos_devices ".subckt ota_a2 a b\nX1 a b a sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends" ota_a2
} -returnCodes error -match glob -result {netlist: a MOS instance needs four nets*}

# DECK
test dc-deck-stage {the deck holds the cells' text and the stage from the counts, both through the resistor model} -body {
    set counts [dict create cin 1 cf0 1 c2a 1 c2b 2 rf0 1 r2a 1 r1a 1 r2b 3 r1b 2 output_capacitor 0]
    set deck [narsize::bench::deck "DC margins" /header.spice [slurp netlist.spice] \
        [narsize::amp_bench::rest_circuit $counts] [narsize::dc_margins::control [devices]] 27]
    list [regexp -all -line {^\.include.*$} $deck] \
        [llength [regexp -all -inline -line {^Xr1b_p_\d+ .*$} $deck]] [llength [regexp -all -inline -line {^Xr2b_n_\d+ .*$} $deck]] \
        [llength [regexp -all -inline -line {^Xc2b_p_\d+ .*$} $deck]] \
        [regexp -line {^Rnoise_x4 } $deck] [regexp -line {^Rnoise_xr2b_p_3 } $deck] \
        [regexp -line {^print @m\.xdut\.x0\.msky130_fd_pr__nfet_03v3_nvt\[vds\]$} $deck]
} -result {1 2 3 2 1 1 1}

# PARSE
test dc-parse-good {margins are |VDS| - |VDSAT|, PMOS signs included} -body {
    set values [narsize::dc_margins::parse [slurp good.out] [devices]]
    lmap value $values {format %.3f [dict get $value margin]}
} -result {0.143 0.142 0.242 0.491}

foreach {name about} {
    missing {a probe that is not printed}
    empty {an empty output}
    garbled {a value with trailing text}
    nan {a value that is nan}
    twice {a probe printed twice}
    truncated {an output that stops early}
    offrails {an output outside the supply}
    offcommon {outputs 0.12 V from vcm}
    error {an output with an ngspice error line}
} {
    test dc-parse-$name "$about fails" -body {
        narsize::dc_margins::parse [slurp $name.out] [devices]
    } -returnCodes error -match glob -result {ngspice output: *}
}

test dc-parse-near-common {outputs 0.09 V from vcm are still judged} -body {
    set text [string map {"v(outp) = 5.4000000000e-01" "v(outp) = 6.3000000000e-01" "v(outn) = 5.4000000000e-01" "v(outn) = 6.3000000000e-01"} [slurp good.out]]
    llength [narsize::dc_margins::parse $text [devices]]
} -result 4

# The outputs of the good run moved to OUTP and OUTN.
proc outputs {outp outn} {
    string map [list "v(outp) = 5.4000000000e-01" "v(outp) = $outp" "v(outn) = 5.4000000000e-01" "v(outn) = $outn"] [slurp good.out]
}

test dc-parse-upper-rail {an output 0.06 V above vdd fails though the common mode is near vcm} -body {
    narsize::dc_margins::parse [outputs 1.14 -0.02] [devices]
} -returnCodes error -result {ngspice output: v(outp) is 1.14 V, outside the supply}

test dc-parse-inside-upper-rail {an output 0.04 V above vdd is still judged} -body {
    llength [narsize::dc_margins::parse [outputs 1.12 -0.02] [devices]]
} -result 4

test dc-parse-lower-rail {an output 0.06 V below ground fails though the common mode is near vcm} -body {
    narsize::dc_margins::parse [outputs 1.1 -0.06] [devices]
} -returnCodes error -result {ngspice output: v(outn) is -0.06 V, outside the supply}

test dc-parse-negative-common {outputs 0.101 V below vcm fail} -body {
    narsize::dc_margins::parse [outputs 0.439 0.439] [devices]
} -returnCodes error -match glob -result {ngspice output: the outputs sit -0.101 V from vcm*}

test dc-parse-negative-common-inside {outputs 0.099 V below vcm are still judged} -body {
    llength [narsize::dc_margins::parse [outputs 0.441 0.441] [devices]]
} -result 4

test dc-parse-nan-output {an output voltage that is nan fails} -body {
    narsize::dc_margins::parse [outputs nan 0.54] [devices]
} -returnCodes error -result {ngspice output: v(outp) missing or not a number}

# FIGURES
test dc-figures-good {one figure per channel and gate, with the smallest of each kind} -body {
    narsize::dc_margins::format_figures \
        [narsize::dc_margins::figures [narsize::dc_margins::parse [slurp good.out] [devices]]]
} -result {margin_fp_inp_tail = 0.142
margin_fp_pb_vdd = 0.242
margin_outp_o1p_vss = 0.491
margin_min_v = 0.142
native_vds_fp_inp_tail = 0.187
native_vds_min_v = 0.187}

test dc-figures-smallest-first {the smaller margin is kept when it comes first} -body {
    set lines [narsize::dc_margins::figures [list \
        [record a g s nfet_03v3_nvt 0.15 0.05] [record b g s nfet_01v8_lvt 0.35 0.10]]]
    format "%.6g %.6g" [figure $lines margin_min_v] [figure $lines native_vds_min_v]
} -result {0.1 0.15}

test dc-figures-smallest-last {the smaller margin is kept when it comes last} -body {
    set lines [narsize::dc_margins::figures [list \
        [record b g s nfet_01v8_lvt 0.35 0.10] [record a g s nfet_03v3_nvt 0.15 0.05]]]
    format "%.6g %.6g" [figure $lines margin_min_v] [figure $lines native_vds_min_v]
} -result {0.1 0.15}

test dc-figures-fingers-both-orders {of two fingers on the same nets the smaller VDS stands, in either order} -body {
    set first [narsize::dc_margins::figures [list \
        [record a g s nfet_03v3_nvt 0.12 0.05] [record a g s nfet_03v3_nvt 0.11 0.05]]]
    set second [narsize::dc_margins::figures [list \
        [record a g s nfet_03v3_nvt 0.11 0.05] [record a g s nfet_03v3_nvt 0.12 0.05]]]
    list [figure $first native_vds_a_g_s] [figure $second native_vds_a_g_s]
} -result {0.11 0.11}

test dc-figures-least-sorts-last {the least margin is found when its name sorts last, in either order} -body {
    set small [record b g s nfet_01v8_lvt 0.35 0.25]
    set large [record a g s nfet_03v3_nvt 0.45 0.05]
    set first [narsize::dc_margins::figures [list $small $large]]
    set second [narsize::dc_margins::figures [list $large $small]]
    list [format %.6g [figure $first margin_min_v]] [format %.6g [figure $second margin_min_v]]
} -result {0.1 0.1}

test dc-figures-native-least-sorts-last {the least native VDS is found when its name sorts last, in either order} -body {
    set small [record b g s nfet_03v3_nvt 0.12 0.05]
    set large [record a g s nfet_03v3_nvt 0.2 0.05]
    set first [narsize::dc_margins::figures [list $small $large]]
    set second [narsize::dc_margins::figures [list $large $small]]
    list [figure $first native_vds_min_v] [figure $second native_vds_min_v]
} -result {0.12 0.12}

test dc-figures-no-native {without a native device the native VDS cannot be judged} -body {
    narsize::dc_margins::figures [list [record a g s nfet_01v8_lvt 0.3 0.1]]
} -returnCodes error -match glob -result {no native device*}

test dc-format-just-below-limit {a native VDS just under 0.1 V prints under 0.1 V} -body {
    narsize::dc_margins::format_figures {{native_vds_min_v 0.09996}}
} -result {native_vds_min_v = 0.09996}

test dc-format-just-above-limit {a native VDS just over 0.1 V prints over 0.1 V} -body {
    narsize::dc_margins::format_figures {{native_vds_min_v 0.10004}}
} -result {native_vds_min_v = 0.10004}

# COMMAND
# Runs the bench with the environment VARIABLES and, where FAKE names a folder, a stand-in ngspice
# from there ahead of the real one. Gives the exit status and the output.
proc run_bench {variables {fake ""}} {
    set command [list env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR -u SIGNOFF_TEMP -u SIGNOFF_VDD]
    if {$fake ne ""} {
        lappend command PATH=$fake:$::env(PATH)
    }
    foreach {name value} $variables {
        lappend command $name=$value
    }
    lappend command [info nameofexecutable] [file join $::root benches a2_dc.tcl]
    set channel [open |[concat $command [list 2>@1]] r]
    set output [read $channel]
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [string trimright $output \n]]
}

# A folder with an ngspice that prints the case STDOUT for every deck, and STDERR on its error stream,
# and exits 0.
proc fake_ngspice {name stdout {stderr ""}} {
    set folder [makeDirectory fake_$name]
    set script [list "#!/bin/sh" "cat '[file join $::cases $stdout]'"]
    if {$stderr ne ""} {
        lappend script "echo '$stderr' >&2"
    }
    lappend script "exit 0"
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel [join $script \n]
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

# A folder with an ngspice that runs the bench's stages from cases: the power-up writes the case STATE
# as its state, the operating point prints the case of its way, SOURCE, GMIN or NEWTON, and the
# analysis, which alone prints all, prints good.out.
proc staged_ngspice {name state source gmin newton} {
    set folder [makeDirectory staged_$name]
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel [join [list "#!/bin/sh" \
        "if grep -q '^wrnodev' deck.sp; then cp '[file join $::cases $state]' state.ic; echo 'state_idd_ma = 1.0'; exit 0; fi" \
        "if grep -q '^print all' deck.sp; then cat '[file join $::cases good.out]'; exit 0; fi" \
        "if grep -q 'gminsteps=0 srcsteps=0' deck.sp; then cat '[file join $::cases $newton]'" \
        "elif grep -q 'gminsteps=0' deck.sp; then cat '[file join $::cases $source]'" \
        "else cat '[file join $::cases $gmin]'; fi"] \n]
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

proc bench_files {name} {
    set folder [makeDirectory bench_$name]
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel "* header"
    close $channel
    return [list SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $::cases netlist.spice] SIGNOFF_DIR $folder \
        SIGNOFF_TEMP 27 SIGNOFF_VDD 1.08]
}

test dc-command-without-netlist {the bench fails and names the variable when signoff gave no netlist} -body {
    run_bench {}
} -result {1 {dc_margins: SIGNOFF_HEADER is not set}}

test dc-command-missing-netlist-file {the bench fails and names the file when the netlist is missing} -body {
    set variables [bench_files missing]
    dict set variables SIGNOFF_NETLIST [file join [temporaryDirectory] nosuch.spice]
    run_bench $variables
} -match glob -result {1 {dc_margins: SIGNOFF_NETLIST names no file: *nosuch.spice}}

test dc-command-good {the bench prints the figures of a clean run and the way to its operating point} -body {
    run_bench [bench_files good] [staged_ngspice good state.ic op_rest.out op_off.out op_off.out]
} -result {0 {margin_fp_inp_tail = 0.142
margin_fp_pb_vdd = 0.242
margin_outp_o1p_vss = 0.491
margin_min_v = 0.142
native_vds_fp_inp_tail = 0.187
native_vds_min_v = 0.187
operating point by source stepping}}

test dc-command-fallback {source stepping at a false solution is refused and the margins come from gmin stepping's} -body {
    set variables [bench_files fallback]
    lassign [run_bench $variables [staged_ngspice fallback state.ic op_off.out op_rest.out op_off.out]] status output
    set folder [dict get $variables SIGNOFF_DIR]
    list $status [lindex [split $output \n] end] [file isdirectory [file join $folder dc_margins-gmin_stepping-analysis]] \
        [file isdirectory [file join $folder dc_margins-source_stepping-analysis]] [file isdirectory [file join $folder dc_margins-power_up]]
} -result {0 {operating point by gmin stepping} 1 0 0}

test dc-command-newton {both steppings refused, the margins come from Newton from the power-up state} -body {
    lindex [split [lindex [run_bench [bench_files newton] [staged_ngspice newton state.ic op_off.out op_off.out op_rest.out]] 1] \n] end
} -result {operating point by Newton from the power-up state}

test dc-command-no-way {a bench whose every way lands off the power-up state fails with each reason} -body {
    run_bench [bench_files no_way] [staged_ngspice no_way state.ic op_off.out op_off.out op_off.out]
} -result {1 {dc_margins: no operating point of A2's: source_stepping: outp is at -1.03 V, outside the supply, the solver's; gmin_stepping: outp is at -1.03 V, outside the supply, the solver's; power_up: outp is at -1.03 V, outside the supply, the solver's; transient: the analysis is no transient, so it cannot start from the held state}}

test dc-command-state-off {a power-up state with its outputs 0.101 V over vcm fails the bench} -body {
    set state [makeFile [string map {"v(outp) = 0.54" "v(outp) = 0.641" "v(outn) = 0.54" "v(outn) = 0.641"} [slurp state.ic]] \
        state_off.ic [makeDirectory cases_off]]
    run_bench [bench_files state_off] [staged_ngspice state_off $state op_rest.out op_rest.out op_rest.out]
} -result {1 {dc_margins: the power-up state has its output common mode 0.101 V from vcm}}

test dc-command-error-on-stderr {an ngspice error line on stderr fails the bench though ngspice exits 0} -body {
    run_bench [bench_files stderr] [fake_ngspice stderr good.out "Error: no such device or model name m.xdut.x9"]
} -match glob -result {1 {dc_margins: ngspice in *run.err: Error: no such device or model name m.xdut.x9}}

test dc-command-error-on-stdout {an ngspice error line on stdout fails the bench} -body {
    run_bench [bench_files stdout] [fake_ngspice stdout error.out]
} -match glob -result {1 {dc_margins: ngspice in *run.log: Error: measure failed, timestep too small}}

test dc-command-no-ngspice {the bench fails when ngspice cannot be started} -body {
    set empty [makeDirectory no_ngspice]
    set variables [bench_files no_ngspice]
    set saved $::env(PATH)
    set ::env(PATH) $empty:/usr/bin:/bin
    try {
        set result [run_bench $variables]
    } finally {
        set ::env(PATH) $saved
    }
    set result
} -match glob -result {1 {dc_margins: ngspice in * ended with exit status 127}}

cleanupTests
