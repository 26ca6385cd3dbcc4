package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer

set cases [file join $root tests cases wiring]
set small [file join $cases small.spice]
set scratch [file join [tcltest::temporaryDirectory] wiring]
file delete -force $scratch
file mkdir $scratch

proc refused {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# The small netlist with one line changed, in the scratch folder
proc variant {name from to} {
    global small
    set channel [open $small]
    set text [read $channel]
    close $channel
    if {$from ne ""} {
        set text [string map [list $from $to] $text]
    }
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc femto {values} {
    return [dict map {name value} $values {format %.1f [expr {$value * 1e15}]}]
}

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# READING THE EXTRACTION

# By hand from small.spice. node1 has 30 fF to VSS and its piece node1__2
# 20 fF to VDD. The 9.9 fF from mirror to node 1 lies under the floor and
# joins both nets, as the 5 fF from INN to INP does. The 200 fF between
# the rails and the resistor and devices count for nothing.
test wiring-sum {the sum per net and coupling against a hand count} -body {
    set fresh [::nialsizer::wiring::floored [::nialsizer::wiring::extracted $small opamp10]]
    list [femto [dict get $fresh ground]] [femto [dict get $fresh coupling]]
} -result {{NODE1 59.9 TAIL 100.0 OUT 150.0 IBIAS 80.0 INN 15.0 INP 17.0 NZ 8.0 MIRROR 29.9} {{IBIAS OUT} 25.0 {NZ OUT} 120.0 {OUT TAIL} 10.1}}

test wiring-sum-raw {before the floor every coupling stands apart} -body {
    femto [dict get [::nialsizer::wiring::extracted $small opamp10] coupling]
} -result {{IBIAS OUT} 25.0 {INN INP} 5.0 {NZ OUT} 120.0 {MIRROR NODE1} 9.9 {OUT TAIL} 10.1}

test wiring-floor-kept {a coupling under the floor stays a coupling once the file holds it} -body {
    set fresh [::nialsizer::wiring::floored [::nialsizer::wiring::extracted $small opamp10] {{MIRROR NODE1} {IBIAS NZ}}]
    list [femto [dict filter [dict get $fresh ground] key NODE1 MIRROR]] [femto [dict get $fresh coupling]]
} -result {{NODE1 50.0 MIRROR 20.0} {{IBIAS OUT} 25.0 {NZ OUT} 120.0 {MIRROR NODE1} 9.9 {OUT TAIL} 10.1 {IBIAS NZ} 0.0}}

test wiring-floor-edges {10.1 fF stays a coupling and 9.9 fF joins the ground} -body {
    set fresh [::nialsizer::wiring::floored [::nialsizer::wiring::extracted $small opamp10]]
    list [dict exists $fresh coupling {OUT TAIL}] [dict exists $fresh coupling {MIRROR NODE1}]
} -result {1 0}

test wiring-case-folded {net names are read without case and rc pieces are folded} -body {
    set path [variant folded "Cw2 tail VSS" "Cw2 TAIL__7 vss"]
    femto [dict filter [dict get [::nialsizer::wiring::extracted $path opamp10] ground] key TAIL]
} -result {TAIL 100.0}

test wiring-missing-net {a net of the block that no capacitor touches fails} -body {
    set path [variant no_nz "Cw9 nz OUT 0.12p\nCw10 nz VSS 8f\n" ""]
    refused {::nialsizer::wiring::extracted $path opamp10}
} -match glob -result {*no capacitor touches the net NZ of opamp10}

test wiring-garbled {a garbled line fails with its number} -body {
    set path [variant garbled "Cw5 IBIAS VDD 80f" "Cw5 IBIAS VDD 80f 3"]
    refused {::nialsizer::wiring::extracted $path opamp10}
} -match glob -result {*line 12: a capacitor needs two nets and a value*}

test wiring-garbled-value {a capacitance that is no number fails} -body {
    set path [variant value "Cw3 OUT VSS 150f" "Cw3 OUT VSS 150ff"]
    refused {::nialsizer::wiring::extracted $path opamp10}
} -match glob -result {*'150ff' is not a capacitance*}

test wiring-unknown-line {a line that is no card of an extracted netlist fails} -body {
    set path [variant unknown "Cw14 VDD VSS 200f" "Cw14 VDD VSS 200f\n.include other.spice"]
    refused {::nialsizer::wiring::extracted $path opamp10}
} -match glob -result {*not a line of an extracted netlist: .include other.spice}

test wiring-unknown-net {a net that is none of the block's fails} -body {
    set path [variant stray "Cw13 tail OUT" "Cw13 stray OUT"]
    refused {::nialsizer::wiring::extracted $path opamp10}
} -match glob -result {*the net STRAY is not one of*}

test wiring-empty {an empty file fails} -body {
    refused {::nialsizer::wiring::extracted [scratch_file empty.spice ""] opamp10}
} -match glob -result {*holds 0 subcircuits opamp10, not one}

test wiring-no-file {a missing file fails} -body {
    refused {::nialsizer::wiring::extracted [file join $cases missing.spice] opamp10}
} -match glob -result {no extracted netlist at *missing.spice}

test wiring-other-block {the subcircuit of another block is not read} -body {
    refused {::nialsizer::wiring::extracted $small opamp50}
} -match glob -result {*holds 0 subcircuits opamp50, not one}

test wiring-two-blocks {two subcircuits of the block fail} -body {
    set channel [open $small]
    set text [read $channel]
    close $channel
    refused {::nialsizer::wiring::extracted [scratch_file twice.spice "$text$text"] opamp10}
} -match glob -result {*holds 2 subcircuits opamp10, not one}

# COMPARISON

proc wiring_of {ground {coupling {}}} {
    return [dict create ground $ground coupling $coupling]
}

# Deviations are taken on the file's figure, so 100 fF in the file takes
# 89.9 to 110.1 fF as the edges just past 10 %.
test wiring-compare-inside {an extraction just inside 10 % of the file on either side converges} -body {
    list [::nialsizer::wiring::converged [::nialsizer::wiring::compare [wiring_of {TAIL 100e-15}] [wiring_of {TAIL 109.9e-15}]]] \
        [::nialsizer::wiring::converged [::nialsizer::wiring::compare [wiring_of {TAIL 100e-15}] [wiring_of {TAIL 90.1e-15}]]]
} -result {1 1}

test wiring-compare-past {an extraction just past 10 % of the file on either side does not} -body {
    list [::nialsizer::wiring::converged [::nialsizer::wiring::compare [wiring_of {TAIL 100e-15}] [wiring_of {TAIL 110.1e-15}]]] \
        [::nialsizer::wiring::converged [::nialsizer::wiring::compare [wiring_of {TAIL 100e-15}] [wiring_of {TAIL 89.9e-15}]]]
} -result {0 0}

test wiring-compare-file-low {a file just past 10 % below the extraction fails and one just inside passes} -body {
    list [::nialsizer::wiring::converged [::nialsizer::wiring::compare [wiring_of {OUT 90.8e-15}] [wiring_of {OUT 100e-15}]]] \
        [::nialsizer::wiring::converged [::nialsizer::wiring::compare [wiring_of {OUT 91e-15}] [wiring_of {OUT 100e-15}]]]
} -result {0 1}

test wiring-compare-one-of-many {one net past 10 % among nets inside fails, in either order} -body {
    set inside {NODE1 100e-15 TAIL 100e-15}
    list [::nialsizer::wiring::converged [::nialsizer::wiring::compare [wiring_of $inside] [wiring_of {NODE1 100e-15 TAIL 120e-15}]]] \
        [::nialsizer::wiring::converged [::nialsizer::wiring::compare [wiring_of $inside] [wiring_of {NODE1 120e-15 TAIL 100e-15}]]]
} -result {0 0}

test wiring-compare-new-coupling {a coupling above the floor that the file lacks fails, and one under it is not compared} -body {
    set file [wiring_of {OUT 100e-15}]
    list [::nialsizer::wiring::compare $file [wiring_of {OUT 100e-15} {{IBIAS OUT} 10e-15}]] \
        [::nialsizer::wiring::compare $file [wiring_of {OUT 100e-15} {{IBIAS OUT} 9.9e-15}]]
} -result {{{OUT 100e-15 1e-13 0.0 1} {{IBIAS OUT} 0.0 1e-14 Inf 0}} {{OUT 100e-15 1e-13 0.0 1}}}

test wiring-compare-zero {a net that the file gives zero converges only on zero} -body {
    list [::nialsizer::wiring::converged [::nialsizer::wiring::compare [wiring_of {NZ 0}] [wiring_of {NZ 0.0}]]] \
        [::nialsizer::wiring::converged [::nialsizer::wiring::compare [wiring_of {NZ 0}] [wiring_of {NZ 1e-15}]]]
} -result {1 0}

# WIRING FILE

set allowance [file join $root designs allowance.wiring.tcl]

test wiring-read-allowance {the allowance reads with every net} -body {
    set wiring [::nialsizer::wiring::read $allowance]
    list [dict size [dict get $wiring ground]] [dict get $wiring coupling] [dict get $wiring rounds]
} -result {8 {} {}}

proc wiring_text {ground {coupling {}} {source {run test}}} {
    return "set source [list $source]\nset ground [list $ground]\nset coupling [list $coupling]\n"
}

set every {NODE1 1e-14 TAIL 0 OUT 0 INN 0 INP 0 IBIAS 0 NZ 0 MIRROR 0}

test wiring-read-missing-net {a wiring file that lacks a net fails} -body {
    refused {::nialsizer::wiring::read [scratch_file lacks.tcl [wiring_text [lrange $every 0 end-2]]]}
} -match glob -result {*ground has no value for MIRROR}

test wiring-read-unknown-net {a wiring file with a net of no block fails} -body {
    refused {::nialsizer::wiring::read [scratch_file unknown.tcl [wiring_text [concat $every {STRAY 0}]]]}
} -match glob -result {*ground names STRAY*}

test wiring-read-unsorted {a coupling out of sorted order fails} -body {
    refused {::nialsizer::wiring::read [scratch_file unsorted.tcl [wiring_text $every {{OUT IBIAS} 1e-14}]]}
} -match glob -result {*coupling 'OUT IBIAS' is not in sorted order}

test wiring-read-negative {a negative capacitance fails} -body {
    refused {::nialsizer::wiring::read [scratch_file negative.tcl [wiring_text [lreplace $every 1 1 -1e-15]]]}
} -match glob -result {*ground NODE1 '-1e-15' is not a wiring capacitance in farads}

test wiring-read-picofarad {a value in the wrong unit fails} -body {
    refused {::nialsizer::wiring::read [scratch_file unit.tcl [wiring_text [lreplace $every 1 1 50f]]]}
} -match glob -result {*ground NODE1 '50f' is not a wiring capacitance in farads}

test wiring-read-no-source {a wiring file without its source fails} -body {
    refused {::nialsizer::wiring::read [scratch_file source.tcl "set ground [list $every]\nset coupling {}\n"]}
} -match glob -result {*key 'source' is missing}

test wiring-read-garbled {a wiring file that is no script of set commands fails} -body {
    refused {::nialsizer::wiring::read [scratch_file garbled.tcl "set ground \{NODE1 1e-14\n"]}
} -match glob -result {wiring file *}

test wiring-text-round-trip {the generated text reads back to the same wiring and says it is generated} -body {
    set fresh [::nialsizer::wiring::floored [::nialsizer::wiring::extracted $small opamp10]]
    set wiring [dict merge $fresh [dict create source {run {make wiring-loop} commit abc1234 round 1} rounds {}]]
    set text [::nialsizer::wiring::text $wiring "the wiring tests"]
    set back [::nialsizer::wiring::read [scratch_file trip.tcl $text]]
    list [string match "# Generated by the wiring tests*not written by hand.*" $text] \
        [femto [dict get $back ground]] [femto [dict get $back coupling]] [dict get $back source]
} -result {1 {NODE1 59.9 TAIL 100.0 OUT 150.0 IBIAS 80.0 INN 15.0 INP 17.0 NZ 8.0 MIRROR 29.9} {{IBIAS OUT} 25.0 {NZ OUT} 120.0 {OUT TAIL} 10.1} {run {make wiring-loop} commit abc1234 round 1}}

# COUNTED BY THE METHOD

test wiring-counted {each net and coupling joins its node of the method} -body {
    set fresh [::nialsizer::wiring::floored [::nialsizer::wiring::extracted $small opamp10]]
    femto [::nialsizer::wiring::counted $fresh]
} -result {node1 59.9 tail 110.1 out 175.1 bias 80.0 nz 8.0 mirror 29.9 node1_out 0.0 nz_out 120.0 bias_out 25.0}

test wiring-counted-placed {couplings to INN count as couplings to OUT, and INN to OUT counts for nothing} -body {
    set wiring [wiring_of {NODE1 0 TAIL 0 OUT 0 INN 0 INP 0 IBIAS 0 NZ 0 MIRROR 0} \
        {{INN NODE1} 1e-15 {NODE1 OUT} 2e-15 {INN NZ} 4e-15 {INN OUT} 8e-15 {IBIAS INN} 16e-15 {INP MIRROR} 32e-15}]
    femto [::nialsizer::wiring::counted $wiring]
} -result {node1 0.0 tail 0.0 out 0.0 bias 0.0 nz 0.0 mirror 32.0 node1_out 3.0 nz_out 4.0 bias_out 16.0}

# ROUNDS

set sizes {devices {M5 {fingers 12} M7 {fingers 60}} cc {units 12}}

test wiring-next-replaces {a round that has not converged replaces the file's wiring and names itself} -body {
    set file [dict create source {allowance {50 fF on node 1}} ground {TAIL 0} coupling {} rounds {}]
    set next [::nialsizer::wiring::next $file [wiring_of {TAIL 1e-13}] $sizes 1 "the tests" abc1234]
    list [dict get $next source] [dict get $next ground] [llength [dict get $next rounds]] \
        [dict get [lindex [dict get $next rounds] 0] converged] [dict get [lindex [dict get $next rounds] 0] fingers]
} -result {{run {the tests} commit abc1234 round 1} {TAIL 1e-13} 1 0 {M5 12 M7 60}}

test wiring-next-keeps {a converged round keeps the wiring that the sizes were solved with} -body {
    set file [dict create source {run first commit abc1234 round 1} ground {TAIL 1e-13} coupling {} \
        rounds [list {round 1 converged 0}]]
    set next [::nialsizer::wiring::next $file [wiring_of {TAIL 1.05e-13}] $sizes 2 "the tests" def5678]
    list [dict get $next source] [dict get $next ground] [lmap round [dict get $next rounds] {dict get $round converged}]
} -result {{run first commit abc1234 round 1} {TAIL 1e-13} {0 1}}

test wiring-next-order {a round that does not follow the recorded ones fails} -body {
    set file [dict create source {run first} ground {TAIL 1e-13} coupling {} rounds {}]
    refused {::nialsizer::wiring::next $file [wiring_of {TAIL 1e-13}] $sizes 3 "the tests" abc1234}
} -result {round 3 follows 0 recorded rounds}

# COMMAND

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

# The hand-sized case with a wiring file of its own in the scratch folder
proc design_with {wiring_text} {
    global root
    set wiring [scratch_file case.wiring.tcl $wiring_text]
    set channel [open [file join $root tests cases size hand.tcl]]
    set text [anchored [read $channel] [file join $root tests cases size]]
    close $channel
    regsub -line {^set wiring .*$} $text "set wiring $wiring" text
    regsub -line {^set block .*$} $text "set block opamp10" text
    return [list [scratch_file case.tcl $text] $wiring]
}

# The exit status and the last line that the command printed
proc sizer {args} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root bin nial-sizer] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        set output [string map {"\nchild process exited abnormally" ""} $output]
    }
    return [list $status [lindex [split $output \n] end]]
}

