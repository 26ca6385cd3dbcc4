namespace eval ::nialsizer::method {
    # Limits by count. A crossing is found as closely as this many
    # halvings of its span would find it, in at most twice as many steps.
    variable bisections 30

    # Tables of the sizing under way, and the handles of those loaded
    variable root
    variable handles

    # An nmos-input block is sized as the mirror image of the pmos-input
    # one. Every lookup swaps nfet and pfet, and every input level is taken
    # down from VDD, so the method's node voltages are measured from VDD.
    variable mirrored 0
}

# DEVICES OF THE PMOS-INPUT BLOCK

# Each device with its type, role and nets (drain, gate, source, body)
proc ::nialsizer::method::topology {} {
    return {
        M1 {type pfet role input  nets {MIRROR INN TAIL TAIL}}
        M2 {type pfet role input  nets {NODE1 INP TAIL TAIL}}
        M3 {type nfet role load   nets {MIRROR MIRROR VSS VSS}}
        M4 {type nfet role load   nets {NODE1 MIRROR VSS VSS}}
        M5 {type pfet role tail   nets {TAIL IBIAS VDD VDD}}
        M6 {type nfet role cs     nets {OUT NODE1 VSS VSS}}
        M7 {type pfet role source nets {OUT IBIAS VDD VDD}}
        M8 {type pfet role source nets {IBIAS IBIAS VDD VDD}}
        MR {type nfet role resistor nets {NODE1 VDD NZ NODE1}}
    }
}

# The gain step's length of each role, which M5 shares with the sources
proc ::nialsizer::method::length_role {role} {
    return [expr {$role eq "tail" ? "source" : $role}]
}

# ARITHMETIC

proc ::nialsizer::method::even_up {value} {
    set count [expr {int(ceil($value - 1e-9))}]
    return [expr {max(2, $count + ($count % 2))}]
}

proc ::nialsizer::method::even_nearest {value} {
    return [expr {max(2, 2 * round($value / 2.0))}]
}

proc ::nialsizer::method::four_up {value} {
    set count [expr {int(ceil($value - 1e-9))}]
    return [expr {max(4, 4 * int(ceil($count / 4.0)))}]
}

# The corner whose value is least or greatest. On a tie the first corner
# in the given order is taken.
proc ::nialsizer::method::worst {values sense} {
    if {$sense ni {least greatest}} {
        error "unknown sense '$sense', expected least or greatest"
    }
    if {[dict size $values] == 0} {
        error "no corner to pick the $sense from"
    }
    set chosen {}
    dict for {corner value} $values {
        if {![::nialsizer::finite $value]} {
            error "corner $corner has '$value', not a number"
        }
        if {$chosen eq ""
                || ($sense eq "least" && $value < [dict get $values $chosen])
                || ($sense eq "greatest" && $value > [dict get $values $chosen])} {
            set chosen $corner
        }
    }
    return $chosen
}

# TABLES

# Handles are kept by tables, device and pair, since naming the file
# again for every lookup cost more than the lookup.
proc ::nialsizer::method::handle {corner device {region saturation}} {
    variable root
    variable mirrored
    variable handles
    if {$mirrored} {
        set device [dict get {nfet pfet pfet nfet} $device]
    }
    set key [list $root $device [dict get $corner pair] $region]
    if {![info exists handles($key)]} {
        set handles($key) [::nialsizer::lut::table $root $device [dict get $corner pair] $region]
    }
    return $handles($key)
}

# An input level of the design in the method's frame
proc ::nialsizer::method::level {corner vin} {
    variable mirrored
    return [expr {$mirrored ? [dict get $corner vdd] - $vin : $vin}]
}

# The design's input range in the method's frame, lower level first
proc ::nialsizer::method::input_range {design corner} {
    lassign [dict get $design input_range] low high
    return [lsort -real [list [level $corner $low] [level $corner $high]]]
}

# One finger's columns at a bias
proc ::nialsizer::method::finger {corner device l vgs vds {vsb 0}} {
    return [::nialsizer::lut::point [handle $corner $device] $l $vgs $vds $vsb]
}

proc ::nialsizer::method::finger_current {corner device l vgs vds {vsb 0}} {
    return [::nialsizer::lut::current [handle $corner $device] $l $vgs $vds $vsb]
}

# VGS at which one finger carries a current. With diode set, VDS follows
# VGS. The current rises with VGS at every VDS, so its logarithm crosses
# the target's once inside the table's VGS span.
proc ::nialsizer::method::solve_vgs {corner device l current vds {vsb 0} {diode 0}} {
    variable bisections
    set table [handle $corner $device]
    set grid [::nialsizer::lut::axis $table vgs]
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$diode} {
        set low [lindex [::nialsizer::lut::axis $table vds] 0]
    }
    set reach [finger_current $corner $device $l $high [expr {$diode ? $high : $vds}] $vsb]
    if {$current > $reach} {
        return -code error -errorcode {NIALSIZER REACH} [format "%s at L %g um needs more than the table's VGS of %g V to carry %.3g uA a finger" \
            $device $l $high [expr {$current * 1e6}]]
    }
    set excess [list [namespace current]::log_excess $table $l $current $vds $vsb $diode]
    return [crossing $excess $low $high [expr {($high - $low) * 2.0 ** -$bisections}]]
}

proc ::nialsizer::method::log_excess {table l current vds vsb diode vgs} {
    set id [::nialsizer::lut::current $table $l $vgs [expr {$diode ? $vgs : $vds}] $vsb]
    return [expr {$id > 0 ? log($id / $current) : -1e3}]
}

# The point between low and high where a function that rises through
# zero once crosses it, to within tolerance. The ends are taken to lie on
# either side and are never evaluated, since a node's balance may not
# exist there, so the first steps are halvings. Once both sides hold a
# value, regula falsi with the Illinois correction takes the steps, and a
# halving takes over whenever a step failed to halve the span, as it does
# beside a steep side. A function with no crossing ends at a bound.
proc ::nialsizer::method::crossing {function low high tolerance} {
    variable bisections
    set below ""
    set above ""
    set last_side ""
    for {set step 0} {$step < 2 * $bisections && $high - $low > $tolerance} {incr step} {
        set x [expr {($low + $high) / 2.0}]
        if {$below ne "" && $above ne ""} {
            set secant [expr {$low - $below * ($high - $low) / ($above - $below)}]
            if {$secant > $low && $secant < $high} {
                set x $secant
            }
        }
        set value [{*}$function $x]
        if {$value == 0} {
            return $x
        }
        if {$value < 0} {
            set low $x
            set below $value
            if {$last_side eq "low" && $above ne ""} {
                set above [expr {$above / 2.0}]
            }
            set last_side low
        } else {
            set high $x
            set above $value
            if {$last_side eq "high" && $below ne ""} {
                set below [expr {$below / 2.0}]
            }
            set last_side high
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Current density of one finger at a gm/ID and its VDS. A diode's VDS is
# its own VGS, reached in a few passes.
proc ::nialsizer::method::density {corner device l gmid vds {diode 0}} {
    set point [::nialsizer::lut::at_gmid [handle $corner $device] $l $gmid $vds 0]
    if {$diode} {
        for {set pass 0} {$pass < 4} {incr pass} {
            set point [::nialsizer::lut::at_gmid [handle $corner $device] $l $gmid [dict get $point vgs] 0]
        }
    }
    return $point
}
