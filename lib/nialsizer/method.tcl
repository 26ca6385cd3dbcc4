namespace eval ::nialsizer::method {
    # RULES OF THE METHOD
    variable p2_ratio 2.3
    variable rz_window {1.2 6}
    variable rz_pole_ratio 4
    variable least_overdrive 0.15

    # Limits by count
    variable bisections 30
    variable loop_bisections 16
    variable sizing_passes 40
    variable length_passes 4
    variable longest_fingers 400

    # Loop gain sweep, points per decade from 1 kHz to 10 GHz
    variable sweep {1e3 1e10 40}

    # Slew integration, steps inside the 10 to 50 % window and in all
    variable window_steps 40
    variable most_steps 20000

    # Tables of the sizing under way
    variable root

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

proc ::nialsizer::method::handle {corner device {region saturation}} {
    variable root
    variable mirrored
    if {$mirrored} {
        set device [dict get {nfet pfet pfet nfet} $device]
    }
    return [::nialsizer::lut::table $root $device [dict get $corner pair] $region]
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
    return [dict get [::nialsizer::lut::evaluate [handle $corner $device] $l $vgs $vds $vsb id] id]
}

# VGS at which one finger carries a current. With diode set, VDS follows
# VGS. The current rises with VGS at every VDS, so halving the table's VGS
# span always closes on it.
proc ::nialsizer::method::solve_vgs {corner device l current vds {vsb 0} {diode 0}} {
    variable bisections
    set grid [::nialsizer::lut::axis [handle $corner $device] vgs]
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$diode} {
        set low [lindex [::nialsizer::lut::axis [handle $corner $device] vds] 0]
    }
    set reach [finger_current $corner $device $l $high [expr {$diode ? $high : $vds}] $vsb]
    if {$current > $reach} {
        error [format "%s at L %g um needs more than the table's VGS of %g V to carry %.3g uA a finger" \
            $device $l $high [expr {$current * 1e6}]]
    }
    for {set step 0} {$step < $bisections} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set drain [expr {$diode ? $middle : $vds}]
        if {[finger_current $corner $device $l $middle $drain $vsb] < $current} {
            set low $middle
        } else {
            set high $middle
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

# OPERATING POINT

# DC point of the unity-gain buffer with its input at vin at one corner.
# The tail current depends on VSD5 and so on VSG1, which depends on the
# tail current. The tail node is found by halving: above its true value M1
# carries more than half of what M5 gives, below it less.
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
    set low $vin
    set high $vdd
    for {set step 0} {$step < $bisections} {incr step} {
        set vtail [expr {($low + $high) / 2.0}]
        set excess [tail_excess $corner $n $l $vdd $vin $vsg8 $vtail $least_vds]
        if {$excess > 0} {
            set high $vtail
        } else {
            set low $vtail
        }
    }
    set vtail [inside $vin $vdd [expr {($low + $high) / 2.0}] "the tail node"]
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
    for {set step 0} {$step < $loop_bisections} {incr step} {
        set out [expr {($low + $high) / 2.0}]
        set point [first_stage $corner $n $l $vdd $vin $out $vsg8 $least_vds]
        if {[dict get $point i2] > [dict get $point i4]} {
            set high $out
        } else {
            set low $out
        }
    }
    set out [expr {($low + $high) / 2.0}]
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
    set span [list $low $high]
    for {set step 0} {$step < $loop_bisections} {incr step} {
        set tail [expr {($low + $high) / 2.0}]
        set mirror [mirror_node $corner $n $l $tail $out $least_vds]
        set i1 [expr {[dict get $n M3] * [finger_current $corner nfet [dict get $l load] $mirror $mirror]}]
        set i2 [expr {[dict get $n M2] * [finger_current $corner pfet [dict get $l input] [expr {$tail - $vin}] [expr {$tail - $node1}]]}]
        set i5 [expr {[dict get $n M5] * [finger_current $corner pfet $source_l $vsg8 [expr {$vdd - $tail}]]}]
        if {$i1 + $i2 > $i5} {
            set high $tail
        } else {
            set low $tail
        }
    }
    set tail [inside {*}$span [expr {($low + $high) / 2.0}] "the tail node"]
    set mirror [mirror_node $corner $n $l $tail $out $least_vds]
    set i2 [expr {[dict get $n M2] * [finger_current $corner pfet [dict get $l input] [expr {$tail - $vin}] [expr {$tail - $node1}]]}]
    set i4 [expr {[dict get $n M4] * [finger_current $corner nfet [dict get $l load] $mirror $node1]}]
    set i5 [expr {[dict get $n M5] * [finger_current $corner pfet $source_l $vsg8 [expr {$vdd - $tail}]]}]
    return [dict create node1 $node1 tail $tail mirror $mirror i2 $i2 i4 $i4 i5 $i5 i7 $i7]
}

# The mirror node where M1, its gate at out, carries what M3 takes
proc ::nialsizer::method::mirror_node {corner n l tail out least_vds} {
    variable loop_bisections
    set low [lindex [::nialsizer::lut::axis [handle $corner nfet] vds] 0]
    set high [expr {$tail - $least_vds}]
    set span [list $low $high]
    for {set step 0} {$step < $loop_bisections} {incr step} {
        set mirror [expr {($low + $high) / 2.0}]
        set i3 [expr {[dict get $n M3] * [finger_current $corner nfet [dict get $l load] $mirror $mirror]}]
        set i1 [expr {[dict get $n M1] * [finger_current $corner pfet [dict get $l input] [expr {$tail - $out}] [expr {$tail - $mirror}]]}]
        if {$i3 > $i1} {
            set high $mirror
        } else {
            set low $mirror
        }
    }
    return [inside {*}$span [expr {($low + $high) / 2.0}] "the mirror node"]
}

# A node found by halving that ends at a bound of its span found no
# balance inside it, so the halving fails rather than give the bound.
proc ::nialsizer::method::inside {low high value what} {
    set slack [expr {1e-4 * ($high - $low)}]
    if {$value - $low < $slack || $high - $value < $slack} {
        error [format "%s finds no balance between %.3f and %.3f V" $what $low $high]
    }
    return $value
}

# What M1 carries beyond half the tail current, with the tail node at
# vtail. A VSD of M1 or M5 below the table counts as a current too small,
# which steers the halving back inside.
proc ::nialsizer::method::tail_excess {corner n l vdd vin vsg8 vtail least_vds} {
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

# CAPACITANCES

# Node 1 to ground: M6's gate, the drains of M2 and M4 with their
# junctions and overlaps, MR's share of its gate, and the wiring
# allowance. M6's gate-drain overlap
# couples node 1 to OUT and is kept apart.
proc ::nialsizer::method::capacitances {design corner cc op} {
    set d [dict get $op devices]
    set c1 [expr {[dict get $d M6 cgg] + [dict get $d M6 cgso] + [dict get $design node1_wiring]}]
    foreach name {M2 M4} {
        set c1 [expr {$c1 + [dict get $d $name cdd] + [dict get $d $name capbd] + [dict get $d $name cgdo]}]
    }
    if {[dict exists $op resistor]} {
        set c1 [expr {$c1 + [dict get $op resistor node1_c]}]
        set nz [dict get $op resistor nz_c]
    } else {
        set nz 0.0
    }
    set cgd6 [dict get $d M6 cgdo]

    # OUT carries the load, the drains of M6 and M7, and M1's gate. The tail
    # moves half as far as INN in the loop, so half of M1's gate to source
    # is counted.
    set cout [expr {[dict get $corner cload] + [dict get $d M6 cdd] + [dict get $d M6 capbd]
        + [dict get $d M7 cdd] + [dict get $d M7 capbd] + [dict get $d M7 cgdo]
        + ([dict get $d M1 cgg] + [dict get $d M1 cgso]) / 2.0 + [dict get $d M1 cgdo]}]

    set mirror [expr {[dict get $d M3 cgg] + [dict get $d M3 cgso] + [dict get $d M3 cdd] + [dict get $d M3 capbd]
        + [dict get $d M4 cgg] + [dict get $d M4 cgso]
        + [dict get $d M1 cdd] + [dict get $d M1 capbd] + [dict get $d M1 cgdo]}]

    # The tail node sees M2's gate, M5's drain and the drain junctions of
    # the pair, whose body is the tail.
    set tail [expr {[dict get $d M2 cgg] + [dict get $d M2 cgso] + [dict get $d M5 cdd] + [dict get $d M5 capbd]
        + [dict get $d M5 cgdo] + [dict get $d M1 capbd] + [dict get $d M2 capbd]}]

    # The bias node carries the gates of M5, M7 and M8 and M8's drain.
    # M7's gate-drain overlap joins it to OUT.
    set bias [expr {[dict get $d M8 cdd] + [dict get $d M8 capbd] + [dict get $d M8 cgdo] + [dict get $d M5 cgdo]}]
    foreach name {M5 M7 M8} {
        set bias [expr {$bias + [dict get $d $name cgg] + [dict get $d $name cgso]}]
    }
    return [dict create c1 $c1 cgd6 $cgd6 cout $cout mirror $mirror cc $cc nz $nz tail $tail \
        bias $bias cgd7 [dict get $d M7 cgdo]]
}

# SMALL-SIGNAL MODEL

# Complex numbers are pairs of real and imaginary parts.
proc ::nialsizer::method::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::nialsizer::method::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc ::nialsizer::method::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# Solves the complex system Y v = i by elimination with partial pivoting.
proc ::nialsizer::method::csolve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set best -1.0
        for {set row $column} {$row < $size} {incr row} {
            lassign [lindex $matrix $row $column] re im
            set magnitude [expr {hypot($re, $im)}]
            if {$magnitude > $best} {
                set best $magnitude
                set pivot $row
            }
        }
        if {$best <= 0.0} {
            error "the small-signal model is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [cdiv [lindex $matrix $row $column] [lindex $matrix $column $column]]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [csub [lindex $matrix $row $k] [cmul $factor [lindex $matrix $column $k]]]
            }
            lset vector $row [csub [lindex $vector $row] [cmul $factor [lindex $vector $column]]]
        }
    }
    set result [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [csub $sum [cmul [lindex $matrix $row $k] [lindex $result $k]]]
        }
        lset result $row [cdiv $sum [lindex $matrix $row $row]]
    }
    return $result
}

