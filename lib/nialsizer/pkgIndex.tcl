package ifneeded nialsizer 0.1 [list apply {{dir} {
    set parts {
        files safe kit ngspice characterize lut toml wiring design
        method/devices method/operating_point method/loop method/slew method/resistor
        method/figures method/gain_step method/sizing method/checks
        netlist report check yield worked search operating crossings cli
    }
    foreach part $parts {
        source [file join $dir $part.tcl]
    }
    package provide nialsizer 0.1
}} $dir]
