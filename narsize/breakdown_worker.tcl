lappend auto_path [file dirname [file normalize [info script]]]
package require narsize::breakdown
lassign $argv design schematic lut folder point
if {[catch {narsize::breakdown::run_point $design $schematic $lut $folder $point} result]} {
    puts [list error [string map {\n " "} $result]]
} else {
    puts [list ok $result]
}
