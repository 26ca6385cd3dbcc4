namespace eval pattern {}

# COUNT CHECKS

proc pattern::whole_count {what count multiple} {
    if {![string is integer -strict $count] || $count <= 0} {
        error "$what: finger count '$count' is not a positive whole number"
    }
    if {$count % $multiple != 0} {
        error "$what: finger count $count is not a multiple of $multiple"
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
