package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases amp_bench]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::amp_bench

set counts [narsize::ota::read_filter [file join $cases filter.params]]
dict set counts output_capacitor 0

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

test amp-stage-output-capacitor {the shaper's output capacitor sits on each output in 5 x 5 um units to the bench's ground} -body {
    set with $counts
    dict set with output_capacitor 2
    lsearch -all -inline -glob [narsize::amp_bench::stage $with {drive vcm} {outp outn}] Xoutput_capacitor*
} -result {{Xoutput_capacitor_p_1 outp 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5} {Xoutput_capacitor_p_2 outp 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5} {Xoutput_capacitor_n_1 outn 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5} {Xoutput_capacitor_n_2 outn 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5}}

test amp-stage-no-output-capacitor {counts without the output capacitor fail} -body {
    set without $counts
    dict unset without output_capacitor
    narsize::amp_bench::stage $without {drive vcm} {outp outn}
} -returnCodes error -result {amp_bench: the stage has no output capacitor count}

test amp-stage-kit-cells {every segment is a 0.69 x 0.5 um res_xhigh_po on the bench's ground, every unit a 5 x 5 um MIM} -body {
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
} -result {{sky130_fd_pr__cap_mim_m3_1 2 5 5} {sky130_fd_pr__res_xhigh_po_0p69 0 0.5}}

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
    narsize::amp_bench::quiet $names $text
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
# Each parser with its good run and the figures that it gives. The runs are the benches' analysis logs
# for A2's extracted layout in the design's stage at tt, 27 C, 1.2 V, each after the operating point by
# source stepping was taken.
set parsers {
    ac {ac.out {aol_db 60.97188 gbw_mhz 35.8897}}
    loop {loop.out {pm_deg 99.184 cmfb_pm_deg 55.497}}
    noise {noise.out {output_noise_uv 253.162 output_noise_10meg_uv 88.305 output_noise_100meg_uv 137.809}}
    swing {swing.out {gain_error_pct 0.0995824}}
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

# POWER-UP
# The runs at ss, -40 C, 1.32 V in cases were recorded before A2 had its start-up circuit, so these
# cases take the schematic without it.
set schematic [regsub -all -line {^Xstart_\S+ .*\n} [narsize::text::contents [file join $root xschem ota_a2.spice]] ""]
set inner {xdut.cmc xdut.cms xdut.ed xdut.er xdut.es xdut.etail xdut.fb xdut.fn xdut.fp xdut.o1n xdut.o1p xdut.pb
    xdut.pc xdut.sr xdut.tail xdut.zn xdut.zp}

test amp-nodes {A2's nodes are its inner nets and the bench's nets on its inputs, outputs and bias, not vcm or the rails} -body {
    lsort [narsize::amp_bench::amp_nodes $schematic]
} -result [lsort [concat {outp outn inp inn ibias} $inner]]

test amp-nodes-break {with the CMFB loop cut, the sense devices' new gate is among A2's nodes} -body {
    set nodes [narsize::amp_bench::amp_nodes [narsize::amp_bench::break_sense $schematic]]
    list [llength $nodes] [expr {"xdut.cms_break" in $nodes}]
} -result {23 1}

test amp-nodes-no-cell {a netlist without ota_a2 has no node list} -body {
    narsize::amp_bench::amp_nodes [string map {ota_a2 ota_a1} $schematic]
} -returnCodes error -result {netlist: no subcircuit ota_a2}

test amp-power-up-nets {A2's outputs keep their common mode against the bench's vcm, and the driven nets get no .nodeset} -body {
    set power_up [narsize::amp_bench::power_up $schematic $counts]
    list [dict get $power_up outputs] [dict get $power_up reference] [dict get $power_up driven] \
        [expr {abs([dict get $power_up duration] - 10e-6) < 1e-12}] [string match "*pwl(0 0 2e-06 {vdd})*" [dict get $power_up circuit]] \
        [string match "*.nodeset*" [dict get $power_up circuit]]
} -result {{outp outn} vcm {vdd vcm drive} 1 1 0}

test amp-power-up-driven {the nets that the start-up drives from voltage sources are the driven nets} -body {
    set driven {}
    foreach line [split [narsize::amp_bench::startup_circuit $counts 0] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase v* [lindex $words 0]]} {
            lappend driven [lindex $words 1]
        }
    }
    string equal [lsort $driven] [lsort $narsize::amp_bench::driven]
} -result 1

