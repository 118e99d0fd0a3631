package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::ota_cell
package require narsize::shaper
package require narsize::shaper_bench

set counts [narsize::ota::read_filter [file join $root design filter.params]]
set assembly [narsize::shaper::read_assembly [file join $root design shaper.params]]
set reference {order cr-rc-rc output_capacitor 0}

# GENERATOR
test shaper-units-capacitor {a capacitor of three units is three 5 um units in parallel, top plate first} -body {
    narsize::shaper::units c2b_p capacitor 3 sa2p outn vss
} -result {{Xc2b_p_1 sa2p outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5} {Xc2b_p_2 sa2p outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5} {Xc2b_p_3 sa2p outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5}}

test shaper-units-resistor {a resistor of three units is three segments in series} -body {
    narsize::shaper::units r1b_p resistor 3 sa2p oa1p vss
} -result {{Xr1b_p_1 sa2p r1b_p_1 vss sky130_fd_pr__res_xhigh_po_0p69 L=0.5} {Xr1b_p_2 r1b_p_1 r1b_p_2 vss sky130_fd_pr__res_xhigh_po_0p69 L=0.5} {Xr1b_p_3 r1b_p_2 oa1p vss sky130_fd_pr__res_xhigh_po_0p69 L=0.5}}

test shaper-units-one {a resistor of one unit runs from end to end} -body {
    narsize::shaper::units r1a_n resistor 1 sa1n oa0n vss
} -result {{Xr1a_n_1 sa1n oa0n vss sky130_fd_pr__res_xhigh_po_0p69 L=0.5}}

test shaper-stage-network {the last stage takes R1b from its input and R2b and C2b from its output} -body {
    set lines [narsize::shaper::stage_network {r1b 2 r2b 1 c2b 1} a2 p {oa1p sa2p outn}]
} -result {{Xr1b_p_1 sa2p r1b_p_1 vss sky130_fd_pr__res_xhigh_po_0p69 L=0.5} {Xr1b_p_2 r1b_p_1 oa1p vss sky130_fd_pr__res_xhigh_po_0p69 L=0.5} {Xc2b_p_1 sa2p outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5} {Xr2b_p_1 sa2p outn vss sky130_fd_pr__res_xhigh_po_0p69 L=0.5}}

test shaper-stage-network-substrate {a bench's stage puts its resistor bodies on the substrate it names} -body {
    narsize::shaper::stage_network {r1b 1 r2b 1 c2b 1} a2 n {vcm inn outp} 0
} -result {{Xr1b_n_1 inn vcm 0 sky130_fd_pr__res_xhigh_po_0p69 L=0.5} {Xc2b_n_1 inn outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5} {Xr2b_n_1 inn outp 0 sky130_fd_pr__res_xhigh_po_0p69 L=0.5}}

test shaper-stage-network-missing {a count missing from the params fails} -body {
    narsize::shaper::stage_network {r1b 2 r2b 1} a2 p {oa1p sa2p outn}
} -returnCodes error -match glob -result {*c2b*}

test shaper-chain {each stage feeds the next, and the last stage's side p output is outn} -body {
    narsize::shaper::chain cr-rc-rc
} -result {a0 {{inp sa0p oa0p} {inn sa0n oa0n}} a1 {{oa0p sa1p oa1p} {oa0n sa1n oa1n}} a2 {{oa1p sa2p outn} {oa1n sa2n outp}}}

test shaper-chain-integrator-first {in the order RC-CR-RC the first integrator takes the input and feeds the CR stage} -body {
    narsize::shaper::chain rc-cr-rc
} -result {a1 {{inp sa1p oa1p} {inn sa1n oa1n}} a0 {{oa1p sa0p oa0p} {oa1n sa0n oa0n}} a2 {{oa0p sa2p outn} {oa0n sa2n outp}}}

