package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases plot]
set scratch [file join [tcltest::temporaryDirectory] plot]
file delete -force $scratch
file mkdir $scratch

# Exit status and output of bin/plot-bench with the given search path,
# run from the case folder so that its messages name the cases by their
# own names
proc plot_bench_on {path args} {
    global root cases
    set code [catch {exec env -C $cases PATH=$path [info nameofexecutable] [file join $root bin plot-bench] \
        {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [string trim $output]]
}

proc plot_bench {args} {
    plot_bench_on $::env(PATH) {*}$args
}

# The figures of a run that passed, as a dict of name and value
proc figures {result} {
    lassign $result code output
    if {$code != 0} {
        error "plot-bench failed: $output"
    }
    set values {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "plot-bench printed '$line'"
        }
        dict set values $name $value
    }
    return $values
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-6 * abs($expected)}]
}

proc is_png {path} {
    if {![file isfile $path]} {
        return 0
    }
    set channel [open $path rb]
    set signature [read $channel 8]
    close $channel
    return [expr {$signature eq "\x89PNG\r\n\x1a\n"}]
}

proc picture {name} {
    set path [file join $::scratch $name.png]
    file delete $path
    return $path
}

# LOOP GAIN

# By hand from loop_clean.data. The gain falls from 9 dB at 1 MHz to
# -3 dB at 2 MHz, so it crosses 0 dB three quarters of the way, at
# 1.75 MHz, where the phase lies three quarters from -100 to -110 deg,
# at -107.5 deg. The margin is 72.5 deg. The file holds 10 points, the
# fewest that the script takes.
test plot-loop-clean {the loop plot reads GBW and phase margin as worked by hand and draws a PNG} -body {
    set png [picture loop_clean]
    set values [figures [plot_bench loop loop_clean.data $png]]
    list [dict keys $values] [near [dict get $values gbw_mhz] 1.75] [near [dict get $values pm_deg] 72.5] \
        [is_png $png] [file exists $png.new]
} -result {{gbw_mhz pm_deg} 1 1 1 0}

test plot-loop-missing {a missing vector file fails, naming it} -body {
    plot_bench loop no_such.data [picture loop_missing]
} -result {1 {plot-bench: no_such.data: no such file}}

test plot-loop-empty {an empty vector file fails} -body {
    plot_bench loop loop_empty.data [picture loop_empty]
} -result {1 {plot-bench: loop_empty.data is empty}}

test plot-loop-no-header {a file without the header of wr_vecnames fails on line 1} -body {
    plot_bench loop loop_no_header.data [picture loop_no_header]
} -result {1 {plot-bench: loop_no_header.data line 1: the header does not name frequency, loop_db, loop_phase}}

test plot-loop-slew-file {the slew bench's vectors given to the loop plot fail on their header} -body {
    plot_bench loop slew_rise_slower.data [picture loop_slew_file]
} -result {1 {plot-bench: slew_rise_slower.data line 1: the header does not name frequency, loop_db, loop_phase}}

test plot-loop-garbled {a line that does not read as numbers fails, naming it} -body {
    plot_bench loop loop_garbled.data [picture loop_garbled]
} -result {1 {plot-bench: loop_garbled.data line 9 does not read as 3 numbers: 2.0000000000e+06 -3.00000OOOOOe+00 -1.1000000000e+02}}

test plot-loop-short-line {a line of two numbers fails, naming it} -body {
    plot_bench loop loop_short_line.data [picture loop_short_line]
} -result {1 {plot-bench: loop_short_line.data line 9 does not read as 3 numbers: 2.0000000000e+06 -3.0000000000e+00}}

test plot-loop-nine-points {a file of nine points, one fewer than the least, fails} -body {
    plot_bench loop loop_nine_points.data [picture loop_nine_points]
} -result {1 {plot-bench: loop_nine_points.data holds 9 points, fewer than 10}}

test plot-loop-unsorted {a frequency that does not rise fails, naming its line} -body {
    plot_bench loop loop_unsorted.data [picture loop_unsorted]
} -result {1 {plot-bench: loop_unsorted.data line 7: the frequency does not rise}}

test plot-loop-no-crossing {a loop gain that never crosses 0 dB fails and draws nothing} -body {
    set png [picture loop_no_crossing]
    list {*}[plot_bench loop loop_no_crossing.data $png] [file exists $png]
} -result {1 {plot-bench: loop_no_crossing.data: the loop gain never crosses 0 dB} 0}

