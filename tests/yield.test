package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer
package require csv

set limits [file join $root signoff opamp10.limits.toml]
set spec [::nialsizer::design::specification $limits]
lassign [::nialsizer::yield::rows $spec] corner rows
set scratch [makeDirectory yield]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc fixture {name} {
    global root
    return [file join $root tests fixtures yield $name.txt]
}

proc case {name} {
    global root
    return [file join $root tests cases yield $name.txt]
}

# Run folders as parallel leaves them, each with its log and exit status,
# from log texts given as name and text.
proc folders {runs} {
    global scratch
    set base [file join $scratch runs]
    file delete -force $base
    set made {}
    foreach {name text status} $runs {
        set folder [file join $base $name]
        file mkdir $folder
        makeFile $text ngspice.log $folder
        makeFile $status status $folder
        lappend made $folder
    }
    return $made
}

# The tool's count and the awk count over the same folders
proc counts {folders} {
    global rows limits root
    set passing 0
    foreach folder $folders {
        set result [::nialsizer::yield::judge $folder $rows]
        if {[dict get $result note] eq "" && 0 ni [dict values [dict get $result verdicts]]} {
            incr passing
        }
    }
    set logs [lmap folder $folders {file join $folder ngspice.log}]
    set awk [exec [file join $root bin yield-count] $limits {*}$logs]
    return [list $passing/[llength $folders] $awk]
}

proc edited {pattern replacement} {
    set text [slurp [fixture seed_1]]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "no line matches $pattern"
    }
    return $text
}

# ROWS

test yield-rows {the four mismatch rows share the corner tt_low} -body {
    list [dict get $corner name] [lmap row $rows {dict get $row name}]
} -result {tt_low {gbw_mismatch phase_margin_mismatch slew_mismatch current_mismatch}}

test yield-rows-unknown-corner {a row that names a corner the limits do not hold fails} -body {
    set text [string map {{corners = ["tt_low"]} {corners = ["nowhere"]}} [slurp $limits]]
    set path [makeFile $text unknown_corner.toml $scratch]
    list [catch {::nialsizer::design::specification $path} message] [string match "*names the corner 'nowhere'*" $message]
} -result {1 1}

test yield-rows-two-corners {mismatch rows on two corners fail} -body {
    set text [slurp $limits]
    regsub {corners = \["tt_low"\]} $text {corners = ["tt"]} text
    set path [makeFile $text two_corners.toml $scratch]
    list [catch {::nialsizer::yield::rows [::nialsizer::design::specification $path]} message] \
        [string match "*not one corner" $message]
} -result {1 1}

# One rule for a figure and its row, in the method

test yield-meets-both {a figure just past either bound of a row with both fails, one on a bound or inside passes} -body {
    set row {name band min 10 max 20}
    lmap value {9.9999 20.0001 10 20 15} {::nialsizer::method::meets $row $value}
} -result {0 0 1 1 1}

test yield-meets-min {a figure just under a lone min fails and one on it passes} -body {
    set row {name gbw_mismatch min 10}
    list [::nialsizer::method::meets $row 9.9999] [::nialsizer::method::meets $row 10]
} -result {0 1}

test yield-meets-max {a figure just over a lone max fails, one on it or at zero passes, and a negative one fails} -body {
    set row {name current_mismatch max 800}
    lmap value {800.0001 800 0 -0.0001 -1} {::nialsizer::method::meets $row $value}
} -result {0 1 1 0 0}

test yield-meets-negative-band {a negative figure inside a row with both bounds passes} -body {
    ::nialsizer::method::meets {name offset min -5 max 5} -1
} -result 1

# COUNTS

test yield-count-real {two real runs pass in both counts} -body {
    counts [folders [list seed_1 [slurp [fixture seed_1]] 0 seed_2 [slurp [fixture seed_2]] 0]]
} -result {2/2 2/2}

test yield-count-edited {a log edited to fail the phase margin row lowers both counts by one} -body {
    counts [folders [list seed_1 [slurp [fixture seed_1]] 0 seed_2 [slurp [fixture seed_2]] 0 \
        low_margin [slurp [case low_margin]] 0]]
} -result {2/3 2/3}

