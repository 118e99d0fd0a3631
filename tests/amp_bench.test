package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases amp_bench]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::amp_bench

set counts [narsize::ota::read_filter [file join $cases filter.params]]

proc slurp {name} {
    narsize::text::contents [file join $::cases $name]
}

# Each X instance of LINES as {name nets model parameters}, parameters in lower case.
proc instances {lines} {
    lmap line $lines {
        if {![string match -nocase x* $line]} {
            continue
        }
        narsize::resistor_model::instance $line
    }
}

# The instances named NAME_1, NAME_2 ... among LINES.
proc units {lines name} {
    lsearch -all -inline -regexp [instances $lines] "^X${name}_\\d+ "
}

# The two ends of a series chain of two-terminal units: the nets that only one unit touches.
proc ends {units} {
    set touches [dict create]
    foreach unit $units {
        foreach net [lrange [lindex $unit 1] 0 1] {
            dict incr touches $net
        }
    }
    lsort [dict keys [dict filter $touches value 1]]
}

# STAGE
test amp-stage-units {the filter's counts give that many segments and units on each side} -body {
    set lines [narsize::amp_bench::stage $counts {drive vcm} {outp outn}]
    lmap name {r1b_p r2b_p c2b_p r1b_n r2b_n c2b_n} {llength [units $lines $name]}
} -result {2 3 2 2 3 2}

test amp-stage-kit-cells {every segment is a 0.69 x 0.5 um res_xhigh_po on vss, every unit a 5 x 5 um MIM} -body {
    set kinds {}
    foreach instance [instances [narsize::amp_bench::stage $counts {drive vcm} {outp outn}]] {
        lassign $instance name nets model parameters
        if {[string match *res* $model]} {
            lappend kinds [list $model [lindex $nets 2] [dict get $parameters l]]
        } else {
            lappend kinds [list $model [llength $nets] [dict get $parameters w] [dict get $parameters l]]
        }
    }
    lsort -unique $kinds
} -result {{sky130_fd_pr__cap_mim_m3_1 2 5 5} {sky130_fd_pr__res_xhigh_po_0p69 vss 0.5}}

test amp-stage-nets {R1b runs from the drive to A2's input pin, R2b and C2b from there to the opposite output} -body {
    set lines [narsize::amp_bench::stage $counts {drive vcm} {outp outn}]
    set result {}
    foreach side {p n} {
        lappend result [ends [units $lines r1b_$side]] [ends [units $lines r2b_$side]] \
            [lsort -unique [lmap unit [units $lines c2b_$side] {lsort [lindex $unit 1]}]]
    }
    set result
} -result {{drive inp} {inp outn} {{inp outn}} {inn vcm} {inn outp} {{inn outp}}}

test amp-stage-feedback-side {with the loop's outputs, R2b and the loads sit on the feedback side x} -body {
    set lines [narsize::amp_bench::stage $counts {vcm vcm} {xp xn}]
    list [ends [units $lines r2b_p]] [ends [units $lines r2b_n]] [lsearch -all -inline -glob $lines cload*]
} -result {{inp xn} {inn xp} {{cloadp xp 0 0.4p} {cloadn xn 0 0.4p}}}

test amp-stage-resistors {the stage's resistor segments are named for the noise bench, and its capacitors are not} -body {
    narsize::amp_bench::stage_resistors [narsize::amp_bench::stage $counts {drive vcm} {outp outn}]
} -result {Xr1b_p_1 Xr1b_p_2 Xr2b_p_1 Xr2b_p_2 Xr2b_p_3 Xr1b_n_1 Xr1b_n_2 Xr2b_n_1 Xr2b_n_2 Xr2b_n_3}

test amp-swing-ramp {the swing ramp ends at 1.05 V differential output through the stage's gain of 3/2} -body {
    regexp -inline {pwl\([^)]*\)} [narsize::amp_bench::swing_circuit $counts]
} -result {{pwl(0 0 0.0002 {0.35*direction})}}