# PICTURES

test plot-gnuplot-fails {a picture that gnuplot cannot write fails} -body {
    set png [file join $scratch no_such_folder loop.png]
    lassign [plot_bench loop loop_clean.data $png] code output
    list $code [string match "plot-bench: gnuplot failed on loop_clean.data: *" $output] [file exists $png]
} -result {1 1 0}

test plot-no-gnuplot {with no gnuplot on the path the plot fails} -body {
    set png [picture no_gnuplot]
    lassign [plot_bench_on $scratch loop loop_clean.data $png] code output
    list $code [string match "plot-bench: gnuplot failed on loop_clean.data: *" $output] [file exists $png]
} -result {1 1 0}

# A stand-in gnuplot on the path, which ends clean having written the
# given text into the picture, or nothing where the text is empty
proc fake_gnuplot {name text} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set script [file join $folder gnuplot]
    set channel [open $script w]
    puts $channel "#!/bin/sh"
    if {$text ne ""} {
        puts $channel "printf '%s' '$text' >\"\$4\""
    }
    puts $channel "exit 0"
    close $channel
    file attributes $script -permissions 0755
    return $folder
}

test plot-no-picture {a gnuplot that ends clean but leaves no picture fails} -body {
    plot_bench_on [fake_gnuplot silent ""]:$::env(PATH) loop loop_clean.data [file join $scratch silent.png]
} -match glob -result {1 {plot-bench: gnuplot left no picture at */silent.png.new}}

test plot-not-png {a gnuplot that leaves a file other than a PNG fails and leaves nothing} -body {
    set png [file join $scratch text.png]
    list {*}[plot_bench_on [fake_gnuplot text "not a picture"]:$::env(PATH) loop loop_clean.data $png] \
        [file exists $png] [file exists $png.new]
} -match glob -result {1 {plot-bench: gnuplot wrote no PNG at */text.png.new} 0 0}

test plot-earlier-picture-kept {a file that fails leaves the earlier picture as it was} -body {
    set png [picture kept]
    set channel [open $png w]
    puts -nonewline $channel earlier
    close $channel
    list [lindex [plot_bench loop loop_garbled.data $png] 0] [viewFile $png]
} -result {1 earlier}

# SLEW

# By hand from slew_rise_slower.data. The input steps from 0.2 to
# 0.65 V. The output rises over the whole 0.45 V in 45 ns, 10 V/us, and
# falls in 22.5 ns, 20 V/us, linearly, so 10 to 50 % of each edge runs
# at the same rate. slew_fall_slower.data swaps the two edges.
test plot-slew-rise-slower {the slew plot reads both edges by hand and takes the rising one as the slower} -body {
    set png [picture slew_rise_slower]
    set values [figures [plot_bench slew slew_rise_slower.data $png]]
    list [dict keys $values] [near [dict get $values sr_rise_vus] 10] [near [dict get $values sr_fall_vus] 20] \
        [near [dict get $values sr_vus] 10] [is_png $png]
} -result {{sr_rise_vus sr_fall_vus sr_vus} 1 1 1 1}

test plot-slew-fall-slower {the slew plot takes the falling edge where it is the slower} -body {
    set values [figures [plot_bench slew slew_fall_slower.data [picture slew_fall_slower]]]
    list [near [dict get $values sr_rise_vus] 20] [near [dict get $values sr_fall_vus] 10] \
        [near [dict get $values sr_vus] 10]
} -result {1 1 1}

test plot-slew-missing {a missing slew file fails} -body {
    plot_bench slew no_such.data [picture slew_missing]
} -result {1 {plot-bench: no_such.data: no such file}}

test plot-slew-loop-file {the loop bench's vectors given to the slew plot fail on their header} -body {
    plot_bench slew loop_clean.data [picture slew_loop_file]
} -result {1 {plot-bench: loop_clean.data line 1: the header does not name time, v(inp), v(out)}}

test plot-slew-garbled {a nan in the slew file fails, naming its line} -body {
    plot_bench slew slew_garbled.data [picture slew_garbled]
} -result {1 {plot-bench: slew_garbled.data line 5 does not read as 3 numbers: 5.4600000000e-07  6.5000000000e-01  nan}}

test plot-slew-nine-points {a slew file of nine points fails} -body {
    plot_bench slew slew_nine_points.data [picture slew_nine_points]
} -result {1 {plot-bench: slew_nine_points.data holds 9 points, fewer than 10}}