# Small-signal elements of one operating point
proc ::nialsizer::method::elements {op caps} {
    set d [dict get $op devices]
    return [dict create \
        gm1 [dict get $d M1 gm] gm2 [dict get $d M2 gm] gm3 [dict get $d M3 gm] gm4 [dict get $d M4 gm] \
        gm6 [dict get $d M6 gm] \
        cdg1 [dict get $d M1 cdg] cdg2 [dict get $d M2 cdg] cdg4 [dict get $d M4 cdg] cdg6 [dict get $d M6 cdg] \
        gmirror [expr {[dict get $d M3 gds] + [dict get $d M1 gds]}] \
        g1 [expr {[dict get $d M2 gds] + [dict get $d M4 gds]}] \
        gout [expr {[dict get $d M6 gds] + [dict get $d M7 gds]}] \
        gr [expr {1.0 / [dict get $op resistor rz]}] \
        {*}$caps]
}

# Open-loop gain from INP to OUT at angular frequency w, over the mirror
# node, node 1, nz and OUT. INP rising steers the tail into M1 and the
# mirror, so M2 gives node 1 less current and M4 takes more. Each
# transconductance carries its device's cdg, the drain charge that follows
# the gate, which works against gm and gives a zero in the right
# half-plane.
proc ::nialsizer::method::gain_at {e w} {
    dict with e {}
    set matrix [list \
        [list [list [expr {$gm3 + $gmirror}] [expr {$w * $mirror}]] {0.0 0.0} {0.0 0.0} {0.0 0.0}] \
        [list [list $gm4 [expr {-$w * $cdg4}]] [list [expr {$g1 + $gr}] [expr {$w * ($c1 + $cgd6)}]] [list [expr {-$gr}] 0.0] [list 0.0 [expr {-$w * $cgd6}]]] \
        [list {0.0 0.0} [list [expr {-$gr}] 0.0] [list $gr [expr {$w * ($cc + $nz)}]] [list 0.0 [expr {-$w * $cc}]]] \
        [list {0.0 0.0} [list $gm6 [expr {-$w * ($cgd6 + $cdg6)}]] [list 0.0 [expr {-$w * $cc}]] [list $gout [expr {$w * ($cout + $cc + $cgd6)}]]]]
    set vector [list [list [expr {$gm1 / 2.0}] [expr {-$w * $cdg1 / 2.0}]] [list [expr {-$gm2 / 2.0}] [expr {$w * $cdg2 / 2.0}]] {0.0 0.0} {0.0 0.0}]
    return [lindex [csolve $matrix $vector] 3]
}