test amp-startup-asymmetry {the asymmetric case holds the p drive 50 mV up through the ramp and lets go in 1 us} -body {
    list [lsearch -inline -glob [split [narsize::amp_bench::startup_circuit $counts 1] \n] vdrive*] \
        [lsearch -inline -glob [split [narsize::amp_bench::startup_circuit $counts 0] \n] vdrive*]
} -result {{vdrive drive vcm pwl(0 0.05 1e-05 0.05 1.1e-05 0)} {vdrive drive vcm pwl(0 0 1e-05 0 1.1e-05 0)}}

# NOISELESS STAGE
proc quiet_deck {names} {
    set lines [narsize::amp_bench::stage $::counts {drive vcm} {outp outn}]
    set text [narsize::resistor_model::add_companions [join [concat \
        [list ".subckt ota_a2 outp cms vss" "Xsense_resistor_p_1 outp cms vss sky130_fd_pr__res_xhigh_po_0p35 L=34" ".ends ota_a2"] \
        $lines] \n] 27]
    narsize::amp_bench::quiet $text $names
}

test amp-quiet-stage {the stage's companion noise resistors are marked noiseless and A2's own keeps its noise} -body {
    set text [quiet_deck [narsize::amp_bench::stage_resistors [narsize::amp_bench::stage $counts {drive vcm} {outp outn}]]]
    set noisy {}
    set quiet 0
    foreach line [split $text \n] {
        if {![string match -nocase rnoise_* $line]} {
            continue
        }
        if {[string match "* noisy=0" $line]} {
            incr quiet
        } else {
            lappend noisy [lindex $line 0]
        }
    }
    list $quiet $noisy
} -result {10 Rnoise_xsense_resistor_p_1}

test amp-quiet-missing {a stage resistor without its companion fails} -body {
    quiet_deck {Xr1b_p_1 Xr9b_p_1}
} -returnCodes error -result {deck: 0 noise resistors for Xr9b_p_1, not one}

# CMFB BREAK
test amp-break-schematic {the schematic's sense device gets the new gate, the reference, the lvt device and another cell's device stay} -body {
    narsize::amp_bench::break_sense [slurp schematic.spice]
} -result {* Input of tests/amp_bench.test: the error amplifier as the schematic names it, an lvt device and
* another cell's native device on cms that must stay.
.subckt other cms b vss
Xother_native b cms vss vss sky130_fd_pr__nfet_03v3_nvt W=16 L=0.5 nf=2
.ends other
.subckt ota_a2 inp inn outp outn vcm ibias vdd vss
Xerror_tail etail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1
Xerror_pair_sense es cms_break etail vss sky130_fd_pr__nfet_03v3_nvt W=16 L=0.5 nf=2
Xerror_pair_reference er vcm etail vss sky130_fd_pr__nfet_03v3_nvt W=16 L=0.5 nf=2
Xlvt_on_sense d cms vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
Xsense_resistor_p_1 outp cms vss sky130_fd_pr__res_xhigh_po_0p35 L=34
Xsense_capacitor_p_1 cms outp sky130_fd_pr__cap_mim_m3_1 W=8 L=8
vcms_break cms_break cms dc 0 ac 0
.ends ota_a2
}

test amp-break-extracted {renumbered fingers, swapped or continued, all get the new gate and the parasitic stays on cms} -body {
    narsize::amp_bench::break_sense [slurp extracted.spice]
} -result {* Input of tests/amp_bench.test: extracted lines, renumbered, one finger with drain and source
* swapped and one continued.
* ota_a2, extracted by Magic
.subckt ota_a2 inp inn outp outn vcm ibias vdd vss
X33 cms outp vss sky130_fd_pr__res_xhigh_po_0p35 l=34
X174 es cms_break etail vss sky130_fd_pr__nfet_03v3_nvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X175 er vcm etail vss sky130_fd_pr__nfet_03v3_nvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X197 etail cms_break es vss sky130_fd_pr__nfet_03v3_nvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X198 etail cms_break es vss sky130_fd_pr__nfet_03v3_nvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
Cw20 cms es 5.7817e-15
vcms_break cms_break cms dc 0 ac 0
.ends ota_a2
}

test amp-break-none {a netlist whose native devices have no gate on cms fails} -body {
    narsize::amp_bench::break_sense [string map {"es cms etail" "es cmx etail"} [slurp schematic.spice]]
} -returnCodes error -result {netlist: no sky130_fd_pr__nfet_03v3_nvt in ota_a2 has its gate on cms}

