namespace eval ::nialsizer::method {
    # Rule of the method
    variable least_overdrive 0.15
}

# Step 13 and the checks of the method. Every device is saturated at vcm,
# and M5 also at both ends of the input range. MR keeps 0.15 V of
# overdrive at all three. The headroom of the other devices at the ends
# is reported, not checked.
proc ::nialsizer::method::check {design corners result_name} {
    variable least_overdrive
    upvar 1 $result_name result
    set sizes [dict get $result sizes]
    foreach corner $corners {
        set name [dict get $corner name]
        set ends [input_ends $design $sizes $corner [dict get $result points $name]]
        dict set result ends $name $ends
        dict for {end op} $ends {
            dict for {device values} [dict get $op devices] {
                if {$end ne "vcm" && $device ne "M5"} continue
                overdrive_check $name $end $device $values
            }
            resistor_check "corner $name" $end [dict get $op resistor] $least_overdrive
        }
    }
}

# The operating point at vcm given, with those at both ends of the input
# range, each with MR at its node 1
proc ::nialsizer::method::input_ends {design sizes corner op} {
    lassign [dict get $design input_range] low high
    set ends [dict create vcm $op]
    foreach {end vin} [list low $low high $high] {
        set point [at_corner $corner {loop_point $design $sizes $corner [level $corner $vin]}]
        dict set ends $end [at_corner $corner {with_resistor $sizes $corner $point}]
    }
    return $ends
}

proc ::nialsizer::method::overdrive_check {corner end device values} {
    if {[dict get $values headroom] < 0} {
        return -code error -errorcode {NIALSIZER SATURATION} [format "corner %s: %s leaves saturation with the input at %s, VDS %.3f V against VDSAT %.3f V" \
            $corner $device $end [dict get $values vds] [dict get $values vdsat]]
    }
}

proc ::nialsizer::method::resistor_check {where end resistor least} {
    if {[dict get $resistor overdrive] < $least} {
        return -code error -errorcode {NIALSIZER OVERDRIVE} [format "%s: MR has %.3f V of overdrive with the input at %s, under the method's %g V" \
            $where [dict get $resistor overdrive] $end $least]
    }
}

# CROSSINGS

# The sizes at each crossing that the design names, with the figures the
# benches measure there. Only MR's overdrive is a rule at a crossing, at
# vcm and both ends of the input range, as at the corners.
proc ::nialsizer::method::check_crossings {design crossings result_name} {
    variable least_overdrive
    upvar 1 $result_name result
    set sizes [dict get $result sizes]
    foreach corner $crossings {
        set name [dict get $corner name]
        set op [at_corner $corner {operating_point $design $sizes $corner [level $corner [dict get $design vcm]]}]
        set op [at_corner $corner {with_resistor $sizes $corner $op}]
        set ends [input_ends $design $sizes $corner $op]
        dict for {end point} $ends {
            resistor_check "crossing $name" $end [dict get $point resistor] $least_overdrive
        }
        dict set result crossings $name [dict create corner $corner \
            figures [at_corner $corner {figures $design $sizes $corner $op 0}] \
            overdrive [dict map {end point} $ends {dict get $point resistor overdrive}]]
    }
}
