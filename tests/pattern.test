package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout pattern.tcl]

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

# SPREAD ROWS

# Fingers of each letter over all rows, dummies left out.
proc tally {rows} {
    set counts {}
    foreach cell [concat {*}$rows] {
        if {$cell ne "D"} {
            dict incr counts $cell
        }
    }
    return [lsort -stride 2 $counts]
}

# Fingers of one letter in each row.
proc shares {rows letter} {
    lmap row $rows {llength [lsearch -all $row $letter]}
}

proc range {values} {
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

test spread-counts {every letter keeps its count over all rows} -body {
    list [tally [pattern::spread sources {A 14 B 164 C 6} 3]] [tally [pattern::spread cs {A 30} 1]]
} -result {{A 14 B 164 C 6} {A 30}}

test spread-dummies {every row starts and ends on its only two dummies} -body {
    lmap row [pattern::spread sources {A 14 B 164 C 6} 3] {
        list [lindex $row 0] [lindex $row end] [llength [lsearch -all $row D]]
    }
} -result {{D D 2} {D D 2} {D D 2}}

test spread-lengths {rows differ in length by one finger at most} -body {
    lmap {counts rows} {{A 14 B 164 C 6} 3 {A 7 B 20 C 5} 4 {A 2 B 5} 3} {
        expr {[range [lmap row [pattern::spread sources $counts $rows] {llength $row}]] <= 1}
    }
} -result {1 1 1}

test spread-minority-shares {a minority's fingers split over the rows as evenly as they can} -body {
    set rows [pattern::spread sources {A 14 B 164 C 6} 3]
    set four [pattern::spread sources {A 7 B 20 C 5} 4]
    lmap shares [list [shares $rows A] [shares $rows C] [shares $four A] [shares $four C]] {
        expr {[range $shares] <= 1}
    }
} -result {1 1 1 1}

# A row given more minority fingers than places makes the spread loop
# forever, so it runs in a child interpreter with a command limit.
test spread-one-each {one finger of each of three devices gives one finger a row} -body {
    set child [interp create]
    $child eval [list source [file join $root layout pattern.tcl]]
    interp limit $child commands -value [expr {[$child eval info cmdcount] + 100000}]
    set rows [$child eval {pattern::spread sources {A 1 B 1 C 1} 3}]
    list [tally $rows] [lmap row $rows {llength $row}]
} -cleanup {
    interp delete $child
} -result {{A 1 B 1 C 1} {3 3 3}}

test spread-zero-rows {no rows are refused} -body {
    pattern::spread sources {A 14 B 164 C 6} 0
} -returnCodes error -result {sources: row count '0' is not a positive whole number}

test spread-too-many-rows {more rows than fingers are refused} -body {
    pattern::spread sources {A 1 B 1} 3
} -returnCodes error -result {sources: 3 rows for 2 fingers}

test spread-garbled {a count that is not a number is refused} -body {
    pattern::spread sources {A 14 B many} 3
} -returnCodes error -result {sources B: finger count 'many' is not a positive whole number}

cleanupTests
