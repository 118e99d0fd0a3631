package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tables [file join $root build lut]
lappend auto_path [file join $root narsize]
package require narsize::lut

# These checks read the tables that bin/narsize lut writes, which make test builds first.
# Each compares them with a direct ngspice operating point of single devices.

# Runs DECK in a folder of its own and gives a dict of the "name = value" lines it printed.
proc direct {name deck} {
    set folder [makeDirectory direct_$name]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    set output [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>/dev/null"]
    removeDirectory direct_$name
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set values [string tolower $key] $value
        }
    }
    return $values
}

proc header {corner temp} {
    return [list "* lut check" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" ".temp $temp"]
}

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# HEADROOM
# The plan's headroom table: VGS at 0.5 uA/um (lvt, L = 0.35 um) and 1 uA/um (native, L = 0.5 um),
# |VDS| = 0.15 V. The direct run forces the current through a high-gain loop on the gate. A PMOS
# gate voltage is negated, and a native VGS may be negative.
set headroom {
    nfet_01v8_lvt 0.35 0.5e-6 1
    pfet_01v8_lvt 0.35 0.5e-6 -1
    nfet_03v3_nvt 0.5 1e-6 1
}
foreach {corner temp} {ss -40 ff 85} {
    set lines [header $corner $temp]
    set index 0
    foreach {name length density sign} $headroom {
        incr index
        lappend lines "vd$index d$index 0 [expr {$sign * 0.15}]" "vsense$index d$index dx$index 0" \
            "x$index dx$index g$index 0 0 sky130_fd_pr__$name W=5 L=$length nf=1" \
            "h$index c$index 0 vsense$index [expr {$sign * 1e6}]" \
            "vt$index t$index 0 [expr {$density * 5 * 1e6}]" \
            "e$index g$index 0 t$index c$index [expr {$sign * 1e3}]"
    }
    lappend lines ".control" "op" "print [join [lmap i {1 2 3} {set i v(g$i)}]]" ".endc" ".end"
    set values [direct headroom_$corner [join $lines \n]]
    set index 0
    foreach {name length density sign} $headroom {
        incr index
        test lut-headroom-$name-$corner "VGS of $name at $corner, $temp C from the tables within 10 mV of a direct run" -body {
            set table [narsize::lut::load $tables $name $corner $temp]
            set looked [narsize::lut::look_up $table vgs -l $length -vds 0.15 -id_w $density]
            set simulated [expr {$sign * [dict get $values v(g$index)]}]
            puts [format "headroom %s %s %s: table %.4f V, direct %.4f V" $name $corner $temp $looked $simulated]
            expr {abs($looked - $simulated) <= 0.010 ? "ok" : "table $looked V, direct $simulated V"}
        } -result ok
    }
}

# SMALL SIGNAL
# gm/ID, gm/gds and fT at one swept point of each device, within 2 %.
set points {
    nfet_01v8_lvt 0.5 0.6 1
    pfet_01v8_lvt 0.5 0.6 -1
    nfet_03v3_nvt 0.5 0.1 1
}
set lines [header tt 27]
lappend lines "vd d 0 0.6" "vdp dp 0 -0.6"
set index 0
foreach {name length vgs sign} $points {
    incr index
    set drain [expr {$sign > 0 ? "d" : "dp"}]
    lappend lines "vg$index g$index 0 [expr {$sign * $vgs}]" "x$index $drain g$index 0 0 sky130_fd_pr__$name W=5 L=$length nf=1"
}
# The point between swept ones: L = 0.6 um, VDS = 0.45 V and VGS = 0.555 V.
lappend lines "vdi di 0 0.45" "vgi gi 0 0.555" "x4 di gi 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.6 nf=1" ".control" "op"
foreach index {1 2 3 4} name [list {*}[lmap {name length vgs sign} $points {set name}] nfet_01v8_lvt] {
    foreach quantity {id gm gds cgg} {
        lappend lines "print @m.x$index.msky130_fd_pr__$name\[$quantity\]"
    }
}
lappend lines ".endc" ".end"
set values [direct small_signal [join $lines \n]]

proc measured {values index name quantity} {
    expr {abs([dict get $values "@m.x$index.msky130_fd_pr__$name\[$quantity\]"])}
}

set index 0
foreach {name length vgs sign} $points {
    incr index
    set table [narsize::lut::load $tables $name tt 27]
    set gm [measured $values $index $name gm]
    set expected [dict create gm_id [expr {$gm / [measured $values $index $name id]}] \
        gm_gds [expr {$gm / [measured $values $index $name gds]}] \
        ft [expr {$gm / (2 * acos(-1) * [measured $values $index $name cgg])}]]
    dict for {quantity value} $expected {
        test lut-point-$name-$quantity "$quantity of $name at a swept point within 2 % of a direct run" -body {
            set looked [narsize::lut::look_up $table $quantity -l $length -vds 0.6 -vgs $vgs]
            puts [format "point %s %s: table %.5g, direct %.5g" $name $quantity $looked $value]
            expr {[within $looked $value 0.02] ? "ok" : "table $looked, direct $value"}
        } -result ok
    }
}

# Between swept lengths, supplies and gate voltages the interpolation holds gm/ID within 2 %,
# ID/W within 5 % and gm/gds within 10 %.
set table [narsize::lut::load $tables nfet_01v8_lvt tt 27]
set gm [measured $values 4 nfet_01v8_lvt gm]
set current [measured $values 4 nfet_01v8_lvt id]
foreach {quantity value fraction} [list gm_id [expr {$gm / $current}] 0.02 \
        id_w [expr {$current / 5}] 0.05 gm_gds [expr {$gm / [measured $values 4 nfet_01v8_lvt gds]}] 0.10] {
    test lut-between-$quantity "$quantity between swept points within [expr {int($fraction * 100)}] % of a direct run" -body {
        set looked [narsize::lut::look_up $table $quantity -l 0.6 -vds 0.45 -vgs 0.555]
        puts [format "between %s: table %.5g, direct %.5g" $quantity $looked $value]
        expr {[within $looked $value $fraction] ? "ok" : "table $looked, direct $value"}
    } -result ok
}

cleanupTests
