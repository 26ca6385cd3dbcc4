package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The words of the Makefile's line that starts with the given text
proc makefile_words {start} {
    global root
    foreach line [split [slurp [file join $root Makefile]] \n] {
        if {[string match "$start*" $line]} {
            return [string range $line [string length $start] end]
        }
    }
    error "the Makefile has no line that starts with '$start'"
}

# Target and CI word of each line of make help under its header
proc help_rows {} {
    global root
    set lines [split [string trim [exec make --no-print-directory -s -C $root help]] \n]
    set lines [lassign $lines header]
    if {$header ne "target        CI   builds or runs"} {
        error "make help printed the header '$header'"
    }
    set rows {}
    foreach line $lines {
        if {![regexp {^(\S+)\s+(yes|no)\s+\S} $line -> target ci]} {
            error "make help printed the line '$line'"
        }
        lappend rows $target $ci
    }
    return $rows
}

# EVERY TARGET ONCE

test help-every-target {make help lists every phony target once} -body {
    set listed [dict keys [help_rows]]
    list [expr {[llength $listed] == [llength [lsort -unique $listed]]}] \
        [expr {[lsort $listed] eq [lsort [makefile_words .PHONY:]]}]
} -result {1 1}

# CI COLUMN

# CI runs make test, whose stages reach setup, layout and extract as
# prerequisites. No stage reaches the other targets.
test help-ci {a target says yes where CI runs it, and no where it does not} -body {
    set ran [concat test setup layout extract [makefile_words {STAGES :=}]]
    set wrong {}
    dict for {target ci} [help_rows] {
        if {$ci ne [expr {$target in $ran ? "yes" : "no"}]} {
            lappend wrong $target $ci
        }
    }
    set wrong
} -result {}

cleanupTests