test shaper-chain-unknown {an unknown order is refused} -body {
    narsize::shaper::chain rc-rc-cr
} -returnCodes error -result {shaper: unknown order rc-rc-cr: must be one of cr-rc-rc, rc-cr-rc}

test shaper-netlist-output-capacitor {each output gets the output capacitor's units to vss, top plate on the output} -body {
    lsearch -all -inline -regexp [split [narsize::shaper::netlist $counts {order cr-rc-rc output_capacitor 2}] \n] {^Xoutput_capacitor}
} -result {{Xoutput_capacitor_outp_1 outp vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5} {Xoutput_capacitor_outp_2 outp vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5} {Xoutput_capacitor_outn_1 outn vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5} {Xoutput_capacitor_outn_2 outn vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5}}

test shaper-netlist-integrator-first {in the order RC-CR-RC A1 takes the input through R1a and A0 drives R1b} -body {
    set lines [split [narsize::shaper::netlist $counts {order rc-cr-rc output_capacitor 0}] \n]
    list [lsearch -all -inline -regexp $lines {^Xa\d }] [lsearch -inline -regexp $lines {^Xr1a_p_1 }] \
        [lsearch -inline -regexp $lines {^Xcin_p_1 }]
} -result {{{Xa1 sa1p sa1n oa1n oa1p vcm ibias_a1 vdd vss ota_a1} {Xa0 sa0p sa0n oa0n oa0p vcm ibias_a0 vdd vss ota_a0} {Xa2 sa2p sa2n outp outn vcm ibias_a2 vdd vss ota_a2}} {Xr1a_p_1 sa1p r1a_p_1 vss sky130_fd_pr__res_xhigh_po_0p69 L=0.5} {Xcin_p_1 sa0p oa1p sky130_fd_pr__cap_mim_m3_1 W=5 L=5}}

# ASSEMBLY
proc assembly_file {name text} {
    makeFile $text $name.params
}

test shaper-assembly {the committed assembly gives the order and the output capacitor} -body {
    lsort [dict keys $assembly]
} -result {order output_capacitor}

foreach {name text message} {
    missing_order "output_capacitor 3" {shaper: the assembly params have no order}
    missing_capacitor "order rc-cr-rc" {shaper: the assembly params have no output_capacitor}
    unknown_order "order rc-rc-cr\noutput_capacitor 3" {*unknown order rc-rc-cr: must be one of cr-rc-rc, rc-cr-rc}
    fraction "order rc-cr-rc\noutput_capacitor 2.5" {*the output capacitor is not a whole number of units: 2.5}
    negative "order rc-cr-rc\noutput_capacitor -1" {*the output capacitor is not a whole number of units: -1}
    twice "order rc-cr-rc\norder cr-rc-rc\noutput_capacitor 3" {*a second order}
    unknown_key "order rc-cr-rc\noutput_capacitor 3\ngain 2" {*unknown key gain: must be order or output_capacitor}
    garbled "order rc-cr-rc extra\noutput_capacitor 3" {*garbled assembly line: order rc-cr-rc extra}
} {
    test shaper-assembly-$name "assembly params that are $name fail" -body {
        narsize::shaper::read_assembly [assembly_file $name [subst -nocommands -novariables $text]]
    } -returnCodes error -match glob -result $message
}

test shaper-assembly-no-file {a missing assembly file fails} -body {
    narsize::shaper::read_assembly [file join [temporaryDirectory] nosuch.params]
} -returnCodes error -match glob -result {shaper: no assembly params at *nosuch.params}

set netlist [narsize::shaper::netlist $counts $reference]

test shaper-netlist-ports {the shaper has the ports of A2 that apply, and no vcm port} -body {
    lsearch -inline -regexp [split $netlist \n] {^\.subckt shaper }
} -result {.subckt shaper inp inn outp outn ibias vdd vss}

