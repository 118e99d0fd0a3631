package require Tcl 8.6
package require narsize::text
package require narsize::spice
package require narsize::resistor_model

namespace eval ::narsize::bench {
    variable settings {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD}
    # Folder of kept power-up states, or none
    variable kept ""
    # An operating point whose supply current is this far, relative, from the power-up's is not the cell's.
    # Solutions that agree at every node to 0.3 mV were seen up to 0.94 % apart, so the bound is looser.
    variable supply_tolerance 1e-2
    # The transient way's nodes are read this long after the held nodes are let go, before any bench's
    # first edge.
    variable transient_rest 10e-9
}

# ENVIRONMENT
# What signoff gives a command bench, as a dict of header, netlist, folder, temp and vdd.
proc ::narsize::bench::environment {} {
    variable settings
    foreach name $settings {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            error "$name is not set"
        }
    }
    foreach name {SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![narsize::text::finite $::env($name)]} {
            error "$name is not a number: $::env($name)"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile $::env($name)]} {
            error "$name names no file: $::env($name)"
        }
    }
    return [dict create header [file normalize $::env(SIGNOFF_HEADER)] \
        netlist [file normalize $::env(SIGNOFF_NETLIST)] folder [file normalize $::env(SIGNOFF_DIR)] \
        temp [expr {double($::env(SIGNOFF_TEMP))}] vdd [expr {double($::env(SIGNOFF_VDD))}]]
}

# DECK
# The header stays an include, since it holds no resistor body. The cells and the bench's own
# circuit go through the resistor model at TEMP, so every res_xhigh_po body has its noise and drift.
proc ::narsize::bench::deck {title header cells circuit control temp} {
    set body [narsize::resistor_model::add_companions "$cells\n$circuit" $temp]
    return [join [list "* $title" ".include $header" $body ".control" $control ".endc" ".end"] \n]
}

# FIGURES
# The values printed as "name = number" for NAMES, by echo or by meas, which adds the time after the
# value. A name that is missing, printed twice or not a finite number fails the run.
proc ::narsize::bench::figures {output names} {
    set values [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$name is printed twice"
        }
        if {![narsize::text::finite $value]} {
            error "$name is not a number: $value"
        }
        dict set values $name [expr {double($value)}]
    }
    set missing [narsize::text::first_missing $names $values]
    if {$missing ne ""} {
        error "the run printed no $missing"
    }
    return $values
}

proc ::narsize::bench::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# LOOP GAIN
# Middlebrook's double injection, read after a first AC run with the voltage sources vinjectp and
# vinjectn driven: Y is the amplifier side and X the feedback side. The lines drive the current sources
# iinjectp and iinjectn instead, run AC again and leave the loop gain in loop, loop_db and loop_phase.
# Where FRESH, the circuit is reset before the second run, so that it solves its operating point as a
# fresh circuit does.
proc ::narsize::bench::middlebrook {yp yn xp xn {fresh 0}} {
    return [list \
        "let tv = -(v($yp) - v($yn)) / (v($xp) - v($xn))" {*}[expr {$fresh ? "reset" : ""}] \
        "alter @vinjectp\[acmag\] = 0" "alter @vinjectn\[acmag\] = 0" \
        "alter @iinjectp\[acmag\] = 0.5" "alter @iinjectn\[acmag\] = 0.5" \
        "ac dec 40 10 1g" \
        "let ix = -(i(vinjectp) - i(vinjectn))" \
        "let ti = (1 - ix) / ix" \
        "let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)" \
        "let loop_db = db(loop)" \
        "let loop_phase = 180 * cph(loop) / pi"]
}

# NETS
# The leaf instances of CELL placed as DUT on the bench's nets PORTS, every level of subcircuit defined
# in TEXT flattened, each as {path model nets} with the nets as ngspice names them.
proc ::narsize::bench::flatten {text cell dut ports} {
    set definitions [subcircuits $text]
    if {![dict exists $definitions $cell]} {
        error "netlist: no subcircuit $cell"
    }
    set leaves {}
    walk $definitions $cell $dut $ports leaves
    return $leaves
}

