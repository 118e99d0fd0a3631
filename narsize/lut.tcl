package require Tcl 8.6
package require narsize::text
package require narsize::spice
package require csv
package require math::interpolate

namespace eval ::narsize::lut {
    # Lengths in um. The kit models nfet_03v3_nvt only from 0.5 to 0.908 um (design review m3), and
    # the specification's least length is 0.35 um.
    # The kit's continuous/models_fet.spice bins each device by length, with the same edges in every
    # width bin: nfet_01v8_lvt at 0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8 and 20.2 um, pfet_01v8_lvt at
    # 0.35, 0.5, 1, 1.5, 2, 4, 8 and 20.2 um, nfet_03v3_nvt at 0.5, 0.6 and 0.908 um. Each edge
    # inside the modelled range is swept, and so is the first length above it on the 5 nm grid.
    # look_up interpolates only within a bin and takes an edge into the shorter one, but in the
    # kit's ngspice mode ngspice gives a length on an edge to the longer bin, so a look-up between
    # an edge and the swept length below it mixes two cards (case lut-bins-at-edges).
    variable devices [dict create \
        nfet_01v8_lvt [dict create model sky130_fd_pr__nfet_01v8_lvt polarity n least 0.35 greatest 4 \
            lengths {0.35 0.5 0.505 0.75 1 1.005 1.5 2 2.005 3 4} edges {0.5 1 2} vgs {0 1.3}] \
        pfet_01v8_lvt [dict create model sky130_fd_pr__pfet_01v8_lvt polarity p least 0.35 greatest 4 \
            lengths {0.35 0.5 0.505 0.75 1 1.005 1.5 1.505 2 2.005 3 4} edges {0.5 1 1.5 2} vgs {0 1.3}] \
        nfet_03v3_nvt [dict create model sky130_fd_pr__nfet_03v3_nvt polarity n least 0.5 greatest 0.908 \
            lengths {0.5 0.6 0.605 0.7 0.8 0.9} edges {0.6} vgs {-0.4 1.3}] \
    ]
    variable corners {tt ss ff}
    variable temps {-40 27 85}
    variable vds_values {0.05 0.15 0.2 0.25 0.3 0.4 0.45 0.5 0.6 0.75 0.9 1.2}
    variable vsb_values {0 0.2 0.4}
    variable vgs_step 0.01
    variable noise_step 0.05
    variable noise_vds 0.6
    variable width 5
    variable quantities {id gm gds cgg vdsat vth}
    variable columns {device corner temp l vsb vds vgs id_w gm_w gds_w cgg_w vdsat vth}
    variable noise_columns {device corner temp l vds vgs gm_w gamma flicker_10k}
    # The noise runs integrate over 200 Hz around 10 kHz, and each drain has a 1 mOhm noiseless sense resistor.
    variable band 200.0
    variable sense 1e-3
    variable boltzmann 1.380649e-23
    # Each loaded table has an id, under which its sorted axes and its curves are kept once built
    variable loaded 0
    variable curve_cache
    variable axes_cache
}

# DECKS
proc ::narsize::lut::grid {low high step} {
    set count [expr {int(round(($high - $low) / $step))}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %.4g [expr {$low + $index * $step}]]
    }
    return $values
}

proc ::narsize::lut::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "lut: unknown device $name: must be one of [join [dict keys $devices] {, }]"
    }
    return [dict get $devices $name]
}

proc ::narsize::lut::probe {model index quantity} {
    return "@m.x$index.m$model\[$quantity\]"
}