test yield-count-past-max {a current just past its max fails in both counts, one on it passes} -body {
    list [counts [folders [list past [edited {^idd_ua = .*$} {idd_ua = 8.000001e+02}] 0]]] \
        [counts [folders [list on [edited {^idd_ua = .*$} {idd_ua = 8.000000e+02}] 0]]]
} -result {{0/1 0/1} {1/1 1/1}}

test yield-count-past-min {a slew just under its min fails in both counts, one on it passes} -body {
    list [counts [folders [list past [edited {^sr_vus = .*$} {sr_vus = 9.999999e+00}] 0]]] \
        [counts [folders [list on [edited {^sr_vus = .*$} {sr_vus = 1.000000e+01}] 0]]]
} -result {{0/1 0/1} {1/1 1/1}}

test yield-count-negative {a negative current under the lone max fails in both counts} -body {
    counts [folders [list negative [edited {^idd_ua = .*$} {idd_ua = -1.000000e+00}] 0]]
} -result {0/1 0/1}

test yield-count-error {a log with an ngspice error line fails in both counts} -body {
    counts [folders [list bad "[slurp [fixture seed_1]]\nError: no such vector pm_deg\n" 0]]
} -result {0/1 0/1}

# FAILED RUNS

test yield-truncated {a truncated log fails the tool's parse and the awk count} -body {
    set folder [folders [list truncated [slurp [case truncated]] 0]]
    set result [::nialsizer::yield::judge [lindex $folder 0] $rows]
    list [string match "*the control block did not finish*" [dict get $result note]] \
        [lsort -unique [dict values [dict get $result verdicts]]] [counts $folder]
} -result {1 0 {0/1 0/1}}

test yield-exit-status {a run whose ngspice exited non-zero fails with its status} -body {
    set folder [folders [list crashed [slurp [fixture seed_1]] 1]]
    dict get [::nialsizer::yield::judge [lindex $folder 0] $rows] note
} -match glob -result {*ngspice exited with status 1}

test yield-count-status {a complete log whose ngspice exited non-zero, or has no status file, fails in both counts} -body {
    set crashed [counts [folders [list crashed [slurp [fixture seed_1]] 1]]]
    set folder [lindex [folders [list lost [slurp [fixture seed_1]] 0]] 0]
    file delete [file join $folder status]
    list $crashed [counts [list $folder]]
} -result {{0/1 0/1} {0/1 0/1}}

test yield-no-status {a run with no status file fails} -body {
    set folder [lindex [folders [list lost [slurp [fixture seed_1]] 0]] 0]
    file delete [file join $folder status]
    dict get [::nialsizer::yield::judge $folder $rows] note
} -match glob -result {*status*}

test yield-awk-no-log {the awk count fails on a missing log} -body {
    list [catch {exec [file join $root bin yield-count] $limits [file join $scratch absent.log]}]
} -result 1

test yield-awk-no-rows {the awk count fails on limits with no row of samples} -body {
    set empty [makeFile "kind = \"analog\"\n" empty.toml $scratch]
    list [catch {exec [file join $root bin yield-count] $empty [fixture seed_1]} message] \
        [string match "yield-count: *empty.toml holds no row with samples" $message]
} -result {1 1}

# DECK

# Benches written for a block of another name than opamp10
set benches [file join $scratch benches]
::nialsizer::netlist::write_benches $benches buffer "the yield tests"

