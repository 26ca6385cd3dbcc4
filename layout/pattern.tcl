namespace eval pattern {}

# COUNT CHECKS

proc pattern::whole_count {what count multiple {noun "finger count"}} {
    if {![string is integer -strict $count] || $count <= 0} {
        error "$what: $noun '$count' is not a positive whole number"
    }
    if {$count % $multiple != 0} {
        error "$what: $noun $count is not a multiple of $multiple"
    }
}

# INPUT PAIR ROWS

# Two rows of fingers, ABBA repeated over BAAB repeated, each row carrying
# half of each side, with a dummy D at both ends of a row.
proc pattern::pair_rows {fingers_per_side} {
    pattern::whole_count "input pair" $fingers_per_side 4
    set top {D}
    set bottom {D}
    for {set i 0} {$i < $fingers_per_side / 4} {incr i} {
        lappend top A B B A
        lappend bottom B A A B
    }
    lappend top D
    lappend bottom D
    return [list $top $bottom]
}

# MIRROR LOAD ROW

proc pattern::load_row {fingers_per_side} {
    pattern::whole_count "mirror load" $fingers_per_side 2
    set row {D}
    for {set i 0} {$i < $fingers_per_side / 2} {incr i} {
        lappend row A B B A
    }
    lappend row D
    return $row
}

# SPREAD ROWS

# counts pairs each letter with its finger count. The fingers are dealt
# over the rows in turn, fewest-finger letter first, so that rows and
# shares differ by one finger at most. Along a row the letter with most
# fingers fills the gaps between the others, and every row ends on a
# dummy D at both sides.
proc pattern::spread {what counts rows} {
    pattern::whole_count $what $rows 1 "row count"
    set total 0
    foreach {letter count} $counts {
        pattern::whole_count "$what $letter" $count 1
        incr total $count
    }
    if {$rows > $total} {
        error "$what: $rows rows for $total fingers"
    }
    set order [lsort -stride 2 -index 1 -integer $counts]
    set filler [lindex $order end-1]

    set shares [lrepeat $rows {}]
    set dealt 0
    foreach {letter count} $order {
        for {set i 0} {$i < $count} {incr i} {
            set row [expr {$dealt % $rows}]
            set share [lindex $shares $row]
            dict incr share $letter
            lset shares $row $share
            incr dealt
        }
    }

    set result {}
    foreach share $shares {
        set length [tcl::mathop::+ {*}[dict values $share]]
        set cells [lrepeat $length $filler]
        set taken [lrepeat $length 0]
        dict for {letter count} $share {
            if {$letter eq $filler} continue
            for {set i 0} {$i < $count} {incr i} {
                set position [expr {int(($i + 0.5) * $length / $count)}]
                while {[lindex $taken $position]} {
                    set position [expr {($position + 1) % $length}]
                }
                lset cells $position $letter
                lset taken $position 1
            }
        }
        lappend result [list D {*}$cells D]
    }
    return $result
}
