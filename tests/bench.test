package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::bench
package require narsize::shaper_bench

set folder [makeDirectory bench]
set header [makeFile [join [list "* tt temp=27 vdd=1.2" \
    ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
    ".option rshunt=1e12 itl1=500" ".temp 27" ".param vdd=1.2"] \n] header.spice $folder]

# Runs benches/NAME.tcl on NETLIST as signoff would, and gives its exit status and its output.
proc run_script {name netlist {overrides {}} {arguments {}}} {
    set run [file join $::folder run-$name]
    file delete -force $run
    file mkdir $run
    set saved [array get ::env SIGNOFF_*]
    try {
        array set ::env [list SIGNOFF_HEADER $::header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $run \
            SIGNOFF_TEMP 27 SIGNOFF_VDD 1.2]
        array set ::env $overrides
        set status [catch {exec tclsh [file join $::root benches $name.tcl] {*}$arguments 2>@1} output]
        regsub {\nchild process exited abnormally$} $output "" output
        return [list $status $output]
    } finally {
        foreach variable [array names ::env SIGNOFF_*] {
            unset ::env($variable)
        }
        array set ::env $saved
    }
}

# FIGURES
test bench-figures {echo and meas lines give their values} -body {
    narsize::bench::figures "peak_v = 0.95\ntop                 =  4.4e-01 at=  3.3e-07\nother = 2" {peak_v top}
} -result {peak_v 0.95 top 0.44}

test bench-figures-missing {a name that was not printed fails} -body {
    narsize::bench::figures "peak_v = 0.95" {peak_v idd_ma}
} -returnCodes error -result {the run printed no idd_ma}

test bench-figures-twice {a name printed twice fails} -body {
    narsize::bench::figures "idd_ma = 0.9\nidd_ma = 1.0" idd_ma
} -returnCodes error -result {idd_ma is printed twice}

test bench-figures-nan {nan is not a figure} -body {
    narsize::bench::figures "idd_ma = nan" idd_ma
} -returnCodes error -result {idd_ma is not a number: nan}

test bench-figures-overflow {a value that overflows is not a figure} -body {
    narsize::bench::figures "idd_ma = 1e400" idd_ma
} -returnCodes error -result {idd_ma is not a number: 1e400}

test bench-figures-garbled {a garbled value is not a figure} -body {
    narsize::bench::figures "idd_ma = 0.9mA" idd_ma
} -returnCodes error -result {idd_ma is not a number: 0.9mA}

test bench-print {figures print as signoff reads them} -body {
    narsize::bench::print {idd_ma 0.95 noise_uv 336.9412}
} -output "idd_ma = 0.95\nnoise_uv = 336.941\n"

# NETS
set toy {
.subckt inner a b vdd
Xload a b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1
Xtail b vdd 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=1
.ends inner
.subckt shaper inp inn outp outn ibias vdd vss
Xfirst inp mid vdd inner
Xsecond mid outp vdd inner
Rplain outn vss 1k
.ends shaper
}

test bench-flatten {leaf instances carry the bench's nets on ports and dotted names inside} -body {
    narsize::bench::flatten $toy shaper xdut {inp inn outp outn ibias vdd 0}
} -result {{xdut.xfirst.xload sky130_fd_pr__pfet_01v8_lvt {inp xdut.mid vdd vdd}} {xdut.xfirst.xtail sky130_fd_pr__nfet_01v8_lvt {xdut.mid vdd 0 0}} {xdut.xsecond.xload sky130_fd_pr__pfet_01v8_lvt {xdut.mid outp vdd vdd}} {xdut.xsecond.xtail sky130_fd_pr__nfet_01v8_lvt {outp vdd 0 0}}}

test bench-nodes {the node list holds the inner nets and the bench's own nets, not the rails} -body {
    lsort [narsize::bench::nodes $toy shaper xdut {inp inn outp outn ibias vdd 0} {outp outn}]
} -result {outn outp xdut.mid}

test bench-flatten-ports {a placement with the wrong number of nets fails} -body {
    narsize::bench::flatten $toy shaper xdut {inp inn outp outn vdd 0}
} -returnCodes error -result {netlist: xdut places shaper with 6 nets for its 7 ports}

test bench-flatten-missing {a netlist without the cell fails} -body {
    narsize::bench::flatten $toy disc xdut {inp inn outp outn ibias vdd 0}
} -returnCodes error -result {netlist: no subcircuit disc}

# POWER-UP
test bench-state {node voltages are read in lower case, comments left out} -body {
    narsize::bench::read_state [makeFile [join {
        "* Intermediate Transient Solution" ".ic v(vdd) = 1.08" ".ic v(inp) = 0"
        ".ic v(xdut.VCM) = 0.540077" ".ic v(xdut.xa0.o1p) = 4.4e-01" ""} \n] state.ic $folder]
} -result {vdd 1.08 inp 0.0 xdut.vcm 0.540077 xdut.xa0.o1p 0.44}