# Every net and coupling of small.spice lies beyond 10 % of the allowance,
# eight nets and three couplings.
test wiring-command-beyond {compare fails where the extraction lies beyond 10 % of the file} -body {
    lassign [design_with [read_text [file join $root designs allowance.wiring.tcl]]] design
    sizer wiring compare $design --netlist $small
} -match glob -result {1 {nial-sizer: the extraction * lies beyond 10 % of the wiring file * in 11 figures, and make wiring-loop writes it again}}

test wiring-command-round {write records a round that replaces the file, and compare then passes} -body {
    lassign [design_with [read_text [file join $root designs allowance.wiring.tcl]]] design wiring
    set sizes [scratch_file sizes.tcl "devices {M5 {fingers 12} M7 {fingers 60}} cc {units 12}"]
    set written [sizer wiring write $design --netlist $small --round 1 --run "the wiring tests" --sizes $sizes]
    set back [::nialsizer::wiring::read $wiring]
    list $written [dict get $back source run] [dict get $back source round] [sizer wiring compare $design --netlist $small]
} -match glob -result {{0 {wiring: round 1 has not converged, * now holds its extraction}} {the wiring tests} 1 {0 {wiring: the extraction * lies within 10 % of *}}}

test wiring-command-no-round {write without a round fails as a wrong command line and leaves the file} -body {
    lassign [design_with [read_text [file join $root designs allowance.wiring.tcl]]] design wiring
    set before [read_text $wiring]
    list [sizer wiring write $design --netlist $small --run "the wiring tests"] [expr {[read_text $wiring] eq $before}]
} -match glob -result {{2 *} 1}

