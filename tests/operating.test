package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer

set cases [file join $root tests cases operating]
set schematic [file join $root netlist opamp10.spice]
set limit $::nialsizer::operating::current_limit
set forward $::nialsizer::operating::forward_limit
set written {}

proc refused {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

proc write_case {name text} {
    global written
    set path [file join [tcltest::temporaryDirectory] $name]
    lappend written $path
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The committed netlist less the lines that match a pattern
proc schematic_without {name pattern} {
    global schematic
    set channel [open $schematic]
    set lines [split [read $channel] \n]
    close $channel
    return [write_case $name [join [lsearch -all -inline -not -regexp $lines $pattern] \n]]
}

proc fingers {count} {
    set found {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend found [dict create name x$index drain tail gate tail source tail body tail]
    }
    return $found
}

# Values of dummies as ngspice prints them, one list of id, ibd and ibs
# for each
proc dummy_values {currents} {
    set values [dict create tail_level 1.68 pair_1_id 35e-6 pair_2_id 35e-6]
    set index 0
    foreach triple $currents {
        incr index
        foreach name {id ibd ibs} value $triple {
            dict set values dummy_${index}_$name $value
        }
    }
    return $values
}

# Values of MR's fingers, one list of body current and VBS and VDS for
# each, with the body current on the source junction
proc resistor_values {fingers} {
    set values [dict create held 0.2]
    set index 0
    foreach finger $fingers {
        incr index
        lassign $finger body vbs vds
        foreach name {ibd isub igidl igisl} {
            dict set values resistor_${index}_$name 0
        }
        dict set values resistor_${index}_ibs $body
        dict set values resistor_${index}_vbs $vbs
        dict set values resistor_${index}_vds $vds
    }
    return $values
}

proc judged {finding count values} {
    set result [::nialsizer::operating::judge $finding [fingers $count] $values]
    set worst [dict get $result worst]
    return [list [dict get $result passed] [dict get $worst name]]
}

# R10 LIMIT

test operating-dummy-inside {a dummy just inside the current limit passes} -body {
    judged R10 1 [dummy_values [list [list 0 [expr {0.99 * $limit}] 0]]]
} -result {1 x1}

test operating-dummy-past {a dummy just past the current limit fails, in any of its currents and either sign} -body {
    set past [expr {1.01 * $limit}]
    list [lindex [judged R10 1 [dummy_values [list [list $past 0 0]]]] 0] \
        [lindex [judged R10 1 [dummy_values [list [list 0 $past 0]]]] 0] \
        [lindex [judged R10 1 [dummy_values [list [list 0 0 -$past]]]] 0]
} -result {0 0 0}

test operating-dummy-worst {of unequal dummies the largest current is judged in either order} -body {
    set small [list 0 [expr {0.5 * $limit}] 0]
    set large [list 0 0 [expr {-2 * $limit}]]
    list [judged R10 3 [dummy_values [list $small $large {0 0 0}]]] \
        [judged R10 3 [dummy_values [list {0 0 0} $large $small]]] \
        [judged R10 2 [dummy_values [list $small {0 0 0}]]] \
        [judged R10 2 [dummy_values [list {0 0 0} $small]]]
} -result {{0 x2} {0 x2} {1 x1} {1 x2}}

test operating-dummy-tail {the tail current is the pair's drain currents added} -body {
    set result [::nialsizer::operating::judge R10 [fingers 1] [dummy_values {{0 0 0}}]]
    format %.1f [expr {[dict get $result tail_current] * 1e6}]
} -result 70.0

# R11 LIMITS

test operating-resistor-current {MR's body current passes just inside its limit and fails just past it} -body {
    list [judged R11 1 [resistor_values [list [list [expr {0.99 * $limit}] 0 0]]]] \
        [judged R11 1 [resistor_values [list [list [expr {-1.01 * $limit}] 0 0]]]]
} -result {{1 x1} {0 x1}}

test operating-resistor-forward {MR's body passes just inside its forward limit and fails just past it, to either diffusion} -body {
    set inside [expr {0.99 * $forward}]
    set past [expr {1.01 * $forward}]
    list [lindex [judged R11 1 [resistor_values [list [list 0 $inside 0]]]] 0] \
        [lindex [judged R11 1 [resistor_values [list [list 0 $past 0]]]] 0] \
        [lindex [judged R11 1 [resistor_values [list [list 0 0 -$inside]]]] 0] \
        [lindex [judged R11 1 [resistor_values [list [list 0 0 -$past]]]] 0]
} -result {1 0 1 0}

test operating-resistor-worst {of unequal MR fingers the worse is judged in either order} -body {
    set small [list [expr {0.5 * $limit}] 0 0]
    set large [list [expr {3 * $limit}] 0 0]
    set biased [list 0 [expr {2 * $forward}] 0]
    list [judged R11 2 [resistor_values [list $small $large]]] \
        [judged R11 2 [resistor_values [list $large $small]]] \
        [judged R11 2 [resistor_values [list $small {0 0 0}]]] \
        [judged R11 2 [resistor_values [list {0 0 0} $small]]] \
        [judged R11 2 [resistor_values [list $biased $small]]] \
        [judged R11 2 [resistor_values [list $small $biased]]]
} -result {{0 x2} {0 x1} {1 x1} {1 x2} {0 x1} {0 x2}}

# LOGS

test operating-log-missing {a missing log fails} -body {
    refused {::nialsizer::operating::outcome R10 [fingers 1] [file join $cases no-log.txt] {dummy_1_id dummy_1_ibd dummy_1_ibs}}
} -match glob -result {no bench log at *no-log.txt}

test operating-log-garbled {a log with a garbled value fails} -body {
    refused {::nialsizer::operating::outcome R10 [fingers 1] [file join $cases garbled-log.txt] {dummy_1_id dummy_1_ibd dummy_1_ibs tail_level}}
} -match glob -result {*dummy_1_ibd is '-nan', not a number}

test operating-log-short {a log that lacks a value fails} -body {
    set log [write_case short.log "dummy_1_id = 0.000000e+00\ndummy_1_ibd = 0.000000e+00\n"]
    refused {::nialsizer::operating::outcome R10 [fingers 1] $log {dummy_1_id dummy_1_ibd dummy_1_ibs}}
} -match glob -result {*the bench printed no dummy_1_ibs}

# NETLISTS

test operating-find {dummies and MR are found by their nets, in any case and across continued lines} -body {
    set path [write_case found.spice [join {
        {* a block}
        {.subckt opamp10 VDD VSS INP INN OUT IBIAS}
        {X7 mirror INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1}
        {X8 node1 INP Tail TAIL sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1}
        {X9 tail tail tail tail sky130_fd_pr__pfet_g5v0d10v5}
        {+ ad=1.5 w=5 l=1}
        {X10 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1}
        {X11 node1 VDD nz node1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6}
        {X12 node1 node1 node1 node1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6}
        {X13 nz OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10}
        {.ends opamp10}
    } \n]]
    set block [::nialsizer::operating::read_block $path opamp10]
    list [::nialsizer::operating::tail $block] \
        [lmap finger [::nialsizer::operating::dummies $block] {dict get $finger name}] \
        [lmap finger [::nialsizer::operating::resistor $block] {dict get $finger name}]
} -result {tail x9 x11}

test operating-find-vdd-dummy {a pair dummy tied to VDD in the tail well is still found} -body {
    set block [::nialsizer::operating::read_block [file join $cases dummy_on_vdd.spice] opamp10]
    lmap finger [::nialsizer::operating::dummies $block] {list [dict get $finger name] [dict get $finger gate]}
} -result {{xdummy_pair_1 vdd} {xdummy_pair_2 tail} {xdummy_pair_3 tail} {xdummy_pair_4 tail}}

test operating-no-dummies {a netlist without the pair's dummies fails} -body {
    set block [::nialsizer::operating::read_block [schematic_without no_dummies.spice {^XDUMMY_PAIR}] opamp10]
    refused {::nialsizer::operating::dummies $block}
} -result {no dummy of the input pair, a pfet in the tail well with drain, gate and source on one net}

test operating-no-resistor {a netlist without MR fails} -body {
    set block [::nialsizer::operating::read_block [schematic_without no_resistor.spice {^XMR_}] opamp10]
    refused {::nialsizer::operating::resistor $block}
} -result {no finger of MR, an nfet with its gate on VDD}

test operating-bad-netlist {a missing netlist, a missing block or a finger short of nodes fails} -body {
    set short [write_case short.spice ".subckt opamp10 VDD VSS INP INN OUT IBIAS\nX1 a b c sky130_fd_pr__nfet_g5v0d10v5 w=5\n.ends\n"]
    list [refused {::nialsizer::operating::read_block [file join $cases none.spice] opamp10}] \
        [refused {::nialsizer::operating::read_block $schematic opamp50}] \
        [refused {::nialsizer::operating::read_block $short opamp10}]
} -match glob -result {{no netlist at *none.spice} {*holds no subcircuit opamp50} {*x1 has 3 nodes before its model, not drain, gate, source and body}}

# RUNS IN NGSPICE

# Both findings on a netlist, as operating.md's verdicts and the exit code
proc run_operating {name netlist} {
    global root written
    set out [file join [tcltest::temporaryDirectory] operating_$name]
    lappend written $out
    set code [::nialsizer::main [list operating $netlist --out $out \
        --limits [file join $root signoff opamp10.limits.toml] \
        --parameters [file join $root build opamp10 design.spice] \
        --decks [file join $root tests cases operating]]]
    set channel [open [file join $out operating.md]]
    set text [read $channel]
    close $channel
    return [list $code [regexp -all {\| pass \|} $text] [regexp -all {\| FAIL \|} $text]]
}

# Every pair dummy and MR finger of the committed netlist is judged, and
# their count follows the sizing.
test operating-run-schematic {the committed netlist passes both findings} -body {
    set channel [open $schematic]
    set judged [regexp -all -line {^X(DUMMY_PAIR|MR)_[0-9]+ } [read $channel]]
    close $channel
    lassign [run_operating schematic $schematic] code passed failed
    list $code [expr {$judged >= 6 && $passed == $judged}] $failed
} -result {0 1 0}

test operating-run-dummy-on-vdd {a pair dummy on VDD fails R10 alone} -body {
    run_operating dummy_on_vdd [file join $cases dummy_on_vdd.spice]
} -result {1 5 1}

test operating-run-resistor-after-cc {MR between CC and OUT fails R11 in both fingers} -body {
    run_operating resistor_after_cc [file join $cases resistor_after_cc.spice]
} -result {1 4 2}

test operating-run-no-netlist {a finding that cannot run fails} -body {
    run_operating missing [file join $cases none.spice]
} -result {1 0 0}

file delete -force {*}$written
cleanupTests