proc ::narsize::lut::deck {name corner temp library} {
    variable width
    variable quantities
    variable vds_values
    variable vsb_values
    variable vgs_step
    variable noise_step
    variable noise_vds
    variable band
    variable sense
    set spec [device $name]
    set model [dict get $spec model]
    # A PMOS is swept with every terminal voltage negated.
    set sign [expr {[dict get $spec polarity] eq "p" ? -1 : 1}]
    lassign [dict get $spec vgs] low high
    set lines [list "* narsize lut $name $corner $temp" ".lib $library $corner" ".temp $temp" \
        "vg g 0 dc 0 ac 1" "vd d 0 dc 0" "vb b 0 dc 0"]
    set sum {}
    set index 0
    foreach length [dict get $spec lengths] {
        incr index
        lappend lines "rsense$index d d$index $sense noisy=0" \
            "x$index d$index g 0 b $model W=$width L=$length nf=1"
        lappend sum "v(d,d$index)"
    }
    lappend lines "esum sum 0 vol='[join $sum +]'" ".control" "set wr_vecnames" "set wr_singlescale"
    set probes {}
    for {set device 1} {$device <= $index} {incr device} {
        foreach quantity $quantities {
            lappend probes [probe $model $device $quantity]
        }
    }
    lappend lines "save [join $probes]"
    set vsb_index 0
    foreach vsb $vsb_values {
        set vds_index 0
        foreach vds $vds_values {
            lappend lines "alter vb dc = [expr {-$sign * $vsb}]" "alter vd dc = [expr {$sign * $vds}]" \
                "dc vg [expr {$sign * $low}] [expr {$sign * $high}] [expr {$sign * $vgs_step}]" \
                "wrdata dc_${vsb_index}_$vds_index.txt [join $probes]"
            incr vds_index
        }
        incr vsb_index
    }
    lappend lines "save all" "alter vb dc = 0" "alter vd dc = [expr {$sign * $noise_vds}]"
    set half [expr {$band / 2}]
    foreach vgs [grid $low $high $noise_step] {
        lappend lines "alter vg dc = [expr {$sign * $vgs}]" \
            "noise v(sum) vg lin 2 [expr {10e3 - $half}] [expr {10e3 + $half}] 1" \
            "echo \"noise vgs $vgs\""
        for {set device 1} {$device <= $index} {incr device} {
            lappend lines "print onoise_total.m.x$device.m$model.id onoise_total.m.x$device.m$model.1overf"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# PARSE
# A dc file has a header of the swept voltage and the probes, then one row per gate voltage.
proc ::narsize::lut::parse_dc {path probes expected} {
    if {![file exists $path]} {
        error "lut: no sweep output $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} {
        error "lut: empty sweep output $path"
    }
    set lines [split $text \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $header 1 end] ne $probes} {
        error "lut: $path does not have the expected columns"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $header]} {
            error "lut: $path:$number: [llength $values] values instead of [llength $header]"
        }
        foreach value $values {
            if {![narsize::text::finite $value]} {
                error "lut: $path:$number: not a number: $value"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] != $expected} {
        error "lut: $path has [llength $rows] points of a sweep of $expected"
    }
    return $rows
}

# Gives a dict from {vgs device} to {thermal flicker}, the integrated noise voltages of the log.
proc ::narsize::lut::parse_noise {text model count vgs_values} {
    set found [dict create]
    set vgs ""
    foreach line [split $text \n] {
        if {[regexp {^noise vgs (\S+)$} [string trim $line] -> vgs]} {
            continue
        }
        if {[regexp {^onoise_total\.m\.x(\d+)\.m(\S+)\.(id|1overf) = (\S+)$} [string trim $line] -> device name kind value]} {
            if {$vgs eq "" || $name ne $model} {
                error "lut: noise line out of place: $line"
            }
            if {![narsize::text::finite $value] || $value < 0} {
                error "lut: noise value is not a number: $line"
            }
            if {[dict exists $found [list $vgs $device] $kind]} {
                error "lut: noise of device $device at $vgs V printed twice"
            }
            dict set found [list $vgs $device] $kind $value
        }
    }
    foreach vgs $vgs_values {
        for {set device 1} {$device <= $count} {incr device} {
            foreach kind {id 1overf} {
                if {![dict exists $found [list $vgs $device] $kind]} {
                    error "lut: no $kind noise of device $device at $vgs V"
                }
            }
        }
    }
    return $found
}

# Rows of the dc and noise tables from one deck's run folder.
proc ::narsize::lut::tables {folder name corner temp} {
    variable quantities
    variable vds_values
    variable vsb_values
    variable vgs_step
    variable noise_step
    variable noise_vds
    variable width
    variable band
    variable sense
    variable boltzmann
    set text [narsize::spice::check $folder]
    set spec [device $name]
    set model [dict get $spec model]
    set lengths [dict get $spec lengths]
    lassign [dict get $spec vgs] low high
    set vgs_values [grid $low $high $vgs_step]
    set probes {}
    for {set device 1} {$device <= [llength $lengths]} {incr device} {
        foreach quantity $quantities {
            lappend probes [probe $model $device $quantity]
        }
    }
    set dc {}
    set gm_at [dict create]
    set vsb_index 0
    foreach vsb $vsb_values {
        set vds_index 0
        foreach vds $vds_values {
            set rows [parse_dc [file join $folder dc_${vsb_index}_$vds_index.txt] $probes [llength $vgs_values]]
            foreach row $rows vgs $vgs_values {
                set values [lrange $row 1 end]
                foreach length $lengths {
                    set record [lrange $values 0 [llength $quantities]-1]
                    set values [lrange $values [llength $quantities] end]
                    lassign $record id gm gds cgg vdsat vth
                    set entry [list $name $corner $temp $length $vsb $vds $vgs \
                        [expr {abs($id) / $width}] [expr {abs($gm) / $width}] [expr {abs($gds) / $width}] \
                        [expr {abs($cgg) / $width}] [expr {abs($vdsat)}] [expr {abs($vth)}]]
                    lappend dc $entry
                    if {$vsb == 0 && $vds == $noise_vds} {
                        dict set gm_at [list $length $vgs] [expr {abs($gm)}]
                    }
                }
            }
            incr vds_index
        }
        incr vsb_index
    }
    set noise_vgs [grid $low $high $noise_step]
    set found [parse_noise $text $model [llength $lengths] $noise_vgs]
    set kelvin [expr {$temp + 273.15}]
    set noise {}
    foreach vgs $noise_vgs {
        set device 0
        foreach length $lengths {
            incr device
            set gm [dict get $gm_at [list $length $vgs]]
            set thermal [dict get $found [list $vgs $device] id]
            set flicker [dict get $found [list $vgs $device] 1overf]
            # Densities of the drain current from the voltage across the sense resistor.
            set thermal_density [expr {($thermal / $sense) ** 2 / $band}]
            set flicker_density [expr {($flicker / $sense) ** 2 / $band}]
            set gamma [expr {$gm > 0 ? $thermal_density / (4 * $boltzmann * $kelvin * $gm) : 0}]
            set input_flicker [expr {$gm > 0 ? $flicker_density / ($gm * $gm) * $width * $length : 0}]
            lappend noise [list $name $corner $temp $length $noise_vds $vgs [expr {$gm / $width}] $gamma $input_flicker]
        }
    }
    return [list $dc $noise]
}

# RUN
# The device types, corners and temperatures asked for, all of each where none is given.
proc ::narsize::lut::selection {names corner_list temp_list} {
    variable devices
    variable corners
    variable temps
    if {$names eq ""} {
        set names [dict keys $devices]
    }
    if {$corner_list eq ""} {
        set corner_list $corners
    }
    if {$temp_list eq ""} {
        set temp_list $temps
    }
    foreach name $names {
        device $name
    }
    foreach corner $corner_list {
        if {$corner ni $corners} {
            error "lut: corner $corner is not swept: must be one of [join $corners {, }]"
        }
    }
    foreach temp $temp_list {
        if {$temp ni $temps} {
            error "lut: temperature $temp is not swept: must be one of [join $temps {, }]"
        }
    }
    return [list $names $corner_list $temp_list]
}

# One single-threaded ngspice a deck, in its own folder under FOLDER/runs, as many at once as JOBS.
proc ::narsize::lut::run {folder jobs names corner_list temp_list} {
    set library [narsize::spice::library]
    set runs {}
    foreach name $names {
        foreach corner $corner_list {
            foreach temp $temp_list {
                set run [file join $folder runs ${name}_${corner}_$temp]
                narsize::spice::write_deck $run [deck $name $corner $temp $library]
                lappend runs $run
            }
        }
    }
    set report {{done total run} {
        puts "lut: $done of $total: [file tail $run]"
        flush stdout
    }}
    set failures {}
    dict for {run result} [narsize::spice::parallel $runs $jobs [list apply $report]] {
        lassign $result kind text
        if {$kind eq "error"} {
            lappend failures $text
        }
    }
    if {[llength $failures]} {
        error "lut: [llength $failures] of [llength $runs] ngspice runs failed, the first: [lindex $failures 0]"
    }
}

# The corners and temperatures of the rows of a table, each as {corner temp}.
proc ::narsize::lut::held {path header} {
    set channel [open $path r]
    set first [gets $channel]
    if {[csv::split $first] ne $header} {
        close $channel
        error "lut: $path does not have the expected columns"
    }
    set pairs [dict create]
    while {[gets $channel line] >= 0} {
        lassign [split $line ,] - corner temp
        dict set pairs [list $corner $temp] 1
    }
    close $channel
    return [dict keys $pairs]
}

# A run of some corners or temperatures may not replace a table that holds others, so that a
# table in the folder is either whole or as partial as the run that wrote it.
proc ::narsize::lut::guard {folder names corner_list temp_list} {
    variable columns
    variable noise_columns
    variable corners
    variable temps
    if {[lsort -unique $corner_list] eq [lsort $corners] && [lsort -unique $temp_list] eq [lsort $temps]} {
        return
    }
    foreach name $names {
        foreach {path header} [list [file join $folder $name.csv] $columns \
                [file join $folder ${name}_noise.csv] $noise_columns] {
            if {![file exists $path]} {
                continue
            }
            set dropped {}
            foreach pair [held $path $header] {
                lassign $pair corner temp
                if {$corner ni $corner_list || $temp ni $temp_list} {
                    lappend dropped "$corner $temp C"
                }
            }
            if {[llength $dropped]} {
                set more [expr {[llength $dropped] - 1}]
                set others [expr {$more ? " and $more more" : ""}]
                error "lut: $path holds rows of [lindex $dropped 0]$others outside this selection: run them too or write to another folder"
            }
        }
    }
}

# Runs the decks and writes one dc and one noise CSV table a device, each to a new file that
# replaces the old one only once every table of the run is written. Gives the paths of the tables.
proc ::narsize::lut::build {folder jobs {names ""} {corner_list ""} {temp_list ""}} {
    variable columns
    variable noise_columns
    lassign [selection $names $corner_list $temp_list] names corner_list temp_list
    guard $folder $names $corner_list $temp_list
    run $folder $jobs $names $corner_list $temp_list
    set paths {}
    set dc_channel ""
    set noise_channel ""
    try {
        foreach name $names {
            set dc_path [file join $folder $name.csv]
            set noise_path [file join $folder ${name}_noise.csv]
            lappend paths $dc_path $noise_path
            set dc_channel [open $dc_path.new w]
            set noise_channel [open $noise_path.new w]
            puts $dc_channel [csv::join $columns]
            puts $noise_channel [csv::join $noise_columns]
            foreach corner $corner_list {
                foreach temp $temp_list {
                    lassign [tables [file join $folder runs ${name}_${corner}_$temp] $name $corner $temp] dc noise
                    foreach row $dc {
                        puts $dc_channel [csv::join $row]
                    }
                    foreach row $noise {
                        puts $noise_channel [csv::join $row]
                    }
                }
            }
            close $dc_channel
            close $noise_channel
        }
    } on error {message options} {
        foreach channel [list $dc_channel $noise_channel] {
            catch {close $channel}
        }
        foreach path $paths {
            file delete $path.new
        }
        return -options $options $message
    }
    foreach path $paths {
        file rename -force $path.new $path
    }
    return $paths
}

# LOOK-UP
# Reads the rows of one device, corner and temperature from the dc table in FOLDER.
proc ::narsize::lut::load {folder name corner temp} {
    variable corners
    variable temps
    variable columns
    device $name
    if {$corner ni $corners} {
        error "lut: corner $corner was not swept: must be one of [join $corners {, }]"
    }
    if {$temp ni $temps} {
        error "lut: temperature $temp was not swept: must be one of [join $temps {, }]"
    }
    set path [file join $folder $name.csv]
    if {![file exists $path]} {
        error "lut: no table $path: run bin/narsize lut"
    }
    set channel [open $path r]
    set header [csv::split [gets $channel]]
    if {$header ne $columns} {
        close $channel
        error "lut: $path does not have the expected columns"
    }
    set prefix "$name,$corner,$temp,"
    set curves [dict create]
    while {[gets $channel line] >= 0} {
        if {![string match $prefix* $line]} {
            continue
        }
        set row [csv::split $line]
        if {[llength $row] != [llength $columns]} {
            close $channel
            error "lut: $path: a row of [llength $row] values: $line"
        }
        lassign [lrange $row 3 6] length vsb vds vgs
        dict lappend curves [list [format %g $length] [format %g $vsb] [format %g $vds]] [lrange $row 6 end]
    }
    close $channel
    if {![dict size $curves]} {
        error "lut: $path has no rows of $name at $corner, $temp C"
    }
    variable loaded
    return [dict create device $name corner $corner temp $temp curves $curves id [incr loaded]]
}

# The value of QUANTITY, a column or a ratio of two such as gm_w/gds_w, on one swept curve.
proc ::narsize::lut::value {row quantity} {
    variable columns
    set names [lrange $columns 6 end]
    set derived [dict create gm_id {gm_w / id_w} gm_gds {gm_w / gds_w}]
    if {$quantity eq "ft"} {
        set gm [lindex $row [lsearch -exact $names gm_w]]
        set cgg [lindex $row [lsearch -exact $names cgg_w]]
        return [expr {$gm / (2 * acos(-1) * $cgg)}]
    }
    if {[dict exists $derived $quantity]} {
        set quantity [join [dict get $derived $quantity] ""]
    }
    set parts [split $quantity /]
    if {[llength $parts] > 2} {
        error "lut: a quantity is a column or a ratio of two: $quantity"
    }
    set values {}
    foreach part $parts {
        set part [string trim $part]
        set position [lsearch -exact $names $part]
        if {$position < 0} {
            error "lut: unknown quantity $part: must be one of [join [concat $names gm_id gm_gds ft] {, }]"
        }
        lappend values [lindex $row $position]
    }
    if {[llength $values] == 1} {
        return [lindex $values 0]
    }
    lassign $values numerator denominator
    if {$denominator == 0} {
        error "lut: $quantity divides by zero"
    }
    return [expr {double($numerator) / $denominator}]
}

# QUANTITY on the curve at VGS, at a current density, or at a gm/ID taken on the falling side
# of the gm/ID curve.
proc ::narsize::lut::on_curve {rows quantity by target} {
    return [read_curve [curve_points $rows $quantity $by] $by $target]
}

# The curve of QUANTITY against BY as interpolation points, with the swept range of BY: VGS, ID/W
# on its logarithm, or gm/ID on the falling side.
proc ::narsize::lut::curve_points {rows quantity by} {
    if {$by eq "vgs"} {
        set points {}
        foreach row $rows {
            lappend points [lindex $row 0] [value $row $quantity]
        }
        return [list $points [lindex $rows 0 0] [lindex $rows end 0]]
    }
    if {$by eq "id_w"} {
        # The current rises with VGS over decades, so it is interpolated on its logarithm.
        set points {}
        set previous ""
        foreach row $rows {
            set current [value $row id_w]
            if {$current <= 0 || ($previous ne "" && $current <= $previous)} {
                continue
            }
            lappend points [expr {log($current)}] [value $row $quantity]
            set previous $current
        }
        return [list $points [expr {exp([lindex $points 0])}] [expr {exp([lindex $points end-1])}]]
    }
    set peak 0
    set best -1
    set index 0
    foreach row $rows {
        set ratio [value $row gm_id]
        if {$ratio > $best} {
            set best $ratio
            set peak $index
        }
        incr index
    }
    set falling [lrange $rows $peak end]
    set least [value [lindex $falling end] gm_id]
    # interp-linear wants rising abscissae, so the falling branch is read backwards.
    set points {}
    foreach row [lreverse $falling] {
        lappend points [value $row gm_id] [value $row $quantity]
    }
    return [list $points $least $best]
}

# The value at TARGET on a CURVE that curve_points gave for BY
proc ::narsize::lut::read_curve {curve by target} {
    lassign $curve points first last
    if {$by eq "vgs"} {
        if {$target < $first || $target > $last} {
            error "lut: VGS $target V is outside the swept $first to $last V"
        }
        return [math::interpolate::interp-linear $points $target]
    }
    if {$by eq "id_w"} {
        if {$target < $first || $target > $last} {
            error [format "lut: ID/W %g A/um is outside the swept %.3g to %.3g A/um" $target $first $last]
        }
        return [math::interpolate::interp-linear $points [expr {log($target)}]]
    }
    if {$target > $last || $target < $first} {
        error [format "lut: gm/ID %g is outside the swept %.3g to %.3g S/A" $target $first $last]
    }
    return [math::interpolate::interp-linear $points $target]
}

# A loaded table's curve of QUANTITY against BY at KEY, built once for the table's id
proc ::narsize::lut::cached_curve {table key quantity by} {
    variable curve_cache
    set index [list [dict get $table id] $key $quantity $by]
    if {![info exists curve_cache($index)]} {
        set curve_cache($index) [curve_points [dict get $table curves $key] $quantity $by]
    }
    return $curve_cache($index)
}

# The swept lengths, body biases and drain voltages of a loaded table, each sorted
proc ::narsize::lut::axes {table} {
    variable axes_cache
    set id [dict get $table id]
    if {![info exists axes_cache($id)]} {
        set keys [dict keys [dict get $table curves]]
        set axes_cache($id) [list [lsort -unique -real [lmap key $keys {lindex $key 0}]] \
            [lsort -unique -real [lmap key $keys {lindex $key 1}]] [lsort -unique -real [lmap key $keys {lindex $key 2}]]]
    }
    return $axes_cache($id)
}

# Two neighbours of VALUE in the swept LIST and the weight of the upper one.
proc ::narsize::lut::bracket {list value what} {
    set sorted [lsort -real $list]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    if {$value < $low || $value > $high} {
        error "lut: $what $value is outside the swept $low to $high"
    }
    for {set index 0} {$index < [llength $sorted] - 1} {incr index} {
        set below [lindex $sorted $index]
        set above [lindex $sorted $index+1]
        if {$value >= $below && $value <= $above} {
            return [list $below $above [expr {double($value - $below) / ($above - $below)}]]
        }
    }
    return [list $value $value 0.0]
}

# look_up TABLE QUANTITY -l L -vds V ?-vsb V? (-vgs V | -gm_id X | -id_w A), interpolated in L, VDS and VSB.
proc ::narsize::lut::look_up {table quantity args} {
    set spec [device [dict get $table device]]
    set options [dict create -vsb 0]
    foreach {key value} $args {
        if {$key ni {-l -vds -vsb -vgs -gm_id -id_w}} {
            error "lut: unknown option $key: must be -l, -vds, -vsb, -vgs, -gm_id or -id_w"
        }
        if {![string is double -strict $value]} {
            error "lut: $key needs a number: $value"
        }
        dict set options $key $value
    }
    foreach key {-l -vds} {
        if {![dict exists $options $key]} {
            error "lut: look_up needs $key"
        }
    }
    set given [lmap key {-vgs -gm_id -id_w} {if {![dict exists $options $key]} continue; set key}]
    if {[llength $given] != 1} {
        error "lut: look_up needs one of -vgs, -gm_id and -id_w"
    }
    set by [string range [lindex $given 0] 1 end]
    set target [dict get $options -$by]
    set length [dict get $options -l]
    set least [dict get $spec least]
    set greatest [dict get $spec greatest]
    if {$length < $least || $length > $greatest} {
        error "lut: L = $length um is outside the modelled $least to $greatest um of [dict get $spec model]"
    }
    set curves [dict get $table curves]
    set cached [dict exists $table id]
    if {$cached} {
        lassign [axes $table] lengths vsbs vdss
    } else {
        set keys [dict keys $curves]
        set lengths [lsort -unique -real [lmap key $keys {lindex $key 0}]]
        set vsbs [lsort -unique -real [lmap key $keys {lindex $key 1}]]
        set vdss [lsort -unique -real [lmap key $keys {lindex $key 2}]]
    }
    lassign [bracket $lengths $length "L"] l0 l1 wl
    if {$wl > 0 && $wl < 1} {
        foreach edge [dict get $spec edges] {
            if {$l0 <= $edge && $edge < $l1} {
                error "lut: L = $length um lies between the swept $l0 and $l1 um, across the bin edge at $edge um of [dict get $spec model]"
            }
        }
    }
    lassign [bracket $vsbs [dict get $options -vsb] "VSB"] s0 s1 ws
    lassign [bracket $vdss [dict get $options -vds] "VDS"] d0 d1 wd
    set total 0.0
    foreach {l w1} [list $l0 [expr {1 - $wl}] $l1 $wl] {
        foreach {vsb w2} [list $s0 [expr {1 - $ws}] $s1 $ws] {
            foreach {vds w3} [list $d0 [expr {1 - $wd}] $d1 $wd] {
                set weight [expr {$w1 * $w2 * $w3}]
                if {$weight == 0} {
                    continue
                }
                set key [list [format %g $l] [format %g $vsb] [format %g $vds]]
                if {![dict exists $curves $key]} {
                    error "lut: no curve at L = $l um, VSB = $vsb V, VDS = $vds V"
                }
                if {$cached} {
                    set value [read_curve [cached_curve $table $key $quantity $by] $by $target]
                } else {
                    set value [on_curve [dict get $curves $key] $quantity $by $target]
                }
                set total [expr {$total + $weight * $value}]
            }
        }
    }
    return $total
}


# PLOTS
# One PNG a device: gm/ID against ID/W, and gm/gds and fT against gm/ID, at the shortest swept
# length, VDS = 0.6 V and VSB = 0, with a curve a corner and temperature. LABEL names the run in
# each title. Gives the paths of the PNGs.
proc ::narsize::lut::plot {folder out label} {
    variable devices
    variable corners
    variable temps
    variable noise_vds
    if {![narsize::text::run_label $label]} {
        error "lut: a plot needs a run label of one line without quotes: '$label'"
    }
    if {[auto_execok gnuplot] eq ""} {
        error "lut: gnuplot is missing"
    }
    file mkdir $out
    set paths {}
    foreach name [dict keys $devices] {
        set length [lindex [dict get $devices $name lengths] 0]
        set data [file join $folder ${name}_plot.dat]
        set channel [open $data w]
        set titles {}
        foreach corner $corners {
            foreach temp $temps {
                set table [load $folder $name $corner $temp]
                set key [list [format %g $length] 0 [format %g $noise_vds]]
                puts $channel "# $corner $temp"
                foreach row [dict get [dict get $table curves] $key] {
                    set current [value $row id_w]
                    if {$current <= 1e-12} {
                        continue
                    }
                    puts $channel [format "%.6g %.6g %.6g %.6g" $current [value $row gm_id] \
                        [value $row gm_gds] [value $row ft]]
                }
                puts $channel "\n"
                lappend titles "$corner $temp C"
            }
        }
        close $channel
        set png [file join $out lut_$name.png]
        set script [list "set terminal png size 1500,450 noenhanced" "set output '$png'" \
            "set multiplot layout 1,3 title '$name, L = $length um, VDS = $noise_vds V, VSB = 0, run $label'" \
            "set key top right font ',8'" "set grid"]
        # Log axes get every second decade, or their labels run into each other.
        foreach {xlabel ylabel columns logx logy} {
            "ID/W (A/um)" "gm/ID (S/A)" 1:2 1 0
            "gm/ID (S/A)" "gm/gds" 2:3 0 1
            "gm/ID (S/A)" "fT (Hz)" 2:4 0 1
        } {
            lappend script [expr {$logx ? "set logscale x; set xtics 100; set format x '%.0e'" : "unset logscale x; set xtics autofreq; set format x '%g'"}] \
                [expr {$logy ? "set logscale y" : "unset logscale y"}] \
                "set xlabel '$xlabel'" "set ylabel '$ylabel'"
            set parts {}
            set index 0
            foreach title $titles {
                lappend parts "'$data' index $index using $columns with lines title '$title'"
                incr index
            }
            lappend script "plot [join $parts {, }]"
        }
        lappend script "unset multiplot"
        set script_path [file join $folder ${name}_plot.gp]
        set channel [open $script_path w]
        puts $channel [join $script \n]
        close $channel
        if {[catch {exec gnuplot $script_path 2>@1} message]} {
            error "lut: gnuplot failed on $script_path: $message"
        }
        if {![file exists $png] || [file size $png] == 0} {
            error "lut: gnuplot wrote no $png"
        }
        lappend paths $png
    }
    return $paths
}

package provide narsize::lut 0.1