test shaper-netlist-amplifiers {each amplifier's outp pin drives the side n output, so that its feedback is negative} -body {
    lsearch -all -inline -regexp [split $netlist \n] {^Xa\d }
} -result {{Xa0 sa0p sa0n oa0n oa0p vcm ibias_a0 vdd vss ota_a0} {Xa1 sa1p sa1n oa1n oa1p vcm ibias_a1 vdd vss ota_a1} {Xa2 sa2p sa2n outp outn vcm ibias_a2 vdd vss ota_a2}}

test shaper-netlist-units {every filter part is its whole count of unit instances on either side} -body {
    set problems {}
    dict for {name count} $counts {
        foreach side {p n} {
            set found [llength [lsearch -all -regexp [split $netlist \n] "^X${name}_${side}_\\d+ "]]
            if {$found != $count} {
                lappend problems "$name $side: $found of $count"
            }
        }
    }
    set problems
} -result {}

test shaper-netlist-no-multiplier {no instance carries m= or mult=} -body {
    regexp -nocase -line {\s(m|mult)\s*=} $netlist
} -result 0

test shaper-netlist-bias {the bias cell feeds each amplifier's ibias from one reference} -body {
    list [lsearch -inline -regexp [split $netlist \n] {^Xbias }] \
        [llength [lsearch -all -regexp [split $netlist \n] {^Xsource_ibias_a\d ibias_a\d pb vdd vdd }]]
} -result {{Xbias ibias ibias_a0 ibias_a1 ibias_a2 vdd vss shaper_bias} 3}

test shaper-netlist-divider {vcm comes from two equal res_xhigh_po bodies between the rails} -body {
    lsearch -all -inline -regexp [split $netlist \n] {^Xdivider_}
} -result {{Xdivider_top vdd vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=10} {Xdivider_bottom vcm vss vss sky130_fd_pr__res_xhigh_po_0p35 L=10}}

test shaper-load-element {each stage is loaded by the next stage's input in either order, and the last by none} -body {
    list [lmap stage {a0 a1 a2} {narsize::shaper::load_element $stage cr-rc-rc}] \
        [lmap stage {a1 a0 a2} {narsize::shaper::load_element $stage rc-cr-rc}]
} -result {{r1a r1b {}} {cin r1b {}}}

test shaper-load-element-unknown {an unknown order or stage fails} -body {
    list [catch {narsize::shaper::load_element a0 rc-rc-cr} one] $one [catch {narsize::shaper::load_element a3 rc-cr-rc} two] $two
} -result {1 {shaper: unknown order rc-rc-cr: must be one of cr-rc-rc, rc-cr-rc} 1 {shaper: no stage a3 in the order rc-cr-rc}}

test shaper-netlist-ideal {the ideal stand-in has the shaper's ports and a controlled source for each side of each stage} -body {
    set lines [split [narsize::shaper::ideal_netlist $counts $reference] \n]
    list [lindex $lines 0] [lsearch -all -inline -regexp $lines {^E}]
} -result {{.subckt shaper inp inn outp outn ibias vdd vss} {{Ecommon vcm vss vdd vss 0.5} {Ea0p oa0p vcm vcm sa0p 1e5} {Ea0n oa0n vcm vcm sa0n 1e5} {Ea1p oa1p vcm vcm sa1p 1e5} {Ea1n oa1n vcm vcm sa1n 1e5} {Ea2p outn vcm vcm sa2p 1e5} {Ea2n outp vcm vcm sa2n 1e5}}}

# The committed schematic is the generator's output for the committed params.
test shaper-schematic-generated {xschem/shaper.spice is what the generator writes from the committed params} -body {
    set expected [list "* Shaper, generated by xschem/generate.tcl from design/filter.params, design/shaper.params and the amplifiers' params"]
    foreach name {ota_a0 ota_a1} {
        lappend expected [narsize::ota_cell::netlist [narsize::ota_cell::read_params [file join $root design $name.params]] $name] ""
    }
    lappend expected [narsize::shaper::netlist $counts $assembly]
    string equal [join $expected \n] [string trimright [narsize::text::contents [file join $root xschem shaper.spice]] \n]
} -result 1