test amp-break-other-cell-only {a sense device only in another cell fails} -body {
    narsize::amp_bench::break_sense [string map {"etail vss sky130_fd_pr__nfet_03v3_nvt W=16 L=0.5 nf=2" "etail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2"} [slurp schematic.spice]]
} -returnCodes error -result {netlist: no sky130_fd_pr__nfet_03v3_nvt in ota_a2 has its gate on cms}

test amp-break-no-cell {a netlist without ota_a2 fails} -body {
    narsize::amp_bench::break_sense [string map {ota_a2 ota_a1} [slurp schematic.spice]]
} -returnCodes error -result {netlist: no subcircuit ota_a2}

test amp-break-name-taken {a netlist that already has the break's net fails} -body {
    narsize::amp_bench::break_sense "[slurp schematic.spice]\nR1 cms_break 0 1k"
} -returnCodes error -result {netlist: the name cms_break is already taken}

# PARSE
# Each parser with its good run and the figures that it gives.
set parsers {
    ac {ac.out {aol_db 60.9706 gbw_mhz 52.1236}}
    loop {loop.out {pm_deg 99.1889 cmfb_pm_deg 55.4985}}
    noise {noise.out {output_noise_uv 253.184 output_noise_10meg_uv 88.3046 output_noise_100meg_uv 137.804}}
    swing {swing.out {gain_error_pct 0.0996388}}
    supply {supply.out {idd_ma 0.390401}}
}

# The good run of PARSER with its operating-point outputs moved to OUTP and OUTN.
proc point {parser outp outn} {
    set text [slurp [lindex [dict get $::parsers $parser] 0]]
    string map [list "op_outp = 0.600724" "op_outp = $outp" "op_outn = 0.600724" "op_outn = $outn"] $text
}

proc parse {parser text} {
    narsize::amp_bench::${parser}_figures $text
}

# The good run of PARSER with the line of figure NAME replaced by LINE, or removed.
proc figure_line {parser name {line ""}} {
    set text [slurp [lindex [dict get $::parsers $parser] 0]]
    if {![regsub -line "^\\s*$name\\s*=.*\$" $text $line text]} {
        error "no $name in the $parser case"
    }
    return $text
}

dict for {parser case} $parsers {
    lassign $case file expected
    set first [lindex $expected 0]

    test amp-parse-$parser-good "the $parser run gives its figures" -body {
        parse $parser [slurp $file]
    } -result $expected

    foreach {name outp outn pattern} {
        upper-rail 1.251 -0.05 {ngspice output: op_outp is 1.251 V, outside the supply}
        lower-rail 1.249 -0.051 {ngspice output: op_outn is -0.051 V, outside the supply}
        high-common 0.701 0.701 {ngspice output: the outputs sit 0.101 V from vcm*}
        low-common 0.499 0.499 {ngspice output: the outputs sit -0.101 V from vcm*}
    } {
        test amp-parse-$parser-$name "a $parser run just past the guard fails: $outp and $outn V" -body {
            parse $parser [point $parser $outp $outn]
        } -returnCodes error -match glob -result $pattern
    }

    foreach {name outp outn} {inside-rails 1.249 -0.049 inside-common-high 0.699 0.699 inside-common-low 0.501 0.501} {
        test amp-parse-$parser-$name "a $parser run just inside the guard is judged: $outp and $outn V" -body {
            dict keys [parse $parser [point $parser $outp $outn]]
        } -result [dict keys $expected]
    }

    test amp-parse-$parser-missing "a $parser run without $first fails" -body {
        parse $parser [figure_line $parser $first]
    } -returnCodes error -result "the run printed no $first"

    test amp-parse-$parser-garbled "a $parser run with a garbled $first fails" -body {
        parse $parser [figure_line $parser $first "$first = 1.5e+01x"]
    } -returnCodes error -result "$first is not a number: 1.5e+01x"

    test amp-parse-$parser-nan "a $parser run with $first nan fails" -body {
        parse $parser [figure_line $parser $first "$first = nan"]
    } -returnCodes error -result "$first is not a number: nan"

    test amp-parse-$parser-twice "a $parser run with $first twice fails" -body {
        parse $parser "[slurp $file]\n$first = 1"
    } -returnCodes error -result "$first is printed twice"

    test amp-parse-$parser-no-point "a $parser run without its operating point fails" -body {
        parse $parser [string map {"op_vdd = 1.2" ""} [slurp $file]]
    } -returnCodes error -result "the run printed no op_vdd"

    test amp-parse-$parser-error "a $parser run with an ngspice error line fails" -body {
        parse $parser "[slurp $file]\nError: measure $first failed"
    } -returnCodes error -result "ngspice output: Error: measure $first failed"

    test amp-parse-$parser-empty "an empty $parser run fails" -body {
        parse $parser ""
    } -returnCodes error -match glob -result "the run printed no *"
}

