package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ota_cell]
lappend auto_path [file join $root narsize]
package require narsize::ota_cell

proc good {} {
    narsize::ota_cell::read_params [file join $::cases good.params]
}

proc with {group key value} {
    set params [good]
    dict set params $group $key $value
    return $params
}

# Writes TEXT to a params file in the test folder and reads it back.
proc read_text {text} {
    set path [makeFile $text case.params]
    try {
        narsize::ota_cell::read_params $path
    } finally {
        removeFile case.params
    }
}

# PARAMS
test ota-params-read {every group of the sizes is read} -body {
    dict size [good]
} -result 28

test ota-params-missing-file {a missing params file fails} -body {
    narsize::ota_cell::read_params [file join $cases nosuch.params]
} -returnCodes error -match glob -result {couldn't open*}

test ota-params-garbled-line {a line that is not a group and its sizes fails} -body {
    read_text "tail width 20 length 1"
} -returnCodes error -match glob -result {*expected a group name and a list of keys and values*}

test ota-params-not-a-number {a size that is not a number fails} -body {
    read_text "tail {width 2O length 1 fingers 1}"
} -returnCodes error -match glob -result {*tail width must be a positive number: 2O}

foreach value {nan inf 1e400} {
    test ota-params-$value "a size of $value fails" -body {
        read_text "tail {width $value length 1 fingers 1}"
    } -returnCodes error -result "[file join [temporaryDirectory] case.params]:1: tail width must be a positive number: $value"
}

test ota-params-twice {a group given twice fails} -body {
    read_text "tail {width 20 length 1 fingers 1}\ntail {width 20 length 1 fingers 1}"
} -returnCodes error -match glob -result {*group tail given twice}

# DEVICES
test ota-devices-count {the cell has 34 MOS devices, the start-up circuit's four among them, 24 MIM units and 11 resistor segments} -body {
    set counts [dict create]
    foreach device [narsize::ota_cell::devices [good]] {
        dict incr counts [dict get $device kind]
    }
    list [expr {[dict get $counts native] + [dict get $counts nmos] + [dict get $counts pmos]}] \
        [dict get $counts mim] [expr {[dict get $counts resistor] + [dict get $counts wide_resistor]}]
} -result {34 24 11}

test ota-devices-missing-group {a missing group fails} -body {
    narsize::ota_cell::devices [dict remove [good] tail]
} -returnCodes error -result {params: group tail missing}

test ota-devices-half-finger {a fraction of a finger fails} -body {
    narsize::ota_cell::devices [with tail fingers 2.5]
} -returnCodes error -result {params: group tail needs a whole number of fingers}

test ota-devices-unknown-key {an unknown key fails} -body {
    narsize::ota_cell::devices [with tail depth 2]
} -returnCodes error -result {params: group tail has an unknown key depth}

test ota-zero-resistor-wide {a nulling resistor 5.73 um wide is a res_xhigh_po_5p73 body on both sides} -body {
    lmap line [split [narsize::ota_cell::netlist [with zero_resistor width 5.73]] \n] {
        expr {[string match Xzero_resistor* $line] ? $line : [continue]}
    }
} -result {{Xzero_resistor_p_1 o1p zp vss sky130_fd_pr__res_xhigh_po_5p73 L=0.8} {Xzero_resistor_n_1 o1n zn vss sky130_fd_pr__res_xhigh_po_5p73 L=0.8}}

test ota-zero-resistor-narrow {a nulling resistor without a width is a res_xhigh_po_1p41 body} -body {
    regexp -all {Xzero_resistor_[pn]_1 \S+ \S+ vss sky130_fd_pr__res_xhigh_po_1p41 } [narsize::ota_cell::netlist [good]]
} -result 2

test ota-zero-resistor-other-width {a nulling resistor of a width that the kit's bodies lack fails} -body {
    narsize::ota_cell::devices [with zero_resistor width 2.8]
} -returnCodes error -result {params: group zero_resistor has a width 2.8 um that no nulling resistor has: must be one of 1.41, 5.73}

test ota-zero-resistor-width-elsewhere {a width on another resistor group fails} -body {
    narsize::ota_cell::devices [with shift_resistor width 5.73]
} -returnCodes error -result {params: group shift_resistor has an unknown key width}

test ota-native-length-least {a native pair at 0.5 um is in the modelled range} -body {
    llength [narsize::ota_cell::devices [with input_pair length 0.5]]
} -result 69

test ota-native-length-short {a native pair at 0.49 um is refused} -body {
    narsize::ota_cell::devices [with input_pair length 0.49]
} -returnCodes error -match glob -result {params: input_pair length 0.49 um is outside the modelled 0.5 to 0.908 um*}

test ota-native-length-greatest {a native pair at 0.908 um is in the modelled range} -body {
    llength [narsize::ota_cell::devices [with input_pair length 0.908]]
} -result 69

test ota-native-length-long {a native pair at 1 um is refused (design review m3)} -body {
    narsize::ota_cell::devices [with input_pair length 1]
} -returnCodes error -match glob -result {params: input_pair length 1 um is outside*}

test ota-lvt-length-short {an lvt driver under 0.35 um is refused} -body {
    narsize::ota_cell::devices [with driver length 0.34]
} -returnCodes error -match glob -result {params: driver length 0.34 um is outside*}

test ota-pmos-source-length {a PMOS current source under 1 um is refused (design review m4)} -body {
    narsize::ota_cell::devices [with fold_source length 0.99]
} -returnCodes error -result {params: fold_source is a PMOS current source at 0.99 um, under 1.0 um}

test ota-pmos-cascode-short {a PMOS cascode may be short} -body {
    llength [narsize::ota_cell::devices [with cascode length 0.35]]
} -result 69

# NETLIST
test ota-netlist-ports {the subcircuit has the ports in the cell's order} -body {
    lindex [split [narsize::ota_cell::netlist [good]] \n] 0
} -result {.subckt ota_a2 inp inn outp outn vcm ibias vdd vss}

test ota-netlist-no-multiplier {no instance carries m=} -body {
    regexp -nocase {\sm=} [narsize::ota_cell::netlist [good]]
} -result 0

test ota-netlist-committed {the committed schematic is the one the params give} -body {
    set channel [open [file join $::root xschem ota_a2.spice] r]
    set committed [read $channel]
    close $channel
    set params [narsize::ota_cell::read_params [file join $::root design ota_a2.params]]
    expr {[string first [narsize::ota_cell::netlist $params] $committed] >= 0}
} -result 1

cleanupTests
