package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs the tiler in a scratch folder and returns its exit code, its
# last line of output and the folder.
proc tile {settings} {
    global root env
    set out [makeDirectory tile_out]
    file delete -force {*}[glob -nocomplain -directory $out *]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set code [catch {
        exec env -u PAIR_FINGERS -u LOAD_FINGERS {*}$settings LAYOUT_OUT=$out \
            magic -dnull -noconsole -rcfile $rc [file join $root layout tile.tcl] < /dev/null 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [lindex [split [string trim $output] \n] end] $out]
}

proc uses {mag cell} {
    set channel [open $mag]
    set text [read $channel]
    close $channel
    return [regexp -all -line "^use $cell " $text]
}

proc labels {mag} {
    set channel [open $mag]
    set text [read $channel]
    close $channel
    set names {}
    foreach {line name} [regexp -all -inline -line {^(?:r|f)label \S+ .* (\S+)$} $text] {
        lappend names $name
    }
    return [lsort $names]
}

# COUNTS THAT BUILD

test tile-four-and-two {four pair fingers a side give one ABBA row over one BAAB row} -body {
    lassign [tile {PAIR_FINGERS=4 LOAD_FINGERS=2}] code last out
    set pair [file join $out opamp10_pair.mag]
    set load [file join $out opamp10_load.mag]
    list $code [file size [file join $out opamp10_pair.gds]] [file size [file join $out opamp10_load.gds]] \
        [uses $pair pfet_finger_w5_l1] [uses $pair pfet_dummy_w5_l1] \
        [uses $load nfet_finger_w5_l2] [uses $load nfet_dummy_w5_l2]
} -match regexp -result {^0 [1-9][0-9]* [1-9][0-9]* 8 4 4 2$}

test tile-ports {every port of both arrays is labelled in the top cell} -body {
    lassign [tile {PAIR_FINGERS=8 LOAD_FINGERS=2}] code last out
    list $code [labels [file join $out opamp10_pair.mag]] [labels [file join $out opamp10_load.mag]]
} -result {0 {INN INP MIRROR NODE1 TAIL VSS} {MIRROR NODE1 VSS}}

# COUNTS THAT FAIL

test tile-pair-six {a pair count that is no multiple of four stops the tiler} -body {
    lassign [tile {PAIR_FINGERS=6 LOAD_FINGERS=2}] code last
    list $code $last
} -result {1 {tile: input pair: finger count 6 is not a multiple of 4}}

test tile-load-garbled {a garbled load count stops the tiler} -body {
    lassign [tile {PAIR_FINGERS=8 LOAD_FINGERS=two}] code last
    list $code $last
} -result {1 {tile: mirror load: finger count 'two' is not a positive whole number}}

test tile-load-missing {a missing load count stops the tiler} -body {
    lassign [tile {PAIR_FINGERS=8}] code last
    list $code $last
} -result {1 {tile: can't read "env(LOAD_FINGERS)": no such variable}}

cleanupTests
