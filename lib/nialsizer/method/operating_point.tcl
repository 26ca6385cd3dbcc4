namespace eval ::nialsizer::method {
    # Limits by count
    variable loop_bisections 16
}

# DC point of the unity-gain buffer with its input at vin at one corner.
# The tail current depends on VSD5 and so on VSG1, which depends on the
# tail current. Above its true value of the tail node M1 carries more
# than half of what M5 gives, below it less.
proc ::nialsizer::method::operating_point {design sizes corner vin} {
    variable bisections
    set vdd [dict get $corner vdd]
    set n [dict get $sizes fingers]
    set l [dict get $sizes lengths]
    set source_l [dict get $l source]

    # BIAS AND OUTPUT SOURCE
    lassign [bias_diode $design $sizes $corner] i8 vsg8
    set i7 [expr {[dict get $n M7] * [finger_current $corner pfet $source_l $vsg8 [expr {$vdd - $vin}]]}]

    # FIRST STAGE
    set least_vds [lindex [::nialsizer::lut::axis [handle $corner pfet] vds] 0]
    set excess [list [namespace current]::tail_excess $corner $n $l $vdd $vin $vsg8 $least_vds]
    set tolerance [expr {($vdd - $vin) * 2.0 ** -$bisections}]
    set vtail [inside $vin $vdd [crossing $excess $vin $vdd $tolerance] "the tail node"]
    set i5 [expr {[dict get $n M5] * [finger_current $corner pfet $source_l $vsg8 [expr {$vdd - $vtail}]]}]
    set i1 [expr {$i5 / 2.0}]
    set vgs3 [solve_vgs $corner nfet [dict get $l load] [expr {$i1 / [dict get $n M3]}] 0 0 1]
    set vsg1 [expr {$vtail - $vin}]

    # SECOND STAGE
    set vgs6 [solve_vgs $corner nfet [dict get $l cs] [expr {$i7 / [dict get $n M6]}] $vin]
    set node1 $vgs6

    set devices [devices $corner $sizes [dict create \
        M1 [list $vsg1 [expr {$vtail - $vgs3}] 0] \
        M2 [list $vsg1 [expr {$vtail - $node1}] 0] \
        M3 [list $vgs3 $vgs3 0] \
        M4 [list $vgs3 $node1 0] \
        M5 [list $vsg8 [expr {$vdd - $vtail}] 0] \
        M6 [list $vgs6 $vin 0] \
        M7 [list $vsg8 [expr {$vdd - $vin}] 0] \
        M8 [list $vsg8 $vsg8 0]]]

    set idd [expr {$i8 + $i5 + $i7}]
    return [dict create corner [dict get $corner name] vin $vin vdd $vdd tail $vtail mirror $vgs3 node1 $node1 \
        i5 $i5 i7 $i7 idd $idd offset [expr {$node1 - $vgs3}] devices $devices]
}

# The reference current at the corner and M8's VSG as it carries it
proc ::nialsizer::method::bias_diode {design sizes corner} {
    set i8 [expr {[dict get $design ibias] * [dict get $corner ibias_scale]}]
    set vsg8 [solve_vgs $corner pfet [dict get $sizes lengths source] [expr {$i8 / [dict get $sizes fingers M8]}] 0 0 1]
    return [list $i8 $vsg8]
}

# Each device's columns at its bias of VGS, VDS and VSB, summed over its
# fingers where they add
proc ::nialsizer::method::devices {corner sizes bias} {
    set n [dict get $sizes fingers]
    set l [dict get $sizes lengths]
    set devices {}
    dict for {name place} [topology] {
        if {$name eq "MR"} continue
        lassign [dict get $bias $name] vgs vds vsb
        set role [length_role [dict get $place role]]
        set columns [finger $corner [dict get $place type] [dict get $l $role] $vgs $vds $vsb]
        set count [dict get $n $name]
        set device [dict create type [dict get $place type] l [dict get $l $role] fingers $count \
            vgs $vgs vds $vds vsb $vsb vdsat [dict get $columns vdsat] \
            headroom [expr {$vds - [dict get $columns vdsat]}] gmid [dict get $columns gmid] gmro [dict get $columns gmro]]
        foreach column {id gm gds cgg cdd cdg capbd cgdo cgso} {
            dict set device $column [expr {$count * abs([dict get $columns $column])}]
        }
        dict set devices $name $device
    }
    return $devices
}

