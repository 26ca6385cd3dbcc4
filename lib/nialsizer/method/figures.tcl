proc ::nialsizer::method::cc_at {sizes corner} {
    variable root
    set unit [dict get [::nialsizer::lut::mim $root [dict get $corner cap]] c]
    return [expr {[dict get $sizes cc units] * $unit}]
}

# Every figure that the benches measure, predicted at one corner with the
# buffer at vcm
proc ::nialsizer::method::figures {design sizes corner op {half_cc 1}} {
    set pi [expr {acos(-1)}]
    set mim [cc_at $sizes $corner]
    set caps [capacitances $design $corner $mim $op]
    set cc [dict get $caps cc]
    set e [elements $op $caps]
    set loop [loop $e]
    set gm1 [dict get $e gm1]
    set gm6 [dict get $e gm6]
    set rz [dict get $op resistor rz]
    set c1 [dict get $caps c1]
    set cout [dict get $caps cout]
    set p2 [second_pole $gm6 $c1 $cout $cc]
    variable mirrored
    set rise [edge $design $sizes $corner $op $caps [expr {$mirrored ? "fall" : "rise"}]]
    set fall [edge $design $sizes $corner $op $caps [expr {$mirrored ? "rise" : "fall"}]]
    set rise_rate [dict get $rise rate]
    set fall_rate [dict get $fall rate]
    set result [dict create \
        gbw [expr {[dict get $loop gbw] / 1e6}] \
        phase_margin [dict get $loop pm] \
        dc_gain [dict get $loop gain_db] \
        slew_rise [expr {$rise_rate / 1e6}] \
        slew_fall [expr {$fall_rate / 1e6}] \
        slew [expr {[lindex [slower_edge $rise_rate $fall_rate] 0] / 1e6}] \
        slew_edge [lindex [slower_edge $rise_rate $fall_rate] 1] \
        current [expr {[dict get $op idd] * 1e6}] \
        gbw_gm1 [expr {$gm1 / (2 * $pi * $cc) / 1e6}] \
        p1 [expr {$gm1 / (2 * $pi * $cc) / 10 ** ([dict get $loop gain_db] / 20.0) / 1e6}] \
        p2 [expr {$p2 / (2 * $pi) / 1e6}] \
        p2_ratio [expr {$p2 * $cc / $gm1}] \
        gm6_rz [expr {$gm6 * $rz}] \
        zero [expr {1.0 / (2 * $pi * $cc * abs($rz - 1.0 / $gm6)) / 1e6}] \
        zero_side [expr {$gm6 * $rz > 1 ? "left" : "right"}] \
        rz_pole [expr {1.0 / (2 * $pi * $rz * $c1) / 1e6}] \
        fall_hand [expr {[dict get $op i5] / $cc / 1e6}] \
        rise_hand [expr {[dict get $op i7] / ($cout + $cc) / 1e6}] \
        node1_rise_start [dict get $rise node1_start] \
        node1_rise_half [dict get $rise node1_half] \
        cc $mim c1 $c1 cout $cout cgd6 [dict get $caps cgd6]]
    if {$half_cc} {
        dict set result half_cc_margin [half_cc_margin $design $corner $mim $op]
    }
    return $result
}

# The phase margin with half the MIM units, which the half_cc fault
# builds, added to the predictions of a sizing
proc ::nialsizer::method::with_half_cc {design corners sized} {
    set sizes [dict get $sized sizes]
    foreach corner $corners {
        set name [dict get $corner name]
        set op [dict get $sized points $name]
        set mim [cc_at $sizes $corner]
        dict set sized predictions $name half_cc_margin [at_corner $corner {half_cc_margin $design $corner $mim $op}]
    }
    return $sized
}

# The fault halves the MIM units, and the wiring from nz to OUT stays.
proc ::nialsizer::method::half_cc_margin {design corner mim op} {
    set e [elements $op [capacitances $design $corner [expr {$mim / 2.0}] $op]]
    return [dict get [loop $e] pm]
}

# p2 and what it is set against at one corner, without the loop and the
# edges, for the output current's rule
proc ::nialsizer::method::second_pole_figures {design sizes corner op} {
    set caps [capacitances $design $corner [cc_at $sizes $corner] $op]
    set cc [dict get $caps cc]
    set gm1 [dict get $op devices M1 gm]
    set p2 [second_pole [dict get $op devices M6 gm] [dict get $caps c1] [dict get $caps cout] $cc]
    return [dict create p2_ratio [expr {$p2 * $cc / $gm1}] current [expr {[dict get $op idd] * 1e6}]]
}
