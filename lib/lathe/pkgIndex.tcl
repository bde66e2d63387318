package ifneeded lathe 0.1 [list apply {{dir} {
    foreach part {common config window netlist layout block magic tables simulate size} {
        source [file join $dir $part.tcl]
    }
    package provide lathe 0.1
}} $dir]