# DC point of the buffer with its input at vin where the loop cannot hold
# OUT on the input, as at the ends of the input range. OUT is found by
# halving until M2 gives node 1 what M4 takes, and for each OUT the tail
# node until M1 and M2 carry what M5 gives, and for each tail the mirror
# node until M1 carries what M3 takes.
proc ::nialsizer::method::loop_point {design sizes corner vin} {
    variable loop_bisections
    set vdd [dict get $corner vdd]
    set n [dict get $sizes fingers]
    set l [dict get $sizes lengths]
    lassign [bias_diode $design $sizes $corner] i8 vsg8
    set least_vds [lindex [::nialsizer::lut::axis [handle $corner pfet] vds] 0]

    set low [expr {max($least_vds, $vin - 0.1)}]
    set high [expr {$vin + 0.1}]
    set excess [list [namespace current]::node1_excess $corner $n $l $vdd $vin $vsg8 $least_vds]
    set tolerance [expr {($high - $low) * 2.0 ** -$loop_bisections}]
    set out [crossing $excess $low $high $tolerance]
    if {$out - ($vin - 0.1) < 1e-3 || ($vin + 0.1) - $out < 1e-3} {
        error [format "the buffer's output is more than 0.1 V from its input at %.3f V" $vin]
    }
    set point [first_stage $corner $n $l $vdd $vin $out $vsg8 $least_vds]
    dict with point {}
    set devices [devices $corner $sizes [dict create \
        M1 [list [expr {$tail - $out}] [expr {$tail - $mirror}] 0] \
        M2 [list [expr {$tail - $vin}] [expr {$tail - $node1}] 0] \
        M3 [list $mirror $mirror 0] \
        M4 [list $mirror $node1 0] \
        M5 [list $vsg8 [expr {$vdd - $tail}] 0] \
        M6 [list $node1 $out 0] \
        M7 [list $vsg8 [expr {$vdd - $out}] 0] \
        M8 [list $vsg8 $vsg8 0]]]
    return [dict create corner [dict get $corner name] vin $vin out $out vdd $vdd tail $tail mirror $mirror \
        node1 $node1 i5 $i5 i7 $i7 idd [expr {$i8 + $i5 + $i7}] offset [expr {$node1 - $mirror}] devices $devices]
}

# What M2 gives node 1 beyond what M4 takes, with OUT at out
proc ::nialsizer::method::node1_excess {corner n l vdd vin vsg8 least_vds out} {
    set point [first_stage $corner $n $l $vdd $vin $out $vsg8 $least_vds]
    return [expr {[dict get $point i2] - [dict get $point i4]}]
}

# The first stage with INP at vin and INN at out: node 1 where M6 carries
# what M7 gives, the tail and mirror nodes, and the currents of M2 and M4
# into and out of node 1
proc ::nialsizer::method::first_stage {corner n l vdd vin out vsg8 least_vds} {
    variable loop_bisections
    set source_l [dict get $l source]
    set i7 [expr {[dict get $n M7] * [finger_current $corner pfet $source_l $vsg8 [expr {$vdd - $out}]]}]
    set node1 [solve_vgs $corner nfet [dict get $l cs] [expr {$i7 / [dict get $n M6]}] $out]
    set low [expr {max($vin, $node1) + $least_vds}]
    set high [expr {$vdd - $least_vds}]
    set excess [list [namespace current]::pair_excess $corner $n $l $vdd $vin $out $node1 $vsg8 $least_vds]
    set tolerance [expr {($high - $low) * 2.0 ** -$loop_bisections}]
    set tail [inside $low $high [crossing $excess $low $high $tolerance] "the tail node"]
    set mirror [mirror_node $corner $n $l $tail $out $least_vds]
    set i2 [expr {[dict get $n M2] * [finger_current $corner pfet [dict get $l input] [expr {$tail - $vin}] [expr {$tail - $node1}]]}]
    set i4 [expr {[dict get $n M4] * [finger_current $corner nfet [dict get $l load] $mirror $node1]}]
    set i5 [expr {[dict get $n M5] * [finger_current $corner pfet $source_l $vsg8 [expr {$vdd - $tail}]]}]
    return [dict create node1 $node1 tail $tail mirror $mirror i2 $i2 i4 $i4 i5 $i5 i7 $i7]
}

