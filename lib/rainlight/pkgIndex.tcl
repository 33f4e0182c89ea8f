package ifneeded rainlight::sizing 0.1 [list source [file join $dir sizing.tcl]]
package ifneeded rainlight::schematic 0.1 [list source [file join $dir schematic.tcl]]
