package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer
set case [file join $root tests cases tile sizes.tcl]
set reach_check [file join $root tests cases tile reach.py]
set scratch [makeDirectory tile]
set changed [file join $scratch changed.tcl]
set magic_rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set tap_reach 15.0

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Magic writes warnings on stderr even when it succeeds, so stderr goes
# to its own file and only its last line is kept.
proc tile {sizes_path} {
    global root scratch
    set out [file join $scratch out]
    file delete -force $out
    file mkdir $out
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set errors [file join $scratch stderr.txt]
    set code [catch {
        exec env LAYOUT_SIZES=$sizes_path LAYOUT_OUT=$out \
            magic -dnull -noconsole -rcfile $rc [file join $root layout tile.tcl] \
            < /dev/null > [file join $scratch stdout.txt] 2> $errors
    }]
    return [list $code [lindex [split [string trim [slurp $errors]] \n] end] $out]
}

# One key and its value a line, as the sizer writes them.
proc write_sizes {sizes} {
    global scratch
    set lines {}
    dict for {key value} $sizes {
        lappend lines [list $key $value]
    }
    return [makeFile [join $lines \n] changed.tcl $scratch]
}

proc uses {mag} {
    set counts {}
    foreach {line cell} [regexp -all -inline -line {^use (\S+) } [slurp $mag]] {
        dict incr counts $cell
    }
    return [lsort -stride 2 $counts]
}

# Magic follows a label that is a port with a line "port INDEX USE".
proc ports {mag} {
    set found {}
    set name ""
    foreach line [split [slurp $mag] \n] {
        if {[regexp {^[rf]label .* (\S+)$} $line -> label]} {
            set name $label
        } elseif {[regexp {^port (\d+) } $line -> index]} {
            lappend found $index $name
        }
    }
    return [dict values [lsort -stride 2 -integer $found]]
}

proc subckt {spice} {
    regexp -line {^\.subckt \S+ (.*)$} [slurp $spice] -> pins
    return $pins
}

# SMALL CASE

# At L 1.5 the pfets M1, M2, M5, M7 and M8 hold 16 fingers and the pair
# and the sources 8 dummies. At L 0.6 M6 and MR hold 5 fingers.
test tile-case-builds {the small case gives a GDS and one use of a unit cell per finger and dummy} -body {
    lassign [tile $case] code last out
    list $code [expr {[file size [file join $out opamp10.gds]] > 0}] [uses [file join $out opamp10.mag]]
} -result {0 1 {mim_w10_l10 2 nfet_dummy_w5_l0p6 4 nfet_dummy_w5_l1 2 nfet_finger_w5_l0p6 5 nfet_finger_w5_l1 4 pfet_dummy_w5_l1p5 8 pfet_finger_w5_l1p5 16}}

test tile-case-ports {the ports labelled in index order are the case's ports and the netlist's pins} -body {
    lassign [tile $case] code last out
    set labelled [ports [file join $out opamp10.mag]]
    list $code $labelled [expr {$labelled eq [dict get [slurp $case] ports]}] \
        [expr {$labelled eq [subckt [file join $root netlist opamp10.spice]]}]
} -result {0 {VDD VSS INP INN OUT IBIAS} 1 1}

# Magic extracts a flattened copy of the built block, so that no
# extraction file lands beside the unit cells, and each dummy's four
# terminals are read back from its netlist.
proc dummy_nets {out} {
    global scratch
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script [makeFile "load opamp10\nflatten flat\nload flat\nextract all\next2spice lvs\next2spice\nquit -noprompt\n" extract.tcl $scratch]
    exec sh -c "cd $out && magic -dnull -noconsole -rcfile $rc $script < /dev/null > extract.out 2>&1"
    set found {}
    foreach {line d g s b model l} [regexp -all -inline -line \
            {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_g5v0d10v5) .*\ml=([0-9.]+)} \
            [slurp [file join $out flat.spice]]] {
        if {$d eq $g && $g eq $s} {
            dict incr found "[string toupper $d] [string toupper $b] $l"
        }
    }
    return [lsort -stride 2 $found]
}

