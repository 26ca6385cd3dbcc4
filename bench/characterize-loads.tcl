set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer
source [file join $root bench figures.tcl]

set out [file join $root build bench loads]
set process tt
set temperature 27

foreach tool {strace /usr/bin/time} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "characterize-loads: $tool is needed, make bench installs it"
        exit 1
    }
}

# ONE RUN, MEASURED TWICE

# Library loads are the opens of the combined library under strace. Wall
# time and peak memory come from GNU time in a second run without strace.
proc measure {folder} {
    exec env -C $folder OMP_NUM_THREADS=1 strace -f -e trace=openat -o trace.txt \
        ngspice -b deck.sp < /dev/null > [file join $folder ngspice.log] 2>@1
    ::nialsizer::ngspice::check $folder ""
    set loads [::bench::library_loads [read_file [file join $folder trace.txt]] [::nialsizer::kit::library]]
    if {$loads == 0} {
        error "no open of the library in [file join $folder trace.txt]"
    }

    exec env -C $folder OMP_NUM_THREADS=1 /usr/bin/time -f "%e %M" -o time.txt \
        ngspice -b deck.sp < /dev/null > [file join $folder ngspice.log] 2>@1
    ::nialsizer::ngspice::check $folder ""
    return [list loads $loads {*}[::bench::time_figures [read_file [file join $folder time.txt]]]]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# AS BUILT, EVERY LENGTH IN ONE PROCESS
set folder [::nialsizer::ngspice::prepare [file join $out one] [::nialsizer::characterize::deck $process $temperature]]
set built [::bench::total [list [measure $folder]]]

# BASELINE, ONE PROCESS PER LENGTH
set runs {}
foreach l $::nialsizer::characterize::lengths {
    set deck [::nialsizer::characterize::deck $process $temperature [list $l]]
    set folder [::nialsizer::ngspice::prepare [file join $out length_$l] $deck]
    lappend runs [measure $folder]
}
set baseline [::bench::total $runs]

# REPORT
puts "Characterization of [::nialsizer::kit::pair_name $process $temperature], both devices, run one process at a time"
puts ""
puts "| run | processes | library loads | wall s | peak MB |"
puts "|---|---|---|---|---|"
foreach name {{as built, one process} {one process per L}} figures [list $built $baseline] {
    puts [format "| %s | %d | %d | %.1f | %.0f |" $name [dict get $figures processes] \
        [dict get $figures loads] [dict get $figures wall] [dict get $figures peak]]
}
puts ""
puts [format "Baseline over as built: %.1f times the loads, %.2f times the wall time, %.2f times the peak memory" \
    [expr {double([dict get $baseline loads]) / [dict get $built loads]}] \
    [expr {[dict get $baseline wall] / [dict get $built wall]}] \
    [expr {[dict get $baseline peak] / [dict get $built peak]}]]
