package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer

set tables [file join $root build lut]
set design_file tests/cases/block/buffer_wide.tcl
set out [file join [makeDirectory block] buffer_wide]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The command line as a user runs it from the project's root, where the
# design file names its limits file. A non-zero exit fails the test.
proc sizer {args} {
    global root
    return [exec env -C $root tclsh bin/nial-sizer {*}$args 2>@1]
}

# Sizes buffer_wide once into the scratch folder and gives its sizes. A
# sizing that fails fails every test that asks for it.
proc sized {} {
    global out tables design_file block_test_sizes
    if {![info exists block_test_sizes]} {
        file delete -force $out
        sizer size $design_file --tables $tables --out $out
        set block_test_sizes [::nialsizer::check::read_dict [file join $out sizes.tcl]]
    }
    return $block_test_sizes
}

proc netlist_lines {} {
    global out
    sized
    return [split [slurp [file join $out buffer_wide.spice]] \n]
}

# NETLIST

test block-subckt {the netlist's subcircuit is named after the block, and opamp10 appears nowhere} -body {
    set lines [netlist_lines]
    list [lsearch -all -inline -regexp $lines {^\.subckt }] [lsearch -all -inline -regexp $lines {^\.ends}] \
        [llength [lsearch -all -regexp $lines opamp10]]
} -result {{{.subckt buffer_wide VDD VSS INP INN OUT IBIAS}} {{.ends buffer_wide}} 0}

test block-instances {each device has as many one-finger instances as sizes.tcl gives it} -body {
    set sizes [sized]
    set lines [netlist_lines]
    set differ {}
    dict for {name device} [dict get $sizes devices] {
        set count [llength [lsearch -all -regexp $lines "^X${name}_\[0-9\]+ .* nf=1 "]]
        if {$count != [dict get $device fingers]} {
            lappend differ "$name $count against [dict get $device fingers]"
        }
    }
    list [dict size [dict get $sizes devices]] $differ
} -result {9 {}}

# CC IN EVEN UNITS

# 0.2 of 22 pF over the nominal unit of 206.05 fF is 21.35 units. The
# nearest whole count is the odd 21, and the even count nearest to 21.35
# is 22, one unit from 21.
test block-cc-even {Cc takes the even neighbour of its odd rounding, one MIM instance per unit} -body {
    sized
    set design [::nialsizer::design::read [file join $root tests cases block buffer_wide.tcl]]
    set spec [::nialsizer::design::specification [file join $root [dict get $design spec]]]
    set unit [dict get [::nialsizer::lut::mim $tables nom] c]
    set ratio [expr {[dict get $design cc_ratio] * [dict get [lindex [dict get $spec corners] 0] cload] / $unit}]
    set units [dict get [sized] cc units]
    set instances [llength [lsearch -all -regexp [netlist_lines] {^XCC_[0-9]+ NZ OUT sky130_fd_pr__cap_mim_m3_1 }]]
    list [expr {round($ratio)}] $units $instances [expr {abs($units - $ratio) < 1}]
} -result {21 22 22 1}

# SOURCES GROUP

test block-sources-rows {the sources group holds more than 200 fingers in four rows or more, two dummies a row} -body {
    set sizes [sized]
    set fingers 0
    foreach name {M5 M7 M8} {
        incr fingers [dict get $sizes devices $name fingers]
    }
    set rows [dict get $sizes groups sources rows]
    set dummies [llength [lsearch -all -regexp [netlist_lines] {^XDUMMY_SOURCES_[0-9]+ VDD VDD VDD VDD }]]
    list [expr {$fingers > 200}] [expr {$rows >= 4}] [expr {$rows >= ($fingers + 63) / 64}] [expr {$dummies == 2 * $rows}]
} -result {1 1 1 1}

# BENCHES

test block-benches {the three benches written with the block instantiate it by its name} -body {
    sized
    set result {}
    foreach name {loop slew supply} {
        set lines [split [slurp [file join $out benches $name.sp]] \n]
        lappend result $name [lsearch -all -inline -regexp $lines {^xdut }]
    }
    set result
} -result {loop {{xdut vdd 0 inp inn out ibias buffer_wide}} slew {{xdut vdd 0 inp out out ibias buffer_wide}} supply {{xdut vdd 0 inp out out ibias buffer_wide}}}

# CHECK AT ONE CORNER

# The check runs ngspice on every bench at the limits file's one corner,
# and any comparison outside its tolerance makes it exit non-zero.
test block-check {the check runs at tt_low alone and every comparison is inside its tolerance} -body {
    sized
    set printed [sizer check $out -j 2 --tables $tables]
    set last [lindex [split $printed \n] end]
    set runs [lsort [glob -tails -type d -directory [file join $out check] *]]
    list [regexp {^check: ([0-9]+) of ([0-9]+) comparisons inside their tolerance$} $last -> inside all] \
        [expr {$inside == $all && $all > 0}] $runs
} -result {1 1 {tt_low_half_cc tt_low_loop tt_low_open_loop tt_low_slew tt_low_supply tt_low_supply_high tt_low_supply_low tt_low_terminal}}

cleanupTests
