package ifneeded buttile 0.1 [list source [file join $dir buttile.tcl]]
