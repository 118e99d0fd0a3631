package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tables [file join $root build lut]
lappend auto_path [file join $root narsize]
package require narsize::lut
package require narsize::spice
package require narsize::text

# These checks read the tables that bin/narsize lut writes, which make test builds first.
# Each compares them with a direct ngspice operating point of single devices.

# Runs DECK in a folder of its own and gives a dict of the "name = value" lines it printed.
proc direct {name deck} {
    set folder [file join [temporaryDirectory] direct_$name]
    set output [narsize::spice::batch $folder $deck]
    file delete -force $folder
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> key value] && [narsize::text::finite $value]} {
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
# The headroom figures: VGS at 0.5 uA/um (lvt, L = 0.35 um) and 1 uA/um (native, L = 0.5 um),
# |VDS| = 0.15 V. The direct run forces the current through a high-gain loop on the gate. A PMOS
# gate voltage is negated, and a native VGS may be negative.
# The same deck checks the native device at two unswept lengths, one in each of its length bins.
set headroom {
    lut-headroom-nfet_01v8_lvt nfet_01v8_lvt 0.35 0.5e-6 1
    lut-headroom-pfet_01v8_lvt pfet_01v8_lvt 0.35 0.5e-6 -1
    lut-headroom-nfet_03v3_nvt nfet_03v3_nvt 0.5 1e-6 1
    lut-between-lengths-nfet_03v3_nvt-0.55 nfet_03v3_nvt 0.55 1e-6 1
    lut-between-lengths-nfet_03v3_nvt-0.65 nfet_03v3_nvt 0.65 1e-6 1
}
foreach {corner temp} {ss -40 ff 85} {
    set lines [header $corner $temp]
    set index 0
    foreach {label name length density sign} $headroom {
        incr index
        lappend lines "vd$index d$index 0 [expr {$sign * 0.15}]" "vsense$index d$index dx$index 0" \
            "x$index dx$index g$index 0 0 sky130_fd_pr__$name W=5 L=$length nf=1" \
            "h$index c$index 0 vsense$index [expr {$sign * 1e6}]" \
            "vt$index t$index 0 [expr {$density * 5 * 1e6}]" \
            "e$index g$index 0 t$index c$index [expr {$sign * 1e3}]"
    }
    set probes {}
    for {set probe 1} {$probe <= $index} {incr probe} {
        lappend probes v(g$probe)
    }
    lappend lines ".control" "op" "print [join $probes]" ".endc" ".end"
    set values [direct headroom_$corner [join $lines \n]]
    set index 0
    foreach {label name length density sign} $headroom {
        incr index
        test $label-$corner "VGS of $name at L = $length um, $corner, $temp C from the tables within 10 mV of a direct run" -body {
            set table [narsize::lut::load $tables $name $corner $temp]
            set looked [narsize::lut::look_up $table vgs -l $length -vds 0.15 -id_w $density]
            set simulated [expr {$sign * [dict get $values v(g$index)]}]
            puts [format "headroom %s L = %s um %s %s: table %.4f V, direct %.4f V" $name $length $corner $temp $looked $simulated]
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

# BINS
# The edges that look_up keeps to are those of the kit's binned model cards, and ngspice gives a
# length on an edge to the shorter bin and the next length on the 5 nm grid to the longer one.
test lut-bins-of-the-kit {each device's edges are the kit's length bin edges inside its modelled range} -body {
    set channel [open [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice] r]
    set text [read $channel]
    close $channel
    set found [dict create]
    set subckt ""
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+sky130_fd_pr__(\S+)} $line -> subckt]} {
            continue
        }
        if {[dict exists $narsize::lut::devices $subckt]} {
            foreach key {lmin lmax} {
                if {[regexp "\\y$key\\s*=\\s*(\\S+)" $line -> value]} {
                    dict set found $subckt [format %g [expr {$value * 1e6}]] 1
                }
            }
        }
    }
    set mismatches {}
    dict for {name spec} $narsize::lut::devices {
        set inside {}
        foreach edge [lsort -real [dict keys [dict get $found $name]]] {
            if {$edge > [dict get $spec least] && $edge < [dict get $spec greatest]} {
                lappend inside $edge
            }
        }
        if {$inside ne [dict get $spec edges]} {
            lappend mismatches "$name: kit $inside, table [dict get $spec edges]"
        }
    }
    set mismatches
} -result {}

