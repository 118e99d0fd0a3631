package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases resistor_model]
lappend auto_path [file join $root narsize]
package require narsize::resistor_model
package require narsize::spice
package require narsize::text

proc slurp {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc cells {celsius} {
    narsize::resistor_model::add_companions [slurp cells.spice] $celsius
}

# Gives the words of the first line of TEXT that starts with WORD.
proc line_of {text word} {
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex $line 0] $word]} {
            return $line
        }
    }
    error "no line $word"
}

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# The resbody card's factor written out, tc1 = -1.47e-3 - 5e-7 * 2000, tc2 = 2.7e-6, tnom 25.
proc card_factor {celsius} {
    set delta [expr {$celsius - 25.0}]
    expr {1.0 - 2.47e-3 * $delta + 2.7e-6 * $delta * $delta}
}

# The whole device from the card at rs 2000: two heads at the reshead coefficients and the body at k(T).
proc card_total {width length celsius} {
    set delta [expr {$celsius - 25.0}]
    set crowded [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0.0)}]
    set head [expr {188.2 / ($crowded + 1.41) * (1.0 - 4.3e-4 * $delta - 1.3e-5 * $delta * $delta)}]
    set body [expr {2000.0 * ($length - 0.0592) / $crowded}]
    expr {2.0 * $head + [card_factor $celsius] * $body}
}

# TEXT
test rm-cells {the rewritten cells at 85 C: r0 moved behind the VCVS, companions after each instance} -body {
    cells 85
} -result [slurp cells_85.expected]

test rm-inside-subcircuit {the companions of X46 and XR2 sit inside stage, those of X7 at top level} -body {
    set lines [split [cells 85] \n]
    set ends [lsearch -glob $lines .ends*]
    lmap name {Edrift_x46 Gnoise_xr2 Edrift_x7} {expr {[lsearch -glob $lines "$name *"] < $ends}}
} -result {1 1 0}

test rm-continuation {L on a continuation line is read, and the continuation lines are replaced} -body {
    set text [cells 85]
    set value [lindex [line_of $text Rnoise_xr2] 3]
    puts [format "XR2 1.41 x 10 um at 85 C: companion %.6g ohm, k * Rbody %.6g ohm" $value [expr {[card_factor 85] * 2000 * 9.9408 / 1.354}]]
    list [within $value [expr {[card_factor 85] * 2000 * 9.9408 / 1.354}] 1e-8] \
        [lrange [line_of $text XR2] 0 4] [regexp -line {^\+} $text]
} -result {1 {XR2 drift_xr2 out vss sky130_fd_pr__res_xhigh_po_1p41} 0}

foreach {celsius factor} {-40 1.1719575 27 0.9950708 85 0.86152} {
    test rm-factor-$celsius "the VCVS gain at $celsius C is the card's k(T) - 1" -body {
        set gain [lindex [line_of [cells $celsius] Edrift_x46] 5]
        puts [format "k(%s C) - 1: VCVS %.9g, card %.9g" $celsius $gain [expr {$factor - 1}]]
        list [within $gain [expr {$factor - 1}] 1e-9] [within [narsize::resistor_model::factor $celsius] $factor 1e-9]
    } -result {1 1}
}

test rm-noise-resistor {the companion is k(T) * Rbody, not Rbody, with the VCCS at -1 over it} -body {
    set text [cells 85]
    set resistor [lindex [line_of $text Rnoise_x46] 3]
    set conductance [lindex [line_of $text Gnoise_x46] 5]
    set body [expr {2000 * 19.9408 / (0.35 - 0.056 - 0.0672 * 0.34)}]
    puts [format "X46 at 85 C: companion %.6g ohm, Rbody %.6g ohm, VCCS %.6g S" $resistor $body $conductance]
    list [within $resistor [expr {[card_factor 85] * $body}] 1e-8] [within $conductance [expr {-1.0 / $resistor}] 1e-8] \
        [lrange [line_of $text Gnoise_x46] 1 4]
} -result {1 1 {x46.x0.t1 x46.x0.t2 x46.x0.t1 x46.x0.t2}}

test rm-body-crowded {a 0.35 um body carries the current crowding term} -body {
    format %.1f [narsize::resistor_model::body_resistance 0.35 2.5]
} -result 18003.2

test rm-body-wide {a 1.41 um body has no crowding term} -body {
    format %.1f [narsize::resistor_model::body_resistance 1.41 20]
} -result 29454.7

test rm-sheet-argument {rs 2300 sets both the body and tc1} -body {
    set text [narsize::resistor_model::add_companions [slurp cells.spice] 85 2300]
    list [format %.6f [expr {[lindex [line_of $text Edrift_x46] 5] + 1}]] \
        [format %.1f [expr {[lindex [line_of $text Rnoise_x7] 3] / (1 - 0.00262 * 60 + 2.7e-6 * 3600)}]]
} -result {0.852520 989.4}

