package require Tcl 8.6
package require narsize::text

namespace eval ::narsize::ota_cell {
    variable models [dict create \
        native    sky130_fd_pr__nfet_03v3_nvt \
        nmos      sky130_fd_pr__nfet_01v8_lvt \
        pmos      sky130_fd_pr__pfet_01v8_lvt \
        mim       sky130_fd_pr__cap_mim_m3_1 \
        resistor  sky130_fd_pr__res_xhigh_po_0p35 \
        wide_resistor sky130_fd_pr__res_xhigh_po_1p41 \
        broad_resistor sky130_fd_pr__res_xhigh_po_5p73 \
    ]
    variable ports {inp inn outp outn vcm ibias vdd vss}
    # Modelled length ranges in um: the kit bins nfet_03v3_nvt from 0.5 to 0.908 um, and the
    # specification's least length is 0.35 um. PMOS current sources stay at 1 um or more (design review m4).
    variable lengths [dict create native {0.5 0.908} nmos {0.35 100} pmos {0.35 100}]
    variable source_length 1.0
    variable keys [dict create \
        mos {width length fingers} \
        resistor {length units} \
        capacitor {side units} \
    ]
    # The nulling resistor's group may name a body width, 1.41 um when it does not.
    variable zero_widths [dict create 1.41 wide_resistor 5.73 broad_resistor]
}

# PARAMS
proc ::narsize::ota_cell::read_params {path} {
    set params [dict create]
    foreach entry [narsize::text::lines $path] {
        lassign $entry number line
        if {[catch {llength $line} count] || $count != 2 || [catch {dict size [lindex $line 1]}]} {
            error "$path:$number: expected a group name and a list of keys and values: $line"
        }
        lassign $line group values
        dict for {key value} $values {
            if {![narsize::text::finite $value] || $value <= 0} {
                error "$path:$number: $group $key must be a positive number: $value"
            }
        }
        if {[dict exists $params $group]} {
            error "$path:$number: group $group given twice"
        }
        dict set params $group $values
    }
    return $params
}

proc ::narsize::ota_cell::group {params name kind} {
    variable keys
    variable zero_widths
    if {![dict exists $params $name]} {
        error "params: group $name missing"
    }
    set values [dict get $params $name]
    if {$name eq "zero_resistor" && [dict exists $values width]} {
        if {![dict exists $zero_widths [dict get $values width]]} {
            error "params: group $name has a width [dict get $values width] um that no nulling resistor has: must be one of [join [dict keys $zero_widths] {, }]"
        }
        set values [dict remove $values width]
    }
    foreach key [dict get $keys $kind] {
        if {![dict exists $values $key]} {
            error "params: group $name has no $key"
        }
    }
    foreach key [dict keys $values] {
        if {$key ni [dict get $keys $kind]} {
            error "params: group $name has an unknown key $key"
        }
    }
    if {$kind eq "mos"} {
        set fingers [dict get $values fingers]
        if {$fingers != int($fingers)} {
            error "params: group $name needs a whole number of fingers"
        }
    } elseif {[dict get $values units] != int([dict get $values units])} {
        error "params: group $name needs a whole number of units"
    }
    return $values
}