test amp-circuits-nets {every bench places A2 on the start-up's nets and sets no .nodeset of its own} -body {
    set placement [lsearch -inline -glob [split [narsize::amp_bench::startup_circuit $counts 0] \n] xdut*]
    set problems {}
    foreach name {ac loop noise rest swing} {
        set lines [split [narsize::amp_bench::${name}_circuit $counts] \n]
        if {[lsearch -inline -glob $lines xdut*] ne $placement} {
            lappend problems "$name places A2 otherwise"
        }
        if {[lsearch -glob $lines .nodeset*] >= 0} {
            lappend problems "$name has a .nodeset"
        }
    }
    list $placement $problems
} -result {{xdut inp inn outp outn vcm ibias vdd 0 ota_a2} {}}

# A recorded power-up state of A2's extracted layout at ss, -40 C, 1.32 V, where vcm is 0.66 V.
set recorded [narsize::bench::read_state [file join $cases noise_ss_state.ic]]
set nodes [narsize::amp_bench::amp_nodes $schematic]

test amp-state {A2's recorded state passes with its outputs 4.9 mV under vcm} -body {
    list [narsize::bench::check_state $recorded $nodes {outp outn} vcm 1.32] \
        [format %.4f [expr {[dict get $recorded outp] - [dict get $recorded vcm]}]]
} -result {{} -0.0049}

foreach {name outp outn expected} {
    high 0.761 0.761 {the power-up state has its output common mode 0.101 V from vcm}
    low 0.559 0.559 {the power-up state has its output common mode -0.101 V from vcm}
    split 1.32 0.2 {}
    high-inside 0.759 0.759 {}
    low-inside 0.561 0.561 {}
} {
    test amp-state-common-$name "A2's outputs at $outp and $outn V against vcm at 0.66 V" -body {
        narsize::bench::check_state [dict merge $recorded [list outp $outp outn $outn]] $nodes {outp outn} vcm 1.32
    } -returnCodes [expr {$expected eq "" ? "ok" : "error"}] -result $expected
}

test amp-state-rail {an A2 node 51 mV over vdd fails} -body {
    narsize::bench::check_state [dict merge $recorded {xdut.pb 1.371}] $nodes {outp outn} vcm 1.32
} -returnCodes error -result {the power-up state has xdut.pb at 1.371 V, outside the supply}

test amp-state-rail-inside {an A2 node 49 mV under vss passes} -body {
    narsize::bench::check_state [dict merge $recorded {xdut.pb -0.049}] $nodes {outp outn} vcm 1.32
} -result {}

test amp-state-no-vcm {a state without the bench's vcm fails} -body {
    narsize::bench::check_state [dict remove $recorded vcm] $nodes {outp outn} vcm 1.32
} -returnCodes error -result {the power-up state has no vcm}

# FALLBACK
# Stand-in runs: each run folder's tail names a recorded log, a state to write as state.ic, a text or
# an error. The recorded loop_ss and noise_ss runs are those of the loop and noise benches on A2's
# extracted layout at ss, -40 C, 1.32 V.
set work [makeDirectory work]
proc stand_in {folder text} {
    set run [file tail $folder]
    lappend ::ran $run
    if {![dict exists $::runs $run]} {
        error "stand-in: no run $run"
    }
    file delete -force $folder
    file mkdir $folder
    lassign [dict get $::runs $run] kind value
    switch -- $kind {
        state {
            file copy [file join $::cases $value] [file join $folder state.ic]
            return "state_idd_ma = 1.0"
        }
        log {
            return [slurp $value]
        }
        text {
            return $value
        }
        error {
            error $value
        }
    }
}

