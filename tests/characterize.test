package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer

set tables [file join $root tests cases lut]
set built [file join $root build lut]
set runs [makeDirectory ngspice_runs]

proc deck {name} {
    global root
    set channel [open [file join $root tests cases ngspice $name.sp]]
    set text [read $channel]
    close $channel
    return $text
}

proc refused {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# RUNNER

test runner-good {a clean run leaves its deck, log and kit spinit lines in its folder} -body {
    set folder [::nialsizer::ngspice::run [file join $runs good] [deck good]]
    set vectors [::nialsizer::ngspice::read_vectors $folder out.txt v(middle) 3]
    set channel [open [file join $folder .spiceinit]]
    set init [read $channel]
    close $channel
    list [lsort [concat [glob -tails -directory $folder -types f *] [glob -tails -directory $folder -types {f hidden} *]]] [dict get $vectors v(middle)] $init
} -result {{.spiceinit deck.sp ngspice.log out.txt} {0.00000000e+00 2.50000000e-01 5.00000000e-01} {set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
}}

test runner-signoff-init {the kit's spinit lines of every run are the sign-off's [spice] init} -body {
    set channel [open [file join $root signoff opamp10.toml]]
    set text [read $channel]
    close $channel
    regexp {\[spice\]\s*\ninit = \[([^\]]*)\]} $text -> quoted
    set signoff {}
    foreach {match line} [regexp -all -inline {"([^"]*)"} $quoted] {
        lappend signoff $line
    }
    set ours [lsearch -all -inline -not -glob $::nialsizer::ngspice::init_lines {set num_threads*}]
    list $signoff [expr {$signoff eq $ours}]
} -result {{{set ngbehavior=hsa} {set ng_nomodcheck}} 1}

test runner-error {an ngspice error fails the run with the folder's name} -body {
    refused {::nialsizer::ngspice::run [file join $runs error] [deck error]}
} -match glob -result "ngspice run in [file join $runs error] failed: Error: unknown subckt: *"

test runner-missing-vector {a vector that ngspice cannot write fails the run} -body {
    refused {::nialsizer::ngspice::run [file join $runs missing] [deck missing-vector]}
} -result "ngspice run in [file join $runs missing] failed: Error: no such vector nothere"

test runner-no-convergence {a sweep that does not converge fails the run} -body {
    refused {::nialsizer::ngspice::run [file join $runs fight] [deck no-convergence]}
} -match glob -result "ngspice run in [file join $runs fight] failed: Warning: singular matrix:*"

test runner-early-quit {a control block that stops early fails the run} -body {
    refused {::nialsizer::ngspice::run [file join $runs quit] [deck early-quit]}
} -result "ngspice run in [file join $runs quit] failed: the control block did not finish"

test runner-no-control {a deck without a control block is refused before ngspice starts} -body {
    refused {::nialsizer::ngspice::run [file join $runs plain] [deck no-control]}
} -result "ngspice deck for [file join $runs plain] has no .control block ending in .endc"

test runner-vector-absent {a vector missing from an output file fails} -body {
    set folder [::nialsizer::ngspice::run [file join $runs absent] [deck good]]
    refused {::nialsizer::ngspice::read_vectors $folder out.txt {v(middle) v(top)} 3}
} -result "ngspice run in [file join $runs absent] failed: vector v(top) is missing from out.txt"

test runner-rows-short {an output file with fewer rows than swept fails} -body {
    set folder [::nialsizer::ngspice::run [file join $runs rows] [deck good]]
    refused {::nialsizer::ngspice::read_vectors $folder out.txt v(middle) 4}
} -result "ngspice run in [file join $runs rows] failed: out.txt holds 3 rows, not 4"

test runner-nan {a value that ngspice wrote as nan fails} -body {
    set folder [makeDirectory nan_output]
    set channel [open [file join $folder out.txt] w]
    puts $channel " v-sweep          v(middle)\n 0.0 0.0\n 0.5 nan\n 1.0 0.5"
    close $channel
    refused {::nialsizer::ngspice::read_vectors $folder out.txt v(middle) 3}
} -match glob -result {ngspice run in */nan_output failed: row 2 of out.txt holds 'nan' for v(middle)}