# DEVICES
# Each device is a dict: name, kind, model, group, nets and the group's sizes.
# A resistor group of N units is N segments in series and a capacitor group N units in parallel.
proc ::narsize::ota_cell::devices {params} {
    variable models
    variable zero_widths
    set devices {}
    # The start-up circuit is off at the operating point, where start_sense, its gate on the output
    # common mode, holds start at vss against start_source. When the outputs sit near vss, as in the
    # second state of a starved pair, start rises and the clamps pull both o1 nodes down.
    set mos {
        bias_diode          bias    nmos    {ibias ibias vss vss}
        pmos_bias_sink      bias    nmos    {pb ibias vss vss}
        pmos_bias_diode     bias    pmos    {pb pb vdd vdd}
        replica             replica native  {vdd vcm sr vss}
        replica_sink        replica nmos    {sr ibias vss vss}
        replica_source      replica pmos    {fb pb vdd vdd}
        cascode_bias_diode  replica pmos    {pc pc fb fb}
        cascode_bias_sink   replica nmos    {pc ibias vss vss}
        tail                first   nmos    {tail ibias vss vss}
        input_pair:p        first   native  {fp inp tail vss}
        input_pair:n        first   native  {fn inn tail vss}
        fold_source:p       first   pmos    {fp pb vdd vdd}
        fold_source:n       first   pmos    {fn pb vdd vdd}
        cascode:p           first   pmos    {o1p pc fp fp}
        cascode:n           first   pmos    {o1n pc fn fn}
        sink:p              first   nmos    {o1p cmc vss vss}
        sink:n              first   nmos    {o1n cmc vss vss}
        driver:p            second  nmos    {outp o1p vss vss}
        driver:n            second  nmos    {outn o1n vss vss}
        load:p              second  pmos    {outp pb vdd vdd}
        load:n              second  pmos    {outn pb vdd vdd}
        error_tail          cmfb    nmos    {etail ibias vss vss}
        error_pair:sense    cmfb    native  {es cms etail vss}
        error_pair:reference cmfb   native  {er vcm etail vss}
        error_fold_source:sense cmfb pmos   {es pb vdd vdd}
        error_fold_source:reference cmfb pmos {er pb vdd vdd}
        error_cascode:sense cmfb    pmos    {cmc pc es es}
        error_cascode:reference cmfb pmos   {ed pc er er}
        error_diode:sense   cmfb    nmos    {cmc cmc vss vss}
        error_diode:reference cmfb  nmos    {ed ed vss vss}
        start_source        start   pmos    {start pb vdd vdd}
        start_sense         start   nmos    {start cms vss vss}
        start_clamp:p       start   nmos    {o1p start vss vss}
        start_clamp:n       start   nmos    {o1n start vss vss}
    }
    variable lengths
    variable source_length
    foreach {label block kind nets} $mos {
        set name [lindex [split $label :] 0]
        set sizes [group $params $name mos]
        set length [dict get $sizes length]
        lassign [dict get $lengths $kind] least greatest
        if {$length < $least || $length > $greatest} {
            error "params: $name length $length um is outside the modelled $least to $greatest um of [dict get $models $kind]"
        }
        if {$kind eq "pmos" && [lindex $nets 1] eq "pb" && $length < $source_length} {
            error "params: $name is a PMOS current source at $length um, under $source_length um"
        }
        lappend devices [dict merge $sizes [dict create name [string map {: _} $label] \
            group $name block $block kind $kind model [dict get $models $kind] nets $nets]]
    }
    set passives {
        shift_resistor      replica resistor      {fb sr}
        zero_resistor:p     second  wide_resistor {o1p zp}
        zero_resistor:n     second  wide_resistor {o1n zn}
        miller_capacitor:p  second  mim           {zp outp}
        miller_capacitor:n  second  mim           {zn outn}
        sense_resistor:p    cmfb    resistor      {outp cms}
        sense_resistor:n    cmfb    resistor      {outn cms}
        sense_capacitor:p   cmfb    mim           {cms outp}
        sense_capacitor:n   cmfb    mim           {cms outn}
    }
    foreach {label block kind nets} $passives {
        set name [lindex [split $label :] 0]
        set base [string map {: _} $label]
        set model [dict get $models $kind]
        if {$kind eq "mim"} {
            set sizes [group $params $name capacitor]
            set units [dict get $sizes units]
            for {set unit 1} {$unit <= $units} {incr unit} {
                lappend devices [dict create name ${base}_$unit group $name block $block kind $kind \
                    model $model side [dict get $sizes side] nets $nets]
            }
        } else {
            set sizes [group $params $name resistor]
            if {$name eq "zero_resistor" && [dict exists $params $name width]} {
                set kind [dict get $zero_widths [dict get $params $name width]]
                set model [dict get $models $kind]
            }
            set units [dict get $sizes units]
            lassign $nets first last
            for {set unit 1} {$unit <= $units} {incr unit} {
                set from [expr {$unit == 1 ? $first : "${base}_$unit"}]
                set to [expr {$unit == $units ? $last : "${base}_[expr {$unit + 1}]"}]
                lappend devices [dict create name ${base}_$unit group $name block $block kind $kind \
                    model $model length [dict get $sizes length] nets [list $from $to vss]]
            }
        }
    }
    return $devices
}

# NETLIST
proc ::narsize::ota_cell::netlist {params {name ota_a2}} {
    variable ports
    set lines [list ".subckt $name [join $ports]"]
    foreach device [devices $params] {
        set instance X[dict get $device name]
        set nets [join [dict get $device nets]]
        set model [dict get $device model]
        switch [dict get $device kind] {
            native - nmos - pmos {
                lappend lines [format "%s %s %s W=%g L=%g nf=%d" $instance $nets $model \
                    [dict get $device width] [dict get $device length] [expr {int([dict get $device fingers])}]]
            }
            mim {
                set side [dict get $device side]
                lappend lines [format "%s %s %s W=%g L=%g" $instance $nets $model $side $side]
            }
            resistor - wide_resistor - broad_resistor {
                lappend lines [format "%s %s %s L=%g" $instance $nets $model [dict get $device length]]
            }
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

package provide narsize::ota_cell 0.1