proc ::narsize::bench::walk {definitions cell path ports variable} {
    upvar 1 $variable leaves
    lassign [dict get $definitions $cell] formal instances
    if {[llength $formal] != [llength $ports]} {
        error "netlist: $path places $cell with [llength $ports] nets for its [llength $formal] ports"
    }
    set map [dict create 0 0]
    foreach name $formal net $ports {
        dict set map $name $net
    }
    foreach instance $instances {
        lassign $instance name nets model
        set actual [lmap net $nets {expr {[dict exists $map $net] ? [dict get $map $net] : "$path.$net"}}]
        if {[dict exists $definitions $model]} {
            walk $definitions $model $path.$name $actual leaves
        } else {
            lappend leaves [list $path.$name $model $actual]
        }
    }
}

# The nets of CELL's leaf instances that lie inside it, and OWN, the bench's nets that count as its own.
proc ::narsize::bench::nodes {text cell dut ports own} {
    set names [dict create]
    foreach net $own {
        dict set names $net 1
    }
    foreach leaf [flatten $text $cell $dut $ports] {
        foreach net [lindex $leaf 2] {
            if {[string match $dut.* $net]} {
                dict set names $net 1
            }
        }
    }
    return [dict keys $names]
}

# Each subcircuit of TEXT as its ports and its X instances, each {name nets model}, all in lower case.
proc ::narsize::bench::subcircuits {text} {
    set ports [dict create]
    set instances [dict create]
    set current ""
    foreach statement [narsize::resistor_model::statements [string tolower $text]] {
        set line [lindex $statement 2]
        set head [lindex [regexp -all -inline {\S+} $line] 0]
        if {$head eq ".subckt"} {
            regsub -all {\s*=\s*} $line = line
            set words [regexp -all -inline {\S+} $line]
            set current [lindex $words 1]
            dict set ports $current [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
            dict set instances $current {}
        } elseif {$head eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $head 0] eq "x"} {
            lassign [narsize::resistor_model::instance $line] name nets model
            dict lappend instances $current [list $name $nets $model]
        }
    }
    set definitions [dict create]
    dict for {cell formal} $ports {
        dict set definitions $cell [list $formal [dict get $instances $cell]]
    }
    return $definitions
}

# POWER-UP
# The resistor bodies let ngspice's operating point land on solutions with nodes tens of volts outside
# the supply, and which one it finds changes from point to point and from method to method. The cell's
# own state is the one it reaches after its start-up ramp, so every bench holds its operating point to
# that state. Starting a transient from the state itself with uic is no way round: ngspice writes no
# voltage for the devices' inner body nodes, which then start at 0 V.
#
# A power-up is a dict: title, the deck's title; owner, the cell's name in the possessive; circuit, the
# start-up circuit; duration, the transient's length; nodes, the cell's nodes that are checked; outputs,
# the two outputs; reference, the net whose voltage their common mode must keep; driven, the nets that
# the benches drive, which get no .nodeset; resting, 1 where every bench's operating point has the
# power-up's sources at their final levels, so that it must draw the power-up's supply current.
proc ::narsize::bench::settle_control {duration} {
    return [join [list [format "tran 10n %g uic" $duration] "wrnodev state.ic" \
        [format "meas tran state_supply find i(vdd) at=%g" $duration] "let state_idd_ma = -state_supply * 1000" \
        {echo "state_idd_ma = $&state_idd_ma"}] \n]
}

# The node voltages that ngspice wrote at PATH, as a dict from node, in lower case, to volts.
proc ::narsize::bench::read_state {path} {
    if {![file isfile $path]} {
        error "no power-up state at $path"
    }
    set state [dict create]
    set number 0
    foreach line [split [narsize::text::contents $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$} $line -> node value] || ![narsize::text::finite $value]} {
            error "$path:$number: not a node voltage: $line"
        }
        dict set state [string tolower $node] [expr {double($value)}]
    }
    if {![dict size $state]} {
        error "$path holds no node voltage"
    }
    return $state
}

