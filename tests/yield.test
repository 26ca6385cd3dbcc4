package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer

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

test yield-meets-min {a figure just under a min fails and one on it passes} -body {
    set row {name gbw_mismatch min 10}
    list [::nialsizer::yield::meets $row 9.9999] [::nialsizer::yield::meets $row 10]
} -result {0 1}

test yield-meets-max {a figure just over a lone max fails, one on it passes, and a negative one fails} -body {
    set row {name current_mismatch max 800}
    list [::nialsizer::yield::meets $row 800.0001] [::nialsizer::yield::meets $row 800] \
        [::nialsizer::yield::meets $row -1]
} -result {0 1 0}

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

test yield-args {a run count of zero is refused} -body {
    list [catch {::nialsizer::yield::run [file join $root designs opamp10.tcl] 0 1 1 {}} message] $message
} -result {1 {yield: runs '0' is not a whole number above zero}}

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
    set copy [project {opamp10.spice design.spice}]
    set back [pwd]
    cd $copy
    try {
        list [catch {::nialsizer::yield::run designs/opamp10.tcl 1 1 1 {}} message] $message
    } finally {
        cd $back
    }
} -result {1 {yield: no build/opamp10/benches/supply.sp, nial-sizer size writes it}}

# Two samples twice over, from the sized netlist and benches that make
# size writes. Each run folder holds one deck and the kit's spinit lines.
test yield-seeds {a seed gives the same figures again and the next seed others} -body {
    set copy [project {opamp10.spice design.spice benches}]
    set back [pwd]
    cd $copy
    try {
        set first [::nialsizer::yield::run designs/opamp10.tcl 2 5 2 {}]
        set second [::nialsizer::yield::run designs/opamp10.tcl 2 5 2 {}]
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

cleanupTests