test tile-case-dummies {every dummy sits on its group's net, MR's on node 1 in their own p-well} -body {
    lassign [tile $case] code last out
    list $code [dummy_nets $out]
} -result {0 {{NODE1 NODE1 0.6} 2 {TAIL TAIL 1.5} 4 {VDD VDD 1.5} 4 {VSS VSS 0.6} 2 {VSS VSS 1} 2}}

# SIZED BLOCK

test tile-block-ports {the sized block labels its ports in the order of its netlist's pins} -body {
    set sizes [file join $root build opamp10 sizes.tcl]
    if {![file exists $sizes]} {
        error "build/opamp10/sizes.tcl is missing, make size writes it"
    }
    lassign [tile $sizes] code last out
    set labelled [ports [file join $out opamp10.mag]]
    set pins [subckt [file join $root build opamp10 opamp10.spice]]
    list $code [expr {$labelled eq $pins ? "same" : "labelled $labelled, .subckt $pins"}]
} -result {0 same}

test tile-block-sides {the sized block is at most twice as wide as it is high} -body {
    set sizes [file join $root build opamp10 sizes.tcl]
    if {![file exists $sizes]} {
        error "build/opamp10/sizes.tcl is missing, make size writes it"
    }
    lassign [tile $sizes] code last out
    if {![regexp {sides ([0-9.]+) to 1} [slurp [file join $scratch stdout.txt]] -> ratio]} {
        error "the tiler gave no sides"
    }
    list $code [expr {$ratio <= 2.0}]
} -result {0 1}

# FOLD RULE

# The small case's devices and groups as the sizes hand them to the fold
# rule, with M7 at the given count. One row of the sources at L 1.5 um
# sets the block's width, 72 um with 4 fingers of M7 and 2.5 um more for
# each finger after, and the input side sets its height of 66 um.
proc fold_case {m7} {
    global case
    set devices [dict get [slurp $case] devices]
    dict set devices M7 fingers $m7
    set groups {
        pair {devices {M1 M2} rows 2} load {devices {M3 M4} rows 1} sources {devices {M5 M7 M8}}
        cs {devices M6} resistor {devices MR rows 1 well isolated}
    }
    return [list $devices $groups]
}

test tile-fold-inside {at exactly 2 to 1 the sources keep their one row} -body {
    lassign [fold_case 28] devices groups
    set rows [::nialsizer::netlist::fold $devices $groups 2]
    list [::nialsizer::netlist::block_sides $devices $groups $rows 2] [dict get $rows sources]
} -result {{132.0 66.0} 1}

test tile-fold-past {one more finger past 2 to 1 folds the sources into two rows} -body {
    lassign [fold_case 29] devices groups
    set rows [::nialsizer::netlist::fold $devices $groups 2]
    list [::nialsizer::netlist::block_sides $devices $groups [dict replace $rows sources 1] 2] [dict get $rows sources]
} -result {{134.5 66.0} 2}

test tile-fold-missing {a device without a finger count is named} -body {
    lassign [fold_case 28] devices groups
    dict unset devices M7 fingers
    ::nialsizer::netlist::fold $devices $groups 2
} -returnCodes error -result {M7: no finger count}

test tile-fold-fraction {a finger count that is no whole number is named} -body {
    lassign [fold_case 28.5] devices groups
    ::nialsizer::netlist::fold $devices $groups 2
} -returnCodes error -result {M7: fingers '28.5' is not a whole number above zero}

# ROWS PAST THREE

# Magic's default style leaves out the latch-up rules LU.2 and LU.3, so
# the block is checked in its full style, flattened as for the dummies.
set drc_script {load @cell
flatten flat
load flat
drc euclidean on
drc style drc(full)
puts "STYLE [drc list style]"
select top cell
box grow center 10um
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "WHY [llength $boxes] $why"
}
quit -noprompt
}

