namespace eval ::nialsizer::method {
    # Loop gain sweep, points per decade from 1 kHz to 10 GHz
    variable sweep {1e3 1e10 40}
}

# CAPACITANCES

# Node 1 to ground: M6's gate, the drains of M2 and M4 with their
# junctions and overlaps, MR's share of its gate, and the wiring. M6's
# gate-drain overlap couples node 1 to OUT and is kept apart, with the
# wiring between the two. cc is the MIM array's, and the wiring from nz to
# OUT lies in parallel with it. Every node carries the wiring that the
# design's wiring file gives it.
proc ::nialsizer::method::capacitances {design corner cc op} {
    set d [dict get $op devices]
    set wiring [dict get $design wiring]
    set c1 [expr {[dict get $d M6 cgg] + [dict get $d M6 cgso] + [dict get $wiring node1]}]
    foreach name {M2 M4} {
        set c1 [expr {$c1 + [dict get $d $name cdd] + [dict get $d $name capbd] + [dict get $d $name cgdo]}]
    }
    set nz [dict get $wiring nz]
    if {[dict exists $op resistor]} {
        set c1 [expr {$c1 + [dict get $op resistor node1_c]}]
        set nz [expr {$nz + [dict get $op resistor nz_c]}]
    }
    set cgd6 [expr {[dict get $d M6 cgdo] + [dict get $wiring node1_out]}]
    set cc [expr {$cc + [dict get $wiring nz_out]}]

    # OUT carries the load, the drains of M6 and M7, and M1's gate. The tail
    # moves half as far as INN in the loop, so half of M1's gate to source
    # is counted. The bias node is quiet in the loop, so its coupling to
    # OUT loads OUT as M7's gate-drain overlap does.
    set cout [expr {[dict get $corner cload] + [dict get $d M6 cdd] + [dict get $d M6 capbd]
        + [dict get $d M7 cdd] + [dict get $d M7 capbd] + [dict get $d M7 cgdo]
        + ([dict get $d M1 cgg] + [dict get $d M1 cgso]) / 2.0 + [dict get $d M1 cgdo]
        + [dict get $wiring out] + [dict get $wiring bias_out]}]

    set mirror [expr {[dict get $d M3 cgg] + [dict get $d M3 cgso] + [dict get $d M3 cdd] + [dict get $d M3 capbd]
        + [dict get $d M4 cgg] + [dict get $d M4 cgso]
        + [dict get $d M1 cdd] + [dict get $d M1 capbd] + [dict get $d M1 cgdo] + [dict get $wiring mirror]}]

    # The tail node sees M2's gate, M5's drain and the drain junctions of
    # the pair, whose body is the tail.
    set tail [expr {[dict get $d M2 cgg] + [dict get $d M2 cgso] + [dict get $d M5 cdd] + [dict get $d M5 capbd]
        + [dict get $d M5 cgdo] + [dict get $d M1 capbd] + [dict get $d M2 capbd] + [dict get $wiring tail]}]

    # The bias node carries the gates of M5, M7 and M8 and M8's drain.
    # M7's gate-drain overlap joins it to OUT.
    set bias [expr {[dict get $d M8 cdd] + [dict get $d M8 capbd] + [dict get $d M8 cgdo] + [dict get $d M5 cgdo]
        + [dict get $wiring bias]}]
    foreach name {M5 M7 M8} {
        set bias [expr {$bias + [dict get $d $name cgg] + [dict get $d $name cgso]}]
    }
    return [dict create c1 $c1 cgd6 $cgd6 cout $cout mirror $mirror cc $cc nz $nz tail $tail \
        bias $bias cgd7 [expr {[dict get $d M7 cgdo] + [dict get $wiring bias_out]}]]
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
    if {$norm == 0} {
        error "the small-signal model is singular"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc ::nialsizer::method::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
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
#
# The mirror node hangs on the input alone, and nz on node 1 and OUT, so
# the four nodal equations are eliminated by hand down to OUT.
proc ::nialsizer::method::gain_at {e w} {
    dict with e {}

    # MIRROR NODE
    set mirror_v [cdiv [list [expr {$gm1 / 2.0}] [expr {-$w * $cdg1 / 2.0}]] [list [expr {$gm3 + $gmirror}] [expr {$w * $mirror}]]]

    # NZ AS A AT NODE 1 PLUS B AT OUT
    set nz_y [list $gr [expr {$w * ($cc + $nz)}]]
    set a [cdiv [list $gr 0.0] $nz_y]
    set b [cdiv [list 0.0 [expr {$w * $cc}]] $nz_y]

    # OUT: P AT NODE 1 PLUS Q AT OUT IS ZERO
    set p [csub [list $gm6 [expr {-$w * ($cgd6 + $cdg6)}]] [cmul [list 0.0 [expr {$w * $cc}]] $a]]
    set q [csub [list $gout [expr {$w * ($cout + $cc + $cgd6)}]] [cmul [list 0.0 [expr {$w * $cc}]] $b]]

    # NODE 1: S AT NODE 1 PLUS T AT OUT IS WHAT THE PAIR AND M4 GIVE
    set s [csub [list [expr {$g1 + $gr}] [expr {$w * ($c1 + $cgd6)}]] [cmul [list $gr 0.0] $a]]
    set t [csub [list 0.0 [expr {-$w * $cgd6}]] [cmul [list $gr 0.0] $b]]
    set given [csub [list [expr {-$gm2 / 2.0}] [expr {$w * $cdg2 / 2.0}]] [cmul [list $gm4 [expr {-$w * $cdg4}]] $mirror_v]]
    return [cdiv [cmul $given $p] [csub [cmul $t $p] [cmul $s $q]]]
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