# STATE as .nodeset lines, less the nets DRIVEN.
proc ::narsize::bench::nodeset_lines {state driven} {
    return [state_lines .nodeset $state $driven]
}

# STATE as .ic lines, less the nets DRIVEN.
proc ::narsize::bench::ic_lines {state driven} {
    return [state_lines .ic $state $driven]
}

proc ::narsize::bench::state_lines {card state driven} {
    set lines {}
    dict for {node value} $state {
        if {$node ni $driven} {
            lappend lines [format "%s v(%s)=%.9g" $card $node $value]
        }
    }
    return [join $lines \n]
}

# A state whose OUTPUTS sit off REFERENCE, or with one of NODES outside the supply, is not the cell's.
# The resistor model's own nodes may lie outside, since they carry the drift.
proc ::narsize::bench::check_state {state nodes outputs reference vdd} {
    lassign $outputs positive negative
    foreach node [concat $outputs [list $reference] $nodes] {
        if {![dict exists $state $node]} {
            error "the power-up state has no $node"
        }
    }
    set common [expr {([dict get $state $positive] + [dict get $state $negative]) / 2 - [dict get $state $reference]}]
    if {abs($common) > 0.1} {
        error [format "the power-up state has its output common mode %.4g V from vcm" $common]
    }
    foreach node $nodes {
        set value [dict get $state $node]
        if {$value < -0.05 || $value > $vdd + 0.05} {
            error [format "the power-up state has %s at %.4g V, outside the supply" $node $value]
        }
    }
}

# Runs the start-up ramp of POWER_UP in a folder of its own and gives its final state and supply
# current in mA.
proc ::narsize::bench::settle {settings cells power_up} {
    set folder [file join [dict get $settings folder] power_up]
    set deck [deck [dict get $power_up title] [dict get $settings header] $cells [dict get $power_up circuit] \
        [settle_control [dict get $power_up duration]] [dict get $settings temp]]
    set entry [kept_entry [dict get $settings header] $deck]
    if {$entry ne "" && [file isfile [file join $entry state.ic]] && [file isfile [file join $entry supply]]} {
        narsize::spice::write_deck $folder $deck
        file copy [file join $entry state.ic] [file join $entry supply] $folder
        set channel [open [file join $folder kept] w]
        puts $channel "state.ic and supply are those of the same deck in $entry"
        close $channel
    } else {
        set output [narsize::spice::batch $folder $deck]
        read_state [file join $folder state.ic]
        set channel [open [file join $folder supply] w]
        puts $channel [dict get [figures $output state_idd_ma] state_idd_ma]
        close $channel
        if {$entry ne ""} {
            keep $entry [list [file join $folder state.ic] [file join $folder supply]]
        }
    }
    set state [read_state [file join $folder state.ic]]
    check_state $state [dict get $power_up nodes] [dict get $power_up outputs] [dict get $power_up reference] \
        [dict get $settings vdd]
    return [list $state [read_supply [file join $folder supply]]]
}

# The power-up's supply current in mA that settle wrote at PATH
proc ::narsize::bench::read_supply {path} {
    if {![file isfile $path]} {
        error "no power-up supply current at $path"
    }
    set text [string trim [narsize::text::contents $path]]
    if {![narsize::text::finite $text]} {
        error "$path: not a supply current: $text"
    }
    return [expr {double($text)}]
}

# KEPT POWER-UPS
# Every bench of a cell at one point runs the same power-up, so its state is kept by a digest of the
# deck and of the header it includes, which holds the corner, temperature, supply and options. The
# comment lines are left out, since signoff names the bench in a comment of the cells.
proc ::narsize::bench::kept_entry {header deck} {
    variable kept
    if {$kept eq ""} {
        return ""
    }
    package require sha256
    regsub -all -line {^\*.*$} [string map [list $header header] $deck] "" text
    set digest [sha2::sha256 -hex "[narsize::text::contents $header]\n$text"]
    return [file join $kept $digest]
}