# What M1 and M2 carry beyond what M5 gives, with the tail node at tail
proc ::nialsizer::method::pair_excess {corner n l vdd vin out node1 vsg8 least_vds tail} {
    set mirror [mirror_node $corner $n $l $tail $out $least_vds]
    set i1 [expr {[dict get $n M3] * [finger_current $corner nfet [dict get $l load] $mirror $mirror]}]
    set i2 [expr {[dict get $n M2] * [finger_current $corner pfet [dict get $l input] [expr {$tail - $vin}] [expr {$tail - $node1}]]}]
    set i5 [expr {[dict get $n M5] * [finger_current $corner pfet [dict get $l source] $vsg8 [expr {$vdd - $tail}]]}]
    return [expr {$i1 + $i2 - $i5}]
}

# The mirror node where M1, its gate at out, carries what M3 takes
proc ::nialsizer::method::mirror_node {corner n l tail out least_vds} {
    variable loop_bisections
    set low [lindex [::nialsizer::lut::axis [handle $corner nfet] vds] 0]
    set high [expr {$tail - $least_vds}]
    set excess [list [namespace current]::mirror_excess $corner $n $l $tail $out]
    set tolerance [expr {($high - $low) * 2.0 ** -$loop_bisections}]
    return [inside $low $high [crossing $excess $low $high $tolerance] "the mirror node"]
}

# What M3 takes beyond what M1 gives, with the mirror node at mirror
proc ::nialsizer::method::mirror_excess {corner n l tail out mirror} {
    set i3 [expr {[dict get $n M3] * [finger_current $corner nfet [dict get $l load] $mirror $mirror]}]
    set i1 [expr {[dict get $n M1] * [finger_current $corner pfet [dict get $l input] [expr {$tail - $out}] [expr {$tail - $mirror}]]}]
    return [expr {$i3 - $i1}]
}

# A node that ends at a bound of its span found no balance inside it, so
# the search fails rather than give the bound.
proc ::nialsizer::method::inside {low high value what} {
    set slack [expr {1e-4 * ($high - $low)}]
    if {$value - $low < $slack || $high - $value < $slack} {
        error [format "%s finds no balance between %.3f and %.3f V" $what $low $high]
    }
    return $value
}

# What M1 carries beyond half the tail current, with the tail node at
# vtail. A VSD of M1 or M5 below the table counts as a current too small,
# which steers the search back inside.
proc ::nialsizer::method::tail_excess {corner n l vdd vin vsg8 least_vds vtail} {
    if {$vdd - $vtail < $least_vds} {
        return 1.0
    }
    set i5 [expr {[dict get $n M5] * [finger_current $corner pfet [dict get $l source] $vsg8 [expr {$vdd - $vtail}]]}]
    set vgs3 [solve_vgs $corner nfet [dict get $l load] [expr {$i5 / 2.0 / [dict get $n M3]}] 0 0 1]
    set vsd1 [expr {$vtail - $vgs3}]
    if {$vsd1 < $least_vds} {
        return -1.0
    }
    set i1 [expr {[dict get $n M1] * [finger_current $corner pfet [dict get $l input] [expr {$vtail - $vin}] $vsd1]}]
    return [expr {$i1 - $i5 / 2.0}]
}

# MR of the sizes at the operating point's node 1
proc ::nialsizer::method::with_resistor {sizes corner op} {
    set count [dict get $sizes resistor fingers]
    set resistor [resistor_finger $corner [dict get $sizes resistor l] [dict get $op node1]]
    dict set resistor fingers $count
    dict set resistor rz [expr {[dict get $resistor rz] / $count}]
    foreach name {node1_c nz_c} {
        dict set resistor $name [expr {[dict get $resistor $name] * $count}]
    }
    dict set op resistor $resistor
    return $op
}
