package ifneeded dicorel 0.1 [list source [file join $dir dicorel.tcl]]
