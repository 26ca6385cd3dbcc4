package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench figures.tcl]

proc refused {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# LIBRARY LOADS

test bench-loads {only the successful opens of the library itself count} -body {
    set channel [open [file join $root tests cases bench trace.txt]]
    set trace [read $channel]
    close $channel
    list [::bench::library_loads $trace /kit/combined/sky130.lib.spice] [::bench::library_loads $trace /kit/other.spice]
} -result {2 0}

# GNU TIME

test bench-time {wall seconds and peak kB become seconds and MB} -body {
    ::bench::time_figures "3.83 79124\n"
} -result {wall 3.83 peak 77.26953125}

test bench-time-garbled {a time file that is not two numbers fails} -body {
    list [refused {::bench::time_figures "3.83\n"}] [refused {::bench::time_figures "Command exited with non-zero status 1\n3.83 79124\n"}]
} -result {{GNU time wrote '3.83', not wall seconds and peak kB} {GNU time wrote 'Command exited with non-zero status 1
3.83 79124', not wall seconds and peak kB}}

test bench-total {loads and wall time add up and the peak is the largest run} -body {
    set small {loads 1 wall 2.0 peak 70.0}
    set large {loads 1 wall 3.0 peak 80.0}
    list [::bench::total [list $small $large]] [::bench::total [list $large $small]]
} -result {{processes 2 loads 2 wall 5.0 peak 80.0} {processes 2 loads 2 wall 5.0 peak 80.0}}

# ERRORS

test bench-worst {the worst error is the largest magnitude in either order and sign} -body {
    list [::bench::worst {1.5 -3.25 2.0}] [::bench::worst {2.0 -3.25 1.5}] [::bench::worst {3.25 -1.5}]
} -result {3.25 3.25 3.25}

test bench-beyond {an error just past the limit counts, one on it does not} -body {
    list [::bench::beyond {1.0 -2.01} 2] [::bench::beyond {2.0 -2.0} 2] [::bench::beyond {2.01 0.5} 2]
} -result {1 0 1}

cleanupTests