# DC gain, unity-gain frequency and phase margin of the loop gain. The
# phase is followed point by point from DC, so it is never folded.
proc ::nialsizer::method::loop {e} {
    variable sweep
    variable bisections
    lassign $sweep first last per_decade
    set pi [expr {acos(-1)}]
    lassign [gain_at $e 0.0] dc
    if {$dc <= 0} {
        error "the loop gain at DC is not positive"
    }
    set phase 0.0
    set previous_f {}
    set count [expr {int(round(log10($last / $first) * $per_decade))}]
    for {set index 0} {$index <= $count} {incr index} {
        set f [expr {$first * 10 ** (double($index) / $per_decade)}]
        lassign [gain_at $e [expr {2 * $pi * $f}]] re im
        set angle [expr {atan2($im, $re)}]
        set phase [expr {$phase + atan2(sin($angle - $phase), cos($angle - $phase))}]
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude < 1.0} {
            if {$previous_f eq ""} {
                error "the loop gain is below one at [format %g $first] Hz"
            }
            set low $previous_f
            set high $f
            for {set step 0} {$step < $bisections} {incr step} {
                set middle [expr {sqrt($low * $high)}]
                lassign [gain_at $e [expr {2 * $pi * $middle}]] re im
                if {hypot($re, $im) >= 1.0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set unity [expr {sqrt($low * $high)}]
            lassign [gain_at $e [expr {2 * $pi * $unity}]] re im
            set angle [expr {atan2($im, $re)}]
            set phase [expr {$phase + atan2(sin($angle - $phase), cos($angle - $phase))}]
            return [dict create gain_db [expr {20 * log10($dc)}] gbw $unity pm [expr {180 + $phase * 180 / $pi}]]
        }
        set previous_f $f
    }
    error "the loop gain does not fall to one by [format %g $last] Hz"
}

# Second pole of the method (step 4), in rad/s
proc ::nialsizer::method::second_pole {gm6 c1 cl cc} {
    return [expr {$gm6 * $cc / ($c1 * $cl + $c1 * $cc + $cl * $cc)}]
}

# SLEW

# One edge of the slew bench, integrated over node 1, OUT and the bias
# node (step 12). The pair is fully steered for the whole 10 to 50 %
# window. On the rising edge M4 pulls node 1 down with the mirrored tail
# current, while M6 still conducts, on the falling edge M2 pushes the tail
# current into node 1. The branch through MR is left out, its time
# constant is a few ns beside an edge of tens.
#
# On the rising edge the tail node follows OUT, and the current that
# charges it is lost to M1 and so to M4. Left out, it made the edge at tt
# 13 % faster than ngspice. OUT also pulls the bias node through M7's
# gate-drain overlap, and M8 needs some 15 ns to restore it, so VSG of M7
# and M5 moves during the edge. In ngspice at tt, holding the bias node
# with 1 uF made the rising edge 9 % faster.
proc ::nialsizer::method::edge {design sizes corner op caps direction} {
    variable window_steps
    lassign [input_range $design $corner] low high
    set vdd [dict get $corner vdd]
    set n [dict get $sizes fingers]
    set l [dict get $sizes lengths]
    set vsg8 [dict get $op devices M8 vgs]
    set i5 [dict get $op i5]
    set cc [dict get $caps cc]
    set capacitors [dict create c1 [dict get $caps c1] cx [expr {$cc + [dict get $caps cgd6]}] \
        co [dict get $caps cout] ct [expr {$direction eq "rise" ? [dict get $caps tail] : 0.0}] \
        cb [dict get $caps bias] cgd7 [dict get $caps cgd7]]
    set ibias [expr {[dict get $design ibias] * [dict get $corner ibias_scale]}]

    # START
    set gate3 0
    if {$direction eq "rise"} {
        set out $low
        set gate3 [solve_vgs $corner nfet [dict get $l load] [expr {$i5 / [dict get $n M3]}] 0 0 1]
    } else {
        set out $high
    }
    set i7 [expr {[dict get $n M7] * [finger_current $corner pfet [dict get $l source] $vsg8 [expr {$vdd - $out}]]}]
    set node1 [solve_vgs $corner nfet [dict get $l cs] [expr {$i7 / [dict get $n M6]}] $out]
    set hand [expr {min($i5 / $cc, $i7 / ([dict get $capacitors co] + $cc))}]
    set dt [expr {0.4 * ($high - $low) / $hand / $window_steps}]

    set currents [list [namespace current]::edge_currents $corner $n $l $vdd $ibias $i5 [dict get $op tail] $direction $gate3]
    set result [integrate $currents $capacitors [list $node1 $out $vsg8] [expr {$direction eq "rise" ? $high : $low}] $dt]
    dict set result node1_start $node1
    return $result
}

# Currents into node 1, into OUT and out of the bias node during an edge,
# from the tables. The tail current and the mirrored current of M4 follow
# M5's VSG, with the tail node where it sits at vcm.
proc ::nialsizer::method::edge_currents {corner n l vdd ibias i5 tail direction gate3 node1 out vsg} {
    set source_l [dict get $l source]
    set i7 [expr {[dict get $n M7] * [finger_current $corner pfet $source_l $vsg [expr {$vdd - $out}]]}]
    set i6 [expr {[dict get $n M6] * [finger_current $corner nfet [dict get $l cs] [expr {max(0.0, $node1)}] $out]}]
    set i8 [expr {[dict get $n M8] * [finger_current $corner pfet $source_l $vsg $vsg]}]
    set tail_now [expr {[dict get $n M5] * [finger_current $corner pfet $source_l $vsg [expr {$vdd - $tail}]]}]
    if {$direction eq "rise"} {
        set into_node1 [expr {-[dict get $n M4] * [finger_current $corner nfet [dict get $l load] $gate3 $node1] * $tail_now / $i5}]
    } else {
        set into_node1 $tail_now
    }
    return [list $into_node1 [expr {$i7 - $i6}] [expr {$ibias - $i8}]]
}

# Heun steps from the start until OUT passes the 50 % point of its way to
# the target, and the rate from 10 to 50 %. The state is node 1, OUT and
# the bias node's VSG. currents is a command that takes the state and
# gives the currents into node 1, into OUT and out of the bias node. C1
# hangs on node 1, Cx joins node 1 and OUT, Co hangs on OUT, ct carries
# the tail's charge, which a rising OUT takes from node 1's pull-down, cb
# hangs on the bias node and cgd7 joins it to OUT.
proc ::nialsizer::method::integrate {currents capacitors state target dt} {
    variable most_steps
    set start [lindex $state 1]
    set ten [expr {$start + 0.1 * ($target - $start)}]
    set half [expr {$start + 0.5 * ($target - $start)}]
    set time 0.0
    set crossed {}
    for {set step 0} {$step < $most_steps && [dict size $crossed] < 2} {incr step} {
        set slope [slopes $currents $capacitors $state]
        set middle {}
        foreach value $state rate $slope {
            lappend middle [expr {$value + $dt * $rate}]
        }
        set slope_middle [slopes $currents $capacitors $middle]
        set next {}
        foreach value $state rate $slope rate_middle $slope_middle {
            lappend next [expr {$value + $dt * ($rate + $rate_middle) / 2.0}]
        }
        set out [lindex $state 1]
        set next_out [lindex $next 1]
        foreach level [list $ten $half] {
            if {![dict exists $crossed $level] && ($next_out - $level) * ($out - $level) <= 0 && $next_out != $out} {
                dict set crossed $level [expr {$time + $dt * ($level - $out) / ($next_out - $out)}]
            }
        }
        set state $next
        set time [expr {$time + $dt}]
    }
    if {[dict size $crossed] < 2} {
        error "the edge does not reach its 50 % point in $most_steps steps"
    }
    set rate [expr {abs(0.4 * ($target - $start)) / ([dict get $crossed $half] - [dict get $crossed $ten])}]
    return [dict create rate $rate node1_half [lindex $state 0]]
}

# The slew rate as the bench reads it, the slower edge, and its name.
# Equal edges are named rising.
proc ::nialsizer::method::slower_edge {rise fall} {
    if {$rise <= $fall} {
        return [list $rise rising]
    }
    return [list $fall falling]
}

# Rates of change of the state from the charge balance of its three
# nodes. The bias node's VSG falls as its node voltage rises.
proc ::nialsizer::method::slopes {currents capacitors state} {
    dict with capacitors {}
    lassign [{*}$currents {*}$state] into_node1 into_out out_of_bias
    set matrix [list \
        [list [list [expr {$c1 + $cx}] 0.0] [list [expr {-($cx + $ct)}] 0.0] {0.0 0.0}] \
        [list [list [expr {-$cx}] 0.0] [list [expr {$co + $cx}] 0.0] [list $cgd7 0.0]] \
        [list {0.0 0.0} [list $cgd7 0.0] [list [expr {$cb + $cgd7}] 0.0]]]
    set vector [list [list $into_node1 0.0] [list $into_out 0.0] [list $out_of_bias 0.0]]
    set result {}
    foreach value [csolve $matrix $vector] {
        lappend result [lindex $value 0]
    }
    return $result
}

# FIGURES OF ONE CORNER

proc ::nialsizer::method::cc_at {sizes corner} {
    variable root
    set unit [dict get [::nialsizer::lut::mim $root [dict get $corner cap]] c]
    return [expr {[dict get $sizes cc units] * $unit}]
}

# Every figure that the benches measure, predicted at one corner with the
# buffer at vcm
proc ::nialsizer::method::figures {design sizes corner op} {
    set pi [expr {acos(-1)}]
    set cc [cc_at $sizes $corner]
    set caps [capacitances $design $corner $cc $op]
    set e [elements $op $caps]
    set loop [loop $e]
    set half_cc [loop [dict replace $e cc [expr {$cc / 2.0}]]]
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
        half_cc_margin [dict get $half_cc pm] \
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
        cc $cc c1 $c1 cout $cout cgd6 [dict get $caps cgd6]]
    return $result
}

