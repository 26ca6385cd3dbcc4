package ifneeded nialsizer 0.1 [list apply {{dir} {
    foreach part {kit ngspice characterize lut toml design method netlist report check yield worked cli} {
        source [file join $dir $part.tcl]
    }
    package provide nialsizer 0.1
}} $dir]