test runner-garbled-row {a row that does not read as numbers fails, naming the row} -body {
    set folder [makeDirectory garbled_output]
    set channel [open [file join $folder out.txt] w]
    puts $channel " v-sweep          v(middle)\n 0.0 0.0\n 0.5 \{0.25\n 1.0 0.5"
    close $channel
    refused {::nialsizer::ngspice::read_vectors $folder out.txt v(middle) 3}
} -match glob -result {ngspice run in */garbled_output failed: row 2 of out.txt is no row of numbers}

test runner-short-row {a row with a cell missing fails, naming the row} -body {
    set folder [makeDirectory short_output]
    set channel [open [file join $folder out.txt] w]
    puts $channel " v-sweep          v(middle)\n 0.0 0.0\n 0.5\n 1.0 0.5"
    close $channel
    refused {::nialsizer::ngspice::read_vectors $folder out.txt v(middle) 3}
} -match glob -result {ngspice run in */short_output failed: row 2 of out.txt holds 1 cells, not 2}

test runner-parallel {parallel runs finish each folder once and collect every failure} -body {
    set finished {}
    set message [refused {
        ::nialsizer::ngspice::run_all 2 [list \
            [list [::nialsizer::ngspice::prepare [file join $runs first] [deck good]] {lappend ::finished}] \
            [list [::nialsizer::ngspice::prepare [file join $runs second] [deck error]] {lappend ::finished}] \
            [list [::nialsizer::ngspice::prepare [file join $runs third] [deck good]] {lappend ::finished}]]
    }]
    list [lsort [lmap folder $finished {file tail $folder}]] [string match "ngspice run in *second failed: Error: unknown subckt:*" $message]
} -result {{first third} 1}

test runner-cannot-start {a run whose folder is missing fails at once and the others still run} -body {
    set finished {}
    set message [refused {
        ::nialsizer::ngspice::run_all 1 [list \
            [list [file join $runs never_prepared] {lappend ::finished}] \
            [list [::nialsizer::ngspice::prepare [file join $runs after_missing] [deck good]] {lappend ::finished}]]
    }]
    list [lmap folder $finished {file tail $folder}] [string match "ngspice run in *never_prepared failed to start: couldn't open *" $message]
} -result {after_missing 1}

# CHARACTERIZATION DECKS

test decks-pairs {nine process and temperature pairs, those of the corners and the crossings, one ngspice process each} -body {
    ::nialsizer::kit::pair_names
} -result {tt_27 ss_125 ff_n40 sf_n40 fs_125 ss_n40 ff_125 fs_n40 sf_125}

test decks-one-library {every characterization deck loads the library exactly once} -body {
    set counts {}
    foreach pair $::nialsizer::kit::pairs {
        set text [::nialsizer::characterize::deck {*}$pair]
        lappend counts [regexp -all -line {^\.lib } $text]
    }
    set counts
} -result {1 1 1 1 1 1 1 1 1}

test decks-grid {a deck sweeps every VSB and VDS plane of the grid, with each length its own finger} -body {
    set text [::nialsizer::characterize::deck tt 27]
    set vsb {}
    foreach {line value} [regexp -all -inline -line {^alter vbn dc = -(\S+)$} $text] {
        lappend vsb $value
    }
    set vds {}
    foreach {line value} [regexp -all -inline -line {^wrdata sweep_vsb0_vds(\S+)_nfet\.txt } $text] {
        lappend vds $value
    }
    set vsb [lsort -unique -real $vsb]
    set vds [lsort -unique -real $vds]
    list $vsb $vds [regexp -all -line {^dc vgs 0 3.7 0.02$} $text] \
        [regexp -all -line {^xnfet_l\S+ .* l=\S+ w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6$} $text] \
        [regexp -all -line {^xpfet_l\S+ .* l=\S+ w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6$} $text]
} -result {{0 0.2 0.4 0.6 0.8 1.0 1.2} {0.01 0.025 0.05 0.1 0.2 0.3 0.45 0.6 0.8 1.0 1.3 1.6 2.0 2.5 3.0 3.7} 336 8 8}

# Each plane's sweep is followed by one a terminal step below and one
# above it, each writing the impact-ionisation currents.
test decks-terminal-steps {every VDS plane is swept again 5 mV below and above, the pfet's at VSB 0 alone} -body {
    set text [::nialsizer::characterize::deck tt 27]
    set levels {}
    foreach {line value} [regexp -all -inline -line {^alter vdn dc = (\S+)$} $text] {
        lappend levels $value
    }
    set first [lrange $levels 0 5]
    set sides [regexp -all -line {^wrdata sweep_vsb\S+_(below|above)\.txt (@m\S+\[isub\] ?)+$} $text]
    list $first $sides [regexp -all -line {^wrdata sweep_vsb0_\S+_pfet\.txt } $text] \
        [regexp -all -line {^wrdata sweep_vsb0\.2_\S+_pfet\.txt } $text]
} -result {{0.01 0.005 0.015 0.025 0.02 0.03} 224 16 0}