# STEP START
set levels {outp 0.54 xdut.sa0p 0.54}
test shaper-rest {a transient that starts within 5 mV of the power-up state passes} -body {
    narsize::shaper_bench::step_rest {outp xdut.sa0p} "node1_rest = 0.5449\nnode2_rest = 0.5351" $levels
} -result {}

test shaper-rest-off {a transient whose second node starts 5.1 mV off is refused} -body {
    narsize::shaper_bench::step_rest {outp xdut.sa0p} "node1_rest = 0.54\nnode2_rest = 0.5451" $levels
} -result {xdut.sa0p starts the step at 0.5451 V against 0.54 V after power-up}

test shaper-rest-first {a transient whose first node starts 5.1 mV off is refused} -body {
    narsize::shaper_bench::step_rest {outp xdut.sa0p} "node1_rest = 0.5349\nnode2_rest = 0.54" $levels
} -result {outp starts the step at 0.5349 V against 0.54 V after power-up}

test shaper-rest-start {the start-up detector's node 5 mV over its power-up level does not refuse the step, another node does} -body {
    list [narsize::shaper_bench::step_rest {outp xdut.xa0.start} "node1_rest = 0.54\nnode2_rest = 0.0057" {outp 0.54 xdut.xa0.start 0.0006}] \
        [narsize::shaper_bench::step_rest {outp xdut.xa0.stop} "node1_rest = 0.54\nnode2_rest = 0.0057" {outp 0.54 xdut.xa0.stop 0.0006}]
} -result {{} {xdut.xa0.stop starts the step at 0.0057 V against 0.0006 V after power-up}}

test shaper-rest-missing {a transient that did not measure a node's start fails} -body {
    narsize::shaper_bench::step_rest {outp xdut.sa0p} "node1_rest = 0.54" $levels
} -returnCodes error -result {the run printed no node2_rest}

# FIGURES
proc step_log {peak_lines node_lines} {
    join [concat $peak_lines $node_lines] \n
}
set peak_lines {{peak_v = 0.9} {peaking_ns = 100} {residual_pct = 0.5}}

test shaper-step-headroom-low {the least distance is a node's low point against vss} -body {
    set output [step_log $peak_lines {
        {node1_low           =  3.000000e-01 at=  2.1e-07} {node1_high          =  9.000000e-01 at=  2.2e-07}
        {node2_low           =  4.000000e-02 at=  2.1e-07} {node2_high          =  6.000000e-01 at=  2.2e-07}}]
    lassign [narsize::shaper_bench::step_figures $output {xdut.a xdut.b} 1.08] figures tightest
    list [format %.1f [dict get $figures headroom_mv]] $tightest
} -result {40.0 {xdut.b vss}}

test shaper-step-headroom-start {the start-up detector's node, below vss here, is left out} -body {
    set output [step_log $peak_lines {
        {node1_low           =  3.000000e-01 at=  2.1e-07} {node1_high          =  8.000000e-01 at=  2.2e-07}
        {node2_low           = -7.800000e-02 at=  2.1e-07} {node2_high          =  5.000000e-03 at=  2.2e-07}}]
    lassign [narsize::shaper_bench::step_figures $output {xdut.a xdut.xa0.start} 1.2] figures tightest
    list [format %.1f [dict get $figures headroom_mv]] $tightest
} -result {300.0 {xdut.a vss}}

test shaper-step-headroom-start-only {a step whose only node is the detector's has no node to measure} -body {
    narsize::shaper_bench::step_figures [step_log $peak_lines {{node1_low = 0.001} {node1_high = 0.005}}] {xdut.xa1.start} 1.2
} -returnCodes error -result {no node to measure}

