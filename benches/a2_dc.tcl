set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::dc_margins
package require narsize::spice

try {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set devices [narsize::dc_margins::mos_devices $text ota_a2]
    set deck [narsize::dc_margins::deck [file normalize $::env(SIGNOFF_HEADER)] $netlist ota_a2 $devices]
    set output [narsize::spice::batch [file join [file normalize $::env(SIGNOFF_DIR)] dc_margins] $deck]
    set values [narsize::dc_margins::parse $output $devices]
    puts [narsize::dc_margins::format_figures [narsize::dc_margins::figures $values]]
} on error message {
    puts stderr "dc_margins: $message"
    exit 1
}
