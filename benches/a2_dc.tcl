set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::ota
package require narsize::dc_margins

narsize::bench::main dc_margins {
    set cells [narsize::text::contents [dict get $settings netlist]]
    set devices [narsize::dc_margins::mos_devices $cells ota_a2]
    set counts [narsize::amp_bench::design_counts $root]
    lassign [narsize::bench::solve $settings $cells [narsize::amp_bench::power_up $cells $counts] \
        [narsize::amp_bench::rest_circuit $counts] [narsize::dc_margins::control $devices] dc_margins \
        "DC margins of ota_a2 in its shaper stage"] - output method
    puts [narsize::dc_margins::format_figures [narsize::dc_margins::figures [narsize::dc_margins::parse $output $devices]]]
    puts "operating point by $method"
}