test bench-state-lines {a state becomes .nodeset lines without the driven nets} -body {
    narsize::bench::nodeset_lines {vdd 1.08 inp 0.0 inn 0.0 xdut.vcm 0.540077 outp 0.5401} {vdd inp inn}
} -result ".nodeset v(xdut.vcm)=0.540077\n.nodeset v(outp)=0.5401"

test bench-state-ic-lines {a state becomes .ic lines without the driven nets} -body {
    narsize::bench::ic_lines {vdd 1.08 xdut.vcm 0.540077 outp 0.5401} {vdd}
} -result ".ic v(xdut.vcm)=0.540077\n.ic v(outp)=0.5401"

test bench-state-garbled {a line that is no node voltage fails} -body {
    narsize::bench::read_state [makeFile ".ic v(xdut.vcm) = 0.54\n.ic v(xdut.sa0p) 0.54" garbled.ic $folder]
} -returnCodes error -match glob -result {*garbled.ic:2: not a node voltage: .ic v(xdut.sa0p) 0.54}

test bench-state-nan {a voltage that is not a number fails} -body {
    narsize::bench::read_state [makeFile ".ic v(xdut.vcm) = nan" nan.ic $folder]
} -returnCodes error -match glob -result {*nan.ic:1: not a node voltage: .ic v(xdut.vcm) = nan}

test bench-state-empty {a state without node voltages fails} -body {
    narsize::bench::read_state [makeFile "* Intermediate Transient Solution\n" empty.ic $folder]
} -returnCodes error -match glob -result {*empty.ic holds no node voltage}

test bench-state-missing {a missing state fails} -body {
    narsize::bench::read_state [file join $folder none.ic]
} -returnCodes error -match glob -result {no power-up state at *none.ic}

set rest {vdd 1.08 outp 0.54 outn 0.54 xdut.vcm 0.54 xdut.xa0.o1p 0.45 xdut.drift_xdivider_top 1.167}
set nodes {outp outn xdut.vcm xdut.xa0.o1p}

test bench-check-state {a state at the common mode with its nodes inside the supply passes, the model's drift node aside} -body {
    narsize::bench::check_state $rest $nodes {outp outn} xdut.vcm 1.08
} -result {}

test bench-check-state-common {outputs whose common mode is 0.101 V over vcm fail} -body {
    narsize::bench::check_state [dict merge $rest {outp 0.641 outn 0.641}] $nodes {outp outn} xdut.vcm 1.08
} -returnCodes error -result {the power-up state has its output common mode 0.101 V from vcm}

test bench-check-state-common-inside {outputs whose common mode is 0.099 V under vcm pass} -body {
    narsize::bench::check_state [dict merge $rest {outp 0.441 outn 0.441}] $nodes {outp outn} xdut.vcm 1.08
} -result {}

test bench-check-state-rail {a node 51 mV under vss fails} -body {
    narsize::bench::check_state [dict merge $rest {xdut.xa0.o1p -0.051}] $nodes {outp outn} xdut.vcm 1.08
} -returnCodes error -result {the power-up state has xdut.xa0.o1p at -0.051 V, outside the supply}

test bench-check-state-top {a node 51 mV over vdd fails} -body {
    narsize::bench::check_state [dict merge $rest {xdut.xa0.o1p 1.131}] $nodes {outp outn} xdut.vcm 1.08
} -returnCodes error -result {the power-up state has xdut.xa0.o1p at 1.131 V, outside the supply}

test bench-check-state-missing {a state without vcm fails} -body {
    narsize::bench::check_state [dict remove $rest xdut.vcm] $nodes {outp outn} xdut.vcm 1.08
} -returnCodes error -result {the power-up state has no xdut.vcm}

# OPERATING POINT
test bench-levels {each node's voltage, names in lower case} -body {
    narsize::bench::levels "OUTP = 5.4e-01\nxdut.vcm = 0.54\nnoise_uv = 300\nnode1_rest          =  5.4e-01 at=  2e-07" {outp xdut.vcm}
} -result {outp 0.54 xdut.vcm 0.54}

test bench-levels-missing {a node not printed fails} -body {
    narsize::bench::levels "outp = 0.54" {outp xdut.vcm}
} -returnCodes error -result {the operating point has no xdut.vcm}

test bench-levels-twice {a node printed twice fails} -body {
    narsize::bench::levels "outp = 0.54\noutp = 0.54" {outp}
} -returnCodes error -result {outp is printed twice}