proc solve_stand_in {name cells circuit control {check ""}} {
    set ::ran {}
    set settings [dict create folder [file join $::work stand_in] header /none.spice temp -40 vdd 1.32]
    rename ::narsize::spice::batch ::narsize::spice::real_batch
    proc ::narsize::spice::batch {folder text} {stand_in $folder $text}
    try {
        lassign [narsize::bench::solve $settings $cells [narsize::amp_bench::power_up $cells $::counts] $circuit \
            $control $name "A2 $name" $check] - output method
        return [list $method $output]
    } finally {
        rename ::narsize::spice::batch {}
        rename ::narsize::spice::real_batch ::narsize::spice::batch
    }
}

set broken [narsize::amp_bench::break_sense $schematic]
set loop_runs {
    power_up {state loop_ss_state.ic}
    a2_loop-source_stepping {log loop_ss_source_stepping.out}
    a2_loop-gmin_stepping {log loop_ss_gmin_stepping.out}
    a2_loop-power_up {log loop_ss_power_up.out}
    a2_loop-power_up-analysis {log loop_ss_analysis.out}
}

test amp-fallback-newton {at ss, -40 C, 1.32 V both steppings miss A2's state and Newton from the power-up state is taken} -body {
    set runs $loop_runs
    lassign [solve_stand_in a2_loop $broken [narsize::amp_bench::loop_circuit $counts] [narsize::amp_bench::loop_control]] \
        method output
    list $method $ran [narsize::amp_bench::loop_figures $output]
} -result {{Newton from the power-up state} {power_up a2_loop-source_stepping a2_loop-gmin_stepping a2_loop-power_up a2_loop-power_up-analysis} {pm_deg 102.414 cmfb_pm_deg 53.6932}}

test amp-fallback-gmin {source stepping refused, gmin stepping is taken and Newton is not tried} -body {
    set runs {
        power_up {state noise_ss_state.ic}
        a2_noise-source_stepping {log noise_ss_source_stepping.out}
        a2_noise-gmin_stepping {log noise_ss_gmin_stepping.out}
        a2_noise-gmin_stepping-analysis {log noise_ss_analysis.out}
    }
    lassign [solve_stand_in a2_noise $schematic [narsize::amp_bench::noise_circuit $counts] [narsize::amp_bench::noise_control]] \
        method output
    list $method $ran [dict get [narsize::amp_bench::noise_figures $output] output_noise_uv]
} -result {{gmin stepping} {power_up a2_noise-source_stepping a2_noise-gmin_stepping a2_noise-gmin_stepping-analysis} 236.892}