test decks-temperature {a cold pair is named with n and simulated below zero} -body {
    list [::nialsizer::kit::pair_name ff -40] [regexp -all -line {^\.temp -40$} [::nialsizer::characterize::deck ff -40]] \
        [::nialsizer::kit::parse_pair ff_n40]
} -result {ff_n40 1 {ff -40}}

test decks-pair-garbled {a pair name with a leading zero or an unknown process fails} -body {
    list [refused {::nialsizer::kit::parse_pair tt_027}] [refused {::nialsizer::kit::parse_pair nokit_27}]
} -result {{corner 'tt_027' is not a process and temperature pair such as tt_27 or ff_n40} {corner 'nokit_27' is not a process and temperature pair such as tt_27 or ff_n40}}

# UNIT FINGER

# The area and perimeter of each diffusion rectangle of a hand-drawn
# cell, from Magic's 5 nm units
proc diffusion {cell layer} {
    global root
    set channel [open [file join $root layout cells $cell.mag]]
    set text [read $channel]
    close $channel
    if {![regexp "<< $layer >>\n(\[^<\]*)" $text -> rects]} {
        return {}
    }
    set result {}
    foreach {word x1 y1 x2 y2} $rects {
        set width [expr {($x2 - $x1) * 0.005}]
        set height [expr {($y2 - $y1) * 0.005}]
        lappend result [format %g [expr {$width * $height}]] [format %g [expr {2 * ($width + $height)}]]
    }
    return $result
}

# The source is the left rectangle and the drain the right one. The
# cells must be a finger and a dummy of both devices at every length of
# the grid.
test finger-junctions {every finger and dummy cell has the finger's AS and PS at its source and AD and PD at its drain} -body {
    set finger $::nialsizer::kit::finger
    set junctions [list [dict get $finger as] [dict get $finger ps] [dict get $finger ad] [dict get $finger pd]]
    set expected {}
    foreach type {nfet pfet} {
        foreach l $::nialsizer::characterize::lengths {
            foreach kind {finger dummy} {
                lappend expected ${type}_${kind}_w5_l[string map {. p} [format %g $l]]
            }
        }
    }

    set found [lsort [lmap path [glob -directory [file join $root layout cells] *fet_*_w5_*.mag] {
        file rootname [file tail $path]
    }]]
    set missing {}
    foreach cell $expected {
        if {$cell ni $found} {
            lappend missing $cell
        }
    }

    set extra {}
    set differ {}
    foreach cell $found {
        if {$cell ni $expected} {
            lappend extra $cell
        }
        set layer [dict get {nfet mvndiff pfet mvpdiff} [lindex [split $cell _] 0]]
        if {[diffusion $cell $layer] ne $junctions} {
            lappend differ $cell
        }
    }
    list cells [llength $found] missing $missing extra $extra differ $differ
} -result {cells 32 missing {} extra {} differ {}}

# LOOKUP AGAINST NGSPICE

# One finger at one bias in its own ngspice run, with ID, gm and gds as
# the terminals see them. pfet voltages are given as magnitudes.
proc operating_point {name pair device l vgs vds vsb} {
    global runs
    set biases [list [list $device $l $vgs $vds $vsb]]
    set folder [::nialsizer::ngspice::run [file join $runs $name] \
        [::nialsizer::characterize::terminal_deck "one $device finger" $pair $biases]]
    return [lindex [::nialsizer::characterize::read_terminal $folder $biases] 0]
}

# Relative error of the lookup in percent, to two places
proc lookup_error {tables pair device l vgs vds vsb} {
    set simulated [operating_point ${device}_${l}_$pair $pair $device $l $vgs $vds $vsb]
    set looked [::nialsizer::lut::point [::nialsizer::lut::table $tables $device $pair] $l $vgs $vds $vsb]
    set result {}
    foreach column {id gm gds} {
        lappend result $column [expr {100.0 * ([dict get $looked $column] / [dict get $simulated $column] - 1)}]
    }
    return $result
}

proc within {errors limit} {
    set result {}
    dict for {column error} $errors {
        lappend result $column [expr {abs($error) <= $limit}]
    }
    return $result
}