test shaper-step-headroom-low-swapped {the same nodes in the other order give the same node} -body {
    set output [step_log $peak_lines {
        {node1_low = 0.04} {node1_high = 0.6} {node2_low = 0.3} {node2_high = 0.9}}]
    lassign [narsize::shaper_bench::step_figures $output {xdut.b xdut.a} 1.08] figures tightest
    list [format %.1f [dict get $figures headroom_mv]] $tightest
} -result {40.0 {xdut.b vss}}

test shaper-step-headroom-high {a node's high point 30 mV under vdd is nearer than a low point 40 mV over vss} -body {
    set output [step_log $peak_lines {
        {node1_low = 0.04} {node1_high = 0.6} {node2_low = 0.3} {node2_high = 1.05}}]
    lassign [narsize::shaper_bench::step_figures $output {xdut.b xdut.a} 1.08] figures tightest
    list [format %.1f [dict get $figures headroom_mv]] $tightest
} -result {30.0 {xdut.a vdd}}

test shaper-step-figures {the step's figures pass through} -body {
    set output [step_log $peak_lines {{node1_low = 0.3} {node1_high = 0.9}}]
    lassign [narsize::shaper_bench::step_figures $output {xdut.a} 1.2] figures
    dict remove $figures headroom_mv
} -result {peak_v 0.9 peaking_ns 100.0 residual_pct 0.5}

test shaper-step-missing-node {a node that the run did not measure fails} -body {
    narsize::shaper_bench::step_figures [step_log $peak_lines {{node1_low = 0.3} {node1_high = 0.9}}] {xdut.a xdut.b} 1.2
} -returnCodes error -result {the run printed no node2_low}

test shaper-step-garbled {a peak that is not a number fails} -body {
    narsize::shaper_bench::step_figures [step_log {{peak_v = nan} {peaking_ns = 100} {residual_pct = 0.5}} \
        {{node1_low = 0.3} {node1_high = 0.9}}] {xdut.a} 1.2
} -returnCodes error -result {peak_v is not a number: nan}

test shaper-step-empty {an empty run output fails} -body {
    narsize::shaper_bench::step_figures "" {xdut.a} 1.2
} -returnCodes error -result {the run printed no peak_v}

proc startup_log {a0 a1 output} {
    return "a0_error_mv = $a0\na1_error_mv = $a1\noutput_error_mv = $output"
}

test shaper-startup-worse {the worse case is the figure, the asymmetric one here} -body {
    narsize::shaper_bench::startup_figures [list symmetric [startup_log 3 4 1.5] asymmetric [startup_log 2 5 26]]
} -result {symmetric_error_mv 1.5 asymmetric_error_mv 26.0 a0_error_mv 3.0 a1_error_mv 5.0 output_error_mv 26.0}

test shaper-startup-worse-swapped {the worse case is the figure, the symmetric one here} -body {
    narsize::shaper_bench::startup_figures [list symmetric [startup_log 2 5 26] asymmetric [startup_log 3 4 1.5]]
} -result {symmetric_error_mv 26.0 asymmetric_error_mv 1.5 a0_error_mv 3.0 a1_error_mv 5.0 output_error_mv 26.0}

test shaper-startup-missing {a case that printed nothing fails} -body {
    narsize::shaper_bench::startup_figures [list symmetric [startup_log 3 4 1.5] asymmetric {}]
} -returnCodes error -result {the run printed no a0_error_mv}

test shaper-startup-stage-missing {a case without a stage's figure fails} -body {
    narsize::shaper_bench::startup_figures [list symmetric "a0_error_mv = 3\noutput_error_mv = 1.5"]
} -returnCodes error -result {the run printed no a1_error_mv}

test shaper-startup-none {no case fails} -body {
    narsize::shaper_bench::startup_figures {}
} -returnCodes error -result {no start-up case was run}

# KICKS
test shaper-kick-times {the kicks follow the start-up, each amplifier's after the one before is read} -body {
    lmap {amplifier times} [narsize::shaper_bench::kick_times] {
        list $amplifier {*}[lmap time $times {format %.0f [expr {$time * 1e6}]}]
    }
} -result {{a0 40 41 71} {a1 71 72 102} {a2 102 103 133}}