test amp-fallback-none {when every way is refused, the bench fails with each reason} -body {
    set runs [dict replace $loop_runs a2_loop-power_up {error "ngspice in a2_loop-power_up: run.log: Error: no convergence"}]
    solve_stand_in a2_loop $broken [narsize::amp_bench::loop_circuit $counts] [narsize::amp_bench::loop_control]
} -returnCodes error -result {no operating point of A2's: source_stepping: outp is at -1.031 V, outside the supply, the solver's; gmin_stepping: inp is at 44.76 V, outside the supply, the solver's; power_up: ngspice in a2_loop-power_up: run.log: Error: no convergence; transient: the analysis is no transient, so it cannot start from the held state}

test amp-fallback-analysis {an analysis that fails refuses its way, and the next way is tried} -body {
    set runs [dict replace $loop_runs a2_loop-source_stepping {log loop_ss_power_up.out} \
        a2_loop-source_stepping-analysis {error "ngspice in a2_loop-source_stepping-analysis: run.err: Error: singular matrix"}]
    lassign [solve_stand_in a2_loop $broken [narsize::amp_bench::loop_circuit $counts] [narsize::amp_bench::loop_control]] method
    list $method [lrange $ran 1 3]
} -result {{Newton from the power-up state} {a2_loop-source_stepping a2_loop-source_stepping-analysis a2_loop-gmin_stepping}}

# Newton's recorded operating point with xdut.o1p moved to VALUE, where the power-up state has 0.600497 V
proc moved_o1p {value} {
    string map [list "xdut.o1p = 6.004966e-01" "xdut.o1p = $value"] [slurp loop_ss_power_up.out]
}

test amp-fallback-node-off {a node 5.1 mV off the power-up state refuses the way} -body {
    set runs [dict replace $loop_runs a2_loop-power_up [list text [moved_o1p 0.6055966]]]
    solve_stand_in a2_loop $broken [narsize::amp_bench::loop_circuit $counts] [narsize::amp_bench::loop_control]
} -returnCodes error -match glob -result {*; power_up: xdut.o1p is at 0.6056 V against 0.6005 V after power-up, a second state inside the supply; transient: *}

test amp-fallback-node-inside {a node 4.9 mV off the power-up state is taken} -body {
    set runs [dict replace $loop_runs a2_loop-power_up [list text [moved_o1p 0.6053966]]]
    lindex [solve_stand_in a2_loop $broken [narsize::amp_bench::loop_circuit $counts] [narsize::amp_bench::loop_control]] 0
} -result {Newton from the power-up state}

test amp-fallback-no-state {a power-up run that wrote no state fails the bench} -body {
    set runs [dict replace $loop_runs power_up {text ""}]
    solve_stand_in a2_loop $broken [narsize::amp_bench::loop_circuit $counts] [narsize::amp_bench::loop_control]
} -returnCodes error -match glob -result {no power-up state at *power_up/state.ic}

test amp-fallback-garbled {an operating point with a node printed as nan fails the bench} -body {
    set runs [dict replace $loop_runs a2_loop-source_stepping \
        [list text [string map {"xdut.cms = -1.03142e+00" "xdut.cms = nan"} [slurp loop_ss_source_stepping.out]]]]
    solve_stand_in a2_loop $broken [narsize::amp_bench::loop_circuit $counts] [narsize::amp_bench::loop_control]
} -returnCodes error -result {xdut.cms is printed as nan}

test amp-fallback-missing-node {an operating point without one of A2's nodes fails the bench} -body {
    set runs [dict replace $loop_runs a2_loop-source_stepping \
        [list text [string map {"xdut.zp = 7.171234e-02" ""} [slurp loop_ss_source_stepping.out]]]]
    solve_stand_in a2_loop $broken [narsize::amp_bench::loop_circuit $counts] [narsize::amp_bench::loop_control]
} -returnCodes error -result {the operating point has no xdut.zp}

# SWING START
# The swing's recorded run at tt, 27 C, 1.2 V and its power-up state; its nodes in the order of that run.
set swing_nodes {outp outn inp inn ibias xdut.pb xdut.es xdut.fn xdut.pc xdut.o1n xdut.fp xdut.tail xdut.cmc xdut.o1p
    xdut.zn xdut.fb xdut.er xdut.cms xdut.zp xdut.etail xdut.sr xdut.ed}
set swing_state [narsize::bench::read_state [file join $cases swing_state.ic]]

test amp-swing-rest {both recorded ramps start within 5 mV of the power-up state} -body {
    narsize::amp_bench::swing_rest $swing_nodes [slurp swing.out] $swing_state
} -result {}

test amp-swing-rest-lines {each ramp measures every node at its start} -body {
    set lines [split [narsize::amp_bench::swing_control $swing_nodes] \n]
    list [llength [lsearch -all -regexp $lines {^meas tran rise\d+_rest find v\(\S+\) at=0$}]] \
        [llength [lsearch -all -regexp $lines {^meas tran fall\d+_rest find v\(\S+\) at=0$}]] \
        [lsearch -inline $lines "meas tran fall14_rest *"]
} -result {22 22 {meas tran fall14_rest find v(xdut.o1p) at=0}}

test amp-swing-rest-rise {a rising ramp that starts 5.1 mV off is refused} -body {
    set value [expr {[dict get $swing_state xdut.o1p] + 0.0051}]
    narsize::amp_bench::swing_rest $swing_nodes [regsub -line {^rise14_rest .*$} [slurp swing.out] "rise14_rest = $value"] $swing_state
} -result {xdut.o1p starts the rising ramp at 0.5386 V against 0.5335 V after power-up}

test amp-swing-rest-fall {a falling ramp that starts 5.1 mV off is refused} -body {
    set value [expr {[dict get $swing_state outn] - 0.0051}]
    narsize::amp_bench::swing_rest $swing_nodes [regsub -line {^fall2_rest .*$} [slurp swing.out] "fall2_rest = $value"] $swing_state
} -result {outn starts the falling ramp at 0.5956 V against 0.6007 V after power-up}

test amp-swing-rest-inside {a ramp that starts 4.9 mV off is taken} -body {
    set value [expr {[dict get $swing_state outn] - 0.0049}]
    narsize::amp_bench::swing_rest $swing_nodes [regsub -line {^fall2_rest .*$} [slurp swing.out] "fall2_rest = $value"] $swing_state
} -result {}

test amp-swing-rest-missing {a run without the falling ramp's start fails} -body {
    narsize::amp_bench::swing_rest $swing_nodes [regsub -all -line {^fall\d+_rest .*$} [slurp swing.out] ""] $swing_state
} -returnCodes error -result {the run printed no fall1_rest}

test amp-swing-rest-garbled {a ramp start that is not a number fails} -body {
    narsize::amp_bench::swing_rest $swing_nodes [regsub -line {^rise3_rest .*$} [slurp swing.out] "rise3_rest = 0.6.1"] $swing_state
} -returnCodes error -result {rise3_rest is not a number: 0.6.1}

# CROSSINGS
# The crossing lines on a gain in dB made up of the frequency, run by ngspice.
proc crossing_run {name expression} {
    set control [concat [list "ac dec 40 10 1g" "let f = real(frequency)" "let gain_db = $expression"] \
        [narsize::amp_bench::crossing_lines gain gbw_hz {}]]
    set deck [join [list "* crossing $name" "vsource a 0 dc 0 ac 1" "rload a 0 1k" ".control" {*}$control ".endc" ".end"] \n]
    narsize::spice::batch [file join $::work crossing_$name] $deck
}

test amp-crossing-one {a gain of 60 dB with a pole at 1 kHz crosses 0 dB within 0.5 % of 1 MHz} -body {
    set output [crossing_run one "60 - 10 * log10(1 + (f / 1e3)^2)"]
    narsize::amp_bench::crossing $output gain "the gain"
    set crossing [dict get [narsize::bench::figures $output gbw_hz] gbw_hz]
    expr {abs($crossing / 1e6 - 1) < 0.005 ? "ok" : $crossing}
} -result ok

test amp-crossing-none {a gain that is still 40 dB at 1 GHz has no crossing} -body {
    narsize::amp_bench::crossing [crossing_run none "60 - 10 * log10(1 + (f / 1e8)^2)"] gain "the gain"
} -returnCodes error -result {the gain does not fall through 0 dB below 1 GHz: its least is 39.96 dB}

test amp-crossing-false {a gain under 0 dB from the start, as at a false operating point, has no crossing} -body {
    narsize::amp_bench::crossing [crossing_run false "-174 + 0 * f"] gain "the gain"
} -returnCodes error -result {the gain is -174 dB at 10 Hz, so it has no crossing of 0 dB}

test amp-crossing-peak {a gain that peaks back to 40 dB at 100 MHz has more than one crossing} -body {
    narsize::amp_bench::crossing [crossing_run peak "60 - 10 * log10(1 + (f / 1e3)^2) + 80 * exp(-(log10(f) - 8)^2 / 0.005)"] \
        gain "the gain"
} -returnCodes error -match glob -result {the gain rises back to 4*dB past its first crossing of 0 dB}

proc crossing_log {start least after} {
    return "gain_start_db = $start\ngain_least_db = $least\ngain_after_db = $after"
}

foreach {name start least after expected} {
    start-past 0 -40 -0.4 {the gain is 0 dB at 10 Hz, so it has no crossing of 0 dB}
    start-inside 0.01 -40 -0.4 {}
    least-past 60 0 -0.4 {the gain does not fall through 0 dB below 1 GHz: its least is 0 dB}
    least-inside 60 -0.01 -0.4 {}
    after-past 60 -40 0.01 {the gain rises back to 0.01 dB past its first crossing of 0 dB}
    after-inside 60 -40 0 {}
} {
    test amp-crossing-$name "a gain $start dB at 10 Hz, $least dB at least and $after dB past its crossing" -body {
        narsize::amp_bench::crossing [crossing_log $start $least $after] gain "the gain"
    } -returnCodes [expr {$expected eq "" ? "ok" : "error"}] -result $expected
}

test amp-crossing-missing {a run without the gain's least fails} -body {
    narsize::amp_bench::crossing "gain_start_db = 60\ngain_after_db = -0.4" gain "the gain"
} -returnCodes error -result {the run printed no gain_least_db}

test amp-crossing-garbled {a garbled start of the gain fails} -body {
    narsize::amp_bench::crossing [crossing_log 6O -40 -0.4] gain "the gain"
} -returnCodes error -result {gain_start_db is not a number: 6O}

# A recorded run whose gain never fell through 0 dB, so ngspice skipped the crossing's lines.
proc uncrossed {file gain least} {
    set text [regsub -line "^${gain}_least_db = .*\$" [slurp $file] "${gain}_least_db = $least"]
    foreach name [list ${gain}_after_db gbw_hz gbw_mhz loop_crossing_hz loop_phase_deg pm_deg] {
        if {$gain eq "common" && $name in {loop_crossing_hz loop_phase_deg pm_deg}} {
            continue
        }
        regsub -line "^$name\\s*=.*\$" $text "" text
    }
    return $text
}

test amp-parse-ac-uncrossed {an AC run whose gain stays over 0 dB fails, naming the gain} -body {
    narsize::amp_bench::ac_figures [uncrossed ac.out gain 2.5]
} -returnCodes error -result {A2's open-loop gain does not fall through 0 dB below 1 GHz: its least is 2.5 dB}

test amp-parse-loop-uncrossed {a loop run whose differential loop gain stays over 0 dB fails, naming that loop} -body {
    narsize::amp_bench::loop_figures [uncrossed loop.out loop 1.5]
} -returnCodes error -result {A2's differential loop gain does not fall through 0 dB below 1 GHz: its least is 1.5 dB}

test amp-parse-loop-common-uncrossed {a loop run whose common-mode loop gain stays over 0 dB fails, naming that loop} -body {
    narsize::amp_bench::loop_figures [regsub -line {^common_least_db = .*$} [slurp loop.out] "common_least_db = 0.5"]
} -returnCodes error -result {A2's common-mode loop gain does not fall through 0 dB below 1 GHz: its least is 0.5 dB}

# SIMULATION
# The bench's open-loop gain of A2's schematic at tt, 27 C, 1.2 V against a second measurement: the
# stage closed and driven through R1b, the differential output over the differential voltage at A2's
# input pins at 10 Hz.
set header [makeFile [join [list ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
    ".temp 27" ".param vdd=1.2" ".option rshunt=1e12 itl1=500"] \n] header_tt.spice]
set design [narsize::amp_bench::design_counts $root]

# Each run solves its operating point as the benches do, from A2's power-up.
proc simulate {name circuit control} {
    set cells [narsize::text::contents [file join $::root xschem ota_a2.spice]]
    set folder [file join [temporaryDirectory] $name]
    set settings [dict create folder $folder header $::header temp 27 vdd 1.2]
    try {
        lassign [narsize::bench::solve $settings $cells [narsize::amp_bench::power_up $cells $::design] \
            $circuit $control $name "A2 $name"] - output
        return $output
    } finally {
        file delete -force $folder
    }
}

test amp-ac-second-measurement {the bench's aol_db lies within 3 dB of the closed stage's ratio at 10 Hz} -body {
    set aol [dict get [narsize::amp_bench::ac_figures [simulate ac \
        [narsize::amp_bench::ac_circuit $design] [narsize::amp_bench::ac_control]]] aol_db]
    set output [simulate closed [narsize::amp_bench::noise_circuit $design] [join {"op" "ac lin 1 10 10"
        "let closed_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))" {echo "closed_db = $&closed_db"}} \n]]
    set closed [dict get [narsize::bench::figures $output closed_db] closed_db]
    if {abs($aol - $closed) > 3} {
        return [format "aol_db %.2f against %.2f dB" $aol $closed]
    }
    return ok
} -result ok

cleanupTests
