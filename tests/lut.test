package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer

set tables [file join $root tests cases lut]
set sizer [file join $root bin nial-sizer]

proc nfet {} {
    global tables
    return [::nialsizer::lut::table $tables nfet tt_27]
}

proc pfet {} {
    global tables
    return [::nialsizer::lut::table $tables pfet tt_27]
}

# Runs a lookup and returns the error message, or ok
proc refused {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# A copy of the trimmed nfet table with one change, in a scratch root
proc garbled {name change} {
    global tables
    set folder [makeDirectory garbled_$name]
    file mkdir [file join $folder tt_27]
    set channel [open [file join $tables tt_27 nfet.tsv]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [apply [list lines $change] $lines]
    set channel [open [file join $folder tt_27 nfet.tsv] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

# GRID EDGES

test lut-inside-every-edge {points on every edge of the trimmed grid are read} -body {
    set result {}
    foreach point {{1 0.3 0.45 0} {2 2.0 0.8 0.8} {1 1 0.45 0.8} {2 1 0.8 0}} {
        lappend result [expr {[dict get [::nialsizer::lut::point [nfet] {*}$point] id] > 0}]
    }
    lappend result [expr {[dict get [::nialsizer::lut::point [pfet] 2 2.0 0.8 0] id] > 0}]
} -result {1 1 1 1 1}

test lut-vgs-below {VGS just below the grid fails} -body {
    refused {::nialsizer::lut::point [nfet] 1 0.29 0.6 0}
} -result {nfet at tt_27: VGS 0.29 V is outside the table's 0.3 to 2 V}

test lut-vgs-above {VGS just above the grid fails} -body {
    refused {::nialsizer::lut::point [nfet] 1 2.01 0.6 0}
} -result {nfet at tt_27: VGS 2.01 V is outside the table's 0.3 to 2 V}

test lut-vds-below {VDS just below the grid fails} -body {
    refused {::nialsizer::lut::point [nfet] 1 1 0.44 0}
} -result {nfet at tt_27: VDS 0.44 V is outside the table's 0.45 to 0.8 V}

test lut-vds-above {VDS just above the grid fails} -body {
    refused {::nialsizer::lut::point [nfet] 1 1 0.81 0}
} -result {nfet at tt_27: VDS 0.81 V is outside the table's 0.45 to 0.8 V}

test lut-vsb-below {VSB just below the grid fails} -body {
    refused {::nialsizer::lut::point [nfet] 1 1 0.6 -0.01}
} -result {nfet at tt_27: VSB -0.01 V is outside the table's 0 to 0.8 V}

test lut-vsb-above {VSB just above the grid fails} -body {
    refused {::nialsizer::lut::point [nfet] 1 1 0.6 0.81}
} -result {nfet at tt_27: VSB 0.81 V is outside the table's 0 to 0.8 V}

test lut-pfet-vsb {a pfet, swept at VSB 0 only, refuses VSB 0.01} -body {
    refused {::nialsizer::lut::point [pfet] 1 1 0.6 0.01}
} -result {pfet at tt_27: VSB 0.01 V is outside the table, which holds VSB 0 V only}

test lut-vds-nan {a bias that is no finite number fails} -body {
    refused {::nialsizer::lut::point [nfet] 1 1 nan 0}
} -result {nfet at tt_27: VDS 'nan' is not a number}

test lut-length-between {a length between drawn lengths fails} -body {
    refused {::nialsizer::lut::point [nfet] 1.01 1 0.6 0}
} -result {nfet at tt_27: L 1.01 um is not a drawn length of the table (1, 2 um)}

test lut-length-above {a length just above the longest fails} -body {
    refused {::nialsizer::lut::point [nfet] 2.01 1 0.6 0}
} -result {nfet at tt_27: L 2.01 um is not a drawn length of the table (1, 2 um)}

test lut-shifted-plane {a bias whose VSB plane needs VGS beyond the grid fails} -body {
    refused {::nialsizer::lut::point [nfet] 1 1.99 0.6 0.2}
} -match glob -result {nfet at tt_27: VGS 1.99 V at VSB 0.2 V needs VGS 2.0* V on the VSB 0.4 V plane, outside the table's 0.3 to 2 V}

# INTERPOLATION

# Between two VGS points, ID on a log scale lies at the geometric mean.
test lut-log-midpoint {ID halfway between two VGS points is the geometric mean} -body {
    set low [dict get [::nialsizer::lut::point [nfet] 1 0.70 0.6 0] id]
    set high [dict get [::nialsizer::lut::point [nfet] 1 0.72 0.6 0] id]
    set middle [dict get [::nialsizer::lut::point [nfet] 1 0.71 0.6 0] id]
    expr {abs($middle / sqrt($low * $high) - 1) < 1e-9}
} -result 1

test lut-on-plane {a point on every plane returns the table's own row} -body {
    set point [::nialsizer::lut::point [nfet] 2 1.0 0.6 0.4]
    list [format %g [dict get $point id]] [format %g [dict get $point gm]] [format %g [dict get $point vth]]
} -result {9.76985e-07 1.60942e-05 0.952687}

test lut-derived {gm/ID, ID/W, gm·ro and fT follow from the stored columns} -body {
    set point [::nialsizer::lut::point [nfet] 2 1.0 0.6 0.4]
    dict with point {}
    list [expr {abs($gmid - $gm / $id) < 1e-12}] [expr {abs($id_w - $id / 5e-6) < 1e-12}] \
        [expr {abs($gmro - $gm / $gds) < 1e-9}] [expr {abs($ft - $gm / (2 * acos(-1) * $cgg)) < 1e-3}]
} -result {1 1 1 1}

# INVERSE LOOKUP

test lut-gmid-hits {the inverse lookup lands on the asked gm/ID} -body {
    set point [::nialsizer::lut::at_gmid [nfet] 1 12 0.52 0.2]
    format %.4f [dict get $point gmid]
} -result 12.0000

test lut-gmid-both-orders {a curve given in either order of VGS gives the same step} -body {
    set vgs {0.5 0.6 0.7 0.8 0.9 1.0}
    set ratios {10 18 20 16 12 8}
    list [::nialsizer::lut::falling_step $vgs $ratios 14 curve] \
        [::nialsizer::lut::falling_step [lreverse $vgs] [lreverse $ratios] 14 curve]
} -result {{0.8 0.9} {0.8 0.9}}

test lut-gmid-rising-side {a target met on the rising side is found only on the falling side} -body {
    ::nialsizer::lut::falling_step {0.5 0.6 0.7 0.8 0.9} {12 18 20 16 11} 15 curve
} -result {0.8 0.9}

test lut-gmid-leakage-run {a leakage run near VGS 0 that starts higher is passed over for the longer run} -body {
    set vgs {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}
    set ratios {27 22 17.5 18 18.5 15 12 9 6}
    list [::nialsizer::lut::falling_step $vgs $ratios 14 curve] \
        [::nialsizer::lut::falling_step [lreverse $vgs] [lreverse $ratios] 14 curve] \
        [refused {::nialsizer::lut::falling_step $vgs $ratios 20 curve}]
} -result {{0.5 0.6} {0.5 0.6} {curve: gm/ID 20 is outside the falling part of the curve, 6 to 18.5 1/V}}

test lut-gmid-long-length {an inverse lookup at L 2 um lands on strong inversion} -body {
    set point [::nialsizer::lut::at_gmid [nfet] 2 10 0.6 0]
    list [format %.4f [dict get $point gmid]] [expr {[dict get $point vgs] > [dict get $point vth]}]
} -result {10.0000 1}

test lut-gmid-peak-first {a curve whose greatest gm/ID comes first is searched from there} -body {
    ::nialsizer::lut::falling_step {0.5 0.6 0.7 0.8} {20 18 16 14} 15 curve
} -result {0.7 0.8}

test lut-gmid-peak-last {a curve whose greatest gm/ID comes last has no falling part} -body {
    refused {::nialsizer::lut::falling_step {0.5 0.6 0.7 0.8} {14 16 18 20} 15 curve}
} -result {curve: gm/ID 15 is outside the falling part of the curve, 20 to 20 1/V}

test lut-gmid-above-peak {a gm/ID just above the peak fails} -body {
    refused {::nialsizer::lut::falling_step {0.5 0.6 0.7} {20 15 10} 20.01 curve}
} -result {curve: gm/ID 20.01 is outside the falling part of the curve, 10 to 20 1/V}

test lut-gmid-below-falling {a gm/ID just below the falling part fails} -body {
    refused {::nialsizer::lut::falling_step {0.5 0.6 0.7 0.8} {20 15 10 12} 9.99 curve}
} -result {curve: gm/ID 9.99 is outside the falling part of the curve, 10 to 20 1/V}

test lut-gmid-garbled {a gm/ID that is no number fails} -body {
    refused {::nialsizer::lut::falling_step {0.5 0.6} {20 15} twelve curve}
} -result {curve: gm/ID 'twelve' is not a positive number}

# TABLE FILES

test lut-missing-table {a missing table fails} -body {
    set empty [makeDirectory no_tables]
    refused {::nialsizer::lut::table $empty nfet tt_27}
} -match glob -result {no saturation table of nfet at corner tt_27: */no_tables/tt_27/nfet.tsv does not exist}

test lut-corner-nokit {a corner that names no process and temperature fails} -body {
    refused {::nialsizer::lut::table $tables nfet nokit}
} -result {corner 'nokit' is not a process and temperature pair such as tt_27 or ff_n40}

test lut-corner-not-swept {a corner that was not swept fails} -body {
    refused {::nialsizer::lut::table $tables nfet ss_27}
} -match glob -result {no saturation table of nfet at corner ss_27: */tests/cases/lut/ss_27/nfet.tsv does not exist}

test lut-device-unknown {a device that is not in the kit list fails} -body {
    refused {::nialsizer::lut::table $tables nokit tt_27}
} -result {unknown device 'nokit', expected one of nfet, pfet}

test lut-missing-column {a table without the cgd column fails} -body {
    set folder [garbled missing_column {
        set result {}
        foreach line $lines {
            lappend result [join [lreplace [split $line \t] 11 11] \t]
        }
        return $result
    }]
    refused {::nialsizer::lut::table $folder nfet tt_27}
} -match glob -result {*/tt_27/nfet.tsv: header 'l	vsb	vds	vgs	id	gm	gds	gmbs	vth	cgg	cgs	cdd	cdg	vdsat	capbd	cgdo	cgso' is not the columns l, vsb, vds, vgs, id, gm, gds, gmbs, vth, cgg, cgs, cgd, cdd, cdg, vdsat, capbd, cgdo, cgso}

test lut-not-a-number {a cell that is no number fails with its line} -body {
    set folder [garbled not_a_number {
        lset lines 40 [join [lreplace [split [lindex $lines 40] \t] 5 5 1.2e-5x] \t]
        return $lines
    }]
    refused {::nialsizer::lut::table $folder nfet tt_27}
} -match glob -result {*/tt_27/nfet.tsv line 41: gm is '1.2e-5x', not a number}

test lut-nan-cell {a cell that ngspice wrote as nan fails with its line} -body {
    set folder [garbled nan_cell {
        lset lines 7 [join [lreplace [split [lindex $lines 7] \t] 6 6 nan] \t]
        return $lines
    }]
    refused {::nialsizer::lut::table $folder nfet tt_27}
} -match glob -result {*/tt_27/nfet.tsv line 8: gds is 'nan', not a number}

test lut-truncated-row {a row cut short fails with its line} -body {
    set folder [garbled truncated_row {
        lset lines end [join [lrange [split [lindex $lines end] \t] 0 6] \t]
        return $lines
    }]
    refused {::nialsizer::lut::table $folder nfet tt_27}
} -match glob -result {*/tt_27/nfet.tsv line 1549: 7 cells, not 18}

test lut-truncated-file {a file that ends before its last plane is whole fails} -body {
    set folder [garbled truncated_file {
        return [lrange $lines 0 end-1]
    }]
    refused {::nialsizer::lut::table $folder nfet tt_27}
} -match glob -result {*/tt_27/nfet.tsv: plane at L 2, VSB 0.8, VDS 0.8 holds 85 VGS points, not 86}

test lut-missing-plane {a file without one whole plane fails} -body {
    set folder [garbled missing_plane {
        return [lrange $lines 0 end-86]
    }]
    refused {::nialsizer::lut::table $folder nfet tt_27}
} -match glob -result {*/tt_27/nfet.tsv: 17 planes of L, VSB and VDS, not the 18 of a whole grid}

test lut-vgs-falling {a first plane whose VGS does not rise fails} -body {
    set folder [garbled vgs_falling {
        set swapped [lindex $lines 2]
        lset lines 2 [lindex $lines 3]
        lset lines 3 $swapped
        return $lines
    }]
    refused {::nialsizer::lut::table $folder nfet tt_27}
} -match glob -result {*/tt_27/nfet.tsv: VGS does not rise along the first plane, * after *}

# Line 41 of the trimmed nfet table, index 40 with the header, lies in a
# plane that a lookup at its own L, VSB, VDS and VGS reads.
test lut-garbled-in-plane {a number with two points inside a plane fails when the plane is read, with its line} -body {
    set folder [garbled two_points {
        lset lines 40 [join [lreplace [split [lindex $lines 40] \t] 5 5 1.2.3] \t]
        return $lines
    }]
    set channel [open [file join $tables tt_27 nfet.tsv]]
    lassign [split [lindex [split [read $channel] \n] 40] \t] l vsb vds vgs
    close $channel
    set handle [::nialsizer::lut::table $folder nfet tt_27]
    refused {::nialsizer::lut::point $handle $l $vgs $vds $vsb}
} -match glob -result {*/tt_27/nfet.tsv line 41: gm is '1.2.3', not a number}

# MIM TABLE

proc mim_table {name text} {
    set folder [makeDirectory mim_$name]
    set channel [open [file join $folder mim.tsv] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

test lut-mim-read {the MIM unit is read at its capacitor corner} -body {
    set folder [mim_table good "cap\tw\tl\tc\nlow\t10\t10\t1.8e-13\nnom\t10\t10\t2.06e-13\nhigh\t10\t10\t2.34e-13\n"]
    dict get [::nialsizer::lut::mim $folder high] c
} -result 2.34e-13

test lut-mim-corner-missing {a capacitor corner that is not in the table fails} -body {
    set folder [mim_table good "cap\tw\tl\tc\nlow\t10\t10\t1.8e-13\nnom\t10\t10\t2.06e-13\n"]
    refused {::nialsizer::lut::mim $folder high}
} -match glob -result {*/mim.tsv holds no capacitor corner 'high'}

test lut-mim-garbled {a MIM value that is no number fails} -body {
    set folder [mim_table garbled "cap\tw\tl\tc\nnom\t10\t10\tabc\n"]
    refused {::nialsizer::lut::mim $folder nom}
} -match glob -result {*/mim.tsv line 2: 'abc' is not a positive number}

test lut-mim-missing {a missing MIM table fails} -body {
    refused {::nialsizer::lut::mim [makeDirectory mim_none] nom}
} -match glob -result {no MIM table: */mim_none/mim.tsv does not exist}

# COMMAND LINE

test lut-command {the lookup command prints VGS, ID/W, gm·ro and fT at a gm/ID} -body {
    exec tclsh $sizer lookup nfet --corner tt_27 --l 1 --vds 0.6 --gmid 12 --tables $tables
} -match regexp -result {^nfet at tt_27, L 1 um, VDS 0.6 V, VSB 0 V
gm/ID   12 1/V
VGS     0\.9[0-9]* V
ID/W    [0-9.]+ uA/um
gm·ro   [0-9.]+
fT      [0-9.]+ GHz$}

test lut-command-outside {a lookup outside the grid exits 1 with the axis named} -body {
    list [catch {exec tclsh $sizer lookup nfet --corner tt_27 --l 1 --vds 3.8 --gmid 12 --tables $tables} message] $message
} -result {1 {nial-sizer: nfet at tt_27: VDS 3.8 V is outside the table's 0.45 to 0.8 V}}

test lut-command-both {a lookup with both --gmid and --vgs is refused} -body {
    list [catch {exec tclsh $sizer lookup nfet --corner tt_27 --l 1 --vds 0.6 --gmid 12 --vgs 1 --tables $tables} message] [lindex [split $message \n] 0]
} -result {1 {nial-sizer: lookup needs one of --gmid and --vgs}}

cleanupTests
