namespace eval ::nialsizer::method {
    # Slew integration, steps inside the 10 to 50 % window and in all
    variable window_steps 40
    variable most_steps 20000
}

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

    # The three charge balances, solved by Cramer's rule
    set a11 [expr {$c1 + $cx}]
    set a12 [expr {-($cx + $ct)}]
    set a21 [expr {-$cx}]
    set a22 [expr {$co + $cx}]
    set a33 [expr {$cb + $cgd7}]
    set det [expr {$a11 * ($a22 * $a33 - $cgd7 * $cgd7) - $a12 * $a21 * $a33}]
    if {$det == 0} {
        error "the slew model is singular"
    }
    set b1 $into_node1
    set b2 $into_out
    set b3 $out_of_bias
    return [list \
        [expr {($b1 * ($a22 * $a33 - $cgd7 * $cgd7) - $a12 * ($b2 * $a33 - $cgd7 * $b3)) / $det}] \
        [expr {($a11 * ($b2 * $a33 - $cgd7 * $b3) - $b1 * $a21 * $a33) / $det}] \
        [expr {($a11 * ($a22 * $b3 - $b2 * $cgd7) - $a12 * $a21 * $b3 + $b1 * $a21 * $cgd7) / $det}]]
}