# Magic loads a missing cell as a new empty one, which would pass.
proc drc {out cell} {
    global scratch magic_rc drc_script
    if {![file exists [file join $out $cell.mag]]} {
        error "no $cell.mag in $out"
    }
    set script [makeFile [string map [list @cell $cell] $drc_script] drc.tcl $scratch]
    exec sh -c "cd $out && magic -dnull -noconsole -rcfile $magic_rc $script < /dev/null > drc.out 2>&1"
    set style ""
    set found {}
    foreach line [split [slurp [file join $out drc.out]] \n] {
        if {[regexp {^STYLE (.*)$} $line -> style]} continue
        if {[regexp {^WHY (\d+) (.*)$} $line -> count why]} {
            lappend found [list $count $why]
        }
    }
    return [list $style $found]
}

# The check's refusals go to stderr, so both streams are read together.
# Tcl adds a line of its own when the child exits non-zero.
proc reach {gds} {
    global reach_check
    set code 0
    if {[catch {exec $::env(PYTHON_EXE) $reach_check $gds 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [string trim $output]]
}

# Each kind of diffusion with "within" when no point of it lies farther
# than tap_reach from a tap of its kind, else its distance
proc within {gds} {
    global tap_reach
    lassign [reach $gds] code output
    set found [list $code]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) to \S+: ([0-9.]+) um$} $line -> kind distance]} {
            lappend found $kind [expr {$distance <= $tap_reach ? "within" : "$distance um"}]
        } else {
            lappend found "unparsed: $line"
        }
    }
    return $found
}

proc rings {gds} {
    global root
    set code [catch {exec $::env(PYTHON_EXE) [file join $root layout rings.py] $gds 2>@1} output]
    return [list $code [string trim $output]]
}

# 112 fingers of M5, M7 and M8 with two dummies a row, beside the pair's
# 8 fingers and 4 dummies. The rows are wider than twice the reach, so
# the ring's sides do not reach the middle rows.
foreach {rows words dummies} {4 four 12 7 seven 18} {
    set sources [file join $root tests cases tile sources$rows.tcl]

    test tile-rows-$rows-builds "the sources in $words rows give a GDS and every finger and dummy" -body {
        lassign [tile $sources] code last out
        set counts [uses [file join $out opamp10.mag]]
        list $code [expr {[file size [file join $out opamp10.gds]] > 0}] \
            [dict get $counts pfet_finger_w5_l1p5] [dict get $counts pfet_dummy_w5_l1p5]
    } -result [list 0 1 120 $dummies]

    test tile-rows-$rows-drc "the sources in $words rows pass Magic's full rules" -body {
        lassign [tile $sources] code last out
        list $code {*}[drc $out opamp10]
    } -result {0 drc(full) {}}

    test tile-rows-$rows-reach "with the sources in $words rows every diffusion lies within reach of a tap" -body {
        lassign [tile $sources] code last out
        list $code {*}[within [file join $out opamp10.gds]]
    } -result {0 0 p-diff within n-diff within}

    test tile-rows-$rows-rings "with the sources in $words rows every group lies in its closed rings" -body {
        lassign [tile $sources] code last out
        list $code {*}[rings [file join $out opamp10.gds]]
    } -result {0 0 {guard rings pass: 5 device groups, 2 wells and 7 rings checked}}
}

# LENGTHS