test lookup-pfet-off-grid {pfet lookup between VSG points and VSD planes is within 2 % of ngspice} -body {
    within [lookup_error $tables tt_27 pfet 2 1.11 0.7 0] 2
} -result {id 1 gm 1 gds 1}

test lookup-nfet-off-grid {nfet lookup between VGS points and VDS and VSB planes is within 2 % of ngspice} -body {
    within [lookup_error $tables tt_27 nfet 1 0.91 0.52 0.2] 2
} -result {id 1 gm 1 gds 1}

# TERMINAL VALUES

# One row by hand. id 1 uA, isub 2 nA and ibd -1 pA give 1.002001 uA.
# isub rises 2 nA over the 40 mV about the row, so gm gains 50 nS, and
# 1 nA over the 10 mV about the plane, so gds gains 100 nS and gbd 1 pS.
test terminal-hand {terminal id, gm and gds add isub, the junction and their slopes} -body {
    set result [::nialsizer::characterize::terminal {0.98 1.0 1.02} {{1e-6 1e-6 1e-6} {1e-5 1e-5 1e-5} {1e-7 1e-7 1e-7}} \
        {1e-9 2e-9 3e-9} {-1e-12 -1e-12 -1e-12} {1e-12 1e-12 1e-12} {1.5e-9 1.5e-9 1.5e-9} {2.5e-9 2.5e-9 2.5e-9} here]
    lmap column {id gm gds} {format %.7g [lindex [dict get $result $column] 1]}
} -result {1.002001e-06 1.005e-05 2.00001e-07}

test terminal-ends {the first and last rows take one-sided slopes along VGS} -body {
    set result [::nialsizer::characterize::terminal {0 0.02} {{1e-6 1e-6} {1e-5 1e-5} {1e-7 1e-7}} \
        {0 1e-9} {0 0} {0 0} {0 0} {0 0} here]
    lmap value [dict get $result gm] {format %.7g $value}
} -result {1.005e-05 1.005e-05}

# A gm that the fall of isub along VGS takes to zero or just above it, in
# binary fractions so that the sum is exact
test terminal-not-positive {a terminal value of zero fails with its place, one just above passes} -body {
    set zero [catch {::nialsizer::characterize::terminal {0 0.5} {{1 1} {0.25 0.25} {1 1}} \
        {0.125 0} {0 0} {0 0} {0 0} {0 0} "pfet at L 2 um"} message]
    set above [::nialsizer::characterize::terminal {0 0.5} {{1 1} {0.25 0.25} {1 1}} \
        {0.124 0} {0 0} {0 0} {0 0} {0 0} "pfet at L 2 um"]
    list $zero $message [expr {[lindex [dict get $above gm] 0] > 0}]
} -result {1 {characterization of pfet at L 2 um: terminal gm 0 is not positive at VGS 0 V} 1}

# At ss_125 the 2 um pfet's impact-ionisation current lifts the drain
# conductance that its terminals see some 21 % above the model's own gds,
# one finger at VSG 1.019 V and VSD 1 V.
test terminal-pfet-ss-125 {the tables' gds of the 2 um pfet at ss_125 is within 2 % of ngspice's terminal value, which lies 10 % or more above the model's} -body {
    set simulated [operating_point pfet_terminal ss_125 pfet 2 1.019 1 0]
    set looked [::nialsizer::lut::point [::nialsizer::lut::table $built pfet ss_125] 2 1.019 1 0]
    list [expr {abs([dict get $looked gds] / [dict get $simulated gds] - 1) <= 0.02}] \
        [expr {abs([dict get $looked gm] / [dict get $simulated gm] - 1) <= 0.02}] \
        [expr {[dict get $simulated gds] / [dict get $simulated model_gds] >= 1.1}]
} -result {1 1 1}

# MIM

test mim-corners {the MIM unit is largest at the high capacitor corner and least at the low} -body {
    set values {}
    foreach corner {low nom high} {
        set folder [::nialsizer::ngspice::run [file join $runs mim_$corner] [::nialsizer::characterize::mim_deck $corner]]
        lappend values [::nialsizer::characterize::read_mim $folder]
    }
    lassign $values low nom high
    list [expr {$high > $nom}] [expr {$nom > $low}]
} -result {1 1}