test shaper-kick-circuit {a kick to vss holds each amplifier's outputs to ground through its own 100 Ohm switch} -body {
    set lines [split [narsize::shaper_bench::kick_circuit vss] \n]
    list [lindex $lines 0] {*}[lsearch -all -inline -glob $lines skick_*]
} -result {{.model kick sw vt=0.5 vh=0.1 ron=100 roff=1e12} {skick_a0p xdut.oa0p 0 kick_a0 0 kick} {skick_a0n xdut.oa0n 0 kick_a0 0 kick} {skick_a1p xdut.oa1p 0 kick_a1 0 kick} {skick_a1n xdut.oa1n 0 kick_a1 0 kick} {skick_a2p outp 0 kick_a2 0 kick} {skick_a2n outn 0 kick_a2 0 kick}}

test shaper-kick-circuit-vdd {a kick to vdd holds the outputs to vdd through 1 Ohm} -body {
    set lines [split [narsize::shaper_bench::kick_circuit vdd] \n]
    list [lindex $lines 0] [lsearch -inline -glob $lines skick_a1n*] [lsearch -inline -glob $lines vkick_a1*]
} -result {{.model kick sw vt=0.5 vh=0.1 ron=1 roff=1e12} {skick_a1n xdut.oa1n vdd kick_a1 0 kick} {vkick_a1 kick_a1 0 pwl(0 0 7.1e-05 0 7.101e-05 1 7.2e-05 1 7.201e-05 0)}}

test shaper-kick-circuit-rail {a kick to another net is refused} -body {
    narsize::shaper_bench::kick_circuit nokit
} -returnCodes error -result {a kick goes to vss or vdd, not nokit}

test shaper-kick-control {the startup control with kicks runs to the last read and measures each kick} -body {
    set lines [split [narsize::shaper_bench::startup_control 1] \n]
    list [lindex $lines 0] [llength [lsearch -all -glob $lines "meas tran kick_*"]] \
        [lsearch -inline -glob $lines "meas tran kick_a2_reach_n*"] [lindex [split [narsize::shaper_bench::startup_control] \n] 0]
} -result {{tran 10n 0.000133 uic} 27 {meas tran kick_a2_reach_n find v(outn) at=0.000103} {tran 10n 4e-05 uic}}

# A case's log of kicks to RAIL: each kicked output at REACH from the rail, vcm at 0.6 V, and every
# output at 0.6 V but the one of ERRORS, a dict from amplifier to the mV that its kick leaves output 3 off.
proc kick_log {rail reach errors {vdd 1.2}} {
    set lines {}
    foreach amplifier {a0 a1 a2} {
        set level [expr {$rail eq "vss" ? $reach : $vdd - $reach}]
        lappend lines "kick_${amplifier}_reach_p = $level" "kick_${amplifier}_reach_n = $level" "kick_${amplifier}_vcm = 0.6"
        set error [expr {[dict exists $errors $amplifier] ? [dict get $errors $amplifier] : 0}]
        for {set index 1} {$index <= 6} {incr index} {
            lappend lines "kick_${amplifier}_output$index = [expr {$index == 3 ? 0.6 - $error / 1000.0 : 0.6}]"
        }
    }
    return [join $lines \n]
}

test shaper-kick-worst {the worst kick is the figure, the low kick of A1 here} -body {
    lassign [narsize::shaper_bench::kick_figures [list symmetric [kick_log vss 0.001 {a1 12}] \
        asymmetric [kick_log vdd 0.001 {a2 7}]] 1.2] figures kinds
    list [format %.3g [dict get $figures kick_vss_a1_mv]] [format %.3g [dict get $figures kick_vdd_a2_mv]] \
        [format %.3g [dict get $figures kick_error_mv]] [lindex $kinds 1]
} -result {12 7 12 {a1 to vss: inside the supply}}

