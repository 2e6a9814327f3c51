package ifneeded vmmeas 1.0 [list source [file join $dir vmmeas.tcl]]
