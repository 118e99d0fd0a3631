set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::dc_margins

narsize::bench::main dc_margins {
    set cells [narsize::text::contents [dict get $settings netlist]]
    set devices [narsize::dc_margins::mos_devices $cells ota_a2]
    set counts [narsize::ota::read_filter [file join $root design filter.params]]
    set deck [narsize::dc_margins::deck [dict get $settings header] $cells $devices $counts [dict get $settings temp]]
    set output [narsize::spice::batch [file join [dict get $settings folder] dc_margins] $deck]
    puts [narsize::dc_margins::format_figures [narsize::dc_margins::figures [narsize::dc_margins::parse $output $devices]]]
}
