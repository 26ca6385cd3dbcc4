namespace eval ::nialsizer::method {
    # VDS of the pair and the load before any sizing
    variable first_vds {input 0.6 load 0.9}
}

# The gm·ro that each length role needs, when each stage takes half the
# gain row in dB and each of its two devices half of its conductance.
# gds4 = gm1 · (gm/ID)4 / ((gm/ID)1 · gm·ro4), and alike for M7.
proc ::nialsizer::method::gain_shares {design spec} {
    set row [row $spec dc_gain]
    if {$row eq "" || ![dict exists $row min]} {
        return {input 0 load 0 cs 0 source 0}
    }
    set stage [expr {10 ** ([dict get $row min] / 40.0)}]
    set gmid [dict get $design gmid]
    return [dict create \
        input [expr {2 * $stage}] \
        load [expr {2 * $stage * [dict get $gmid load] / [dict get $gmid input]}] \
        cs [expr {2 * $stage}] \
        source [expr {2 * $stage * [dict get $gmid source] / [dict get $gmid cs]}]]
}

# Step 6. Each role takes the shortest drawn length whose gm·ro at its
# design gm/ID and its VDS at the worst corner meets its share, up to the
# design's longest. Where none does, it takes the longest, and the
# shortfall is reported. A length whose curve does not reach the design
# gm/ID at some corner is passed over.
proc ::nialsizer::method::gain_step {design spec corners vds_by_role} {
    set shares [gain_shares $design $spec]
    set drawn [::nialsizer::lut::axis [handle [lindex $corners 0] nfet] l]
    set result {}
    variable mirrored
    foreach role {input load cs source} type {pfet nfet nfet pfet} {
        set gmid [dict get $design gmid $role]
        set longest [dict get $design longest $role]
        set chosen {}
        foreach l [drawable $drawn [expr {$mirrored ? [dict get {nfet pfet pfet nfet} $type] : $type}] $longest] {
            if {$l > $longest + 1e-9} break
            set values {}
            set reachable 1
            foreach corner $corners {
                set name [dict get $corner name]
                set vds [dict get $vds_by_role $name $role]
                if {[catch {::nialsizer::lut::at_gmid [handle $corner $type] $l $gmid $vds 0} point options]} {
                    if {[dict get $options -errorcode] ne {NIALSIZER GMID}} {
                        return -options $options $point
                    }
                    set reachable 0
                    break
                }
                dict set values $name [dict get $point gmro]
            }
            if {!$reachable} continue
            set worst [worst $values least]
            set chosen [dict create l $l gmro [dict get $values $worst] corner $worst share [dict get $shares $role]]
            if {[dict get $values $worst] >= [dict get $shares $role]} break
        }
        if {$chosen eq ""} {
            return -code error -errorcode {NIALSIZER LENGTH} "no drawn length up to $longest um reaches gm/ID $gmid for the $role role at every corner"
        }
        dict set chosen met [expr {[dict get $chosen gmro] >= [dict get $shares $role]}]
        dict set result $role $chosen
    }
    return $result
}

# VDS of each length role's gain device at each corner
proc ::nialsizer::method::role_vds {points} {
    set result {}
    dict for {name op} $points {
        set d [dict get $op devices]
        dict set result $name [dict create input [dict get $d M2 vds] load [dict get $d M4 vds] \
            cs [dict get $d M6 vds] source [dict get $d M7 vds]]
    }
    return $result
}

# First estimate of those, before any sizing. M6 and M7 sit between OUT
# at vcm and the rails, and the pair and the load take the guesses below
# until the first sizing gives their own.
proc ::nialsizer::method::estimated_vds {design corners} {
    variable first_vds
    set result {}
    foreach corner $corners {
        set vcm [level $corner [dict get $design vcm]]
        dict set result [dict get $corner name] [dict create {*}$first_vds cs $vcm \
            source [expr {[dict get $corner vdd] - $vcm}]]
    }
    return $result
}

# The drawn lengths up to the longest that layout/cells can draw for the
# device
proc ::nialsizer::method::drawable {drawn device longest} {
    set result {}
    foreach l $drawn {
        if {$l <= $longest + 1e-9 && [::nialsizer::kit::has_cells $device $l]} {
            lappend result $l
        }
    }
    return $result
}

# The longest length of each role must have the finger and the dummy cell
# of the role's device, because the tiler draws only those (review R24).
proc ::nialsizer::method::check_cells {design} {
    variable mirrored
    foreach role {input load cs source} type {pfet nfet nfet pfet} {
        set device [expr {$mirrored ? [dict get {nfet pfet pfet nfet} $type] : $type}]
        set l [dict get $design longest $role]
        if {![::nialsizer::kit::has_cells $device $l]} {
            return -code error -errorcode {NIALSIZER CELLS} \
                "design file [dict get $design path]: longest $role [format %g $l] um has no finger and dummy cell of the $device in layout/cells, and the sizer takes only lengths that the tiler can draw (review R24)"
        }
    }
}

# The lengths of the gain step at the first estimate of VDS, which tell
# the search's candidates apart before any is sized
proc ::nialsizer::method::first_lengths {design spec tables} {
    variable root
    variable mirrored
    set root $tables
    set mirrored [expr {[dict get $design input] eq "nmos"}]
    set corners [dict get $spec corners]
    set result {}
    dict for {role chosen} [gain_step $design $spec $corners [estimated_vds $design $corners]] {
        dict set result $role [dict get $chosen l]
    }
    return $result
}
