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

test dc-netlist-missing-cell {a netlist without the cell fails} -body {
    narsize::dc_margins::mos_devices [slurp netlist.spice] nosuch
} -returnCodes error -result {netlist: no subcircuit nosuch}

test dc-netlist-no-mos {a cell without MOS devices fails} -body {
    narsize::dc_margins::mos_devices ".subckt ota_a2 a b\nR1 a b 1k\n.ends" ota_a2
} -returnCodes error -result {netlist: subcircuit ota_a2 has no MOS device}

test dc-netlist-short-instance {a MOS instance with three nets fails} -body {
    narsize::dc_margins::mos_devices ".subckt ota_a2 a b\nX1 a b a sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends" ota_a2
} -returnCodes error -match glob -result {netlist: a MOS instance needs four nets*}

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
test dc-command-without-netlist {the bench command fails when signoff gave no netlist} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status 0
    try {
        exec [info nameofexecutable] [file join $::root benches dc_margins.tcl] 2>@1
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    array set ::env $saved
    set status
} -result 1

test dc-command-missing-netlist-file {the bench command fails when the netlist file is missing} -setup {
    set folder [makeDirectory dc_command]
} -body {
    set status 0
    try {
        exec env SIGNOFF_HEADER=[file join $folder header.spice] SIGNOFF_NETLIST=[file join $folder nosuch.spice] \
            SIGNOFF_DIR=$folder [info nameofexecutable] [file join $::root benches dc_margins.tcl] 2>@1
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set status
} -cleanup {
    removeDirectory dc_command
} -result 1

cleanupTests
