namespace eval ::nialsizer::method {
    # Rules of the method
    variable rz_window {1.2 6}
    variable rz_pole_ratio 4

    # Limits by count
    variable longest_fingers 400
}

# MR in triode with VSB zero, its body on node 1 and its gate on VDD.
# Resistance of one finger from the 10 mV table, its overdrive, and the
# gate charge that its channel shares between node 1 and nz with their
# overlaps. MR is an nfet in the mirror image too, since a pfet with its
# gate on VSS would be off at sf_cold_low, so its VGS is then node 1's
# distance from VDD, the method's own node 1.
proc ::nialsizer::method::resistor_finger {corner l node1} {
    variable root
    variable mirrored
    set vgs [expr {$mirrored ? $node1 : [dict get $corner vdd] - $node1}]
    set table [::nialsizer::lut::table $root nfet [dict get $corner pair] triode]
    set vds [lindex [::nialsizer::lut::axis $table vds] 0]
    set columns [::nialsizer::lut::evaluate $table $l $vgs $vds 0 {gds vth cgd cgs cgdo cgso}]
    dict with columns {}
    return [dict create vgs $vgs rz [expr {1.0 / $gds}] overdrive [expr {$vgs - $vth}] l $l \
        node1_c [expr {abs($cgd) + $cgdo}] nz_c [expr {abs($cgs) + $cgso}]]
}

# The smallest MR, by gate area, whose gm6·Rz stays within 5 % (on a log
# scale) of the best centring in the window at its worst corner, with the
# Rz·C1 pole beyond 4 GBW everywhere. The best centring alone picked 21
# fingers at L 4 um, whose gate charge on node 1 doubled C1.
proc ::nialsizer::method::choose_resistor {design sizes corners points {strict 1}} {
    variable root
    set pi [expr {acos(-1)}]
    set lengths {}
    foreach l [::nialsizer::lut::axis [::nialsizer::lut::table $root nfet [dict get [lindex $corners 0] pair] triode] l] {
        if {[::nialsizer::kit::has_cells nfet $l]} {
            lappend lengths $l
        }
    }
    if {[llength $lengths] == 0} {
        error "no drawn length of MR has a finger and a dummy cell in layout/cells"
    }
    set per_length {}
    foreach l $lengths {
        set per_corner {}
        foreach corner $corners {
            set op [dict get $points [dict get $corner name]]
            set finger [resistor_finger $corner $l [dict get $op node1]]
            set caps [capacitances $design $corner [cc_at $sizes $corner] [dict remove $op resistor]]
            set cc [dict get $caps cc]
            lappend per_corner [list [dict get $finger rz] [dict get $finger node1_c] [dict get $op devices M6 gm] \
                [dict get $caps c1] [expr {[dict get $op devices M1 gm] / (2 * $pi * $cc)}]]
        }
        dict set per_length $l $per_corner
    }
    return [resistor_of $per_length $strict]
}

# The pick among every count and length, each length with one finger's
# Rz and node-1 charge, gm6, C1 without MR and GBW at every corner. With
# strict unset, as while a current is being solved, a block that no MR
# fits gets the one that misses the window and the pole's rule least,
# marked provisional, so that its C1 can be counted.
proc ::nialsizer::method::resistor_of {per_length {strict 1}} {
    variable rz_window
    variable rz_pole_ratio
    variable longest_fingers
    lassign $rz_window low high
    set candidates {}
    dict for {l per_corner} $per_length {
        for {set count 1} {$count <= $longest_fingers} {incr count} {
            set spread [resistor_spread $per_corner $count]
            if {$spread ne ""} {
                lappend candidates [list $spread [expr {$count * $l}] $count $l]
            }
        }
    }
    if {[llength $candidates] == 0 && !$strict} {
        set nearest {}
        dict for {l per_corner} $per_length {
            for {set count 1} {$count <= $longest_fingers} {incr count} {
                set miss [resistor_miss $per_corner $count]
                if {$nearest eq "" || $miss < [lindex $nearest 0]} {
                    set nearest [list $miss $count $l]
                }
            }
        }
        return [dict create fingers [lindex $nearest 1] l [lindex $nearest 2] provisional 1]
    }
    if {[llength $candidates] == 0} {
        return -code error -errorcode {NIALSIZER MR} \
            "no MR of 1 to $longest_fingers fingers at any drawn length holds gm6·Rz between $low and $high with the Rz·C1 pole beyond $rz_pole_ratio GBW at every corner"
    }
    return [pick_resistor $candidates]
}

# How far gm6·Rz strays from the middle of the window at the worst corner,
# on a log scale, for count fingers in parallel, or nothing where the MR
# leaves the window or brings the Rz·C1 pole under 4 GBW. Each corner
# gives one finger's Rz and node-1 charge, gm6, C1 without MR, and GBW.
proc ::nialsizer::method::resistor_spread {per_corner count} {
    variable rz_window
    variable rz_pole_ratio
    lassign $rz_window low high
    set middle [expr {sqrt($low * $high)}]
    set spread 0.0
    foreach values $per_corner {
        lassign [resistor_at $values $count] product pole gbw
        if {$product < $low || $product > $high || $pole < $rz_pole_ratio * $gbw} {
            return {}
        }
        set spread [expr {max($spread, abs(log($product / $middle)))}]
    }
    return $spread
}

# gm6·Rz, the pole of Rz and C1, and GBW at one corner for count fingers
# in parallel, from one finger's values at that corner
proc ::nialsizer::method::resistor_at {values count} {
    lassign $values finger_rz finger_c gm6 c1 gbw
    set rz [expr {$finger_rz / $count}]
    set c1 [expr {$c1 + $count * $finger_c}]
    return [list [expr {$gm6 * $rz}] [expr {1.0 / (2 * acos(-1) * $rz * $c1)}] $gbw]
}

# How far, on a log scale, count fingers in parallel miss the window and
# the pole's rule at the worst corner, zero where they hold both
proc ::nialsizer::method::resistor_miss {per_corner count} {
    variable rz_window
    variable rz_pole_ratio
    lassign $rz_window low high
    set miss 0.0
    foreach values $per_corner {
        lassign [resistor_at $values $count] product pole gbw
        set here [expr {max(log($low / $product), log($product / $high), 0.0)
            + max(0.0, log($rz_pole_ratio * $gbw / $pole))}]
        set miss [expr {max($miss, $here)}]
    }
    return $miss
}

# The least gate area among candidates within 0.05 of the best spread.
# Equal areas go to the smaller spread, then the shorter length.
# Candidates are spread, area, fingers and length.
proc ::nialsizer::method::pick_resistor {candidates} {
    set best [lindex [lsort -real -index 0 $candidates] 0 0]
    set near {}
    foreach candidate $candidates {
        if {[lindex $candidate 0] <= $best + 0.05} {
            lappend near $candidate
        }
    }
    set order [lsort -real -index 1 [lsort -real -index 0 [lsort -real -index 3 $near]]]
    lassign [lindex $order 0] spread area count l
    return [dict create fingers $count l $l]
}
