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

proc bytes {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a lookup and returns the error message, or ok
proc refused {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# A copy of the trimmed nfet table with one change, in a scratch root
# with the trimmed grid
proc garbled {name change} {
    global tables
    set folder [makeDirectory garbled_$name]
    file mkdir [file join $folder tt_27]
    file copy -force [file join $tables tt_27 trim.tsv] [file join $folder tt_27]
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
} -match glob -result {*/tt_27/nfet.tsv: plane at L 2, VSB 0.8, VDS 0.8 is missing}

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

# SWEPT GRID

# The small cases of tests/cases/lut/grid keep L 1 and 2 um, VSB 0, VDS
# 0.45, 0.6 and 0.8 V and VGS 0.9 to 0.96 V of the trimmed nfet table,
# four rows a plane.
set grid [file join $tables grid]

test lut-grid-intact {an intact small table reads back the trimmed table's own values} -body {
    set small [::nialsizer::lut::table [file join $grid intact] nfet tt_27]
    list [expr {[::nialsizer::lut::point $small 2 0.93 0.7 0] eq [::nialsizer::lut::point [nfet] 2 0.93 0.7 0]}] \
        [::nialsizer::lut::axis $small l] [::nialsizer::lut::axis $small vds] [::nialsizer::lut::axis $small vgs]
} -result {1 {1.0 2.0} {0.45 0.6 0.8} {0.9 0.92 0.94 0.96}}

test lut-grid-cut-after-length {a table cut after the last plane of L 1 um fails naming the length} -body {
    refused {::nialsizer::lut::table [file join $grid cut_after_length] nfet tt_27}
} -match glob -result {*/grid/cut_after_length/tt_27/nfet.tsv: no plane at L 2 um, which */grid/cut_after_length/tt_27/trim.tsv keeps}

test lut-grid-cut-in-plane {a table cut inside a plane fails naming the plane} -body {
    refused {::nialsizer::lut::table [file join $grid cut_in_plane] nfet tt_27}
} -match glob -result {*/grid/cut_in_plane/tt_27/nfet.tsv: plane at L 2, VSB 0, VDS 0.6 holds 2 VGS points, not 4}

test lut-grid-cut-in-first-plane {a table cut inside its first plane fails naming the plane} -body {
    refused {::nialsizer::lut::table [file join $grid cut_in_first_plane] nfet tt_27}
} -match glob -result {*/grid/cut_in_first_plane/tt_27/nfet.tsv: plane at L 1, VSB 0, VDS 0.45 holds 2 VGS points, not 4}

test lut-grid-missing-vds-plane {a table without the middle VDS plane at every length fails naming the plane} -body {
    refused {::nialsizer::lut::table [file join $grid missing_vds_plane] nfet tt_27}
} -match glob -result {*/grid/missing_vds_plane/tt_27/nfet.tsv: plane at L 1, VSB 0, VDS 0.6 and 1 more are missing}

# A copy of the intact small table with its own trim.tsv in a scratch root
proc trimmed {name trim} {
    global grid
    set folder [makeDirectory trimmed_$name]
    file mkdir [file join $folder tt_27]
    file copy -force [file join $grid intact tt_27 nfet.tsv] [file join $folder tt_27]
    set channel [open [file join $folder tt_27 trim.tsv] w]
    puts -nonewline $channel $trim
    close $channel
    return $folder
}

set kept "l\t1\t2\nvsb\t0\nvds\t0.45\t0.6\t0.8\nvgs_from\t0.9\nvgs_to\t0.96\n"

test lut-grid-stray-plane {planes at a length that trim.tsv does not keep fail} -body {
    refused {::nialsizer::lut::table [trimmed stray [string map [list "l\t1\t2" "l\t1"] $kept]] nfet tt_27}
} -match glob -result {*/trimmed_stray/tt_27/nfet.tsv: plane at L 2, VSB 0, VDS 0.45 is not one that */trimmed_stray/tt_27/trim.tsv keeps}

test lut-grid-vgs-wider {a trim.tsv that keeps one VGS point more than the table holds fails at the plane} -body {
    refused {::nialsizer::lut::table [trimmed wider [string map [list "vgs_to\t0.96" "vgs_to\t0.98"] $kept]] nfet tt_27}
} -match glob -result {*/trimmed_wider/tt_27/nfet.tsv: plane at L 1, VSB 0, VDS 0.45 holds 4 VGS points, not 5}

test lut-grid-vgs-shifted {a table whose VGS starts one step above what trim.tsv keeps fails naming the line} -body {
    refused {::nialsizer::lut::table [trimmed shifted [string map [list "vgs_from\t0.9" "vgs_from\t0.88" "vgs_to\t0.96" "vgs_to\t0.94"] $kept]] nfet tt_27}
} -match glob -result {*/trimmed_shifted/tt_27/nfet.tsv line 3: plane at L 1, VSB 0, VDS 0.45 has VGS 0.9 V where the grid's 0.88 V is due}

test lut-grid-whole {a trimmed table without its trim.tsv is held to the whole swept grid} -body {
    set folder [makeDirectory untrimmed]
    file mkdir [file join $folder tt_27]
    file copy -force [file join $tables tt_27 nfet.tsv] [file join $folder tt_27]
    refused {::nialsizer::lut::table $folder nfet tt_27}
} -match glob -result {*/untrimmed/tt_27/nfet.tsv: plane at L 1, VSB 0, VDS 0.45 holds 86 VGS points, not 186}

test lut-grid-notes {a line number counts the notes above the header} -body {
    set folder [trimmed notes $kept]
    set path [file join $folder tt_27 nfet.tsv]
    set lines [split [bytes $path] \n]
    lset lines 6 [join [lreplace [split [lindex $lines 6] \t] 5 5 1.2.3] \t]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    refused {::nialsizer::lut::point [::nialsizer::lut::table $folder nfet tt_27] 1 0.92 0.6 0}
} -match glob -result {*/trimmed_notes/tt_27/nfet.tsv line 7: gm is '1.2.3', not a number}

# TRIM FILE

test lut-trim-off-grid {a trim.tsv value between the swept lengths fails with its line} -body {
    refused {::nialsizer::lut::table [trimmed off_grid [string map [list "l\t1\t2" "l\t1\t1.2"] $kept]] nfet tt_27}
} -match glob -result {*/trimmed_off_grid/tt_27/trim.tsv line 1: l 1.2 is not on the grid that the characterization sweeps}

test lut-trim-vgs-past {a vgs_to one step past the sweep's 3.7 V fails, 3.7 V itself is on the grid} -body {
    set past [trimmed vgs_past [string map [list "vgs_to\t0.96" "vgs_to\t3.72"] $kept]]
    set end [trimmed vgs_end [string map [list "vgs_to\t0.96" "vgs_to\t3.7"] $kept]]
    list [refused {::nialsizer::lut::grid $past nfet tt_27 saturation}] \
        [lrange [dict get [::nialsizer::lut::grid $end nfet tt_27 saturation] vgs] end-1 end]
} -match glob -result {{*/trimmed_vgs_past/tt_27/trim.tsv line 5: vgs_to 3.72 is not on the grid that the characterization sweeps} {3.68 3.7*}}

test lut-trim-garbled {a trim.tsv value that is no number fails with its line} -body {
    refused {::nialsizer::lut::table [trimmed garbled [string map [list "vds\t0.45" "vds\t0.45x"] $kept]] nfet tt_27}
} -match glob -result {*/trimmed_garbled/tt_27/trim.tsv line 3: vds value '0.45x' is not a number}

test lut-trim-missing-axis {a trim.tsv without its vgs_to line fails} -body {
    refused {::nialsizer::lut::table [trimmed no_vgs_to [string map [list "vgs_to\t0.96\n" ""] $kept]] nfet tt_27}
} -match glob -result {*/trimmed_no_vgs_to/tt_27/trim.tsv holds no line for vgs_to}

test lut-trim-unknown-axis {a trim.tsv line that names no axis fails} -body {
    refused {::nialsizer::lut::table [trimmed unknown "${kept}vgb\t0\n"] nfet tt_27}
} -match glob -result {*/trimmed_unknown/tt_27/trim.tsv line 6: 'vgb' is not one of l, vsb, vds, vgs_from, vgs_to}

test lut-trim-vgs-order {a trim.tsv whose vgs_from is not below vgs_to fails, in both orders and equal} -body {
    set swapped [string map [list "vgs_from\t0.9" "vgs_from\t0.96" "vgs_to\t0.96" "vgs_to\t0.9"] $kept]
    set equal [string map [list "vgs_from\t0.9" "vgs_from\t0.96"] $kept]
    list [refused {::nialsizer::lut::grid [trimmed swapped $swapped] nfet tt_27 saturation}] \
        [refused {::nialsizer::lut::grid [trimmed equal $equal] nfet tt_27 saturation}]
} -match glob -result {{*/trim.tsv: vgs_from 0.96 is not below vgs_to 0.9} {*/trim.tsv: vgs_from 0.96 is not below vgs_to 0.96}}

test lut-trim-keeps-none {a trim.tsv that keeps no VSB plane of the pfet fails, one that keeps VSB 0 gives the pfet that plane} -body {
    set none [trimmed pfet_none [string map [list "vsb\t0" "vsb\t0.4"] $kept]]
    list [refused {::nialsizer::lut::grid $none pfet tt_27 saturation}] \
        [dict get [::nialsizer::lut::grid [trimmed pfet_zero [string map [list "vsb\t0" "vsb\t0\t0.4"] $kept]] pfet tt_27 saturation] vsb]
} -match glob -result {{*/trimmed_pfet_none/tt_27/trim.tsv keeps no VSB plane of the pfet saturation table} 0}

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