# NULLING RESISTOR

# The smallest MR, by gate area, whose gm6·Rz stays within 5 % (on a log
# scale) of the best centring in the window at its worst corner, with the
# Rz·C1 pole beyond 4 GBW everywhere. The best centring alone picked 21
# fingers at L 4 um, whose gate charge on node 1 doubled C1.
proc ::nialsizer::method::choose_resistor {design sizes corners points} {
    variable root
    variable rz_window
    variable rz_pole_ratio
    variable longest_fingers
    lassign $rz_window low high
    set pi [expr {acos(-1)}]
    set lengths [::nialsizer::lut::axis [::nialsizer::lut::table $root nfet [dict get [lindex $corners 0] pair] triode] l]
    set candidates {}
    foreach l $lengths {
        set per_corner {}
        foreach corner $corners {
            set op [dict get $points [dict get $corner name]]
            set finger [resistor_finger $corner $l [dict get $op node1]]
            set cc [cc_at $sizes $corner]
            set caps [capacitances $design $corner $cc [dict remove $op resistor]]
            lappend per_corner [list [dict get $finger rz] [dict get $finger node1_c] [dict get $op devices M6 gm] \
                [dict get $caps c1] [expr {[dict get $op devices M1 gm] / (2 * $pi * $cc)}]]
        }
        for {set count 1} {$count <= $longest_fingers} {incr count} {
            set spread [resistor_spread $per_corner $count]
            if {$spread ne ""} {
                lappend candidates [list $spread [expr {$count * $l}] $count $l]
            }
        }
    }
    if {[llength $candidates] == 0} {
        error "no MR of 1 to $longest_fingers fingers at any drawn length holds gm6·Rz between $low and $high with the Rz·C1 pole beyond $rz_pole_ratio GBW at every corner"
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
    set pi [expr {acos(-1)}]
    set spread 0.0
    foreach values $per_corner {
        lassign $values finger_rz finger_c gm6 c1 gbw
        set rz [expr {$finger_rz / $count}]
        set c1 [expr {$c1 + $count * $finger_c}]
        set product [expr {$gm6 * $rz}]
        if {$product < $low || $product > $high || 1.0 / (2 * $pi * $rz * $c1) < $rz_pole_ratio * $gbw} {
            return {}
        }
        set spread [expr {max($spread, abs(log($product / $middle)))}]
    }
    return $spread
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

# SPECIFICATION ROWS

# The row that holds a figure at every corner, without mismatch samples
proc ::nialsizer::method::row {spec figure} {
    foreach row [dict get $spec rows] {
        if {[dict get $row figure] eq $figure && [dict get $row samples] == 0} {
            return $row
        }
    }
    return {}
}

proc ::nialsizer::method::required_row {spec figure bound} {
    set row [row $spec $figure]
    if {$row eq "" || ![dict exists $row $bound]} {
        error "[dict get $spec path]: the sizer needs a $figure row with a $bound at every corner"
    }
    return $row
}

# The predicted figure meets the row's bounds
proc ::nialsizer::method::meets {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

# Runs a step at one corner, so that an error names the corner.
proc ::nialsizer::method::at_corner {corner script} {
    if {[catch {uplevel 1 $script} result options]} {
        return -code error -errorcode [dict get $options -errorcode] "corner [dict get $corner name]: $result"
    }
    return $result
}

# GAIN STEP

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
    foreach role {input load cs source} type {pfet nfet nfet pfet} {
        set gmid [dict get $design gmid $role]
        set longest [dict get $design longest $role]
        set chosen {}
        foreach l $drawn {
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
            error "no drawn length up to $longest um reaches gm/ID $gmid for the $role role at every corner"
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

# First estimate of those, before any sizing
proc ::nialsizer::method::estimated_vds {design corners} {
    set result {}
    foreach corner $corners {
        set vcm [level $corner [dict get $design vcm]]
        dict set result [dict get $corner name] [dict create input 0.6 load 0.9 cs $vcm \
            source [expr {[dict get $corner vdd] - $vcm}]]
    }
    return $result
}

# SIZING

# Steps 1 to 10 at fixed lengths. Widths are set at the first corner of
# the specification, then the tail and output currents are raised until
# every corner meets GBW and slew with the design's margin and holds p2 at
# 2.3 GBW. A short rising edge raises both currents, since node 1 can fall
# and let M6 go only as fast as the tail current takes what Cc feeds back
# into it.
proc ::nialsizer::method::size_at {design spec corners lengths} {
    variable p2_ratio
    variable sizing_passes
    variable root
    set pi [expr {acos(-1)}]
    set first [lindex $corners 0]
    set margin [expr {1 + [dict get $design spec_margin]}]
    set gbw_target [expr {[dict get [required_row $spec gbw min] min] * 1e6 * $margin}]
    set slew_target [expr {[dict get [required_row $spec slew min] min] * 1e6 * $margin}]
    set ibias [dict get $design ibias]
    set gmid [dict get $design gmid]
    set vcm [level $first [dict get $design vcm]]
    set finger_w [expr {[dict get $::nialsizer::kit::finger w] * 1e-6}]

    # STEP 1, CC IN WHOLE UNITS
    set cload 0.0
    foreach corner $corners {
        set cload [expr {max($cload, [dict get $corner cload])}]
    }
    set unit [dict get [::nialsizer::lut::mim $root nom] c]
    set units [expr {max(1, round([dict get $design cc_ratio] * $cload / $unit))}]
    set sizes [dict create lengths $lengths cc [dict create units $units]]
    set cc [cc_at $sizes $first]

    # STEP 10, THE BIAS DIODE
    set diode [at_corner $first {density $first pfet [dict get $lengths source] [dict get $gmid source] 1.0 1}]
    set n8 [even_up [expr {$ibias / [dict get $diode id]}]]

    # STARTING CURRENTS, STEPS 2 TO 5
    set gm1 [expr {2 * $pi * $gbw_target * $cc}]
    set i5 [expr {max(2 * $gm1 / [dict get $gmid input], $slew_target * $cc)}]
    set gm6 [expr {$p2_ratio * $gm1 * ($cload + $cc) / $cc}]
    set i7 [expr {$gm6 / [dict get $gmid cs]}]
    set vsd1 0.6

    for {set pass 1} {$pass <= $sizing_passes} {incr pass} {
        # STEP 7, WHOLE FINGERS
        set n5 [even_up [expr {$i5 * $n8 / $ibias}]]
        set n7 [even_up [expr {$i7 * $n8 / $ibias}]]
        set pair [at_corner $first {density $first pfet [dict get $lengths input] [dict get $gmid input] $vsd1}]
        set n1 [four_up [expr {$i5 / 2.0 / [dict get $pair id]}]]
        set cs [at_corner $first {density $first nfet [dict get $lengths cs] [dict get $gmid cs] $vcm}]
        set n6 [even_up [expr {$i7 / [dict get $cs id]}]]

        # STEP 8, NODE 1 AT VGS6
        set vgs6 [dict get $cs vgs]
        set load [at_corner $first {finger_current $first nfet [dict get $lengths load] $vgs6 $vgs6}]
        set n3 [even_nearest [expr {$i5 / 2.0 / $load}]]

        dict set sizes fingers [dict create M1 $n1 M2 $n1 M3 $n3 M4 $n3 M5 $n5 M6 $n6 M7 $n7 M8 $n8]
        set points {}
        foreach corner $corners {
            dict set points [dict get $corner name] [at_corner $corner {operating_point $design $sizes $corner [level $corner [dict get $design vcm]]}]
        }

        # STEP 9, MR
        dict set sizes resistor [choose_resistor $design $sizes $corners $points]
        set predictions {}
        foreach corner $corners {
            set name [dict get $corner name]
            dict set points $name [with_resistor $sizes $corner [dict get $points $name]]
            dict set predictions $name [at_corner $corner {figures $design $sizes $corner [dict get $points $name]}]
        }
        set vsd1 [dict get $points [dict get $first name] devices M1 vds]

        # SHORTFALLS AT THE WORST CORNERS
        set short_gbw [expr {$gbw_target / 1e6 / [least $predictions gbw]}]
        set short_fall [expr {$slew_target / 1e6 / [least $predictions slew_fall]}]
        set short_rise [expr {$slew_target / 1e6 / [least $predictions slew_rise]}]
        set short_p2 [expr {$p2_ratio / [least $predictions p2_ratio]}]
        set first_stage [expr {max($short_gbw, $short_fall, $short_rise)}]
        set second_stage [expr {max($short_p2, $short_rise)}]
        if {$first_stage <= 1.0 && $second_stage <= 1.0} {
            return [dict create sizes $sizes points $points predictions $predictions passes $pass \
                gbw_target [expr {$gbw_target / 1e6}] slew_target [expr {$slew_target / 1e6}]]
        }
        if {$first_stage > 1.0} {
            set i5 [expr {$i5 * $first_stage * 1.01}]
        }
        if {$second_stage > 1.0} {
            set i7 [expr {$i7 * $second_stage * 1.01}]
        }
    }
    error "the currents do not meet GBW, slew and p2 at every corner in $sizing_passes passes"
}

proc ::nialsizer::method::least {predictions figure} {
    set values {}
    dict for {name figures} $predictions {
        dict set values $name [dict get $figures $figure]
    }
    return [dict get $values [worst $values least]]
}

# Rows that a prediction misses, as row, corner and value. Stretch rows
# are left out unless asked for.
proc ::nialsizer::method::misses {spec predictions {stretch 0}} {
    set result {}
    foreach row [dict get $spec rows] {
        if {[dict get $row samples] > 0 || ([dict get $row stretch] && !$stretch)} continue
        dict for {name figures} $predictions {
            set value [dict get $figures [dict get $row figure]]
            if {![meets $row $value]} {
                lappend result [list [dict get $row name] $name $value]
            }
        }
    }
    return $result
}

# The whole method. Lengths come from the gain step, the block is sized at
# those lengths, and the gain step runs again at the sized operating
# points until the lengths hold. Where L6 is a stretch choice and a binding
# row is missed, L6 then steps down one drawn length at a time, which
# trades gain for a smaller C1 and so for less current in M6.
proc ::nialsizer::method::size {design spec tables} {
    variable root
    variable length_passes
    variable mirrored
    set root $tables
    set mirrored [expr {[dict get $design input] eq "nmos"}]
    set corners [dict get $spec corners]
    set vds [estimated_vds $design $corners]
    set lengths {}
    set settled 0
    for {set pass 1} {$pass <= $length_passes && !$settled} {incr pass} {
        set step [gain_step $design $spec $corners $vds]
        set next {}
        dict for {role chosen} $step {
            dict set next $role [dict get $chosen l]
        }
        if {$next eq $lengths} {
            set settled 1
            break
        }
        set lengths $next
        set sized [size_at $design $spec $corners $lengths]
        set vds [role_vds [dict get $sized points]]
    }
    if {!$settled} {
        error "the gain step's lengths do not hold after $length_passes passes"
    }

    # TRADE OF L6
    set attempts [list [attempt $spec $sized]]
    if {![dict get $step cs met]} {
        set drawn [lreverse [::nialsizer::lut::axis [handle [lindex $corners 0] nfet] l]]
        foreach l $drawn {
            if {[llength [misses $spec [dict get $sized predictions]]] == 0} break
            if {$l >= [dict get $sized sizes lengths cs] - 1e-9} continue
            dict set lengths cs $l
            set sized [size_at $design $spec $corners $lengths]
            lappend attempts [attempt $spec $sized]
        }
    }

    set result [dict replace $sized gain_step $step attempts $attempts]
    check $design $corners result
    return $result
}

# L6 of one sizing with its worst current, worst gain and binding misses
proc ::nialsizer::method::attempt {spec sized} {
    set current {}
    set gain {}
    dict for {name figures} [dict get $sized predictions] {
        dict set current $name [dict get $figures current]
        dict set gain $name [dict get $figures dc_gain]
    }
    set high [worst $current greatest]
    set low [worst $gain least]
    return [dict create cs [dict get $sized sizes lengths cs] current [dict get $current $high] current_corner $high \
        gain [dict get $gain $low] gain_corner $low misses [llength [misses $spec [dict get $sized predictions]]]]
}

# CHECKS

# Step 13 and the checks of the method. Every device is saturated at vcm,
# and M5 also at both ends of the input range. MR keeps 0.15 V of
# overdrive at all three. The headroom of the other devices at the ends
# is reported, not checked.
proc ::nialsizer::method::check {design corners result_name} {
    variable least_overdrive
    upvar 1 $result_name result
    set sizes [dict get $result sizes]
    lassign [dict get $design input_range] low high
    foreach corner $corners {
        set name [dict get $corner name]
        set ends [dict create vcm [dict get $result points $name]]
        foreach {end vin} [list low $low high $high] {
            set op [at_corner $corner {loop_point $design $sizes $corner [level $corner $vin]}]
            dict set ends $end [at_corner $corner {with_resistor $sizes $corner $op}]
        }
        dict set result ends $name $ends
        dict for {end op} $ends {
            dict for {device values} [dict get $op devices] {
                if {$end ne "vcm" && $device ne "M5"} continue
                overdrive_check $name $end $device $values
            }
            resistor_check $name $end [dict get $op resistor] $least_overdrive
        }
    }
}

proc ::nialsizer::method::overdrive_check {corner end device values} {
    if {[dict get $values headroom] < 0} {
        error [format "corner %s: %s leaves saturation with the input at %s, VDS %.3f V against VDSAT %.3f V" \
            $corner $device $end [dict get $values vds] [dict get $values vdsat]]
    }
}

proc ::nialsizer::method::resistor_check {corner end resistor least} {
    if {[dict get $resistor overdrive] < $least} {
        error [format "corner %s: MR has %.3f V of overdrive with the input at %s, under the method's %g V" \
            $corner [dict get $resistor overdrive] $end $least]
    }
}