test wiring-command-no-netlist {compare without an extracted netlist fails} -body {
    lassign [design_with [read_text [file join $root designs allowance.wiring.tcl]]] design
    sizer wiring compare $design --netlist [file join $scratch none.spice]
} -match glob -result {1 {nial-sizer: no extracted netlist at *none.spice}}

# WIRED NETLIST OF THE CHECK

test wiring-wired-netlist {the check's netlist gains a capacitor per net and coupling before its end} -body {
    set netlist [scratch_file block.spice "* block\n.subckt opamp10 VDD VSS INP INN OUT IBIAS\nX1 OUT INN VSS VSS model\n.ends opamp10\n"]
    set path [file join $scratch wired.spice]
    ::nialsizer::check::write_wired $netlist $path opamp10 \
        [dict create file designs/x.wiring.tcl ground {NODE1 5e-14 NZ 0} coupling {{IBIAS OUT} 2.5e-14}]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lrange $lines 3 end
} -result {{} {* WIRING OF designs/x.wiring.tcl} {CWIRING_1 NODE1 VSS 5.0000e-14} {CWIRING_2 IBIAS OUT 2.5000e-14} {} {.ends opamp10}}

test wiring-wired-no-end {a netlist without the block's end fails} -body {
    set netlist [scratch_file open.spice "* block\n.subckt opamp10 VDD VSS\n"]
    refused {::nialsizer::check::write_wired $netlist [file join $scratch open_wired.spice] opamp10 \
        [dict create file x ground {} coupling {}]}
} -match glob -result {*has no line .ends opamp10}

file delete -force $scratch
cleanupTests
