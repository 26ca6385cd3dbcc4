package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] layout pattern.tcl]

# CENTROIDS

# Mean column and row of every finger of one side, dummies left out.
proc centroid {rows letter} {
    set x 0.0
    set y 0.0
    set count 0
    set row_index 0
    foreach row $rows {
        set column 0
        foreach cell $row {
            if {$cell eq $letter} {
                set x [expr {$x + $column}]
                set y [expr {$y + $row_index}]
                incr count
            }
            incr column
        }
        incr row_index
    }
    return [list $count [expr {$x / $count}] [expr {$y / $count}]]
}

# INPUT PAIR

test pair-eight {eight fingers a side give ABBA ABBA over BAAB BAAB} -body {
    pattern::pair_rows 8
} -result {{D A B B A A B B A D} {D B A A B B A A B D}}

test pair-common-centroid {both sides share one centroid at four, eight and twelve fingers} -body {
    set found {}
    foreach fingers {4 8 12} {
        set rows [pattern::pair_rows $fingers]
        lappend found [expr {[centroid $rows A] eq [centroid $rows B]}] [lindex [centroid $rows A] 0]
    }
    set found
} -result {1 4 1 8 1 12}

test pair-dummies {every row starts and ends on a dummy} -body {
    lmap row [pattern::pair_rows 12] {list [lindex $row 0] [lindex $row end] [llength $row]}
} -result {{D D 14} {D D 14}}

test pair-six {six fingers a side do not fill ABBA rows} -body {
    pattern::pair_rows 6
} -returnCodes error -result {input pair: finger count 6 is not a multiple of 4}

test pair-zero {no fingers is refused} -body {
    pattern::pair_rows 0
} -returnCodes error -result {input pair: finger count '0' is not a positive whole number}

test pair-garbled {a count that is not a number is refused} -body {
    pattern::pair_rows eight
} -returnCodes error -result {input pair: finger count 'eight' is not a positive whole number}

test pair-missing {an empty count is refused} -body {
    pattern::pair_rows {}
} -returnCodes error -result {input pair: finger count '' is not a positive whole number}

# MIRROR LOAD

test load-two {two fingers a side give D ABBA D} -body {
    pattern::load_row 2
} -result {D A B B A D}

test load-common-centroid {both sides share one centroid at two and six fingers} -body {
    lmap fingers {2 6} {
        set rows [list [pattern::load_row $fingers]]
        expr {[centroid $rows A] eq [centroid $rows B]}
    }
} -result {1 1}

test load-three {an odd count is refused} -body {
    pattern::load_row 3
} -returnCodes error -result {mirror load: finger count 3 is not a multiple of 2}

test load-fraction {a fraction is refused} -body {
    pattern::load_row 2.5
} -returnCodes error -result {mirror load: finger count '2.5' is not a positive whole number}

cleanupTests
