package ifneeded blesize 0.1 [list source [file join $dir blesize.tcl]]