test yield-deck {one circuit on the block, the input at vcm for op and ac and stepped for tran, mismatch on, the seed set} -body {
    set deck [::nialsizer::yield::deck buffer $corner $benches design.spice buffer.spice 7]
    list [regexp -all -line {^vinp inp 0 dc \{vcm\} pulse\(\{vlow\} \{vhigh\} } $deck] \
        [regexp -all -line {^xdut } $deck] [regexp -all -line {^xdut vdd 0 inp inn out ibias buffer$} $deck] \
        [regexp -all -line {^\.option seed=7$} $deck] \
        [regexp -all {MC_MM_SWITCH=1} $deck] [regexp -all -line {^(op|tran .*|ac .*)$} $deck]
} -result {1 1 1 1 1 4}

test yield-deck-no-bench {a folder without the benches fails the deck} -body {
    list [catch {::nialsizer::yield::deck buffer $corner [file join $scratch no_benches] design.spice buffer.spice 7} message] $message
} -match glob -result {1 {couldn't open "*/no_benches/supply.sp": no such file or directory}}

# OPTIONS

set tables [file join $root build lut]

test yield-args {a run count of zero is refused} -body {
    list [catch {::nialsizer::yield::run [file join $root designs opamp10.tcl] build/opamp10 $tables 0 1 1 {}} message] $message
} -result {1 {yield: runs '0' is not a whole number above zero}}

test yield-options-limits {the least run count, seed and job count pass, and one below each or a garbled one fails} -body {
    set login [makeFile "1/:\n" login.txt $scratch]
    set results [list [::nialsizer::yield::options 1 0 1 $login $tables]]
    foreach {runs seed jobs} {0 0 1  1 -1 1  1 0 0  2x 0 1  1 0.5 1  1 0 {}} {
        lappend results [catch {::nialsizer::yield::options $runs $seed $jobs {} $tables} message] $message
    }
    set results
} -result {{} 1 {yield: runs '0' is not a whole number above zero} 1 {yield: seed '-1' is not a whole number} 1 {yield: jobs '0' is not a whole number above zero} 1 {yield: runs '2x' is not a whole number above zero} 1 {yield: seed '0.5' is not a whole number} 1 {yield: jobs '' is not a whole number above zero}}

test yield-options-files {a missing ssh login file or tables folder fails, and a folder given as the login file fails} -body {
    set missing [file join $scratch absent]
    list [catch {::nialsizer::yield::options 1 1 1 $missing $tables} message] $message \
        [catch {::nialsizer::yield::options 1 1 1 $scratch $tables} message] $message \
        [catch {::nialsizer::yield::options 1 1 1 {} $missing} message] $message
} -match glob -result {1 {yield: the ssh login file */absent does not exist or cannot be read} 1 {yield: the ssh login file */yield does not exist or cannot be read} 1 {yield: the tables folder */absent does not exist, and nial-sizer characterize writes it}}

# SEEDS

# A copy of the project with the given files of build/opamp10, which make
# size writes, for runs that write into build/opamp10/yield
proc project {names} {
    global root scratch
    set built [file join $root build opamp10]
    set copy [file join $scratch project]
    file delete -force $copy
    file mkdir [file join $copy build opamp10]
    foreach name $names {
        if {![file exists [file join $built $name]]} {
            error "build/opamp10/$name is missing, make size writes it"
        }
        file copy [file join $built $name] [file join $copy build opamp10]
    }
    foreach name {designs signoff} {
        file copy [file join $root $name] [file join $copy $name]
    }
    return $copy
}

test yield-run-no-benches {a sized folder without its benches fails the yield before any run} -body {
    set copy [project {sizes.tcl opamp10.spice design.spice}]
    set back [pwd]
    cd $copy
    try {
        list [catch {::nialsizer::yield::run designs/opamp10.tcl build/opamp10 $tables 1 1 1 {}} message] $message \
            [file exists build/opamp10/yield.new]
    } finally {
        cd $back
    }
} -result {1 {yield: no build/opamp10/benches/loop.sp, nial-sizer size designs/opamp10.tcl writes it} 0}

# Two samples twice over, from the sized netlist and benches that make
# size writes. Each run folder holds one deck and the kit's spinit lines.
test yield-seeds {a seed gives the same figures again and the next seed others} -body {
    set copy [project {sizes.tcl opamp10.spice design.spice benches}]
    set back [pwd]
    cd $copy
    try {
        set first [::nialsizer::yield::run designs/opamp10.tcl build/opamp10 $tables 2 5 2 {}]
        ::nialsizer::yield::keep $first
        set second [::nialsizer::yield::run designs/opamp10.tcl build/opamp10 $tables 2 5 2 {}]
        ::nialsizer::yield::keep $second
    } finally {
        cd $back
    }
    set values {}
    foreach outcome [list $first $second] {
        foreach name {run_0005 run_0006} {
            lappend values [dict get $outcome results $name values gbw_mhz]
        }
    }
    lassign $values a b c d
    set init [file join $copy build opamp10 yield run_0005 .spiceinit]
    list [expr {$a == $c && $b == $d}] [expr {$a != $b}] \
        [expr {[split [string trim [slurp $init]] \n] eq [lrange $::nialsizer::ngspice::init_lines 0 end]}] \
        [llength [glob -directory [file join $copy build opamp10 yield run_0005] *.sp]]
} -result {1 1 1 1}

# RECORDED OUTCOME

# recorded.csv, recorded.tsv and recorded.count were written by record.tcl
# on the yield before it took csv and math::statistics from tcllib.
source [file join $root tests cases yield record.tcl]
set recorded [recorded_outcome $root [file join $scratch recorded]]

# Records as RFC 4180 reads them, where "" is an empty field, which is
# the -alternate mode of tcllib's reader
proc records {text} {
    return [lmap line [split [string trimright $text \n] \n] {::csv::split -alternate $line}]
}

test yield-recorded-csv {the CSV of a recorded outcome holds the same records as before} -body {
    set before [records [slurp [file join $root tests cases yield recorded.csv]]]
    set after [records [::nialsizer::yield::csv $recorded]]
    list [llength $after] [expr {$before eq $after}]
} -result {7 1}

test yield-recorded-spread {mean, worst and count of each row are as before and sigma within 1e-12 of it} -body {
    set lines [lrange [split [string trimright [slurp [file join $root tests cases yield recorded.tsv]] \n] \n] 1 end]
    set spread [::nialsizer::yield::spread $recorded]
    set verdicts {}
    foreach line $lines {
        lassign [split $line \t] row figure mean sigma worst count
        set now [dict get $spread $row]
        lappend verdicts $row [expr {[dict get $now figure] eq $figure && [dict get $now mean] == $mean
            && abs([dict get $now sigma] - $sigma) <= 1e-12 * $sigma
            && [dict get $now worst] == $worst && [dict get $now count] == $count}]
    }
    set verdicts
} -result {gbw_mismatch 1 phase_margin_mismatch 1 slew_mismatch 1 current_mismatch 1}

test yield-recorded-count {the tool's count of a recorded outcome is as before and agrees with the awk count} -body {
    set logs [glob -directory [file join $scratch recorded] */ngspice.log]
    set awk [exec [file join $root bin yield-count] $limits {*}$logs]
    list [::nialsizer::yield::passing $recorded]/[dict size [dict get $recorded results]] \
        [string trim [slurp [file join $root tests cases yield recorded.count]]] $awk
} -result {2/6 2/6 2/6}

test yield-csv-note {a note with a quote, a comma and a line break reads back whole from the CSV} -body {
    set outcome $recorded
    set note "Error: no vector \"pm_deg\", in loop\nsecond line"
    dict set outcome results run_0006 note $note
    set text [::nialsizer::yield::csv $outcome]
    set channel [open [makeFile {} note.csv $scratch] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $scratch note.csv]]
    set read {}
    while {[gets $channel line] >= 0} {
        while {![::csv::iscomplete $line] && [gets $channel more] >= 0} {
            append line \n$more
        }
        lappend read [::csv::split -alternate $line]
    }
    close $channel
    list [llength $read] [expr {[lindex $read end end] eq $note}]
} -result {7 1}

# Two runs whose figures come in both orders
proc two_runs {first second} {
    global rows corner
    set results {}
    foreach name {run_0001 run_0002} values [list $first $second] {
        dict set results $name [dict create values $values verdicts {} note {}]
    }
    return [dict create corner $corner rows $rows seeds {run_0001 1 run_0002 2} results $results]
}

test yield-spread-worst {the worst is the least under a min and the greatest under a max, in either order} -body {
    set low {gbw_mhz 11 pm_deg 61 sr_vus 12 idd_ua 500}
    set high {gbw_mhz 13 pm_deg 70 sr_vus 15 idd_ua 700}
    lmap outcome [list [two_runs $low $high] [two_runs $high $low]] {
        lmap {row figures} [::nialsizer::yield::spread $outcome] {dict get $figures worst}
    }
} -result {{11 61 12 700} {11 61 12 700}}

test yield-spread-one {one run gives a sigma of zero, and no run leaves the row empty} -body {
    set outcome [two_runs {gbw_mhz 12} {}]
    set spread [::nialsizer::yield::spread $outcome]
    list [dict get $spread gbw_mismatch sigma] [dict get $spread gbw_mismatch mean] [dict get $spread slew_mismatch]
} -result {0.0 12.0 {}}

# SWAP

# A new set in yield.new that keep swaps in for the old one
proc new_set {folder} {
    file mkdir [file join $folder.new run_0001]
    makeFile new ngspice.log [file join $folder.new run_0001]
}

test yield-keep {keep swaps the new set in whole, where an old set stands and where none does} -body {
    set folder [file join $scratch swap yield]
    file delete -force [file dirname $folder]
    new_set $folder
    set outcome [dict replace $recorded folder $folder fresh $folder.new]
    ::nialsizer::yield::keep $outcome
    set first [lsort [glob -tails -directory $folder *]]
    makeFile old marker.txt $folder
    new_set $folder
    ::nialsizer::yield::keep $outcome
    list $first [lsort [glob -tails -directory $folder *]] \
        [lsort [glob -tails -directory [file dirname $folder] *]] [string trim [slurp [file join $folder count.txt]]]
} -result {{count.txt run_0001 yield.csv} {count.txt run_0001 yield.csv} yield 2/6}

# THE COMMAND LINE

# A copy of the project whose tables are linked and whose build/opamp10
# its own nial-sizer size wrote, made once. It sizes ./designs/opamp10.tcl,
# so the generator lines differ from those of designs/opamp10.tcl, which
# the yield's comparison leaves out.
proc sized_copy {} {
    global root scratch
    set copy [file join $scratch sized]
    if {![file exists [file join $copy build opamp10 sizes.tcl]]} {
        file delete -force $copy
        file mkdir [file join $copy build]
        foreach name {bin lib benches designs layout signoff} {
            file copy [file join $root $name] [file join $copy $name]
        }
        file link -symbolic [file join $copy build lut] [file join $root build lut]
        lassign [command_line $copy size ./designs/opamp10.tcl] code output
        if {$code != 0} {
            error "nial-sizer size in the copy failed: $output"
        }
    }
    return [file normalize $copy]
}

# The exit as 0 or 1 and the output of the copy's nial-sizer, run in the
# copy. command_line_with puts the folder prefix first on its PATH.
proc command_line {copy args} {
    set back [pwd]
    cd $copy
    try {
        set code [catch {exec tclsh bin/nial-sizer {*}$args 2>@1} output]
    } finally {
        cd $back
    }
    return [list $code [string trimright [string map {"child process exited abnormally" ""} $output] \n]]
}

proc command_line_with {prefix copy args} {
    set saved $::env(PATH)
    set ::env(PATH) $prefix:$saved
    try {
        return [command_line $copy {*}$args]
    } finally {
        set ::env(PATH) $saved
    }
}

# An earlier set of results in the copy's build/opamp10/yield, and
# whether it still stands there unchanged
proc old_set {copy} {
    set folder [file join $copy build opamp10 yield]
    foreach name {yield.new yield.old} {
        file delete -force [file join $copy build opamp10 $name]
    }
    file delete -force $folder
    file mkdir [file join $folder run_0001]
    makeFile "old count" count.txt $folder
    makeFile "old csv" yield.csv $folder
    makeFile "old log" ngspice.log [file join $folder run_0001]
}

proc old_set_stands {copy} {
    set folder [file join $copy build opamp10 yield]
    set files {}
    foreach name {count.txt yield.csv run_0001/ngspice.log} {
        set path [file join $folder $name]
        lappend files [expr {[file exists $path] ? [string trim [slurp $path]] : "missing"}]
    }
    return [expr {$files eq {{old count} {old csv} {old log}}}]
}

# A design beside opamp10's in the copy whose point file has a
# gm/ID of the input in place of 8
# The pair at other gm/ID, without the crossings, where MR's overdrive at
# fs_cold_low falls under 0.15 V with the pair at gm/ID 10
proc other_design {copy name gmid} {
    set designs [file join $copy designs]
    set point [string map [list {input 8 } "input $gmid "] [slurp [file join $designs opamp10.point.tcl]]]
    makeFile $point $name.point.tcl $designs
    set text [slurp [file join $designs opamp10.tcl]]
    if {[regsub -all {opamp10\.point\.tcl} $text $name.point.tcl text] != 1} {
        error "designs/opamp10.tcl names its point file other than once"
    }
    if {[regsub -all -line {^set crossings .*$} $text {} text] != 1} {
        error "designs/opamp10.tcl names its crossings other than once"
    }
    makeFile $text $name.tcl $designs
    return designs/$name.tcl
}

test yield-cli-unsized {a design that cannot be sized fails with the sizer's own error and leaves the old results} -body {
    set copy [sized_copy]
    old_set $copy
    set design [other_design $copy gmid40 40]
    set back [pwd]
    cd $copy
    try {
        set read [::nialsizer::design::read $design]
        set spec [::nialsizer::design::sizing_spec $read]
        catch {::nialsizer::method::size $read $spec $tables} expected
    } finally {
        cd $back
    }
    lassign [command_line $copy yield $design --runs 2 -j 2] code output
    list $code [expr {$output eq "nial-sizer: $expected"}] [string match "*gm/ID 40*" $expected] [old_set_stands $copy]
} -result {1 1 1 1}

test yield-cli-stale-sizes {a design whose sizing differs from the stored one is refused by the file and the design} -body {
    set copy [sized_copy]
    old_set $copy
    set design [other_design $copy gmid10 10]
    lassign [command_line $copy yield $design --runs 1] code output
    list $code $output [old_set_stands $copy]
} -result [list 1 "nial-sizer: yield: build/opamp10/sizes.tcl is not the sizing of designs/gmid10.tcl, and nial-sizer size designs/gmid10.tcl writes it" 1]

test yield-cli-stale-netlist {a stored netlist edited after the sizing is refused by name} -body {
    set copy [sized_copy]
    old_set $copy
    set netlist [file join $copy build opamp10 opamp10.spice]
    set kept [slurp $netlist]
    try {
        set edited [regsub -line {^(XCC_8 .*)$} $kept {* \1}]
        makeFile $edited opamp10.spice [file dirname $netlist]
        lassign [command_line $copy yield designs/opamp10.tcl --runs 1] code output
    } finally {
        set channel [open $netlist w]
        puts -nonewline $channel $kept
        close $channel
    }
    list $code [string match "nial-sizer: yield: build/opamp10/opamp10.spice is not the sizing of designs/opamp10.tcl, and nial-sizer size designs/opamp10.tcl writes it" $output] \
        [expr {$edited ne $kept}] [old_set_stands $copy]
} -result {1 1 1 1}

test yield-cli-options {each wrong option fails before the old results are touched} -body {
    set copy [sized_copy]
    set results {}
    foreach words [list {--runs 0} {--seed -1} {-j 0} {--runs x} \
        [list --sshloginfile [file join $copy absent.txt]] [list --tables [file join $copy absent]]] {
        old_set $copy
        lassign [command_line $copy yield designs/opamp10.tcl --runs 1 {*}$words] code output
        lappend results [list $code [regexp {^nial-sizer: yield: } $output] [old_set_stands $copy]]
    }
    set results
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test yield-cli-killed {a yield killed while its runs are under way leaves the old results whole} -body {
    set copy [sized_copy]
    old_set $copy
    lassign [command_line_with [file join $root tests cases yield kill] $copy yield designs/opamp10.tcl --runs 1] code output
    list $code [string match "*child killed: kill signal" $output] [old_set_stands $copy] \
        [file exists [file join $copy build opamp10 yield.new run_0001 deck.sp]]
} -result {1 1 1 1}

# One short sample of the stored sizing, with an earlier set and the
# leftovers of a kill beside it
test yield-cli-current {the design whose sizing is stored runs and its set replaces the old one} -body {
    set copy [sized_copy]
    old_set $copy
    set built [file join $copy build opamp10]
    file mkdir [file join $built yield.new run_0009] [file join $built yield.old run_0009]
    lassign [command_line $copy yield designs/opamp10.tcl --runs 1 --seed 3 -j 1] code output
    set count [string trim [slurp [file join $built yield count.txt]]]
    set awk [exec [file join $root bin yield-count] $limits [file join $built yield run_0003 ngspice.log]]
    list $code [lindex [split $output \n] end] [lsort [glob -tails -directory [file join $built yield] *]] \
        [file exists [file join $built yield.new]] [file exists [file join $built yield.old]] \
        [regexp {^[01]/1$} $count] [expr {$awk eq $count}]
} -match glob -result {0 {yield: ?/1 samples meet every row at tt_low, in build/opamp10/yield/yield.csv} {count.txt run_0003 yield.csv} 0 0 1 1}

cleanupTests