# START-UP
test amp-startup-good {the start-up run gives the output error} -body {
    narsize::amp_bench::startup_figures [slurp startup.out]
} -result 0.7234

test amp-startup-missing {a start-up run without the output error fails} -body {
    narsize::amp_bench::startup_figures [string map {"output_error_mv = 0.7234" ""} [slurp startup.out]]
} -returnCodes error -result {the run printed no output_error_mv}

test amp-startup-garbled {a start-up run with a garbled output error fails} -body {
    narsize::amp_bench::startup_figures [string map {"output_error_mv = 0.7234" "output_error_mv = 0.72.34"} [slurp startup.out]]
} -returnCodes error -result {output_error_mv is not a number: 0.72.34}

test amp-startup-error {a start-up run with an ngspice error line fails} -body {
    narsize::amp_bench::startup_figures "[slurp startup.out]\nError: no such vector outp_end"
} -returnCodes error -result {ngspice output: Error: no such vector outp_end}

test amp-startup-empty {an empty start-up run fails} -body {
    narsize::amp_bench::startup_figures ""
} -returnCodes error -result {the run printed no output_error_mv}

test amp-startup-worse-asymmetric {the asymmetric case's larger error is the output error} -body {
    narsize::amp_bench::startup_worst 0.7 12.5
} -result {symmetric_error_mv 0.7 asymmetric_error_mv 12.5 output_error_mv 12.5}

test amp-startup-worse-symmetric {the symmetric case's larger error is the output error} -body {
    narsize::amp_bench::startup_worst 12.5 0.7
} -result {symmetric_error_mv 12.5 asymmetric_error_mv 0.7 output_error_mv 12.5}

# SIMULATION
# The bench's open-loop gain of A2's schematic at tt, 27 C, 1.2 V against a second measurement: the
# stage closed and driven through R1b, the differential output over the differential voltage at A2's
# input pins at 10 Hz.
set header [makeFile [join [list ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
    ".temp 27" ".param vdd=1.2" ".option rshunt=1e12 itl1=500"] \n] header_tt.spice]
set design [narsize::ota::read_filter [file join $root design filter.params]]

proc simulate {name circuit control} {
    set cells [narsize::text::contents [file join $::root xschem ota_a2.spice]]
    set deck [narsize::bench::deck "A2 $name" $::header $cells $circuit $control 27]
    set folder [file join [temporaryDirectory] $name]
    try {
        return [narsize::spice::batch $folder $deck]
    } finally {
        file delete -force $folder
    }
}

test amp-ac-second-measurement {the bench's aol_db lies within 3 dB of the closed stage's ratio at 10 Hz} -body {
    set aol [dict get [narsize::amp_bench::ac_figures [simulate ac \
        [narsize::amp_bench::ac_circuit $design] [narsize::amp_bench::ac_control]]] aol_db]
    set outputs {outp outn}
    set circuit [join [concat [narsize::amp_bench::dut $outputs] [list "vsignal drive vcm dc 0 ac 1"] \
        [narsize::amp_bench::stage $design {drive vcm} $outputs] [list [narsize::amp_bench::nodeset $outputs]]] \n]
    set output [simulate closed $circuit [join {"op" "ac lin 1 10 10"
        "let closed_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))" {echo "closed_db = $&closed_db"}} \n]]
    set closed [dict get [narsize::bench::figures $output closed_db] closed_db]
    if {abs($aol - $closed) > 3} {
        return [format "aol_db %.2f against %.2f dB" $aol $closed]
    }
    return ok
} -result ok

cleanupTests
