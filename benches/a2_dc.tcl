set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::dc_margins

try {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set channel [open $::env(SIGNOFF_NETLIST) r]
    set text [read $channel]
    close $channel
    set devices [narsize::dc_margins::mos_devices $text ota_a2]
    set deck [file join $::env(SIGNOFF_DIR) dc_margins.sp]
    set channel [open $deck w]
    puts $channel [narsize::dc_margins::deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) ota_a2 $devices]
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    # Model warnings on stderr would land in the middle of printed lines, so they go to a file.
    set output [exec ngspice -b $deck 2> [file join $::env(SIGNOFF_DIR) dc_margins.err]]
    set channel [open [file join $::env(SIGNOFF_DIR) dc_margins.out] w]
    puts $channel $output
    close $channel
    set values [narsize::dc_margins::parse $output $devices]
    puts [narsize::dc_margins::format_figures [narsize::dc_margins::figures $values]]
} on error message {
    puts stderr "dc_margins: $message"
    exit 1
}
