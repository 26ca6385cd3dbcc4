namespace eval ::nialsizer::kit {
    variable devices {
        nfet sky130_fd_pr__nfet_g5v0d10v5
        pfet sky130_fd_pr__pfet_g5v0d10v5
    }

    # The unit finger of layout/cells, 5 um wide with 0.3 um of diffusion
    # on each side of the gate, as Magic extracts it.
    variable finger {w 5 nf 1 ad 1.5 as 1.5 pd 10.6 ps 10.6}

    # Every process and temperature pair that a corner or a crossing uses
    variable pairs {{tt 27} {ss 125} {ff -40} {sf -40} {fs 125} {ss -40} {ff 125} {fs -40} {sf 125}}

    variable processes {tt ss ff sf fs}

    # The hand-drawn unit cells that the tiler places
    variable cells [file normalize [file join [file dirname [info script]] .. .. layout cells]]
    variable capacitor_corners {low nom high}
}

# UNIT CELLS

# Whether layout/cells holds both the finger and the dummy of a device at
# a length, named as the tiler names them
proc ::nialsizer::kit::has_cells {device l} {
    variable finger
    variable cells
    set tag "w[format %g [dict get $finger w]]_l[string map {. p} [format %g $l]]"
    foreach kind {finger dummy} {
        if {![file exists [file join $cells ${device}_${kind}_$tag.mag]]} {
            return 0
        }
    }
    return 1
}

# KIT FILES

proc ::nialsizer::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, it names the folder that holds sky130A"
    }
    set root [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $root]} {
        error "no combined model library at $root"
    }
    return $root
}

proc ::nialsizer::kit::library {} {
    return [file join [root] sky130.lib.spice]
}

proc ::nialsizer::kit::model {device} {
    variable devices
    if {![dict exists $devices $device]} {
        error "unknown device '$device', expected one of [join [dict keys $devices] {, }]"
    }
    return [dict get $devices $device]
}

# Instance parameters of one unit finger at drawn length l
proc ::nialsizer::kit::finger_parameters {l} {
    variable finger
    set words [list l=$l]
    dict for {name value} $finger {
        lappend words $name=$value
    }
    return [join $words]
}

# CORNER NAMES

# A pair is named by process and temperature, tt_27 or ff_n40.
proc ::nialsizer::kit::pair_name {process temperature} {
    if {$temperature < 0} {
        return ${process}_n[expr {-$temperature}]
    }
    return ${process}_$temperature
}

proc ::nialsizer::kit::parse_pair {name} {
    variable processes
    if {![regexp {^([a-z]+)_(n?)(0|[1-9][0-9]*)$} $name -> process sign degrees] || $process ni $processes} {
        error "corner '$name' is not a process and temperature pair such as tt_27 or ff_n40"
    }
    set temperature [expr {$sign eq "n" ? -$degrees : $degrees}]
    return [list $process $temperature]
}

proc ::nialsizer::kit::pair_names {} {
    variable pairs
    set names {}
    foreach pair $pairs {
        lappend names [pair_name {*}$pair]
    }
    return $names
}

# MODELS OF ONE CORNER

# The kit's model files for a process with its resistor and capacitor
# corners, as the sign-off composes them, with the devices' mismatch on
# or off. The library's process sections hold only the nominal resistors
# and capacitors.
proc ::nialsizer::kit::model_lines {process res cap {mismatch 0}} {
    variable processes
    variable capacitor_corners
    if {$process ni $processes} {
        error "unknown process '$process', expected one of [join $processes {, }]"
    }
    foreach {name value} [list res $res cap $cap] {
        if {$value ni $capacitor_corners} {
            error "unknown $name corner '$value', expected one of [join $capacitor_corners {, }]"
        }
    }
    set combined [file dirname [library]]
    set continuous [file join $combined continuous]
    if {$mismatch ni {0 1}} {
        error "mismatch switch '$mismatch' is not 0 or 1"
    }
    set lines [list ".param MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach file [list parameters_fet_$process parameters_res_$res parameters_cap_$cap models_global models_fet \
            models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include \"[file join $continuous $file.spice]\""
    }
    lappend lines ".include \"[file join $combined corners $process.spice]\""
    lappend lines ".include \"[file join $combined corners $process specialized_cells.spice]\""
    set rescap [format "res_%s__cap_%s" [expr {$res eq "nom" ? "typical" : $res}] [expr {$cap eq "nom" ? "typical" : $cap}]]
    lappend lines ".include \"[file join $combined rescap $rescap.spice]\""
    lappend lines ".include \"[file join $combined rescap ${rescap}__lin.spice]\""
    return $lines
}