test bench-levels-garbled {a node printed as nan fails} -body {
    narsize::bench::levels "outp = nan" {outp}
} -returnCodes error -result {outp is printed as nan}

test bench-levels-empty {an empty run output fails} -body {
    narsize::bench::levels "" {outp}
} -returnCodes error -result {the operating point has no outp}

set levels {outp 0.54 xdut.sa0p 0.54}

test bench-judge {an operating point within 5 mV of the power-up state passes} -body {
    narsize::bench::judge_operating $levels {outp 0.5449 xdut.sa0p 0.5351 inp 0} 0.9 1.08
} -result {}

test bench-judge-state {a node 5.1 mV under the power-up state is refused} -body {
    narsize::bench::judge_operating $levels {outp 0.5451 xdut.sa0p 0.54} 0.9 1.08
} -result {outp is at 0.54 V against 0.5451 V after power-up, a second state inside the supply}

test bench-judge-state-other {a node 5.1 mV over the power-up state is refused whichever node it is} -body {
    narsize::bench::judge_operating $levels {outp 0.54 xdut.sa0p 0.5349} 0.9 1.08
} -result {xdut.sa0p is at 0.54 V against 0.5349 V after power-up, a second state inside the supply}

test bench-judge-supply {a negative supply current is refused} -body {
    narsize::bench::judge_operating $levels $levels -29.1 1.08
} -result {the supply current is -29.1 mA, the solver's}

test bench-judge-supply-zero {no supply current is refused} -body {
    narsize::bench::judge_operating $levels $levels 0 1.08
} -result {the supply current is 0 mA, the solver's}

test bench-judge-below {a node 51 mV under vss is the solver's, though the power-up state is farther off} -body {
    narsize::bench::judge_operating {outp -0.051 xdut.sa0p 0.54} {outp 0.54 xdut.sa0p 0.54} 0.9 1.08
} -result {outp is at -0.051 V, outside the supply, the solver's}

test bench-judge-below-inside {a node 49 mV under vss is inside the supply, and a second state} -body {
    narsize::bench::judge_operating {outp -0.049 xdut.sa0p 0.54} {outp 0.54 xdut.sa0p 0.54} 0.9 1.08
} -result {outp is at -0.049 V against 0.54 V after power-up, a second state inside the supply}

test bench-judge-start {the start-up detector's node is not held to the power-up state, any other node is} -body {
    list [narsize::bench::judge_operating {outp 0.54 xdut.xa2.start 0.0057} {outp 0.54 xdut.xa2.start 0.0006} 0.9 1.32] \
        [narsize::bench::judge_operating {outp 0.54 xdut.xa2.stop 0.0057} {outp 0.54 xdut.xa2.stop 0.0006} 0.9 1.32] \
        [narsize::bench::judge_operating {outp 0.54 xdut.xa2.start 1.4} {outp 0.54 xdut.xa2.start 0.0006} 0.9 1.32]
} -result {{} {xdut.xa2.stop is at 0.0057 V against 0.0006 V after power-up, a second state inside the supply} {xdut.xa2.start is at 1.4 V, outside the supply, the solver's}}

test bench-judge-above {a node 51 mV over vdd is the solver's} -body {
    narsize::bench::judge_operating {outp 0.54 xdut.sa0p 1.131} {outp 0.54 xdut.sa0p 0.54} 0.9 1.08
} -result {xdut.sa0p is at 1.131 V, outside the supply, the solver's}

test bench-judge-current {a supply current 0.99 % off the power-up's passes, over or under} -body {
    list [narsize::bench::judge_operating $levels $levels 1.0099 1.08 1.0] \
        [narsize::bench::judge_operating $levels $levels 0.9901 1.08 1.0]
} -result {{} {}}

test bench-judge-current-over {a supply current 1.01 % over the power-up's is the solver's} -body {
    narsize::bench::judge_operating $levels $levels 1.0101 1.08 1.0
} -result {the supply current is 1.0101 mA against 1 mA after power-up with every node at its level, the solver's}

test bench-judge-current-under {a supply current 1.01 % under the power-up's is the solver's} -body {
    narsize::bench::judge_operating $levels $levels 0.9899 1.08 1.0
} -result {the supply current is 0.9899 mA against 1 mA after power-up with every node at its level, the solver's}

test bench-judge-current-node {a node off the power-up state is named before the supply current} -body {
    narsize::bench::judge_operating $levels {outp 0.55 xdut.sa0p 0.54} 1.5 1.08 1.0
} -result {outp is at 0.54 V against 0.55 V after power-up, a second state inside the supply}

test bench-judge-current-none {without the power-up's supply current none is compared} -body {
    narsize::bench::judge_operating $levels $levels 1.5 1.08
} -result {}

# LOW START
# low_start with a stand-in ngspice that prints LOG, or fails with it where FAILS is set, and keeps the deck.
proc low_start_stand_in {log {fails 0}} {
    set ::low_log $log
    set ::low_fails $fails
    set settings [dict create folder [file join $::folder low_start] header /none.spice temp 27 vdd 1.2]
    rename ::narsize::spice::batch ::narsize::spice::real_batch
    proc ::narsize::spice::batch {folder text} {
        set ::low_deck $text
        if {$::low_fails} {
            error $::low_log
        }
        return $::low_log
    }
    try {
        return [narsize::bench::low_start $settings "Xbody outp inp vss sky130_fd_pr__res_xhigh_po_0p35 L=10" "vinp inp 0 0.6" {outp 0.6 outn 0.6 xdut.o1p 0.5 inp 0.6} \
            0.9 {inp} {outp outn} {outp outn xdut.o1p} supply "shaper supply"]
    } finally {
        rename ::narsize::spice::batch {}
        rename ::narsize::spice::real_batch ::narsize::spice::batch
    }
}

test bench-low-start-deck {the low start runs Newton alone from the power-up state with the outputs at vss} -body {
    low_start_stand_in "outp = 0.6\noutn = 0.6\nxdut.o1p = 0.5\nidd_ma = 0.9"
    lmap pattern {{.option gminsteps=0 srcsteps=0} {.nodeset v(outp)=0} {.nodeset v(xdut.o1p)=0.5} {.nodeset v(inp)*}} {
        expr {[lsearch -glob [split $::low_deck \n] $pattern] >= 0}
    }
} -result {1 1 1 0}

test bench-low-start-back {a low start that reaches the power-up state finds no second state} -body {
    low_start_stand_in "outp = 0.6\noutn = 0.6\nxdut.o1p = 0.5\nidd_ma = 0.9"
} -result {{the power-up state} 0}

test bench-low-start-second {a low start that ends inside the supply away from the power-up state is a second state} -body {
    low_start_stand_in "outp = 0.005\noutn = 0.005\nxdut.o1p = 1.1\nidd_ma = 0.9"
} -result {{outp is at 0.005 V against 0.6 V after power-up, a second state inside the supply} 1}

test bench-low-start-outside {a low start that ends outside the supply is the solver's, not a second state} -body {
    low_start_stand_in "outp = -0.7\noutn = 0.005\nxdut.o1p = 1.1\nidd_ma = 0.9"
} -result {{outp is at -0.7 V, outside the supply, the solver's} 0}

test bench-low-start-negative {a low start with a negative supply current is the solver's} -body {
    low_start_stand_in "outp = 0.005\noutn = 0.005\nxdut.o1p = 1.1\nidd_ma = -3"
} -result {{the supply current is -3 mA, the solver's} 0}

test bench-low-start-current {a low start at the power-up's nodes with a supply current 2 % off is the solver's} -body {
    low_start_stand_in "outp = 0.6\noutn = 0.6\nxdut.o1p = 0.5\nidd_ma = 0.918"
} -result {{the supply current is 0.918 mA against 0.9 mA after power-up with every node at its level, the solver's} 0}

test bench-low-start-no-convergence {a low start that does not converge finds no second state} -body {
    low_start_stand_in "ngspice in low_start: run.log: Error: op simulation(s) aborted" 1
} -result {{no convergence} 0}

test bench-low-start-error {any other ngspice error fails} -body {
    low_start_stand_in "ngspice in low_start: run.log: Error: unknown model nokit" 1
} -returnCodes error -result {ngspice in low_start: run.log: Error: unknown model nokit}

test bench-low-start-missing {a power-up state without an output fails} -body {
    narsize::bench::low_start {folder x header /none.spice temp 27 vdd 1.2} "" "" {outp 0.6} "" {} {outp outn} {outp} supply "shaper supply"
} -returnCodes error -result {the power-up state has no outn}

test bench-low-start-garbled {a low start whose log lacks a node fails} -body {
    low_start_stand_in "outp = 0.6\noutn = 0.6\nidd_ma = 0.9"
} -returnCodes error -result {the operating point has no xdut.o1p}

# ENVIRONMENT
# The shaper's schematic with A2's, as signoff puts them together
set shaper [makeFile [join [list [narsize::text::contents [file join $root xschem ota_a2.spice]] \
    [narsize::text::contents [file join $root xschem shaper.spice]]] \n] shaper.spice $folder]

test bench-environment-missing {a command bench without SIGNOFF_TEMP fails} -body {
    run_script supply $shaper {SIGNOFF_TEMP ""}
} -result {1 {supply: SIGNOFF_TEMP is not set}}

test bench-environment-garbled {a temperature that is not a number fails} -body {
    run_script supply $shaper {SIGNOFF_TEMP hot}
} -result {1 {supply: SIGNOFF_TEMP is not a number: hot}}

test bench-environment-netlist {a netlist that does not exist fails} -body {
    run_script supply [file join $folder none.spice]
} -result [list 1 "supply: SIGNOFF_NETLIST names no file: [file join $folder none.spice]"]

# GUARDS
# A stand-in whose outputs sit OFFSET above the divider's vcm, to hold the common-mode guard.
proc offset_netlist {name offset} {
    makeFile [join [list ".subckt shaper inp inn outp outn ibias vdd vss" \
        "Xtop vdd vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=10" \
        "Xbottom vcm vss vss sky130_fd_pr__res_xhigh_po_0p35 L=10" \
        "Vshiftp outp vcm $offset" "Vshiftn outn vcm $offset" "Rreference ibias vss 60k" \
        "Ra0p oa0p vcm 10k" "Ra0n oa0n vcm 10k" "Ra1p oa1p vcm 10k" "Ra1n oa1n vcm 10k" ".ends shaper"] \n] \
        $name $::folder
}

test bench-guard-inside {outputs 99 mV off vcm are taken} -body {
    lassign [run_script supply [offset_netlist offset_inside.spice 0.099]] status output
    list $status [regexp -line {^idd_ma = \S+$} $output] [regexp -line {^operating point by .+$} $output]
} -result {0 1 1}

test bench-guard-outside {outputs 101 mV off vcm void the run} -body {
    run_script supply [offset_netlist offset_outside.spice 0.101]
} -result {1 *output common mode 0.101 V from vcm*} -match glob

test bench-guard-below {outputs 101 mV under vcm void the run} -body {
    run_script noise [offset_netlist offset_below.spice -0.101]
} -result {1 *output common mode -0.101 V from vcm*} -match glob

test bench-error-line {an ngspice error voids the run} -body {
    set netlist [makeFile [join [list ".subckt shaper inp inn outp outn ibias vdd vss" \
        "Xtop vdd vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=10" \
        "Xbottom vcm vss vss sky130_fd_pr__res_xhigh_po_0p35 L=10" \
        "Xbroken outp vcm nokit_resistor" ".ends shaper"] \n] broken.spice $folder]
    run_script supply $netlist
} -result {1 {supply: ngspice in *}} -match glob

test bench-no-resistor {a netlist without a res_xhigh_po body fails, since the model would have nothing to add} -body {
    set netlist [makeFile [join [list ".subckt shaper inp inn outp outn ibias vdd vss" \
        "Rtop vdd vcm 70k" "Rbottom vcm vss 70k" ".ends shaper"] \n] plain.spice $folder]
    run_script supply $netlist
} -result {1 {supply: netlist: no res_xhigh_po instance}}

# KEPT POWER-UPS
set kept_offset 0
# settle with a stand-in ngspice that counts its runs and writes STATE, or fails where STATE is empty.
proc settle_kept {kept run header {state ".ic v(outp) = 0.54\n.ic v(outn) = 0.54\n.ic v(xdut.vcm) = 0.54\n.ic v(ibias) = 0.7"}} {
    set ::kept_state $state
    set cells [narsize::text::contents [offset_netlist kept.spice $::kept_offset]]
    set cells "* The cells of bench $run\n$cells"
    set power_up [narsize::shaper_bench::power_up $cells]
    set settings [dict create folder [file join $::folder $run] header $header temp 27 vdd 1.2]
    set saved $narsize::bench::kept
    set narsize::bench::kept $kept
    rename ::narsize::spice::batch ::narsize::spice::real_batch
    proc ::narsize::spice::batch {folder text} {
        incr ::kept_runs
        narsize::spice::write_deck $folder $text
        if {$::kept_state eq ""} {
            error "ngspice in $folder ended with exit status 1"
        }
        set channel [open [file join $folder state.ic] w]
        puts $channel $::kept_state
        close $channel
        return "state_idd_ma = 1.25"
    }
    try {
        return [narsize::bench::settle $settings $cells $power_up]
    } finally {
        rename ::narsize::spice::batch {}
        rename ::narsize::spice::real_batch ::narsize::spice::batch
        set narsize::bench::kept $saved
    }
}

test bench-kept-again {the same power-up at the same point runs once, and the second run folder names the kept state} -body {
    set kept [file join $folder kept_again]
    set ::kept_runs 0
    set first [settle_kept $kept first_run $header]
    set second [settle_kept $kept second_run $header]
    list $::kept_runs [expr {$first eq $second}] [llength [glob -directory $kept *]] \
        [file exists [file join $folder first_run power_up kept]] \
        [string match "state.ic and supply are those of the same deck in $kept/*" [narsize::text::contents [file join $folder second_run power_up kept]]] \
        [file exists [file join $folder second_run power_up deck.sp]]
} -result {1 1 1 0 1 1}

test bench-kept-cells {cells that differ in a comment share a power-up, and cells that differ in a value do not} -body {
    set kept [file join $folder kept_cells]
    set ::kept_runs 0
    settle_kept $kept cells_first $header
    settle_kept $kept cells_second $header
    set shared $::kept_runs
    set ::kept_offset 0.001
    try {
        settle_kept $kept cells_third $header
    } finally {
        set ::kept_offset 0
    }
    list $shared $::kept_runs
} -result {1 2}

test bench-kept-point {a header of another point runs its own power-up} -body {
    set kept [file join $folder kept_point]
    set other [makeFile [string map {temp=27 temp=85 ".temp 27" ".temp 85"} [narsize::text::contents $header]] header_85.spice $folder]
    set ::kept_runs 0
    settle_kept $kept point_first $header
    settle_kept $kept point_second $other
    list $::kept_runs [llength [glob -directory $kept *]]
} -result {2 2}

test bench-kept-failed {a power-up that fails is not kept, and runs again} -body {
    set kept [file join $folder kept_failed]
    set ::kept_runs 0
    list [catch {settle_kept $kept failed_first $header ""}] [glob -nocomplain -directory $kept *] \
        [catch {settle_kept $kept failed_second $header ""}] $::kept_runs
} -result {1 {} 1 2}

test bench-kept-empty-entry {an entry without its state runs the power-up again} -body {
    set kept [file join $folder kept_empty]
    set ::kept_runs 0
    settle_kept $kept empty_first $header
    file delete [file join [lindex [glob -directory $kept *] 0] state.ic]
    settle_kept $kept empty_second $header
    set ::kept_runs
} -result 2

test bench-kept-no-supply {an entry without its supply current runs the power-up again} -body {
    set kept [file join $folder kept_no_supply]
    set ::kept_runs 0
    settle_kept $kept no_supply_first $header
    file delete [file join [lindex [glob -directory $kept *] 0] supply]
    lassign [settle_kept $kept no_supply_second $header] - supply
    list $::kept_runs $supply
} -result {2 1.25}

test bench-supply-read {the power-up's supply current is read back as a number} -body {
    narsize::bench::read_supply [makeFile "1.34364\n" supply_good $folder]
} -result 1.34364

test bench-supply-garbled {a power-up supply current that is not a number fails} -body {
    narsize::bench::read_supply [makeFile "idd 1.3\n" supply_garbled $folder]
} -returnCodes error -match glob -result {*supply_garbled: not a supply current: idd 1.3}

test bench-supply-missing {a missing power-up supply current fails} -body {
    narsize::bench::read_supply [file join $folder supply_none]
} -returnCodes error -match glob -result {no power-up supply current at *supply_none}

test bench-kept-off {with no folder for kept states every power-up runs} -body {
    set ::kept_runs 0
    settle_kept "" off_first $header
    settle_kept "" off_second $header
    list $::kept_runs [file exists [file join $folder off_second power_up kept]]
} -result {2 0}

test bench-kept-command {a command bench given -kept keeps its power-up there, and a second bench at the point reads it} -body {
    set netlist [offset_netlist kept_command.spice 0.0123]
    set kept [file join $folder kept_command]
    lassign [run_script supply $netlist {} [list -kept $kept]] first
    lassign [run_script noise $netlist {} [list -kept $kept]] second
    list $first $second [file exists [file join $folder run-supply power_up kept]] \
        [file exists [file join $folder run-noise power_up kept]] [llength [glob -directory $kept *]]
} -result {0 0 0 1 1}

test bench-kept-command-without {a command bench without -kept keeps nothing and reads nothing} -body {
    set netlist [offset_netlist kept_without.spice 0.0124]
    lassign [run_script supply $netlist] first
    lassign [run_script noise $netlist] second
    list $first $second [file exists [file join $folder run-noise power_up kept]]
} -result {0 0 0}

test bench-kept-command-usage {a command bench refuses any other argument} -body {
    list [run_script supply [offset_netlist kept_usage.spice 0] {} {-kept}] \
        [run_script supply [offset_netlist kept_usage.spice 0] {} {-keep build}]
} -result {{1 {supply: usage: tclsh BENCH ?-kept FOLDER?, not: -kept}} {1 {supply: usage: tclsh BENCH ?-kept FOLDER?, not: -keep build}}}

# SUPPLY
# The supply bench on the shaper against the sum of the currents that the operating point gives every
# branch on vdd: the MOS devices with a drain or source there, the divider's top body and the reference.
test bench-supply-branches {the supply bench on the shaper is the sum of its vdd branches within 2 %} -body {
    set netlist $shaper
    lassign [run_script supply $netlist] status output
    if {$status} {
        error $output
    }
    set supply [dict get [narsize::bench::figures $output idd_ma] idd_ma]
    set cells [narsize::text::contents $netlist]
    set probes {}
    foreach leaf [narsize::bench::flatten $cells shaper xdut $narsize::shaper_bench::ports] {
        lassign $leaf path model nets
        if {[string match sky130_fd_pr__?fet_* $model] && ("vdd" eq [lindex $nets 0] || "vdd" eq [lindex $nets 2])} {
            lappend probes "@m.$path.m$model\[id\]"
        }
    }
    set analysis [list "save all [join $probes] i(e.xdut.edrift_xdivider_top)" "op"]
    set index 0
    foreach probe $probes {
        lappend analysis "let branch[incr index] = abs($probe)" "echo \"branch$index = \$&branch$index\""
    }
    lappend analysis "let divider = abs(i(e.xdut.edrift_xdivider_top))" {echo "divider = $&divider"}
    set settings [dict create folder [file join $folder branches] header $header temp 27 vdd 1.2]
    lassign [narsize::shaper_bench::solve $settings $cells [narsize::shaper_bench::supply_circuit] \
        [join $analysis \n] branches] - log
    set names [list divider]
    for {set number 1} {$number <= $index} {incr number} {
        lappend names branch$number
    }
    set total [expr {10e-6 + [tcl::mathfunc::double [::tcl::mathop::+ {*}[dict values [narsize::bench::figures $log $names]]]]}]
    set summed [expr {$total * 1000}]
    puts [format "shaper supply at tt, 27 C, 1.2 V: bench %.4f mA, %d vdd branches %.4f mA" $supply [llength $probes] $summed]
    expr {[llength $probes] >= 20 && abs($supply / $summed - 1) <= 0.02 ? "ok" : "$supply against $summed from [llength $probes] branches"}
} -result ok

test bench-methods {each way to an operating point turns off the other ways, Newton from the power-up state both steppings} -body {
    lmap {method words options} [narsize::bench::methods {outp 0.54 inp 0.6} {inp}] {
        list $method [lindex [split $options \n] 0]
    }
} -result {{source_stepping {.option noopiter gminsteps=0}} {gmin_stepping {.option noopiter srcsteps=0}} {power_up {.option gminsteps=0 srcsteps=0}} {transient {.option gminsteps=0 srcsteps=0}}}

# SOLVE
# solve with a stand-in ngspice. The power-up ends at outp = outn = vcm = 0.6 V drawing 1 mA, and each
# other run prints what LOGS gives for its folder, by way and -analysis. The decks are kept by folder.
proc solve_stand_in {logs analysis} {
    set ::solve_logs $logs
    set ::solve_decks [dict create]
    set settings [dict create folder [file join $::folder solve_[incr ::solve_count]] header /none.spice temp 27 vdd 1.2]
    set power_up [dict create title "stand-in power-up" owner "the stand-in's" circuit "vinp inp 0 0.6" \
        duration 1e-5 nodes {outp outn} outputs {outp outn} reference vcm driven {} resting 1]
    rename ::narsize::spice::batch ::narsize::spice::real_batch
    proc ::narsize::spice::batch {folder text} {
        set run [file tail $folder]
        dict set ::solve_decks $run $text
        if {$run eq "power_up"} {
            file mkdir $folder
            set channel [open [file join $folder state.ic] w]
            puts $channel ".ic v(outp) = 0.6\n.ic v(outn) = 0.6\n.ic v(vcm) = 0.6"
            close $channel
            return "state_idd_ma = 1.0"
        }
        if {![dict exists $::solve_logs $run]} {
            error "ngspice in $run ended with exit status 1"
        }
        return [dict get $::solve_logs $run]
    }
    try {
        return [narsize::bench::solve $settings "Xbody outp inp vss sky130_fd_pr__res_xhigh_po_0p35 L=10" $power_up \
            "vinp inp 0 0.6" $analysis probe "stand-in"]
    } finally {
        rename ::narsize::spice::batch {}
        rename ::narsize::spice::real_batch ::narsize::spice::batch
    }
}

set refused_ways [dict create probe-source_stepping "outp = 0.6\noutn = 0.6\nidd_ma = -3" \
    probe-gmin_stepping "outp = -0.7\noutn = 0.6\nidd_ma = 1.0" probe-power_up "outp = 0.6\noutn = 0.6\nidd_ma = 1.05"]

test bench-solve-first {the first way that reaches the power-up state is taken and no other runs} -body {
    lassign [solve_stand_in {probe-source_stepping "outp = 0.6\noutn = 0.6\nidd_ma = 1.001"} ""] - - words - supply idd levels
    list $words $supply $idd $levels [lsort [dict keys $::solve_decks]]
} -result {{source stepping} 1.0 1.001 {outp 0.6 outn 0.6} {power_up probe-source_stepping}}

test bench-solve-transient-last {where the other ways are refused, the transient from the held power-up state solves a transient bench} -body {
    set logs [dict merge $refused_ways [dict create probe-transient "level1_rest = 0.6\nlevel2_rest = 0.6\nidd_ma = 1.002" \
        probe-transient-analysis "peak_v = 1"]]
    lassign [solve_stand_in $logs "tran 0.1n 1u"] - analysis words
    set deck [split [dict get $::solve_decks probe-transient] \n]
    list $words $analysis [expr {[lsearch $deck ".ic v(outp)=0.6"] >= 0}] [lsearch -glob $deck ".nodeset*"] \
        [expr {[lsearch $deck "tran 1n 1e-08"] >= 0}] \
        [expr {[lsearch [split [dict get $::solve_decks probe-transient-analysis] \n] ".ic v(vcm)=0.6"] >= 0}]
} -result {{a transient from the held power-up state} {peak_v = 1} 1 -1 1 1}

test bench-solve-transient-noise {a noise bench cannot start from the held state, so the transient way is refused unrun} -body {
    list [catch {solve_stand_in $refused_ways "noise v(outp,outn) vinp dec 10 1k 1g"} message] $message \
        [dict exists $::solve_decks probe-transient]
} -result {1 {no operating point of the stand-in's: source_stepping: the supply current is -3 mA, the solver's; gmin_stepping: outp is at -0.7 V, outside the supply, the solver's; power_up: the supply current is 1.05 mA against 1 mA after power-up with every node at its level, the solver's; transient: the analysis is no transient, so it cannot start from the held state} 0}

test bench-solve-transient-garbled {a transient way whose log lacks a node fails} -body {
    solve_stand_in [dict merge $refused_ways {probe-transient "level1_rest = 0.6\nidd_ma = 1.0"}] ""
} -returnCodes error -result {the run printed no level2_rest}

test bench-transient-analysis {a tran line is a transient analysis, a noise or ac line is not} -body {
    list [narsize::bench::transient_analysis "option reltol=1e-4\ntran 0.1n 600n 0 0.2n"] \
        [narsize::bench::transient_analysis "noise v(outp,outn) vinp dec 10 1k 1g"] \
        [narsize::bench::transient_analysis "let tran = 1"]
} -result {1 0 0}

# ONE OPERATING POINT
# The step, noise and supply benches solve their operating points apart, each in its own circuit, and
# each is held to the power-up state. At ff, -40 C, 1.08 V, where the chain start's supply and step
# benches once disagreed, the three must agree at every shaper node within the same 5 mV.
test bench-same-operating-point {the step, noise and supply benches solve one operating point at ff, -40 C, 1.08 V} -body {
    set cold [makeFile [join [list "* ff temp=-40 vdd=1.08" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ff" \
        ".option rshunt=1e12 itl1=500" ".temp -40" ".param vdd=1.08"] \n] header_cold.spice $folder]
    set settings [dict create folder [file join $folder same_point] header $cold temp -40.0 vdd 1.08]
    set cells [narsize::text::contents $shaper]
    set nodes [narsize::shaper_bench::shaper_nodes $cells]
    set saved $narsize::bench::kept
    set narsize::bench::kept [file join $folder same_point_kept]
    set points {}
    set currents {}
    foreach {name circuit} [list step [narsize::shaper_bench::step_circuit] noise [narsize::shaper_bench::noise_circuit] \
            supply [narsize::shaper_bench::supply_circuit]] {
        lassign [narsize::shaper_bench::solve $settings $cells $circuit "" $name] - - - - - idd levels
        lappend points $levels
        lappend currents $idd
    }
    set narsize::bench::kept $saved
    set farthest 0.0
    set where "no node"
    foreach node $nodes {
        set values [lmap levels $points {dict get $levels $node}]
        set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        if {$spread > $farthest} {
            set farthest $spread
            set where $node
        }
    }
    set current_spread [expr {([tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]) \
        / [tcl::mathfunc::min {*}$currents]}]
    puts [format "step, noise and supply operating points at ff, -40 C, 1.08 V: farthest apart %.3g mV at %s,\
        supply currents %.3f %% apart" [expr {1000 * $farthest}] $where [expr {100 * $current_spread}]]
    list [expr {$farthest <= 5e-3}] [expr {$current_spread <= 0.01}]
} -result {1 1}

cleanupTests
