namespace eval ::layout {
    # Cells to generate: name -> {draw procedure, parameters}
    variable cells [dict create]
    variable cell_prefix ""
    # Gate contact centre above the diffusion edge, as the kit's generator draws it
    variable gate_contact [dict create nmos 0.275 native 0.275 pmos 0.32]
    variable generators [dict create \
        nmos sky130::sky130_fd_pr__nfet_01v8_lvt \
        native sky130::sky130_fd_pr__nfet_03v3_nvt \
        pmos sky130::sky130_fd_pr__pfet_01v8_lvt \
    ]
}

proc ::layout::number_tag {value} {
    return [string map {. p} [format %g $value]]
}

# Registers a cell for the kit's generator and gives its name.
proc ::layout::request_cell {name generator parameters} {
    variable cells
    variable cell_prefix
    set name $cell_prefix$name
    dict set cells $name [list $generator $parameters]
    return $name
}

proc ::layout::generate_cells {} {
    variable cells
    dict for {name entry} $cells {
        lassign $entry generator parameters
        load $name -silent
        box values 0 0 0 0
        ${generator}_draw [dict merge [${generator}_defaults] $parameters]
    }
}

# MOS BLOCK
# One diffusion of fingers from the kit's generator, strapped in metal2.
# columns: net of each source/drain column, left to right (fingers + 1)
# gates: net of each finger
# bulk: the substrate net of an NMOS, the well net of a PMOS
# With dummies set, the end fingers are dummies, shorted to their outer column.
proc ::layout::mos_block {name kind width length columns gates bulk {dummies 0} {slot 0}} {
    variable gate_contact
    variable generators
    set fingers [llength $gates]
    if {[llength $columns] != $fingers + 1} {
        error "$name: [llength $columns] columns for $fingers fingers"
    }
    # The generator centres each diffusion contact 0.145 um from the gate edge
    set pitch [expr {$length + 0.29}]
    set contact [dict get $gate_contact $kind]

    # Dummies and gate nets
    set dummy_fingers {}
    if {$dummies} {
        if {[lindex $gates 0] ne [lindex $columns 0] || [lindex $gates end] ne [lindex $columns end]} {
            error "$name: a dummy's gate must be on its outer column"
        }
        set dummy_fingers [list 0 [expr {$fingers - 1}]]
    }
    set gate_nets {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set net [lindex $gates $finger]
        if {$finger ni $dummy_fingers && $net ni $gate_nets} {
            lappend gate_nets $net
        }
    }
    if {[llength $gate_nets] > 2} {
        error "$name: more than two gate nets: $gate_nets"
    }
    set bottom_gates [expr {[llength $gate_nets] == 2}]
    set column_nets {}
    foreach net $columns {
        if {$net ni $column_nets} {
            lappend column_nets $net
        }
    }

    set cell [request_cell [format %s_w%s_l%s_nf%d%s $kind [number_tag $width] [number_tag $length] \
        $fingers [expr {$bottom_gates ? "_both" : ""}]] [dict get $generators $kind] \
        [dict create w $width l $length nf $fingers guard 0 topc 1 botc $bottom_gates \
            full_metal 1 viasrc 100 viadrn 100 viagate 100]]

    # Extents around the device centre: the diffusion ends 0.145 um past the outer contacts,
    # and without bottom contacts the poly ends 0.13 um below the diffusion
    set half_diffusion [expr {$fingers * $pitch / 2.0 + 0.145}]
    set pad [expr {$width / 2.0 + $contact}]
    set top [expr {$pad + 0.2}]
    set bottom [expr {$bottom_gates ? $pad + 0.2 : $width / 2.0 + 0.13}]
    set block_width [expr {max(2 * $half_diffusion + 1.0, $slot)}]
    set centre_x [snap [expr {$block_width / 2.0}]]
    set centre_y [snap [expr {$bottom + 0.3}]]
    set height [expr {$centre_y + $top}]
    set bar_x1 0.15
    set bar_x2 [expr {$block_width - 0.15}]

    set draw {}
    set pins {}
    # Source and drain bars
    set levels [llength $column_nets]
    set index 0
    foreach net $column_nets {
        set y [snap [expr {$centre_y - $width / 2.0 + ($index + 0.5) * $width / $levels}]]
        lappend draw [list rect m2 $bar_x1 [expr {$y - 0.2}] $bar_x2 [expr {$y + 0.2}]]
        lappend pins [list $net $bar_x1 $bar_x2 $y]
        for {set column 0} {$column <= $fingers} {incr column} {
            if {[lindex $columns $column] eq $net} {
                lappend draw [list via1 [expr {$centre_x + ($column - $fingers / 2.0) * $pitch}] $y]
            }
        }
        incr index
    }
    # Gate bars, the first gate net on the top contacts and the second on the bottom ones
    foreach net $gate_nets side {1 -1} {
        if {$net eq ""} {
            continue
        }
        set y [expr {$centre_y + $side * $pad}]
        lappend draw [list rect m2 $bar_x1 [expr {$y - 0.2}] $bar_x2 [expr {$y + 0.2}]]
        lappend pins [list $net $bar_x1 $bar_x2 $y]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            if {[lindex $gates $finger] eq $net && $finger ni $dummy_fingers} {
                lappend draw [list via1 [expr {$centre_x + ($finger + 0.5 - $fingers / 2.0) * $pitch}] $y x]
            }
        }
    }
    # Dummy gates tied to their outer column over the top contact
    foreach finger $dummy_fingers {
        set outer [expr {$finger == 0 ? 0 : $fingers}]
        set column_x [expr {$centre_x + ($outer - $fingers / 2.0) * $pitch}]
        set gate_x [expr {$centre_x + ($finger + 0.5 - $fingers / 2.0) * $pitch}]
        set reach [expr {$length / 2.0 - 0.02}]
        lappend draw [list rect m1 [expr {$column_x - 0.115}] [expr {$centre_y + $width / 2.0 - 0.1}] \
            [expr {$column_x + 0.115}] [expr {$centre_y + $pad + 0.115}]]
        if {$outer == 0} {
            lappend draw [list rect m1 [expr {$column_x - 0.115}] [expr {$centre_y + $pad - 0.115}] \
                [expr {$gate_x + $reach}] [expr {$centre_y + $pad + 0.115}]]
        } else {
            lappend draw [list rect m1 [expr {$gate_x - $reach}] [expr {$centre_y + $pad - 0.115}] \
                [expr {$column_x + 0.115}] [expr {$centre_y + $pad + 0.115}]]
        }
    }

    return [dict create name $name width $block_width height $height \
        tap [dict get {nmos p native mvp pmos n} $kind] bulk $bulk \
        cells [list [list $cell $name $centre_x $centre_y]] draw $draw pins $pins]
}

# A device of the netlist as alternating drain and source columns.
proc ::layout::device_block {device {slot 0}} {
    lassign [dict get $device nets] drain gate source bulk
    set fingers [expr {int([dict get $device fingers])}]
    set columns {}
    for {set column 0} {$column <= $fingers} {incr column} {
        lappend columns [expr {$column % 2 ? $source : $drain}]
    }
    return [mos_block [dict get $device name] [dict get $device kind] \
        [expr {[dict get $device width] / $fingers}] [dict get $device length] \
        $columns [lrepeat $fingers $gate] $bulk 0 $slot]
}
