lappend auto_path [file dirname [file normalize [info script]]]
package require narsize::chain
set narsize::ota::folder [lindex $argv 0]
fconfigure stdout -buffering line
while {[gets stdin line] >= 0} {
    lassign $line design process vdd temp order
    if {[catch {narsize::chain::predict_point $design $process $vdd $temp $order} result]} {
        puts [list error [string map {\n " "} $result]]
    } else {
        puts [list ok $result]
    }
}
