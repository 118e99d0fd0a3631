set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota_cell
foreach part {draw devices pairs resistors capacitors guard_ring routing ports} {
    source [file join $root layout $part.tcl]
}

namespace eval ::ota_a2 {
    # Devices of the netlist not placed yet, by name
    variable devices [dict create]
}

# Takes a device off the list, so that a device placed twice or never is an error.
proc ::ota_a2::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "no device $name left in the device list"
    }
    set device [dict get $devices $name]
    dict unset devices $name
    return $device
}

proc ::ota_a2::units {prefix} {
    variable devices
    set found {}
    foreach name [lsort -dictionary [dict keys $devices $prefix*]] {
        lappend found [device $name]
    }
    if {![llength $found]} {
        error "no units $prefix* left in the device list"
    }
    return $found
}

proc ::ota_a2::build {root output} {
    variable devices
    set params [narsize::ota_cell::read_params [file join $root design ota_a2.params]]
    foreach device [narsize::ota_cell::devices $params] {
        dict set devices [dict get $device name] $device
    }
    set ports $narsize::ota_cell::ports
    set layout::cell_prefix ota_a2_

    # ROWS
    # A narrow device gets a slot wide enough for a drop from each of its three bars
    set slot 3.2
    # Bottom row: the native pairs in the middle of the NMOS, p halves left and n halves right
    set rows {}
    set row {}
    lappend row [layout::device_block [device driver_p]]
    lappend row [layout::device_block [device sink_p] $slot]
    foreach name {error_diode_sense bias_diode pmos_bias_sink tail} {
        lappend row [layout::device_block [device $name] $slot]
    }
    lappend row [layout::pair_block error_pair [device error_pair_sense] [device error_pair_reference]]
    lappend row [layout::pair_block input_pair [device input_pair_p] [device input_pair_n]]
    lappend row [layout::device_block [device replica] $slot]
    foreach name {error_tail replica_sink cascode_bias_sink error_diode_reference} {
        lappend row [layout::device_block [device $name] $slot]
    }
    lappend row [layout::device_block [device sink_n] $slot]
    lappend row [layout::device_block [device driver_n]]
    lappend rows [dict create name nmos gap 0.6 blocks $row]
    # Start-up detector and clamps in a row of their own above the NMOS. Their drops find
    # room in the channel only with slots wider than the others.
    lappend rows [dict create name start gap 0.6 blocks [list \
        [layout::device_block [device start_clamp_p] 4.8] \
        [layout::device_block [device start_sense] 4.8] \
        [layout::device_block [device start_clamp_n] 4.8] \
    ]]

    # PMOS with the bulk on their source, each in its own well
    set row {}
    foreach name {error_cascode_sense cascode_p cascode_bias_diode cascode_n error_cascode_reference} {
        lappend row [layout::device_block [device $name] $slot]
    }
    lappend rows [dict create name cascodes gap 0.6 blocks $row]

    set row {}
    foreach name {error_fold_source_sense fold_source_p pmos_bias_diode replica_source fold_source_n
            error_fold_source_reference} {
        lappend row [layout::device_block [device $name] $slot]
    }
    lappend rows [dict create name sources gap 0.6 blocks $row]
    lappend rows [dict create name loads gap 0.6 blocks [list \
        [layout::device_block [device load_p]] \
        [layout::device_block [device start_source] $slot] \
        [layout::device_block [device load_n]] \
    ]]

    # Passives: the MIM array, four units high, between the resistor chains
    lappend rows [dict create name passives gap 1.0 blocks [list \
        [layout::resistor_block sense_resistor_p [units sense_resistor_p_]] \
        [layout::resistor_block zero_resistor_p [units zero_resistor_p_] $slot] \
        [layout::capacitor_block capacitors [list \
            [dict create main [units miller_capacitor_p_] extra [units sense_capacitor_p_]] \
            [dict create main [units miller_capacitor_n_] extra [units sense_capacitor_n_]] \
        ] 4] \
        [layout::resistor_block zero_resistor_n [units zero_resistor_n_] $slot] \
        [layout::resistor_block sense_resistor_n [units sense_resistor_n_]] \
        [layout::resistor_block shift_resistor [units shift_resistor_] $slot] \
    ]]
    if {[dict size $devices]} {
        error "devices left out of the layout: [dict keys $devices]"
    }

    # PLACEMENT AND ROUTING
    set plan [layout::floorplan $rows $ports]
    set ring_width 0.8
    set ring [list [expr {[dict get $plan left] - 1.0}] -1.6 \
        [expr {[dict get $plan right] + 1.0}] [expr {[dict get $plan height] + 1.6}]]
    set plan [layout::extend_port_spines $plan $ports $ring]

    # DRAWING
    layout::generate_cells
    load ota_a2 -silent
    layout::draw_floorplan $plan
    layout::guard_ring {*}$ring $ring_width
    layout::label_ports $plan $ports $ring $ring_width
    select top cell
    set partial [file rootname $output].partial.gds
    file mkdir [file dirname $output]
    gds write $partial
    file rename -force $partial $output
    lassign $ring x1 y1 x2 y2
    puts [format "ota_a2: %.2f um x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

set output [file join $root build layout ota_a2.gds]
if {[catch {ota_a2::build $root $output} message]} {
    puts stderr "ota_a2 layout failed: $message"
    puts stderr $::errorInfo
    file delete -force $output [file rootname $output].partial.gds
}
quit -noprompt