# The kit draws the capacitor dw wider on each side than its drawn sides,
# at 2 fF/um2.
test mim-nominal {the nominal MIM unit is within 1 % of 2 fF/um2 over the drawn area widened by the kit's dw} -body {
    set channel [open [file join [::nialsizer::kit::root] continuous parameters_cap_nom.spice]]
    set text [read $channel]
    close $channel
    regexp {sw_cap_mim_dw = \{([0-9.e+-]+)\+} $text -> dw
    set side [expr {10 + $dw * 1e6}]
    set expected [expr {2e-15 * $side * $side}]
    set folder [::nialsizer::ngspice::run [file join $runs mim_check] [::nialsizer::characterize::mim_deck nom]]
    set value [::nialsizer::characterize::read_mim $folder]
    list [format %.4g $dw] [expr {abs($value / $expected - 1) < 0.01}]
} -result {1.5e-07 1}

# OPTIONS AND INTERRUPTION

# The stand-in ngspice of tests/cases/characterize writes every wrdata
# file of its deck with each vector at NIALSIZER_STUB_VALUE. In the run
# folder named by NIALSIZER_STUB_FALLING its VGS sweep runs down, which
# the read-back refuses, and in the one named by NIALSIZER_STUB_KILL it
# kills the characterization with SIGKILL. narrow.tcl beside it runs
# characterize on a grid of two lengths, two VDS planes and six VGS
# points, so that a whole run takes well under a second. It runs in a
# scratch folder, so that a characterization that takes an empty --out
# for the working folder writes there.
set stub [file join $root tests cases characterize]
set scratch [makeDirectory narrow_scratch]
set old [makeDirectory narrow_old]
set new [makeDirectory narrow_new]

# The exit code and output of narrow.tcl, or killed and the signal
proc narrow {settings args} {
    global stub scratch
    set command [list env -C $scratch PATH=$stub:$::env(PATH)]
    dict for {name value} $settings {
        lappend command NIALSIZER_STUB_[string toupper $name]=$value
    }
    if {[catch {exec {*}$command tclsh [file join $stub narrow.tcl] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        switch -- $kind {
            CHILDSTATUS { return [list $code $output] }
            CHILDKILLED { return [list killed $code] }
            default     { return -options $options $output }
        }
    }
    return [list 0 $output]
}

# The exit code and first line of narrow.tcl at value 1e-6
proc refusal {args} {
    lassign [narrow {value 1e-6} {*}$args] code output
    return [list $code [lindex [split $output \n] 0]]
}

proc bytes {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# Every file of an output folder but its runs, by path under it
proc outputs {out} {
    set result {}
    foreach path [glob -nocomplain -directory $out *] {
        set name [file tail $path]
        if {$name eq "runs"} continue
        if {[file isdirectory $path]} {
            foreach file [glob -nocomplain -tails -directory $path *] {
                dict set result $name/$file [bytes [file join $path $file]]
            }
        } else {
            dict set result $name [bytes $path]
        }
    }
    return $result
}

# Each pair folder and mim.tsv of out as old or new, where each of its
# files is byte for byte that of the reference, and as neither where a
# file is missing, extra or like neither
proc states {out old new} {
    set here [outputs $out]
    set before [outputs $old]
    set after [outputs $new]
    foreach path [lsort -unique [concat [dict keys $here] [dict keys $before]]] {
        set name [lindex [split $path /] 0]
        if {![dict exists $here $path]} {
            set state neither
        } elseif {[dict exists $before $path] && [dict get $here $path] eq [dict get $before $path]} {
            set state old
        } elseif {[dict exists $after $path] && [dict get $here $path] eq [dict get $after $path]} {
            set state new
        } else {
            set state neither
        }
        lappend found($name) $state
    }
    set result {}
    foreach name [lsort [array names found]] {
        lappend result $name [join [lsort -unique $found($name)]]
    }
    return $result
}

# A copy of the old outputs without their runs, with the time of mim.tsv
# set far back so that a rewrite of the same text is seen
proc old_copy {name} {
    global old
    set folder [makeDirectory $name]
    foreach path [glob -directory $old *] {
        if {[file tail $path] ne "runs"} {
            file copy $path $folder
        }
    }
    file mtime [file join $folder mim.tsv] 1000000000
    return $folder
}

test characterize-narrow-whole {the narrow characterization finishes at -j 1, and runs at two values differ in every file} -body {
    list [lindex [narrow {value 1e-6} -j 1 --out $old] 0] [lindex [narrow {value 2e-6} -j 1 --out $new] 0] [states $new $old $new]
} -result {0 0 {ff_125 new ff_n40 new fs_125 new fs_n40 new mim.tsv new sf_125 new sf_n40 new ss_125 new ss_n40 new tt_27 new}}

test characterize-jobs-zero {-j 0 is refused naming the option, and the output folder is left as it was} -body {
    set out [old_copy jobs_zero]
    list [refusal -j 0 --out $out] [states $out $old $new] [file exists [file join $out runs]] \
        [file mtime [file join $out mim.tsv]]
} -result {{2 {nial-sizer: option -j needs a positive whole number of jobs, not '0'}} {ff_125 old ff_n40 old fs_125 old fs_n40 old mim.tsv old sf_125 old sf_n40 old ss_125 old ss_n40 old tt_27 old} 0 1000000000}

test characterize-jobs-garbled {-j that is no whole number is refused before the output folder is touched} -body {
    set out [old_copy jobs_garbled]
    list [refusal -j two --out $out] [refusal -j 1.5 --out $out] \
        [states $out $old $new] [file exists [file join $out runs]]
} -result {{2 {nial-sizer: option -j needs a positive whole number of jobs, not 'two'}} {2 {nial-sizer: option -j needs a positive whole number of jobs, not '1.5'}} {ff_125 old ff_n40 old fs_125 old fs_n40 old mim.tsv old sf_125 old sf_n40 old ss_125 old ss_n40 old tt_27 old} 0}

test characterize-out-file {--out naming a file, or a folder beneath a file, is refused} -body {
    set file [makeFile text out_file]
    list [refusal -j 1 --out $file] [refusal -j 1 --out [file join $file lut]] [refusal -j 1 --out ""] \
        [bytes $file] [glob -nocomplain -directory $scratch *]
} -result [list [list 2 "nial-sizer: option --out needs a folder, and [file join [temporaryDirectory] out_file] is a file"] \
    [list 2 "nial-sizer: option --out needs a folder, and [file join [temporaryDirectory] out_file] is a file"] \
    {2 {nial-sizer: option --out needs a folder}} "text\n" {}]

# Runs go one at a time in the kit's order of pairs, tt_27 first and
# ss_125 second, and the three MIM runs last.
test characterize-killed {a characterization killed in its second run leaves the first pair's new tables and the old ones of every other pair and mim.tsv} -body {
    set out [old_copy killed]
    list [narrow {value 2e-6 kill ss_125} -j 1 --out $out] [states $out $old $new] [file mtime [file join $out mim.tsv]]
} -result {{killed SIGKILL} {ff_125 old ff_n40 old fs_125 old fs_n40 old mim.tsv old sf_125 old sf_n40 old ss_125 old ss_n40 old tt_27 new} 1000000000}

test characterize-read-back-fails {a pair whose tables fail the read-back keeps its old tables, the others take their new ones, and mim.tsv is left as it was} -body {
    set out [old_copy read_back]
    lassign [narrow {value 2e-6 falling ss_125} -j 1 --out $out] code output
    list $code [string match "*ss_125/nfet.tsv line 2: plane at L 1, VSB 0, VDS 0.45 has VGS 0.1 V where the grid's 0 V is due*" $output] \
        [states $out $old $new] [file mtime [file join $out mim.tsv]]
} -result {1 1 {ff_125 new ff_n40 new fs_125 new fs_n40 new mim.tsv old sf_125 new sf_n40 new ss_125 old ss_n40 new tt_27 new} 1000000000}

# BUILT TABLES AGAINST THE SWEPT GRID

test built-cut-after-length {the built tt_27 pfet table reads back whole, and cut after the last plane of L 3 um it fails naming L 4 um} -body {
    set whole [::nialsizer::lut::table $built pfet tt_27]
    set folder [makeDirectory built_cut]
    file mkdir [file join $folder tt_27]
    set lines [split [bytes [file join $built tt_27 pfet.tsv]] \n]
    set channel [open [file join $folder tt_27 pfet.tsv] w]
    puts -nonewline $channel [join [lsearch -all -inline -not -glob $lines "4\t*"] \n]
    close $channel
    list [::nialsizer::lut::axis $whole l] [refused {::nialsizer::lut::table $folder pfet tt_27}]
} -match glob -result {{0.5 0.6 0.8 1.0 1.5 2.0 3.0 4.0} {*/built_cut/tt_27/pfet.tsv: no plane at L 4 um, which the characterization sweeps}}

cleanupTests
