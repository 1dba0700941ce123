package ifneeded arbtrim 0.1 [list apply {{folder} {
    foreach file {main design netlist deck pool estimate sweep corners bank check} {
        uplevel #0 [list source [file join $folder $file.tcl]]
    }
    package provide arbtrim 0.1
}} $dir]