test rm-sheet-header-nominal {the last definition of rs in the header stands} -body {
    narsize::resistor_model::sheet_resistance [file join $::cases header_nominal.spice]
} -result 2000.0

test rm-sheet-header-high {the corner factor is applied} -body {
    narsize::resistor_model::sheet_resistance [file join $::cases header_high.spice]
} -result 2300.0

foreach {corner sheet} {tt 2000.0 hh 2300.0} {
    test rm-sheet-kit-$corner "the kit's $corner section gives rs $sheet" -setup {
        set path [makeFile ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" header_$corner.spice]
    } -body {
        narsize::resistor_model::sheet_resistance $path
    } -cleanup {
        removeFile header_$corner.spice
    } -result $sheet
}

# FAILURES
test rm-missing-file {a missing netlist file fails} -body {
    narsize::resistor_model::read_netlist [file join $::cases nosuch.spice]
} -returnCodes error -match glob -result {*nosuch.spice: no such file}

test rm-folder-as-file {a folder given as the netlist fails} -body {
    narsize::resistor_model::read_netlist $::cases
} -returnCodes error -match glob -result {*: no such file}

foreach {name about text pattern} {
    no-length {an instance without l=}
    "X1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 mult=1" {netlist: a res_xhigh_po instance without l=*}
    two-nodes {an instance with two nodes}
    "X1 a b sky130_fd_pr__res_xhigh_po_0p35 l=2" {netlist: a res_xhigh_po instance needs three nodes*}
    four-nodes {an instance with four nodes}
    "X1 a b 0 c sky130_fd_pr__res_xhigh_po_0p35 l=2" {netlist: a res_xhigh_po instance needs three nodes*}
    length-word {a length that is not a number}
    "X1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=long" {netlist: a res_xhigh_po length that is not a number*}
    length-unit {a length with a unit suffix}
    "X1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=2u" {netlist: a res_xhigh_po length that is not a number*}
    stray-word {a word after the parameters}
    "X1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=2 extra" {netlist: garbled parameter extra*}
    short-body {a length without a body}
    "X1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=0.05" {a res_xhigh_po of 0.35 x 0.05 um has no body}
    odd-width {a width the kit does not have}
    "X1 a b 0 sky130_fd_pr__res_xhigh_po_0p50 l=2" {netlist: unknown res_xhigh_po width*}
    bare-model {the inner model without a width}
    "X1 a b 0 sky130_fd_pr__res_xhigh_po w=0.35 l=2" {netlist: unknown res_xhigh_po width*}
    multiplier {m=2}
    "X1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=2 m=2" {netlist: a res_xhigh_po with m= other than 1*}
    mult {mult=2}
    "X1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=2 mult=2" {netlist: a res_xhigh_po with mult= other than 1*}
    no-body {a netlist without a res_xhigh_po}
    ".subckt stage a b\nR1 a b 1k\nX2 a b 0 sky130_fd_pr__res_high_po_0p35 l=2\n.ends" {netlist: no res_xhigh_po instance}
    include {an included file}
    ".include stage.spice\nX1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=2" {netlist: an included file is not searched*}
    orphan {a continuation without a line}
    "+ l=2\nX1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=2" {netlist line 1: a continuation without a line*}
    taken {a name the companions need}
    "X1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=2\nR2 drift_x1 0 1k" {netlist: the name drift_x1 is already taken*}
} {
    test rm-garbled-$name "$about fails" -body {
        narsize::resistor_model::add_companions $text 27
    } -returnCodes error -match glob -result $pattern
}

test rm-twice {a netlist rewritten once is refused a second time} -body {
    narsize::resistor_model::add_companions [cells 27] 27
} -returnCodes error -match glob -result {netlist: the name drift_x46 is already taken*}

foreach {name celsius pattern} {
    empty "" {temperature is not given}
    word hot {temperature is not a number: hot}
    nan nan {temperature is not a number: nan}
    infinite 1e400 {temperature is not a number: 1e400}
    frozen -273.15 {temperature is below absolute zero: -273.15}
} {
    test rm-temperature-$name "temperature \"$celsius\" fails" -body {
        narsize::resistor_model::add_companions [slurp cells.spice] $celsius
    } -returnCodes error -result $pattern
}

test rm-temperature-cold {-273 C is still read} -body {
    format %.4f [narsize::resistor_model::factor -273]
} -result 1.9758

test rm-sheet-word {a sheet resistance that is not a number fails} -body {
    narsize::resistor_model::add_companions [slurp cells.spice] 27 high
} -returnCodes error -result {sheet resistance is not a number: high}

foreach {name file pattern} {
    missing nosuch.spice {*nosuch.spice: no such file}
    sampled header_sampled.spice {*varies with the process sample*}
    without header_without_sheet.spice {*no sw_sky130_fd_pr__res_xhigh_po_rs among its parameters}
    garbled header_garbled_sheet.spice {*sw_sky130_fd_pr__res_xhigh_po_rs cannot be evaluated*}
} {
    test rm-sheet-header-$name "a header with $name rs fails" -body {
        narsize::resistor_model::sheet_resistance [file join $::cases $file]
    } -returnCodes error -match glob -result $pattern
}

test rm-sheet-kit-section {a kit section that does not exist fails} -setup {
    set path [makeFile ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice nokit" header_nokit.spice]
} -body {
    narsize::resistor_model::sheet_resistance $path
} -cleanup {
    removeFile header_nokit.spice
} -returnCodes error -match glob -result {*sky130.lib.spice: no .lib section nokit}

# NGSPICE
# One deck a temperature. Through the helper: a 147 kohm 0.35 um device inside a subcircuit into 1 pF, and
# three devices at top level on 10 mV. Beside them, untouched: the same RC and the 0.35 x 2.5 um device.
set circuit {.subckt rc_helper in out sub
X1 in out sub sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends
X2 d2 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.5
X3 d3 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=20
X4 d4 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=10}
set kit {.subckt rc_kit in out sub
X1 in out sub sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends
X12 k2 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2.5}
set resistors {r2 {0.35 2.5} r3 {1.41 20} r4 {5.73 10}}

proc simulate {celsius} {
    if {[info exists ::simulated($celsius)]} {
        return $::simulated($celsius)
    }
    set lines [list "* res_xhigh_po companions at $celsius C" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" ".temp $celsius" \
        [narsize::resistor_model::add_companions $::circuit $celsius] $::kit \
        "vhelper in 0 dc 0 ac 1" "xhelper in out 0 rc_helper" "chelper out 0 1p" \
        "vkit kin 0 dc 0 ac 1" "xkit kin kout 0 rc_kit" "ckit kout 0 1p" \
        "v2 d2 0 0.01" "v3 d3 0 0.01" "v4 d4 0 0.01" "v12 k2 0 0.01" \
        ".control" "op"]
    set names {}
    foreach index {2 3 4 12} {
        lappend lines "let r$index = -0.01 / i(v$index)"
        lappend names r$index
    }
    lappend lines "print [join $names]" \
        "noise v(out) vhelper dec 20 1k 1g" "let noise_helper = onoise_total" "print noise_helper" \
        "noise v(kout) vkit dec 20 1k 1g" "let noise_kit = onoise_total" "print noise_kit" \
        ".endc" ".end"
    lappend names noise_helper noise_kit
    set folder [file join [temporaryDirectory] resistor_model_$celsius]
    try {
        set output [narsize::spice::batch $folder [join $lines \n]]
    } finally {
        file delete -force $folder
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name] || ![narsize::text::finite [dict get $values $name]]} {
            error "ngspice at $celsius C: $name missing or not a number"
        }
    }
    set ::simulated($celsius) $values
    return $values
}

proc thermal {celsius} {
    expr {sqrt(1.380649e-23 * ($celsius + 273.15) / 1e-12)}
}

foreach celsius {-40 27 85} {
    test rm-ngspice-noise-$celsius "through the helper, 147 kohm into 1 pF reads kT/C at $celsius C" -body {
        set noise [dict get [simulate $celsius] noise_helper]
        puts [format "%s C: helper %.4g uVrms, kT/C %.4g uVrms" $celsius [expr {$noise * 1e6}] [expr {[thermal $celsius] * 1e6}]]
        within $noise [thermal $celsius] 0.02
    } -result 1

    test rm-ngspice-kit-$celsius "the kit device alone reads under a tenth of kT/C at $celsius C" -body {
        set noise [dict get [simulate $celsius] noise_kit]
        puts [format "%s C: kit device alone %.4g uVrms" $celsius [expr {$noise * 1e6}]]
        expr {$noise < 0.1 * [thermal $celsius]}
    } -result 1

    test rm-ngspice-resistance-$celsius "through the helper, the whole device follows the card at $celsius C" -body {
        set values [simulate $celsius]
        set verdicts {}
        foreach {name size} $resistors {
            lassign $size width length
            set card [card_total $width $length $celsius]
            puts [format "%s C: %s x %s um: helper %.6g ohm, card %.6g ohm" $celsius $width $length [dict get $values $name] $card]
            lappend verdicts [within [dict get $values $name] $card 0.005]
        }
        set verdicts
    } -result {1 1 1}
}

test rm-ngspice-kit-body {at 27 C the kit's 0.35 x 2.5 um device is its two heads and Rbody at its nominal value} -body {
    set measured [dict get [simulate 27] r12]
    set head [expr {188.2 / (0.35 - 0.056 - 0.0672 * 0.34 + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)}]
    set expected [expr {2 * $head + [narsize::resistor_model::body_resistance 0.35 2.5]}]
    puts [format "27 C: kit 0.35 x 2.5 um %.6g ohm, heads and Rbody %.6g ohm" $measured $expected]
    within $measured $expected 0.005
} -result 1

cleanupTests