# Each case is the small case at other lengths, and together they place
# every finger and dummy cell that it does not. The nfets at 0.5, 0.8 and
# 4 um stand both beside VSS and in MR's isolated p-well.
foreach {name counts} {
    short {mim_w10_l10 2 nfet_dummy_w5_l0p5 4 nfet_dummy_w5_l0p8 2 nfet_finger_w5_l0p5 5 nfet_finger_w5_l0p8 4 pfet_dummy_w5_l0p5 4 pfet_dummy_w5_l0p6 4 pfet_finger_w5_l0p5 8 pfet_finger_w5_l0p6 8}
    medium {mim_w10_l10 2 nfet_dummy_w5_l0p8 2 nfet_dummy_w5_l1p5 4 nfet_finger_w5_l0p8 1 nfet_finger_w5_l1p5 8 pfet_dummy_w5_l0p8 4 pfet_dummy_w5_l2 4 pfet_finger_w5_l0p8 8 pfet_finger_w5_l2 8}
    long {mim_w10_l10 2 nfet_dummy_w5_l3 2 nfet_dummy_w5_l4 4 nfet_finger_w5_l3 4 nfet_finger_w5_l4 5 pfet_dummy_w5_l3 4 pfet_dummy_w5_l4 4 pfet_finger_w5_l3 8 pfet_finger_w5_l4 8}
} {
    set lengths [file join $root tests cases tile $name.tcl]

    test tile-$name-builds "the $name lengths give a GDS and one use of a unit cell per finger and dummy" -body {
        lassign [tile $lengths] code last out
        if {$code} {
            return [list $code $last]
        }
        list $code [expr {[file size [file join $out opamp10.gds]] > 0}] [uses [file join $out opamp10.mag]]
    } -result [list 0 1 $counts]

    test tile-$name-drc "the $name lengths pass Magic's full rules" -body {
        lassign [tile $lengths] code last out
        list $code {*}[drc $out opamp10]
    } -result {0 drc(full) {}}

    test tile-$name-rings "with the $name lengths every group lies in its closed rings" -body {
        lassign [tile $lengths] code last out
        list $code {*}[rings [file join $out opamp10.gds]]
    } -result {0 0 {guard rings pass: 5 device groups, 2 wells and 7 rings checked}}
}

# Every device of the sized block and of the cases here, each missing
# cell named as the tiler would name it
test tile-cells-drawn {every type and length in the sized block and the cases has its finger and dummy cell} -body {
    set sizes [file join $root build opamp10 sizes.tcl]
    if {![file exists $sizes]} {
        error "build/opamp10/sizes.tcl is missing, make size writes it"
    }
    set missing {}
    foreach path [list $sizes {*}[lsort [glob -directory [file join $root tests cases tile] *.tcl]]] {
        set text [slurp $path]
        set width [format %g [dict get $text finger w]]
        dict for {device values} [dict get $text devices] {
            set type [dict get $values type]
            set tag "w${width}_l[string map {. p} [format %g [dict get $values l]]]"
            foreach kind {finger dummy} {
                if {![file exists [file join $root layout cells ${type}_${kind}_$tag.mag]]} {
                    lappend missing "[string range $path [string length $root/] end] $device: no ${type}_${kind}_$tag"
                }
            }
        }
    }
    set missing
} -result {}

# TAP REACH CHECK

# An n-tap 0.41 um wide with a p-diff 1 um wide on each side, the far
# edge of each left or right um from the tap, in one n-well. Without the
# tap the p-diffs stand alone.
proc reach_case {left right {tap 1}} {
    global scratch magic_rc
    set out [file join $scratch reach]
    file delete -force $out
    file mkdir $out
    set lines [list "cellname create reach" "load reach"]
    foreach {layer x1 y1 x2 y2} [list \
            nwell [expr {-$left - 2}] -1 [expr {$right + 2.41}] 5 \
            mvpdiff [expr {-$left}] 0 [expr {1 - $left}] 4 \
            mvpdiff [expr {$right - 0.59}] 0 [expr {$right + 0.41}] 4] {
        lappend lines "box values ${x1}um ${y1}um ${x2}um ${y2}um" "paint $layer"
    }
    if {$tap} {
        lappend lines "box values 0um 0um 0.41um 4um" "paint mvnsd"
    }
    lappend lines "save reach" "gds write reach" "quit -noprompt"
    set script [makeFile [join $lines \n] reach.tcl $scratch]
    exec sh -c "cd $out && magic -dnull -noconsole -rcfile $magic_rc $script < /dev/null > magic.out 2>&1"
    return $out
}

test tile-reach-inside {a p-diff whose far edge lies 14.9 um from the tap is within reach} -body {
    reach [file join [reach_case 14.9 10] reach.gds]
} -result {0 {p-diff to n-tap: 14.90 um}}

test tile-reach-past-left {a p-diff 15.1 um to the left of the tap is named, the nearer one on the right not} -body {
    within [file join [reach_case 15.1 10] reach.gds]
} -result {0 p-diff {15.10 um}}