test plot-slew-no-edge {an output that never moves fails} -body {
    plot_bench slew slew_no_edge.data [picture slew_no_edge]
} -result {1 {plot-bench: slew_no_edge.data: v(out) never passes 0.245 V, 10 % of the step, on its rising edge}}

# WORST CORNER

# Each file holds a sample line of gbw below every corner and rows of
# other names with lesser values, which the pick passes over.
test plot-worst-slow {the least GBW and slew are picked where they stand early in the file} -body {
    list [plot_bench worst values_slow_least.csv gbw] [plot_bench worst values_slow_least.csv slew]
} -result {{0 slow_hot_low} {0 slow_hot_low}}

test plot-worst-fast {the least GBW and slew are picked where they stand last in the file} -body {
    list [plot_bench worst values_fast_least.csv gbw] [plot_bench worst values_fast_least.csv slew]
} -result {{0 fast_cold_high} {0 fast_cold_high}}

test plot-worst-no-row {a values file without the row fails} -body {
    plot_bench worst values_no_gbw.csv gbw
} -result {1 {plot-bench: values_no_gbw.csv holds no row gbw}}

test plot-worst-garbled {a value of the row that does not parse fails, naming its line} -body {
    plot_bench worst values_garbled.csv gbw
} -result {1 {plot-bench: values_garbled.csv line 4: the value '24.O7621' of gbw at fast_cold_high is not a number}}

test plot-worst-short-line {a line of four fields fails, naming it} -body {
    plot_bench worst values_short_line.csv gbw
} -result {1 {plot-bench: values_short_line.csv line 4 holds 4 fields, not 5}}

test plot-worst-missing {a missing values file fails} -body {
    plot_bench worst no_such.csv gbw
} -result {1 {plot-bench: no_such.csv: no such file}}

test plot-worst-not-values {a file of another header fails on line 1} -body {
    plot_bench worst loop_clean.data gbw
} -result {1 {plot-bench: loop_clean.data line 1: the header is not row,where,value,unit,netlist}}

# AGREEMENT WITH THE SIGN-OFF

# The sign-off's gbw at slow_hot_low is 11 MHz in values_slow_least.csv,
# so 1 % is 0.11 MHz either way.
test plot-agree-within {readings 0.99 % above and below the sign-off's pass} -body {
    list [lindex [plot_bench agree values_slow_least.csv gbw slow_hot_low 11.1089] 0] \
        [lindex [plot_bench agree values_slow_least.csv gbw slow_hot_low 10.8911] 0]
} -result {0 0}

test plot-agree-past {readings 1.01 % above and below the sign-off's fail} -body {
    list [plot_bench agree values_slow_least.csv gbw slow_hot_low 11.1111] \
        [plot_bench agree values_slow_least.csv gbw slow_hot_low 10.8889]
} -result {{1 {plot-bench: gbw at slow_hot_low: 11.1111 from the vectors and 11 in values_slow_least.csv, 1.01 % apart, more than 1 %}} {1 {plot-bench: gbw at slow_hot_low: 10.8889 from the vectors and 11 in values_slow_least.csv, 1.01 % apart, more than 1 %}}}

test plot-agree-report {a reading that agrees is printed with the sign-off's} -body {
    plot_bench agree values_slow_least.csv slew slow_hot_low 12.4904
} -result {0 {slew at slow_hot_low: 12.4904 from the vectors and 12.4904 in values_slow_least.csv, 0.00 % apart}}

test plot-agree-no-corner {a corner that the row does not hold fails} -body {
    plot_bench agree values_slow_least.csv gbw typical_hot 11
} -result {1 {plot-bench: values_slow_least.csv holds 0 values of gbw at typical_hot, not one}}

test plot-agree-no-reading {an empty reading, as where the plot printed no figure, fails} -body {
    plot_bench agree values_slow_least.csv gbw slow_hot_low ""
} -result {1 {plot-bench: the gbw read from the vectors, '', is no number}}

# USAGE

test plot-usage {an unknown command or a wrong count of arguments fails with the usage} -body {
    list [lindex [plot_bench draw loop_clean.data x.png] 0] [lindex [plot_bench loop loop_clean.data] 0] \
        [lindex [split [lindex [plot_bench] 1] \n] 0]
} -result {1 1 {plot-bench: usage: bin/plot-bench loop DATA PNG}}

file delete -force $scratch
cleanupTests