test shaper-kick-worst-swapped {the worst kick is the figure, the high kick of A2 here} -body {
    lassign [narsize::shaper_bench::kick_figures [list symmetric [kick_log vss 0.001 {a1 7}] \
        asymmetric [kick_log vdd 0.001 {a2 12}]] 1.2] figures
    format %.3g [dict get $figures kick_error_mv]
} -result 12

test shaper-kick-reach {a kicked output 29.9 mV from its rail at release is held} -body {
    lassign [narsize::shaper_bench::kick_figures [list symmetric [kick_log vss 0.0299 {}] \
        asymmetric [kick_log vdd 0.0299 {}]] 1.2] figures kinds
    list [dict get $figures kick_error_mv] [lindex $kinds 0] [lindex $kinds 5]
} -result {0.0 {a0 to vss: inside the supply} {a2 to vdd: inside the supply}}

test shaper-kick-reach-low {a kicked output 30.1 mV over vss at release is the kick's figure} -body {
    lassign [narsize::shaper_bench::kick_figures [list symmetric [kick_log vss 0.0301 {}] \
        asymmetric [kick_log vdd 0.001 {}]] 1.2] figures kinds
    list [format %.4g [dict get $figures kick_vss_a0_mv]] [format %.4g [dict get $figures kick_error_mv]] [lindex $kinds 0]
} -result {30.1 30.1 {a0 to vss: short of vss by 30.1 mV}}

test shaper-kick-reach-high {a kicked output 30.1 mV under vdd at release is the kick's figure} -body {
    lassign [narsize::shaper_bench::kick_figures [list symmetric [kick_log vss 0.001 {}] \
        asymmetric [kick_log vdd 0.0301 {}]] 1.2] figures kinds
    list [format %.4g [dict get $figures kick_error_mv]] [lindex $kinds 3]
} -result {30.1 {a0 to vdd: short of vdd by 30.1 mV}}

test shaper-kick-outside {an output 60 mV over vdd after a kick is the solver's state, and its distance is the figure} -body {
    lassign [narsize::shaper_bench::kick_figures [list symmetric [kick_log vss 0.001 {a2 -660}] \
        asymmetric [kick_log vdd 0.001 {}]] 1.2] figures kinds
    list [format %.4g [dict get $figures kick_error_mv]] [lindex $kinds 2] [lindex $kinds 1]
} -result {660 {a2 to vss: outside the supply, the solver's} {a1 to vss: inside the supply}}

test shaper-kick-inside-edge {an output 40 mV over vdd is still inside the supply's 50 mV} -body {
    lindex [narsize::shaper_bench::kick_figures [list symmetric [kick_log vss 0.001 {a2 -640}] \
        asymmetric [kick_log vdd 0.001 {}]] 1.2] 1 2
} -result {a2 to vss: inside the supply}

test shaper-kick-missing-case {a run without the case that kicks to vdd fails} -body {
    narsize::shaper_bench::kick_figures [list symmetric [kick_log vss 0.001 {}]] 1.2
} -returnCodes error -result {no asymmetric case, which kicks to vdd}

test shaper-kick-missing-read {a kick whose read is missing fails} -body {
    narsize::shaper_bench::kick_figures [list symmetric [string map {"kick_a2_output6 = 0.6" ""} [kick_log vss 0.001 {}]] \
        asymmetric [kick_log vdd 0.001 {}]] 1.2
} -returnCodes error -result {the run printed no kick_a2_output6}

test shaper-kick-garbled {a read that is not a number fails} -body {
    narsize::shaper_bench::kick_figures [list symmetric [string map {"kick_a1_vcm = 0.6" "kick_a1_vcm = nan"} [kick_log vss 0.001 {}]] \
        asymmetric [kick_log vdd 0.001 {}]] 1.2
} -returnCodes error -result {kick_a1_vcm is not a number: nan}

cleanupTests
