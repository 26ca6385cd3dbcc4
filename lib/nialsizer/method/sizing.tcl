namespace eval ::nialsizer::method {
    # Rule of the method
    variable p2_ratio 2.3

    # Predictions of the sizing under way by fingers of M5 and M7, VSD1 and
    # depth, and the command that takes the progress lines
    variable sized_blocks {}
    variable reporter {}

    # Candidates sized by the whole method in this process
    variable candidates 0

    # Limits by count
    variable sizing_rounds 8
    variable count_probes 30
    variable length_passes 4

    # VSD1 that sets the pair's density before any operating point
    variable first_vsd1 0.6

    # A probe that raises a current aims this far past the need that its
    # ratio gives, so that it lands on the meeting side.
    variable overshoot 1.01

    # A probe that raised a current by ceiling_step or more and brought its
    # ratio less than least_gain closer to one marks a ceiling. Smaller
    # steps are left out, since a step of two fingers can move MR's choice
    # and with it C1 by more than it moves gm6.
    variable least_gain 0.01
    variable ceiling_step 1.1

    # The later passes and the L6 trade have brought the worst current of a
    # first pass down 3.1 times, from 3314 to 1074 uA for the hand-chosen
    # opamp10 with the wiring of the single-column layout. A first pass
    # that misses a current row by ten times cannot come back.
    variable hopeless_current 10.0

    # The ratio of need to reach given to a block that holds p2 while no
    # MR fits it yet
    variable least_miss 1.001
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

# The figure meets the row's bounds. A negative figure under a lone max
# fails, since it meets the max only by its sign.
proc ::nialsizer::method::meets {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    if {[dict exists $row max] && ![dict exists $row min] && $value < 0} {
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

# SIZING

# Step 1. Cc is cc_ratio of the greatest load, in an even number of whole
# MIM units, so that the half_cc fault halves it exactly. A count given
# by hand in the design file must be even too, which the design file's
# reader holds.
proc ::nialsizer::method::cc_units {design corners} {
    variable root
    if {[dict exists $design cc_units]} {
        return [dict get $design cc_units]
    }
    set cload 0.0
    foreach corner $corners {
        set cload [expr {max($cload, [dict get $corner cload])}]
    }
    set unit [dict get [::nialsizer::lut::mim $root nom] c]
    return [even_nearest [expr {[dict get $design cc_ratio] * $cload / $unit}]]
}

# Steps 1 to 10 at fixed lengths. The tail current is the least that
# meets GBW and both slew edges at every corner with the design's margin,
# and the output current the least that holds p2 at 2.3 times gm1/Cc at
# every corner. More output current does not speed the rising edge, since
# it enlarges M6 and C1, so the edge is the tail's alone. Each current is
# solved down as well as up to within one step of its rule, with the
# other held, and the two are solved in turn until neither moves. The
# output current goes first, since the edge needs M7 to have something to
# charge OUT with.
proc ::nialsizer::method::size_at {design spec corners lengths {start {}}} {
    variable p2_ratio
    variable sizing_rounds
    variable first_vsd1
    set pi [expr {acos(-1)}]
    set first [lindex $corners 0]
    set margin [expr {1 + [dict get $design spec_margin]}]
    set gbw_target [expr {[dict get [required_row $spec gbw min] min] * $margin}]
    set slew_target [expr {[dict get [required_row $spec slew min] min] * $margin}]
    set ibias [dict get $design ibias]
    set gmid [dict get $design gmid]

    # STEP 1, CC IN WHOLE UNITS
    set base [dict create lengths $lengths cc [dict create units [cc_units $design $corners]]]
    set cc [cc_at $base $first]

    # STEP 10, THE BIAS DIODE
    set diode [at_corner $first {density $first pfet [dict get $lengths source] [dict get $gmid source] 1.0 1}]
    dict set base n8 [even_up [expr {$ibias / [dict get $diode id]}]]

    # STARTING CURRENTS, STEPS 2 TO 5
    if {$start ne ""} {
        lassign $start n5 n7
    } else {
        set gm1 [expr {2 * $pi * $gbw_target * 1e6 * $cc}]
        set i5 [expr {max(2 * $gm1 / [dict get $gmid input], $slew_target * 1e6 * $cc)}]
        set gm6 [expr {$p2_ratio * $gm1 * ([dict get $first cload] + $cc) / $cc}]
        set i7 [expr {$gm6 / [dict get $gmid cs]}]
        set n5 [even_up [expr {$i5 * [dict get $base n8] / $ibias}]]
        set n7 [even_up [expr {$i7 * [dict get $base n8] / $ibias}]]
    }

    set block [dict create design $design corners $corners base $base targets \
        [dict create gbw $gbw_target slew $slew_target p2_ratio $p2_ratio]]
    set vsd1 $first_vsd1
    variable sized_blocks {}
    set descents 0
    for {set round 1} {$round <= $sizing_rounds} {incr round} {
        progress [format "round %d at L6 %g um, M5 %d and M7 %d fingers" $round [dict get $lengths cs] $n5 $n7]
        set output [least_count [list [namespace current]::output_rule $block $n5 $vsd1] $n7 2 "the output current"]
        set next7 [lindex $output 0]
        set tail [least_count [list [namespace current]::tail_rule $block $next7 $vsd1] $n5 2 "the tail current"]
        set next5 [lindex $tail 0]
        set sized [sized_block $block $next5 $next7 $vsd1]
        set next_vsd1 [dict get $sized points [dict get $first name] devices M1 vds]
        set settled [expr {$next5 == $n5 && $next7 == $n7
            && [pair_fingers $block $next5 $next_vsd1] == [dict get $sized sizes fingers M1]}]
        set n5 $next5
        set n7 $next7
        set vsd1 $next_vsd1
        if {$settled} {
            set lower [lower_tail $block $n5 $n7 $vsd1]
            if {$lower ne ""} {
                lassign $lower n5 n7
                incr descents
                progress [format "a tail of M5 %d with M7 %d holds every rule, so the rounds go on from there" $n5 $n7]

                # Each descent takes two fingers off M5, so the rounds
                # start afresh without losing the bound by count.
                set round 0
                continue
            }
            if {[dict get $sized provisional]} {
                choose_resistor $design [dict get $sized sizes] $corners [dict get $sized points]
            }
            set sized [with_half_cc $design $corners $sized]
            return [dict merge $sized [dict create rounds $round descents $descents gbw_target $gbw_target \
                slew_target $slew_target binding [dict create tail $tail output $output]]]
        }
    }
    return -code error -errorcode {NIALSIZER SETTLE} "the tail and output currents do not settle in $sizing_rounds rounds"
}

# A tail one step smaller with its own least M7, where that pair holds the
# tail's rules too. Neither edge rises steadily with M7, since M6 and C1
# grow with it, so the rounds can settle on a pair of counts above a
# smaller pair that holds every rule.
proc ::nialsizer::method::lower_tail {block n5 n7 vsd1} {
    if {$n5 <= 2} {
        return ""
    }
    set lower [expr {$n5 - 2}]
    if {[catch {least_count [list [namespace current]::output_rule $block $lower $vsd1] $n7 2 "the output current"} output options]} {
        if {[lrange [dict get $options -errorcode] 0 1] eq {NIALSIZER CEILING}} {
            return ""
        }
        return -options $options $output
    }
    set n7_lower [lindex $output 0]
    if {[dict get [tail_rule $block $n7_lower $vsd1 $lower] ratio] > 1.0} {
        return ""
    }
    return [list $lower $n7_lower]
}

# The tail's rule at n5 fingers of M5: GBW and both edges against their
# targets, as the worst ratio of need to reach over the corners
proc ::nialsizer::method::tail_rule {block n7 vsd1 n5} {
    set sized [sized_block $block $n5 $n7 $vsd1]
    set targets [dict get $block targets]
    set worst {}
    dict for {corner figures} [dict get $sized predictions] {
        foreach {rule figure} {GBW gbw {falling edge} slew_fall {rising edge} slew_rise} {
            set target [dict get $targets [expr {$figure eq "gbw" ? "gbw" : "slew"}]]
            set ratio [expr {$target / [dict get $figures $figure]}]
            if {$worst eq "" || $ratio > [dict get $worst ratio]} {
                set worst [dict create ratio $ratio corner $corner rule $rule \
                    value [dict get $figures $figure] target $target]
            }
        }
    }
    progress [format "M5 %d fingers with M7 %d, %s %.3f of its need at %s" $n5 $n7 \
        [dict get $worst rule] [expr {1.0 / [dict get $worst ratio]}] [dict get $worst corner]]
    return $worst
}

# The output current's rule at n7 fingers of M7: p2 at 2.3 times gm1/Cc,
# as the worst ratio of need to reach over the corners. A block that holds
# p2 but that no MR fits yet counts as just short, so the count goes on up
# until gm6 lets MR into its window.
proc ::nialsizer::method::output_rule {block n5 vsd1 n7} {
    variable least_miss
    set sized [sized_block $block $n5 $n7 $vsd1 0]
    set target [dict get $block targets p2_ratio]
    set worst {}
    dict for {corner figures} [dict get $sized predictions] {
        set ratio [expr {$target / [dict get $figures p2_ratio]}]
        if {$worst eq "" || $ratio > [dict get $worst ratio]} {
            set worst [dict create ratio $ratio corner $corner rule p2 value [dict get $figures p2_ratio] \
                target $target fingers [dict get $sized sizes fingers M6]]
        }
    }
    if {[dict get $sized provisional] && [dict get $worst ratio] <= 1.0} {
        dict set worst ratio $least_miss
        dict set worst rule {MR window}
    }
    progress [format "M7 %d fingers with M5 %d, %s %.3f of its need at %s" $n7 $n5 \
        [dict get $worst rule] [expr {1.0 / [dict get $worst ratio]}] [dict get $worst corner]]
    return $worst
}

# The pair's fingers for the tail of n5 fingers, at the first corner's
# density with VSD1 at vsd1
proc ::nialsizer::method::pair_fingers {block n5 vsd1} {
    set design [dict get $block design]
    set first [lindex [dict get $block corners] 0]
    set i5 [expr {$n5 * [dict get $design ibias] / [dict get $block base n8]}]
    set pair [at_corner $first {density $first pfet [dict get $block base lengths input] [dict get $design gmid input] $vsd1}]
    return [four_up [expr {$i5 / 2.0 / [dict get $pair id]}]]
}

# Steps 7 to 9 and the predictions for n5 and n7 fingers, kept for the
# sizing under way. With whole unset only the operating points, MR and p2
# are predicted, which is all the output current's rule needs.
proc ::nialsizer::method::sized_block {block n5 n7 vsd1 {whole 1}} {
    variable sized_blocks
    foreach depth [expr {$whole ? {1} : {0 1}}] {
        if {[dict exists $sized_blocks [list $n5 $n7 $vsd1 $depth]]} {
            return [dict get $sized_blocks [list $n5 $n7 $vsd1 $depth]]
        }
    }
    set design [dict get $block design]
    set corners [dict get $block corners]
    set first [lindex $corners 0]
    set lengths [dict get $block base lengths]
    set gmid [dict get $design gmid]
    set n8 [dict get $block base n8]
    set i5 [expr {$n5 * [dict get $design ibias] / $n8}]
    set i7 [expr {$n7 * [dict get $design ibias] / $n8}]

    # STEP 7, WHOLE FINGERS
    set n1 [pair_fingers $block $n5 $vsd1]
    set vcm [level $first [dict get $design vcm]]
    set cs [at_corner $first {density $first nfet [dict get $lengths cs] [dict get $gmid cs] $vcm}]
    set n6 [even_up [expr {$i7 / [dict get $cs id]}]]

    # STEP 8, NODE 1 AT VGS6
    set vgs6 [dict get $cs vgs]
    set load [at_corner $first {finger_current $first nfet [dict get $lengths load] $vgs6 $vgs6}]
    set n3 [even_nearest [expr {$i5 / 2.0 / $load}]]

    set sizes [dict create lengths $lengths cc [dict get $block base cc] \
        fingers [dict create M1 $n1 M2 $n1 M3 $n3 M4 $n3 M5 $n5 M6 $n6 M7 $n7 M8 $n8]]
    set points {}
    foreach corner $corners {
        dict set points [dict get $corner name] [at_corner $corner {operating_point $design $sizes $corner [level $corner [dict get $design vcm]]}]
    }

    # STEP 9, MR
    set resistor [choose_resistor $design $sizes $corners $points 0]
    dict set sizes resistor [dict remove $resistor provisional]
    set predictions {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set points $name [with_resistor $sizes $corner [dict get $points $name]]
        if {$whole} {
            dict set predictions $name [at_corner $corner {figures $design $sizes $corner [dict get $points $name] 0}]
        } else {
            dict set predictions $name [at_corner $corner {second_pole_figures $design $sizes $corner [dict get $points $name]}]
        }
    }
    set sized [dict create sizes $sizes points $points predictions $predictions \
        provisional [dict exists $resistor provisional]]
    dict set sized_blocks [list $n5 $n7 $vsd1 $whole] $sized
    return $sized
}

# The least count, a multiple of step, at which measure finds its rule
# met. measure takes a count and gives the worst corner's ratio of need
# to reach, above one where the rule is missed, with the corner and rule
# that bind. Each probe jumps to where that ratio would reach one, down as
# well as up, and the gap between the greatest count known to miss and
# the least known to meet closes to one step. A probe that raised the
# count but brought the ratio hardly closer has met a ceiling that more
# fingers cannot pass, which fails naming the rule. The least count is
# returned with its figures, and the count one step below with its own,
# or 0 where the least count is the least there is.
proc ::nialsizer::method::least_count {measure count step what} {
    variable overshoot
    variable count_probes
    set missed 0
    set met ""
    set previous ""
    for {set probe 1} {$met eq "" || $met - $missed > $step} {incr probe} {
        if {$probe > $count_probes} {
            return -code error -errorcode {NIALSIZER SETTLE} [format "%s finds no least count in %d probes, the last at %d fingers missing the %s at %s" \
                $what $count_probes $previous_count [dict get $result rule] [dict get $result corner]]
        }
        set result [{*}$measure $count]
        set previous_count $count
        set ratio [dict get $result ratio]
        if {![::nialsizer::finite $ratio] || $ratio <= 0} {
            error "$what: the ratio of need to reach at $count fingers is '$ratio'"
        }
        if {$ratio <= 1.0} {
            set met $count
            set kept $result
        } else {
            if {$count > $missed && ($met eq "" || $count < $met)} {
                set missed $count
                set short $result
            }
            if {$previous ne "" && [at_ceiling $previous $count $ratio]} {
                return -code error -errorcode [list NIALSIZER CEILING $result] [ceiling_message $what $count $result]
            }
        }
        # NEXT PROBE
        # The ratio falls with the count as a power of it, whose exponent
        # the last two probes give, or as its inverse before there are two.
        set power -1.0
        if {$previous ne "" && [lindex $previous 0] != $count && [lindex $previous 1] != $ratio} {
            set fitted [expr {log($ratio / [lindex $previous 1]) / log(double($count) / [lindex $previous 0])}]
            if {$fitted < -0.05} {
                set power $fitted
            }
        }
        set previous [list $count $ratio]
        set need [expr {$count * $ratio ** (-1.0 / $power)}]
        set guess [expr {$step * int(ceil($need * ($ratio > 1.0 ? $overshoot : 1.0) / $step - 1e-9))}]
        if {$guess == $count} {
            set guess [expr {$ratio > 1.0 ? $count + $step : $count - $step}]
        }
        set floor [expr {$missed + $step}]
        if {$guess < $floor} {
            set guess $floor
        }
        if {$met ne "" && $guess >= $met} {
            set guess [expr {$missed + $step * max(1, ($met - $missed) / $step / 2)}]
        }
        set count $guess
    }
    if {$missed == 0} {
        set short {}
    }
    return [list $met $kept $missed $short]
}

# Whether a probe at count that missed with ratio, after the probe
# previous (its count and ratio), shows a ceiling
proc ::nialsizer::method::at_ceiling {previous count ratio} {
    variable least_gain
    variable ceiling_step
    lassign $previous last_count last_ratio
    return [expr {$count >= $last_count * $ceiling_step && $ratio > $last_ratio * (1 - $least_gain)}]
}

proc ::nialsizer::method::ceiling_message {what count result} {
    dict with result {}
    if {$rule eq "p2"} {
        return [format "p2 cannot be held at %g times gm1/Cc at corner %s: the ratio stops near %.3f with %d M6 fingers, as C1 grows with M6" \
            $target $corner $value $fingers]
    }
    return [format "%s cannot meet the %s at corner %s: %.4g against %.4g with %d fingers of M5" \
        $what $rule $corner $value $target $count]
}

# The worst corner's value of a figure, its least or its greatest
proc ::nialsizer::method::worst_figure {predictions figure sense} {
    set values {}
    dict for {name figures} $predictions {
        dict set values $name [dict get $figures $figure]
    }
    return [dict get $values [worst $values $sense]]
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

proc ::nialsizer::method::progress {text} {
    variable reporter
    if {$reporter ne ""} {
        {*}$reporter $text
    }
}

# The whole method. Lengths come from the gain step, the block is sized at
# those lengths, and the gain step runs again at the sized operating
# points until the lengths hold. Where p2 cannot be held because C1 grows
# with M6 faster than gm6, or MR's window cannot be held beside the C1 of
# a long M6, L6 steps down one length and the method starts again below
# it. Where L6 is a stretch choice and a binding row is missed, L6 then
# steps down one length at a time, which trades gain for a smaller C1 and
# so for less current in M6.
proc ::nialsizer::method::size {design spec tables} {
    if {[catch {sized_design $design $spec $tables} result options]} {
        set code [dict get $options -errorcode]
        if {[dict exists $design path] && [lrange $code 0 1] in {{NIALSIZER GRID} {NIALSIZER SETTLE}}} {
            return -code error -errorcode $code [format \
                "design file %s: %s. The likely cause is its gm/ID (key gmid, %s) or its input levels (keys vcm and input_range)" \
                [dict get $design path] $result [dict get $design gmid]]
        }
        return -options $options $result
    }
    return $result
}

# The method of size, whose bias errors size names by their keys
proc ::nialsizer::method::sized_design {design spec tables} {
    variable root
    variable mirrored
    variable candidates
    incr candidates
    set root $tables
    set mirrored [expr {[dict get $design input] eq "nmos"}]
    check_cells $design
    set corners [dict get $spec corners]
    set drawn [::nialsizer::lut::axis [handle [lindex $corners 0] nfet] l]
    set tried {}
    while 1 {
        if {![catch {sized_lengths $design $spec $corners} outcome options]} break
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] ne {NIALSIZER L6}} {
            return -options $options $outcome
        }
        set l6 [lindex $code 2]
        lappend tried $outcome
        set next ""
        foreach l [drawable $drawn [expr {$mirrored ? "pfet" : "nfet"}] [expr {$l6 - 1e-6}]] {
            if {$l < $l6 - 1e-9} {
                set next $l
            }
        }
        if {$next eq ""} {
            return -code error -errorcode {NIALSIZER P2} \
                "no L6 down to the shortest drawn length can be sized: [join $tried {; }]"
        }
        progress [format "L6 steps down to %g um, since %s" $next $outcome]
        dict set design longest cs $next
    }
    lassign $outcome sized step

    # TRADE OF L6
    # Where no shorter L6 meets every binding row, the sizing that misses
    # fewest rows is kept, and of those the one of least current. The trade
    # and MR take only lengths that layout/cells can draw.
    set attempts [list [attempt $spec $sized]]
    set kept $sized
    if {![dict get $step cs met]} {
        set lengths [dict get $sized sizes lengths]
        foreach l [lreverse $drawn] {
            if {[dict get [lindex $attempts end] misses] == 0} break
            if {$l >= [dict get $sized sizes lengths cs] - 1e-9} continue
            if {![::nialsizer::kit::has_cells [expr {$mirrored ? "pfet" : "nfet"}] $l]} continue
            dict set lengths cs $l
            progress [format "a binding row is missed, L6 steps down to %g um" $l]
            set sized [size_at $design $spec $corners $lengths [start_counts $sized]]
            lappend attempts [attempt $spec $sized]
            if {[better [lindex $attempts end] [attempt $spec $kept]]} {
                set kept $sized
            }
        }
    }
    set sized $kept

    set result [dict replace $sized gain_step $step attempts $attempts]
    progress "step 13 at both ends of the input range"
    check $design $corners result
    if {[dict exists $spec crossings]} {
        progress "MR's overdrive at the crossings"
        check_crossings $design [dict get $spec crossings] result
    }
    return $result
}

# The gain step and the sizing at its lengths, repeated until the lengths
# hold. Where M6 grows with L6 past what p2 or MR's window allow, it fails
# with the error code NIALSIZER L6 and L6, so that a shorter L6 is tried.
proc ::nialsizer::method::sized_lengths {design spec corners} {
    variable length_passes
    set vds [estimated_vds $design $corners]
    set lengths {}
    set start {}
    for {set pass 1} {$pass <= $length_passes} {incr pass} {
        set step [gain_step $design $spec $corners $vds]
        set next {}
        dict for {role chosen} $step {
            dict set next $role [dict get $chosen l]
        }
        if {$next eq $lengths} {
            return [list $sized $step]
        }
        set lengths $next
        progress [format "lengths of the gain step, pass %d: %s" $pass $lengths]
        if {[catch {size_at $design $spec $corners $lengths $start} sized options]} {
            set code [dict get $options -errorcode]
            if {($code eq {NIALSIZER MR} || ([lrange $code 0 1] eq {NIALSIZER CEILING} && [dict get [lindex $code 2] rule] eq "p2"))} {
                return -code error -errorcode [list NIALSIZER L6 [dict get $lengths cs]] \
                    "with L6 [format %g [dict get $lengths cs]] um $sized"
            }
            return -options $options $sized
        }
        if {$pass == 1 && !([dict exists $design study] && [dict get $design study])} {
            hopeless $spec $sized
        }
        set start [start_counts $sized]
        set vds [role_vds [dict get $sized points]]
    }
    return -code error -errorcode {NIALSIZER LENGTH} "the gain step's lengths do not hold after $length_passes passes"
}

# Fails where the first pass draws hopeless_current times a binding
# current row's max at some corner, naming the row.
proc ::nialsizer::method::hopeless {spec sized} {
    variable hopeless_current
    foreach row [dict get $spec rows] {
        if {[dict get $row figure] ne "current" || [dict get $row stretch] || [dict get $row samples] > 0} continue
        if {![dict exists $row max]} continue
        set max [dict get $row max]
        dict for {corner figures} [dict get $sized predictions] {
            if {$corner ni [dict get $row corners]} continue
            set current [dict get $figures current]
            if {$current > $hopeless_current * $max} {
                return -code error -errorcode {NIALSIZER HOPELESS} [format \
                    "row %s: the first pass draws %.4g uA at %s, more than %g times its max of %g uA, which the later passes cannot bring back" \
                    [dict get $row name] $current $corner $hopeless_current $max]
            }
        }
    }
}

# Fingers of M5 and M7 of a sizing, where the next one starts
proc ::nialsizer::method::start_counts {sized} {
    return [list [dict get $sized sizes fingers M5] [dict get $sized sizes fingers M7]]
}

# Whether one attempt of the L6 trade is better than another: fewer
# binding misses, then less current
proc ::nialsizer::method::better {attempt other} {
    if {[dict get $attempt misses] != [dict get $other misses]} {
        return [expr {[dict get $attempt misses] < [dict get $other misses]}]
    }
    return [expr {[dict get $attempt current] < [dict get $other current]}]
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