# Benches at other points may keep theirs at the same time, so each entry is written whole, then named.
proc ::narsize::bench::keep {entry files} {
    set partial $entry.[pid]
    file delete -force $partial
    file mkdir $partial
    file copy {*}$files $partial
    if {[catch {file rename $partial $entry}]} {
        file delete -force $partial
    }
}

# Whether NODE is an amplifier's start-up detector node, which rests a few mV over vss by design.
proc ::narsize::bench::detector {node} {
    string match *.start $node
}

# OPERATING POINT
# The ways to an operating point, tried in this order: source stepping alone, gmin stepping alone,
# Newton alone from the power-up state, which without both steppings off would fall back to gmin
# stepping unseen when Newton fails, and last the transient's own operating point with every node
# held at the power-up state, then let go. The held solve has only the devices' inner nodes to find.
proc ::narsize::bench::methods {state driven} {
    return [list \
        source_stepping "source stepping" ".option noopiter gminsteps=0" \
        gmin_stepping "gmin stepping" ".option noopiter srcsteps=0" \
        power_up "Newton from the power-up state" ".option gminsteps=0 srcsteps=0\n[nodeset_lines $state $driven]" \
        transient "a transient from the held power-up state" ".option gminsteps=0 srcsteps=0\n[ic_lines $state $driven]"]
}

# Whether the analysis CONTROL is a transient, which alone starts from the transient way's state
proc ::narsize::bench::transient_analysis {control} {
    return [regexp -line {^\s*tran\s} $control]
}

# The operating point, its node voltages and the supply current, from a fresh circuit.
proc ::narsize::bench::operating_control {nodes} {
    return [join [list "op" "print [join $nodes]" "let idd_ma = -i(vdd) * 1000" {echo "idd_ma = $&idd_ma"}] \n]
}

# The node voltages that OUTPUT prints for NODES.
proc ::narsize::bench::levels {output nodes} {
    set levels [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> node value]} {
            continue
        }
        set node [string tolower $node]
        if {$node ni $nodes} {
            continue
        }
        if {![narsize::text::finite $value]} {
            error "$node is printed as $value"
        }
        if {[dict exists $levels $node]} {
            error "$node is printed twice"
        }
        dict set levels $node [expr {double($value)}]
    }
    set missing [narsize::text::first_missing $nodes $levels]
    if {$missing ne ""} {
        error "the operating point has no $missing"
    }
    return $levels
}

# The transient way's run: the nodes and the supply current a moment after the held nodes are let go.
proc ::narsize::bench::transient_control {nodes} {
    variable transient_rest
    return [join [concat [list [format "tran 1n %g" $transient_rest]] [rest_lines $nodes level $transient_rest] \
        [list [format "meas tran rest_supply find i(vdd) at=%g" $transient_rest] "let idd_ma = -rest_supply * 1000" \
        {echo "idd_ma = $&idd_ma"}]] \n]
}

# The node voltages that the transient way's OUTPUT gives for NODES
proc ::narsize::bench::transient_levels {output nodes} {
    set names {}
    for {set index 1} {$index <= [llength $nodes]} {incr index} {
        lappend names level${index}_rest
    }
    set values [figures $output $names]
    set levels [dict create]
    set index 0
    foreach node $nodes {
        incr index
        dict set levels $node [dict get $values level${index}_rest]
    }
    return $levels
}