test tile-reach-past-right {a p-diff 15.1 um to the right of the tap is named, the nearer one on the left not} -body {
    within [file join [reach_case 10 15.1] reach.gds]
} -result {0 p-diff {15.10 um}}

test tile-reach-no-tap {p-diffs in an n-well without an n-tap fail} -body {
    reach [file join [reach_case 10 10 0] reach.gds]
} -result {1 {p-diff at 0.2, 2.0 um has no n-tap in its well}}

test tile-reach-drc {Magic's full rules name LU.3 where the n-tap has no contact} -body {
    lassign [drc [reach_case 10 10] reach] style found
    list $style [expr {[lsearch -glob -index 1 $found "*(LU.3)"] >= 0}]
} -result {drc(full) 1}

test tile-reach-no-file {a missing GDS stops the reach check} -body {
    lassign [reach [file join $scratch absent.gds]] code output
    list $code [string match "reach: no GDS at *absent.gds" $output]
} -result {2 1}

test tile-reach-not-gds {a file that is not GDS stops the reach check} -body {
    lassign [reach [makeFile "not a layout" text.gds $scratch]] code output
    list $code [string match "reach: *text.gds is not a GDS file" $output]
} -result {2 1}

# MISSING KEYS

test tile-no-length {a device without a length is named} -body {
    set sizes [slurp $case]
    dict unset sizes devices M6 l
    lrange [tile [write_sizes $sizes]] 0 1
} -result {1 {tile: M6: no l}}

test tile-no-fingers {a device without a finger count is named} -body {
    set sizes [slurp $case]
    dict unset sizes devices M7 fingers
    lrange [tile [write_sizes $sizes]] 0 1
} -result {1 {tile: M7: no fingers}}

test tile-no-cc {a sizes file without cc is named} -body {
    set sizes [slurp $case]
    dict unset sizes cc
    lrange [tile [write_sizes $sizes]] 0 1
} -result [list 1 "tile: sizes file $changed: no cc"]

# COUNTS THAT FAIL

test tile-pair-five {five fingers a side do not fill the pair's rows} -body {
    set sizes [slurp $case]
    dict set sizes devices M1 fingers 5
    dict set sizes devices M2 fingers 5
    lrange [tile [write_sizes $sizes]] 0 1
} -result {1 {tile: M1, M2: input pair: finger count 5 is not a multiple of 4}}

test tile-pair-unequal {a pair with unequal sides names both} -body {
    set sizes [slurp $case]
    dict set sizes devices M2 fingers 8
    lrange [tile [write_sizes $sizes]] 0 1
} -result {1 {tile: M1, M2: the pair's sides have 4 and 8 fingers}}

test tile-no-unit-cell {a length with no drawn unit cell names the device and the cell} -body {
    set sizes [slurp $case]
    dict set sizes devices MR l 1.2
    dict set sizes groups resistor l 1.2
    lrange [tile [write_sizes $sizes]] 0 1
} -result {1 {tile: MR: no unit cell nfet_finger_w5_l1p2 for nfet at L 1.2 um}}

test tile-group-length {a device whose length differs from its group's names both} -body {
    set sizes [slurp $case]
    dict set sizes devices M6 l 1.0
    lrange [tile [write_sizes $sizes]] 0 1
} -result {1 {tile: M6: l differs from its group cs}}

test tile-dummies {a dummy count that disagrees with the rows names the group} -body {
    set sizes [slurp $case]
    dict set sizes groups load dummies 4
    lrange [tile [write_sizes $sizes]] 0 1
} -result {1 {tile: load: the sizes give 4 dummies, the rows hold 2}}

# SIZES FILES THAT FAIL

test tile-no-file {a missing sizes file stops the tiler} -body {
    lrange [tile [file join $scratch none.tcl]] 0 1
} -result [list 1 "tile: sizes file [file join $scratch none.tcl] can't be read"]

test tile-garbled {a sizes file cut off inside the port list stops the tiler} -body {
    lrange [tile [makeFile [string range [slurp $case] 0 29] changed.tcl $scratch]] 0 1
} -result [list 1 "tile: sizes file $changed is not a list of keys and values"]

cleanupTests
