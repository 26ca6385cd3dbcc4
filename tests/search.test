package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer

set cases [file join $root tests cases search]
set scratch [file join $root build tests search]
file mkdir $scratch

proc refused {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# A copy of the case search.tcl with one line replaced, read as a design
# A case's design text with its file keys made whole, for a copy that
# stands in another folder
proc anchored {text folder} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^set (spec|point|wiring) (\S+)$} $line -> key value] && [file pathtype $value] eq "relative"} {
            set line "set $key [file normalize [file join $folder $value]]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc changed {name pattern replacement} {
    global cases scratch
    set channel [open [file join $cases search.tcl]]
    set text [anchored [read $channel] $cases]
    close $channel
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "the pattern $pattern is not in the case"
    }
    set path [file join $scratch $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc case_grid {} {
    global cases
    return [::nialsizer::search::grid [::nialsizer::design::read [file join $cases search.tcl] 0]]
}

# GRID

test search-grid-opamp10 {the grid of opamp10 holds the product of its lists, in rising order} -body {
    set design [::nialsizer::design::read [file join $root designs opamp10.tcl] 0]
    set grid [::nialsizer::search::grid $design]
    set product 1
    foreach {name values} [::nialsizer::search::dimensions $grid] {
        set product [expr {$product * [llength $values]}]
        if {$values ne [lsort -real $values]} {
            error "$name is not in rising order"
        }
    }
    expr {$product == [::nialsizer::search::size_of $grid] && $product > 1}
} -result 1

test search-grid-missing {a design file without a search key fails, naming it} -body {
    refused {::nialsizer::search::grid [::nialsizer::design::read [file join $cases no_search.tcl] 0]}
} -match glob -result {design file */no_search.tcl has no search key, and nial-sizer search needs its grid}

test search-grid-no-gmid {a search key without its gm/ID lists fails} -body {
    refused {::nialsizer::search::grid [::nialsizer::design::read [changed no_gmid {^    gmid .*$} {}] 0]}
} -match glob -result {design file */no_gmid.tcl: search needs cc_units, gmid and longest, each as lists}

test search-grid-garbled {a search key that is no dict fails} -body {
    refused {::nialsizer::search::grid [::nialsizer::design::read [changed garbled {^    cc_units .*$} {    cc_units}] 0]}
} -match glob -result {design file */garbled.tcl: search needs cc_units, gmid and longest, each as lists}

test search-grid-role {a gm/ID list without a role fails, naming the roles} -body {
    refused {::nialsizer::search::grid [::nialsizer::design::read [changed role {^    gmid .*$} {    gmid {input 8 load 9 cs 13}}] 0]}
} -match glob -result {design file */role.tcl: search gmid needs a list for each of input, load, cs, source}

test search-grid-odd-units {an odd count of MIM units fails (review R25)} -body {
    refused {::nialsizer::search::grid [::nialsizer::design::read [changed odd {^    cc_units .*$} {    cc_units {8 9}}] 0]}
} -match glob -result {design file */odd.tcl: search cc_units holds '9', not an even whole number of MIM units}

test search-grid-not-number {a gm/ID that is no number fails} -body {
    refused {::nialsizer::search::grid [::nialsizer::design::read [changed word {^    gmid .*$} {    gmid {input {8 eight} load 9 cs 13 source 8}}] 0]}
} -match glob -result {design file */word.tcl: search gmid input holds 'eight', not a positive number}

test search-grid-empty {an empty list fails} -body {
    refused {::nialsizer::search::grid [::nialsizer::design::read [changed empty {^    gmid .*$} {    gmid {input {} load 9 cs 13 source 8}}] 0]}
} -match glob -result {design file */empty.tcl: search gmid input needs a list of one value or more}

test search-grid-twice {a value given twice fails} -body {
    refused {::nialsizer::search::grid [::nialsizer::design::read [changed twice {^    cc_units .*$} {    cc_units {8 10 8}}] 0]}
} -match glob -result {design file */twice.tcl: search cc_units holds a value twice}

test search-grid-no-cells {a length without a finger and dummy cell fails, naming review R24} -body {
    refused {::nialsizer::search::grid [::nialsizer::design::read [changed cells {^    longest .*$} {    longest {input 1.5 load {1 1.2} cs 0.5 source 1.5}}] 0]}
} -match glob -result {design file */cells.tcl: search longest load holds 1.2 um, which has no finger and dummy cell of the nfet in layout/cells (review R24)}

test search-grid-objective {an objective other than current or gain fails} -body {
    refused {::nialsizer::design::read [changed objective {^set objective .*$} {set objective area}] 0}
} -match glob -result {design file */objective.tcl: objective 'area' is neither current nor gain}

# POINTS AND SAMPLES

test search-point-ends {the first and last index give the first and last value of every list, the tail with the source} -body {
    set grid [case_grid]
    set last [expr {[::nialsizer::search::size_of $grid] - 1}]
    list [::nialsizer::search::point $grid 0] [::nialsizer::search::point $grid $last]
} -result {{cc_units 8 gmid {input 8 load 9 cs 13 source 8 tail 8} longest {input 1.5 load 1 cs 0.5 source 1.5}} {cc_units 10 gmid {input 8 load 9 cs 13 source 8 tail 8} longest {input 1.5 load 4 cs 0.5 source 1.5}}}

test search-point-past {an index past the grid fails} -body {
    set grid [case_grid]
    refused {::nialsizer::search::point $grid [::nialsizer::search::size_of $grid]}
} -result {grid point 4 is past the grid's 4 points}

test search-visit-all {every point is visited in order where no sample is asked} -body {
    ::nialsizer::search::visited [case_grid] all 1
} -result {0 1 2 3}

test search-sample-seed {a fixed seed gives the same sample twice, and another seed another sample} -body {
    set design [::nialsizer::design::read [file join $root designs opamp10.tcl] 0]
    set grid [::nialsizer::search::grid $design]
    set first [::nialsizer::search::visited $grid 40 5]
    set again [::nialsizer::search::visited $grid 40 5]
    set other [::nialsizer::search::visited $grid 40 6]
    list [expr {$first eq $again}] [expr {$first ne $other}] [llength [lsort -unique -integer $first]] \
        [expr {[lindex $first end] < [::nialsizer::search::size_of $grid]}]
} -result {1 1 40 1}

test search-sample-whole {a sample as large as the grid fails} -body {
    refused {::nialsizer::search::visited [case_grid] 4 1}
} -result {a sample of 4 points is not smaller than the grid's 4, visit every point instead}

test search-sample-garbled {a sample count or seed that is no whole number fails} -body {
    list [refused {::nialsizer::search::visited [case_grid] 2.5 1}] [refused {::nialsizer::search::visited [case_grid] 2 one}]
} -result {{a sample of '2.5' points is not a positive whole number} {seed 'one' is not a whole number}}

# MARGINS

# Predictions at two corners of the opamp10 limits file, with every row
# at its limit plus the margin and a little, and one figure changed
proc predictions {{corner {}} {figure {}} {value {}}} {
    set figures {gbw 11.2 phase_margin 66.5 slew 11.1 slew_rise 11.1 slew_fall 20 current 700 dc_gain 57}
    set result [dict create tt $figures fs_hot_high $figures]
    if {$corner ne ""} {
        dict set result $corner $figure $value
    }
    return $result
}

proc opamp10_spec {} {
    global root
    set spec [::nialsizer::design::specification [file join $root signoff opamp10.limits.toml]]
    set rows {}
    foreach row [dict get $spec rows] {
        dict set row corners {tt fs_hot_high}
        lappend rows $row
    }
    return [dict replace $spec rows $rows]
}

test search-margin-current {720 uA meets the current row of 800 uA by 10 %, 720.1 uA misses} -body {
    set design {spec_margin 0.1}
    list [dict get [::nialsizer::search::judged $design [opamp10_spec] [predictions fs_hot_high current 719.9]] status] \
        [dict get [::nialsizer::search::judged $design [opamp10_spec] [predictions fs_hot_high current 720.1]] rule]
} -result {met {row current short of the spec margin}}

test search-margin-min {a phase margin just over 66 degrees meets the row of 60 by 10 %, just under misses} -body {
    set design {spec_margin 0.1}
    list [dict get [::nialsizer::search::judged $design [opamp10_spec] [predictions tt phase_margin 66.01]] status] \
        [dict get [::nialsizer::search::judged $design [opamp10_spec] [predictions tt phase_margin 65.99]] rule]
} -result {met {row phase_margin short of the spec margin}}

test search-margin-worst-corner {the margin is the worse corner's, in either order} -body {
    set spec [opamp10_spec]
    set one [predictions tt gbw 10.5]
    set two [dict create fs_hot_high [dict get $one fs_hot_high] tt [dict get $one tt]]
    list [format %.3f [dict get [::nialsizer::search::margins $spec $one] gbw]] \
        [format %.3f [dict get [::nialsizer::search::margins $spec $two] gbw]]
} -result {0.050 0.050}

test search-margin-worst-figures {the worst current is the greatest and the worst gain the least, in either order} -body {
    set one [predictions tt current 650]
    dict set one fs_hot_high dc_gain 55
    set two [dict create fs_hot_high [dict get $one fs_hot_high] tt [dict get $one tt]]
    set design {spec_margin 0.1}
    lmap predictions [list $one $two] {
        set judged [::nialsizer::search::judged $design [opamp10_spec] $predictions]
        list [dict get $judged current] [dict get $judged dc_gain]
    }
} -result {{700 55} {700 55}}

test search-margin-garbled {a prediction that is no number fails, naming the row and corner} -body {
    refused {::nialsizer::search::margins [opamp10_spec] [predictions tt slew nan]}
} -result {row slew: the prediction at corner tt is 'nan', not a number}

test search-margin-missing {a corner without a prediction fails} -body {
    refused {::nialsizer::search::margins [opamp10_spec] [dict create tt [dict get [predictions] tt]]}
} -result {row gbw: no prediction at corner fs_hot_high}

# PICKS

proc candidate {index current gain {status met}} {
    dict create index $index current $current dc_gain $gain status $status
}

test search-keep-current {the least current is kept, in either order} -body {
    set a [candidate 3 600 57]
    set b [candidate 5 580 56]
    list [dict get [::nialsizer::search::keep current [list $a $b]] index] \
        [dict get [::nialsizer::search::keep current [list $b $a]] index]
} -result {5 5}

test search-keep-gain {the highest gain is kept, in either order} -body {
    set a [candidate 3 600 57]
    set b [candidate 5 580 56]
    list [dict get [::nialsizer::search::keep gain [list $a $b]] index] \
        [dict get [::nialsizer::search::keep gain [list $b $a]] index]
} -result {3 3}

test search-keep-ties {ties go to the other figure, then to the lower index, in either order} -body {
    set a [candidate 7 600 57]
    set b [candidate 2 600 58]
    set c [candidate 9 620 58]
    set d [candidate 4 620 58]
    list [dict get [::nialsizer::search::keep current [list $a $b]] index] \
        [dict get [::nialsizer::search::keep current [list $b $a]] index] \
        [dict get [::nialsizer::search::keep gain [list $b $c]] index] \
        [dict get [::nialsizer::search::keep gain [list $c $b]] index] \
        [dict get [::nialsizer::search::keep gain [list $c $d]] index] \
        [dict get [::nialsizer::search::keep gain [list $d $c]] index]
} -result {2 2 2 2 4 4}

test search-keep-refused {a refused candidate is never kept, however little it draws} -body {
    set a [candidate 1 300 70 refused]
    dict set a rule {row phase_margin short of the spec margin}
    dict get [::nialsizer::search::keep current [list $a [candidate 2 600 57]]] index
} -result 2

# A grid of six candidates whose figures are written here by hand. Of
# those that meet every row, grid point 2 draws least (640 uA) and grid
# point 4 has the most gain (59.5 dB). Grid point 1 draws less but misses
# the phase margin, and grid point 5 has more gain but draws 760 uA. The
# front leaves out grid point 0, which grid point 3 beats on both.
test search-keep-hand-grid {on a grid judged by hand, each objective keeps its own point} -body {
    set spec [opamp10_spec]
    set design {spec_margin 0.1}
    set results {}
    foreach {index current gain phase} {0 700 57 70 1 600 58 62 2 640 56 68 3 690 59 67 4 710 59.5 70 5 760 61 70} {
        set predictions [predictions fs_hot_high current $current]
        dict set predictions tt current [expr {$current - 50}]
        dict set predictions tt dc_gain $gain
        dict set predictions fs_hot_high dc_gain [expr {$gain + 1}]
        dict set predictions tt phase_margin $phase
        lappend results [dict merge [::nialsizer::search::judged $design $spec $predictions] [dict create index $index]]
    }
    list [dict get [::nialsizer::search::keep current $results] index] \
        [dict get [::nialsizer::search::keep gain $results] index] \
        [dict get [::nialsizer::search::keep current [lreverse $results]] index] \
        [dict get [::nialsizer::search::keep gain [lreverse $results]] index] \
        [lmap point [::nialsizer::search::front $results] {dict get $point index}] \
        [lmap point [::nialsizer::search::front [lreverse $results]] {dict get $point index}]
} -result {2 4 2 4 {2 3 4} {2 3 4}}

test search-none-meets {a grid where no candidate meets the rows fails, naming the rule that refused most, in either order} -body {
    set results {}
    foreach {index rule} {0 {row current short of the spec margin} 1 {step 4} 2 {row current short of the spec margin} 3 {step 6}} {
        lappend results [dict create index $index status refused rule $rule]
    }
    list [refused {::nialsizer::search::keep current $results}] [refused {::nialsizer::search::keep gain [lreverse $results]}]
} -result {{no candidate of 4 meets every binding row by the spec margin, and most, 2, were refused by row current short of the spec margin} {no candidate of 4 meets every binding row by the spec margin, and most, 2, were refused by row current short of the spec margin}}

test search-refusal-ties {refusals of equal count are listed by rule name, in either order} -body {
    set results [list [dict create index 0 status refused rule b] [dict create index 1 status refused rule a]]
    list [::nialsizer::search::refusals $results] [::nialsizer::search::refusals [lreverse $results]]
} -result {{{a 1} {b 1}} {{a 1} {b 1}}}

test search-rule-of {an error code of the method names its rule, any other is unclassified} -body {
    list [::nialsizer::search::rule_of {NIALSIZER SATURATION}] [::nialsizer::search::rule_of {NIALSIZER P2}] \
        [::nialsizer::search::rule_of NONE] [::nialsizer::search::rule_of {TCL LOOKUP DICT x}]
} -result {{step 13, a device out of saturation} {steps 4 and 9, p2 at 2.3 times gm1/Cc or MR's window at every L6} {unclassified error} {unclassified error}}

# WORKERS

# The case's grid differs only in Cc and in the load's longest length.
# The gain step takes the load at 1 um under either cap, so each Cc is
# sized once.
test search-run-case {two workers size the case's grid once for each pair of the same lengths} -body {
    set path [file join $cases search.tcl]
    set design [::nialsizer::design::read $path 0]
    set spec [::nialsizer::design::specification [file join $root [dict get $design spec]]]
    set grid [::nialsizer::search::grid $design]
    set lines {}
    set results [::nialsizer::search::run $path $design $spec [file join $root build lut] $grid {0 1 2 3} \
        [file join $scratch run] 2 [list lappend ::search_lines]]
    set kept [::nialsizer::search::keep current $results]
    list [lmap result $results {dict get $result sized_as}] [llength $::search_lines] \
        [lindex $::search_lines end] [dict get $kept index] \
        [expr {[dict get $kept current] < [dict get [lindex $results 2] current]}]
} -cleanup {
    unset -nocomplain ::search_lines
} -result {{0 0 2 2} 2 {4 of 4 candidates done, 2 sized, 4 meet every row} 0 1}

test search-run-worker-ends {a worker that ends before it answers fails the search} -body {
    set design [::nialsizer::design::read [file join $cases search.tcl] 0]
    set spec [::nialsizer::design::specification [file join $root [dict get $design spec]]]
    set grid [::nialsizer::search::grid $design]
    refused {::nialsizer::search::run [file join $scratch no_design.tcl] $design $spec [file join $root build lut] \
        $grid {0 2} [file join $scratch ends] 1}
} -match glob -result {a search worker ended while it sized grid point 0, and its errors are in */ends/worker_1/errors.txt}

# A stand-in worker that runs a script, which prints an answer or not,
# and ends, so that each answer can be given to the reader of answers
proc answered {script index} {
    set channel [open |[list [info nameofexecutable] << $script] r]
    set ::nialsizer::search::pending($channel) $index
    set ::nialsizer::search::answers {}
    while {[info exists ::nialsizer::search::pending($channel)]} {
        ::nialsizer::search::answer $channel
    }
    close $channel
    return [lmap answer $::nialsizer::search::answers {lrange $answer 1 end}]
}

test search-answer-right {an answer for the point given is taken with its result} -body {
    answered {puts {3 {status met current 500}}} 3
} -result {{3 {status met current 500}}}

test search-answer-wrong-point {an answer for another point fails the worker} -body {
    answered {puts {7 {status met}}} 3
} -result {{ended {a search worker answered '7 {status met}', not the point it was given}}}

test search-answer-garbled {an answer that is no list fails the worker} -body {
    lassign [lindex [answered {puts "3 \{status"} 3] 0] what message
    return "$what: $message"
} -match glob -result {ended: a search worker answered '3 ?status', not the point it was given}

test search-answer-none {a worker that ends without an answer fails the search} -body {
    answered exit 3
} -result {{ended {a search worker ended while it sized grid point 3}}}

test search-run-jobs {a count of workers that is no positive whole number fails} -body {
    refused {::nialsizer::search::run x {} {} {} {} {} {} 0}
} -result {-j '0' is not a positive whole number of workers}

# POINT FILE

test search-point-file {the point file gives size its choices and the search's record} -body {
    set path [file join $scratch written.point.tcl]
    set design [::nialsizer::design::read [file join $cases search.tcl] 0]
    dict set design point $path
    set grid [case_grid]
    set results {}
    foreach {index current gain} {0 600 57 1 600 57 2 650 58 3 650 58} {
        lappend results [dict create index $index sized_as [expr {$index / 2 * 2}] status met current $current \
            dc_gain $gain phase_margin 70 margins {gbw 0.2} choices [::nialsizer::search::point $grid $index]]
    }
    ::nialsizer::search::point_file $path $design $grid all none abc1234 2 $results \
        [::nialsizer::search::keep current $results] [::nialsizer::search::keep gain $results]
    set written [::nialsizer::design::settings point $path $::nialsizer::design::point_keys]
    list [dict get $written cc_units] [dict get $written longest load] [dict get $written chosen sized] \
        [dict get $written chosen other index] [llength [dict get $written chosen front]]
} -result {8 1 2 2 2}

test search-point-missing {a design whose point file does not exist fails, naming it} -body {
    refused {::nialsizer::design::read [changed gone {^set point .*$} "set point [file join $scratch gone.point.tcl]"]}
} -match glob -result {design file */gone.tcl: the point file */gone.point.tcl does not exist, and nial-sizer search writes it}

test search-point-garbled {a point file without its choices fails, naming the key} -body {
    set path [file join $scratch short.point.tcl]
    set channel [open $path w]
    puts $channel "set cc_units 8\nset gmid {input 8 load 9 cs 13 source 8 tail 8}\nset chosen {}"
    close $channel
    refused {::nialsizer::design::read [changed short {^set point .*$} "set point $path"]}
} -match glob -result {point file */short.point.tcl: key 'longest' is missing}

test search-point-beside {a design that gives gm/ID beside its point file fails} -body {
    refused {::nialsizer::design::read [changed beside {^set objective current$} "set objective current\nset gmid {input 8 load 9 cs 13 source 8 tail 8}"] 0}
} -match glob -result {design file */beside.tcl: gmid is given beside the point file *, which holds the choices of the sizing}

# OPAMP10 AS SIZED FROM ITS POINT

# The search's record of the kept point must be what a sizing of that
# point predicts with the wiring that the search counted, which the point
# file records. The wiring loop may have changed the wiring file since.
test search-opamp10-reproduced {the sizing of the point with the search's wiring predicts the worst current, gain and phase margin that the search recorded} -body {
    set design [::nialsizer::design::read [file join $root designs opamp10.tcl]]
    set searched [dict get $design chosen wiring]
    dict set design wiring [::nialsizer::wiring::counted $searched]
    set spec [::nialsizer::design::specification [file join $root [dict get $design spec]]]
    set result [::nialsizer::method::size $design $spec [file join $root build lut]]
    set figures [dict get $result predictions]
    set judged [::nialsizer::search::judged $design $spec $figures]
    set kept [dict get $design chosen kept]
    list [dict get $judged status] \
        [expr {abs([dict get $judged current] - [dict get $kept current]) < 0.01}] \
        [expr {abs([dict get $judged dc_gain] - [dict get $kept dc_gain]) < 0.001}] \
        [expr {abs([dict get $judged phase_margin] - [dict get $kept phase_margin]) < 0.01}]
} -result {met 1 1 1}

# The wiring file is multi-line text and the point file's record a plain
# list, so the two are compared as dicts.
test search-report-wiring {report.md says whether the sizing counts the wiring that the search counted} -body {
    set design [::nialsizer::design::read [file join $root designs opamp10.tcl]]
    set file [dict get $design wiring_read]
    set same $design
    dict set same chosen wiring ground [dict map {net value} [dict get $file ground] {set value}]
    dict set same chosen wiring coupling [dict map {pair value} [dict get $file coupling] {set value}]
    set other $same
    dict set other chosen wiring ground NODE1 1e-15
    lmap case [list $same $other] {
        string match "*The sizing above counts the same wiring*" [::nialsizer::report::search_section $case]
    }
} -result {1 0}

# size sizes the point alone and never searches (review R22).
test search-size-one-candidate {size visits one candidate, the point of the design} -body {
    set out [exec [info nameofexecutable] [file join $root bin nial-sizer] size [file join $root designs opamp10.tcl] \
        --tables [file join $root build lut] --out [file join $scratch one] 2>@1]
    lsearch -all -inline -glob [split $out \n] "size: * candidate*"
} -result {{size: 1 candidate sized, the point of designs/opamp10.point.tcl}}

# PICTURE

proc plot {data} {
    global root scratch
    set picture [file join $scratch front.png]
    file delete $picture
    if {[catch {exec gnuplot -e "data='$data'; picture='$picture'" [file join $root plot front.gp] 2>@1} message]} {
        return failed
    }
    return [expr {[file size $picture] > 0 ? "drawn" : "empty"}]
}

proc data_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test search-plot-drawn {the front and both points are drawn} -body {
    plot [data_file good.dat "# front\n600 57\n640 58\n\n\n# kept\n600 57\n\n\n# other\n640 58\n"]
} -result drawn

test search-plot-missing {a missing front fails} -body {
    plot [file join $scratch none.dat]
} -result failed

test search-plot-garbled {a line that is not two numbers fails} -body {
    list [plot [data_file word.dat "# front\n600 57\nsix 58\n\n\n600 57\n\n\n640 58\n"]] \
        [plot [data_file half.dat "# front\n600 57\n640\n\n\n600 57\n\n\n640 58\n"]] \
        [plot [data_file kept.dat "# front\n600 57\n\n\n\n\n640 58\n"]]
} -result {failed failed failed}

file delete -force $scratch
cleanupTests