# Why the operating point LEVELS is not the cell's, or nothing when it is: the supply current positive,
# every node inside the supply by 50 mV and within 5 mV of the power-up STATE, and where STATE_IDD is
# given, the supply current IDD within the tolerance of it. A refusal names its kind, the solver's where
# the current or a node is not physical, else a second state of the circuit. The start-up detector's
# node rests a few mV over vss, where its level says nothing of the state, and a clamp that acts shows
# in o1p and o1n, so it is not held to the power-up state. A supply current off the power-up's with
# every node at its level comes from the devices' inner nodes, which the resistor bodies let ngspice
# solve more than one way, so it is the solver's.
proc ::narsize::bench::judge_operating {levels state idd vdd {state_idd ""}} {
    variable supply_tolerance
    if {$idd <= 0} {
        return [format "the supply current is %.4g mA, the solver's" $idd]
    }
    dict for {node value} $levels {
        if {$value < -0.05 || $value > $vdd + 0.05} {
            return [format "%s is at %.4g V, outside the supply, the solver's" $node $value]
        }
    }
    dict for {node value} $levels {
        if {[detector $node]} {
            continue
        }
        if {[dict exists $state $node] && abs([dict get $state $node] - $value) > 5e-3} {
            return [format "%s is at %.4g V against %.4g V after power-up, a second state inside the supply" \
                $node $value [dict get $state $node]]
        }
    }
    if {$state_idd ne "" && abs($idd - $state_idd) > $supply_tolerance * abs($state_idd)} {
        return [format "the supply current is %.5g mA against %.5g mA after power-up with every node at its level,\
            the solver's" $idd $state_idd]
    }
    return ""
}

# Solves CIRCUIT's operating point in the first way that reaches the state after POWER_UP, then runs
# ANALYSIS, if any, in a fresh circuit of its own with the same options. A fresh noise or AC analysis
# solves its operating point exactly as a fresh op does, and cannot start from the transient way's held
# state. A transient solves it another way, so CHECK, where given, is called with the analysis's log and
# the power-up state and gives why the analysis is refused, or nothing. FINISH, where given, is called
# with each deck and gives the deck that runs. NAME names the run folders and TITLE the decks. Gives
# the operating point's log, the analysis's log, the way in words, the power-up state, the supply
# current in mA that an operating point at rest must draw, or nothing, the operating point's supply
# current in mA and its node voltages. Each refused way is reported if none is left.
proc ::narsize::bench::solve {settings cells power_up circuit analysis name title {check ""} {finish ""}} {
    lassign [settle $settings $cells $power_up] state state_idd
    if {![dict exists $power_up resting] || ![dict get $power_up resting]} {
        set state_idd ""
    }
    set nodes [dict get $power_up nodes]
    set refused {}
    foreach {method words options} [methods $state [dict get $power_up driven]] {
        set transient [expr {$method eq "transient"}]
        if {$transient && $analysis ne "" && ![transient_analysis $analysis]} {
            lappend refused "$method: the analysis is no transient, so it cannot start from the held state"
            continue
        }
        set heading "$title, operating point by $words"
        set control [expr {$transient ? [transient_control $nodes] : [operating_control $nodes]}]
        set text [deck $heading [dict get $settings header] $cells "$circuit\n$options" $control \
            [dict get $settings temp]]
        if {$finish ne ""} {
            set text [{*}$finish $text]
        }
        set folder [file join [dict get $settings folder] $name-$method]
        if {[catch {narsize::spice::batch $folder $text} output]} {
            lappend refused "$method: $output"
            continue
        }
        set idd [dict get [figures $output idd_ma] idd_ma]
        set levels [expr {$transient ? [transient_levels $output $nodes] : [levels $output $nodes]}]
        set reason [judge_operating $levels $state $idd [dict get $settings vdd] $state_idd]
        if {$reason eq "" && $analysis ne ""} {
            set text [deck $heading [dict get $settings header] $cells "$circuit\n$options" \
                $analysis [dict get $settings temp]]
            if {$finish ne ""} {
                set text [{*}$finish $text]
            }
            if {[catch {narsize::spice::batch $folder-analysis $text} result]} {
                set reason $result
            } elseif {$check ne ""} {
                set reason [{*}$check $result $state]
            }
        } else {
            set result ""
        }
        if {$reason eq ""} {
            return [list $output $result $words $state $state_idd $idd $levels]
        }
        lappend refused "$method: $reason"
    }
    error "no operating point of [dict get $power_up owner]: [join $refused {; }]"
}