set lines [header tt 27]
lappend lines "vg g 0 0.6" "vd d 0 0.6"
set binned {}
set index 0
dict for {name spec} $narsize::lut::devices {
    foreach edge [dict get $spec edges] {
        foreach length [list $edge [format %g [expr {$edge + 0.005}]]] {
            incr index
            lappend lines "x$index d g 0 0 sky130_fd_pr__$name W=5 L=$length nf=1"
            lappend binned $index $name $edge $length
        }
    }
}
lappend lines ".control" "op"
foreach {index name edge length} $binned {
    lappend lines "showmod m.x$index.msky130_fd_pr__$name : lmin lmax"
}
lappend lines ".endc" ".end"
set log [narsize::spice::batch [file join [temporaryDirectory] direct_bins] [join $lines \n]]
file delete -force [file join [temporaryDirectory] direct_bins]
set picked [dict create]
foreach line [split $log \n] {
    if {[regexp {^\s*model\s+x(\d+):} $line -> index]} {
        continue
    }
    if {[regexp {^\s*(lmin|lmax)\s+(\S+)\s*$} $line -> key value]} {
        dict set picked $index $key [format %g [expr {$value * 1e6}]]
    }
}

test lut-bins-at-edges {ngspice gives a length on an edge to the shorter bin and the next grid length to the longer} -body {
    set wrong {}
    foreach {index name edge length} $binned {
        set key [expr {$length == $edge ? "lmax" : "lmin"}]
        if {![dict exists $picked $index $key] || [dict get $picked $index $key] != $edge} {
            lappend wrong "$name at L = $length um: [expr {[dict exists $picked $index] ? [dict get $picked $index] : {no bin}}]"
        }
    }
    list [expr {[llength $binned] / 4}] $wrong
} -result {16 {}}

# BUILD
# A run of one corner and temperature is refused into a folder that holds the full native tables,
# and into an empty folder it gives the same look-ups as the full tables.
proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test lut-build-partial-over-full {a partial run leaves a full table copied from build/lut as it was} -body {
    set folder [makeDirectory build_over_full]
    set names {nfet_03v3_nvt.csv nfet_03v3_nvt_noise.csv}
    foreach name $names {
        file copy -force [file join $tables $name] $folder
    }
    set before [lmap name $names {contents [file join $folder $name]}]
    set code [catch {narsize::lut::build $folder 1 nfet_03v3_nvt tt 27} message]
    list $code [string match {lut: *nfet_03v3_nvt.csv holds rows of tt -40 C and 7 more outside this selection*} $message] \
        [expr {[lmap name $names {contents [file join $folder $name]}] eq $before}] [file exists [file join $folder runs]]
} -result {1 1 1 0}

test lut-build-one-deck {one deck of the kit run alone gives the look-ups of the full tables} -body {
    set folder [makeDirectory build_one_deck]
    narsize::lut::build $folder 1 nfet_03v3_nvt tt 27
    set alone [narsize::lut::load $folder nfet_03v3_nvt tt 27]
    set full [narsize::lut::load $tables nfet_03v3_nvt tt 27]
    set differences {}
    foreach length {0.5 0.65 0.9} {
        set pair [lmap table [list $alone $full] {narsize::lut::look_up $table vgs -l $length -vds 0.15 -id_w 1e-6}]
        if {abs([lindex $pair 0] - [lindex $pair 1]) > 1e-9} {
            lappend differences "L = $length um: alone [lindex $pair 0] V, full [lindex $pair 1] V"
        }
    }
    set differences
} -result {}

# PLOTS
test lut-plot {each device's plot names the run in its title, and plot gives the paths it wrote} -body {
    set folder [makeDirectory plot_tables]
    foreach name [dict keys $narsize::lut::devices] {
        file link -symbolic [file join $folder $name.csv] [file join $tables $name.csv]
    }
    set paths [narsize::lut::plot $folder [file join $folder png] run-7c9d77a]
    set titled 0
    foreach name [dict keys $narsize::lut::devices] {
        incr titled [regexp {title '[^']*, run run-7c9d77a'} [contents [file join $folder ${name}_plot.gp]]]
    }
    list [lmap path $paths {file tail $path}] [lmap path $paths {expr {[file size $path] > 0}}] $titled
} -result {{lut_nfet_01v8_lvt.png lut_pfet_01v8_lvt.png lut_nfet_03v3_nvt.png} {1 1 1} 3}

cleanupTests
