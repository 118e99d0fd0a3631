package ifneeded narsize 0.1 [list source [file join $dir narsize.tcl]]
package ifneeded narsize::ota_cell 0.1 [list source [file join $dir ota_cell.tcl]]
package ifneeded narsize::dc_margins 0.1 [list source [file join $dir dc_margins.tcl]]
package ifneeded narsize::report 0.1 [list source [file join $dir report.tcl]]