# The operating point's supply current IDD against the power-up's STATE_IDD, as a bench prints it
proc ::narsize::bench::supply_line {idd state_idd} {
    return [format "supply current %.5g mA, %+.3f %% from the power-up's %.5g mA" $idd \
        [expr {100 * ($idd - $state_idd) / $state_idd}] $state_idd]
}

# LOW START
# CIRCUIT's operating point by Newton alone, gmin and source stepping off, from the power-up STATE with
# OUTPUTS at vss, as a circuit that sat in a low state would start. It must reach the power-up state or
# fail to converge. STATE_IDD is the power-up's supply current, or nothing. Gives the kind of its end
# and 1 where it ends at a second state inside the supply.
proc ::narsize::bench::low_start {settings cells circuit state state_idd driven outputs nodes name title} {
    set start $state
    foreach output $outputs {
        if {![dict exists $start $output]} {
            error "the power-up state has no $output"
        }
        dict set start $output 0.0
    }
    set options ".option gminsteps=0 srcsteps=0\n[nodeset_lines $start $driven]"
    set text [deck "$title, operating point by Newton from the low state" [dict get $settings header] $cells \
        "$circuit\n$options" [operating_control $nodes] [dict get $settings temp]]
    if {[catch {narsize::spice::batch [file join [dict get $settings folder] $name-low_start] $text} output]} {
        if {[regexp -nocase {simulation\(s\) aborted|iteration limit|no convergence} $output]} {
            return [list "no convergence" 0]
        }
        error $output
    }
    set idd [dict get [figures $output idd_ma] idd_ma]
    set reason [judge_operating [levels $output $nodes] $state $idd [dict get $settings vdd] $state_idd]
    if {$reason eq ""} {
        return [list "the power-up state" 0]
    }
    return [list $reason [expr {[string match "*a second state*" $reason] ? 1 : 0}]]
}

# TRANSIENT START
# A transient solves its own operating point, which need not be the one that was checked, so each of
# NODES is measured at TIME as PREFIX1_rest, PREFIX2_rest and so on.
proc ::narsize::bench::rest_lines {nodes prefix time} {
    set lines {}
    set index 0
    foreach node $nodes {
        incr index
        lappend lines [format "meas tran %s%d_rest find v(%s) at=%g" $prefix $index $node $time]
    }
    return $lines
}

# Why the transient of OUTPUT did not start within 5 mV of the power-up STATE, in the words of WHAT,
# or nothing when it did.
proc ::narsize::bench::judge_rest {nodes prefix output state what} {
    set names {}
    for {set index 1} {$index <= [llength $nodes]} {incr index} {
        lappend names $prefix${index}_rest
    }
    set values [figures $output $names]
    set index 0
    foreach node $nodes {
        incr index
        set value [dict get $values $prefix${index}_rest]
        if {[detector $node]} {
            continue
        }
        if {[dict exists $state $node] && abs($value - [dict get $state $node]) > 5e-3} {
            return [format "%s starts %s at %.4g V against %.4g V after power-up" $node $what $value [dict get $state $node]]
        }
    }
    return ""
}

# RUN
# A command bench takes one option, -kept FOLDER, where it keeps power-up states for the other benches
# of the same run.
proc ::narsize::bench::kept_option {arguments} {
    if {![llength $arguments]} {
        return ""
    }
    if {[llength $arguments] != 2 || [lindex $arguments 0] ne "-kept" || [lindex $arguments 1] eq ""} {
        error "usage: tclsh BENCH ?-kept FOLDER?, not: $arguments"
    }
    return [file normalize [lindex $arguments 1]]
}

# Runs SCRIPT with the environment as the variable settings in the caller, and turns any error into one
# line on stderr and exit status 1, which voids the point.
proc ::narsize::bench::main {label script} {
    variable kept
    try {
        set kept [kept_option $::argv]
        uplevel 1 [list set settings [environment]]
        uplevel 1 $script
    } on error message {
        puts stderr "$label: $message"
        exit 1
    }
}

package provide narsize::bench 0.1
