# a release corner whose cells are simulated from the netlists extracted from their layout
source [file join $root flows corners extracted_cells.tcl]
source [file join $root flows corners release.tcl]
