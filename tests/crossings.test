package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer

set cases [file join $root tests cases crossings]
set scratch [file join [tcltest::temporaryDirectory] crossings]
file delete -force $scratch
file mkdir $scratch

proc refused {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of the stand-in project with its predictions in build, holding
# the crossings named
proc standin {name crossings} {
    global cases scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file copy $cases $copy
    set predictions [string map [list ROOT $copy] [slurp [file join $copy predictions.tcl]]]
    dict set predictions crossings [dict filter [dict get $predictions crossings] script {key value} {
        expr {$key in $crossings}
    }]
    spill [file join $copy build predictions.tcl] $predictions
    return [file join $copy build]
}

# The exit status and what the runner printed, on the stand-in's schematic
proc runner {folder args} {
    global root
    set status [catch {exec tclsh [file join $root bin nial-sizer] crossings $folder --netlist schematic \
        --from 0.2 --to 0.45 --step 0.05 -j 2 {*}$args 2>@1} output]
    return [list $status $output]
}

set both_listed "crossing:standin:cold_low:gbw     GBW under 10 MHz at 2 V
input_range:standin:tt_low:0.2:gbw  GBW under 10 MHz with the input at 0.2 V
"

proc entry {row corner level value state {stretch 0}} {
    return [dict create row $row corner $corner level $level value $value state $state stretch $stretch]
}

set gbw {name gbw min 10 stretch 0 samples 0 bench_figure loop.gbw_mhz}
set current {name current max 800 stretch 0 samples 0 bench_figure supply.idd_ua}

# THE RUNNER ON THE STAND-IN

test crossings-listed {a crossing and an input level that miss GBW are printed as listed, and crossings.md gives the range} -body {
    set folder [standin listed {hot_high cold_low}]
    set pending [spill [file join $scratch listed.pending] $both_listed]
    lassign [runner $folder --pending $pending] status output
    set report [slurp [file join $folder crossings.md]]
    list $status [string match "*gbw missed at cold_low, 9.01, listed as crossing:standin:cold_low:gbw*" $output] \
        [string match "*gbw missed at tt_low with the input at 0.2 V, 9.01, listed as input_range:standin:tt_low:0.2:gbw*" $output] \
        [string match "*with the input from 0.25 to 0.45 V*" $output] \
        [string match "*| cold_low | ff | -40 | 2 | nom | 1 | 9.20 / 9.01 |*| missed |*" $report] \
        [string match "*| hot_high | ss | 125 | 2.75 | nom | 1 | 12.10 / 12.01 | 71.00 / 70.00 | 17.00 / 16.50 | 61.00 / 60.00 | 0.400 | met |*" $report]
} -result {0 1 1 1 1 1}

test crossings-unlisted {a crossing that misses GBW with no pending row fails and names the row to add} -body {
    set folder [standin unlisted {hot_high cold_low}]
    set pending [spill [file join $scratch unlisted.pending] "input_range:standin:tt_low:0.2:gbw  listed\n"]
    lassign [runner $folder --pending $pending] status output
    list $status [string match "*gbw missed at cold_low, 9.01, and the pending list has no row crossing:standin:cold_low:gbw*" $output] \
        [file exists [file join $folder crossings.md]]
} -result {1 1 1}

test crossings-run-fails {a crossing whose deck fails in ngspice fails, though its other rows are listed} -body {
    set folder [standin broken {hot_high cold_low broken}]
    set pending [spill [file join $scratch broken.pending] $both_listed]
    lassign [runner $folder --pending $pending] status output
    list $status [string match "*gbw at broken: the run gave no value, *ngspice*" $output] \
        [string match "*slew at broken: the run gave no value*" $output] \
        [string match "*at cold_low: the run gave no value*" $output]
} -result {1 1 1 0}

test crossings-stale-row {a pending row of a crossing that now meets its row fails} -body {
    set folder [standin stale {hot_high cold_low}]
    set pending [spill [file join $scratch stale.pending] "$both_listed\ncrossing:standin:hot_high:gbw  old\n"]
    lassign [runner $folder --pending $pending] status output
    list $status [string match "*crossing:standin:hot_high:gbw is met now, so its row leaves the pending list*" $output]
} -result {1 1}

test crossings-unknown-row {a pending row that names a crossing no run judges fails} -body {
    set folder [standin unknown {hot_high cold_low}]
    set pending [spill [file join $scratch unknown.pending] "$both_listed\ncrossing:standin:nowhere:gbw  old\n"]
    lassign [runner $folder --pending $pending] status output
    list $status [string match "*the pending list names crossing:standin:nowhere:gbw, which no run of make crossings judges*" $output]
} -result {1 1}

test crossings-no-crossings {predictions of a design that names no crossings are refused} -body {
    set folder [file join $scratch plain]
    spill [file join $folder predictions.tcl] "block standin\nspec x\nvcm 0.45\ninput_range {0.2 0.65}\n"
    lassign [runner $folder] status output
    list $status [string match "*predictions.tcl holds no crossings_file, run nial-sizer size again*" $output]
} -result {1 1}

test crossings-options {levels that leave out vcm, or no levels at all, are refused} -body {
    set folder [standin options {hot_high}]
    global root
    list [catch {exec tclsh [file join $root bin nial-sizer] crossings $folder --from 0.5 --to 0.6 --step 0.05 2>@1} output] \
        [string match "*do not hold vcm, 0.45 V*" $output] \
        [catch {exec tclsh [file join $root bin nial-sizer] crossings $folder --from 0.6 --to 0.5 2>@1} output] \
        [string match "*give no levels*" $output] \
        [catch {exec tclsh [file join $root bin nial-sizer] crossings $folder --netlist layout 2>@1} output] \
        [string match "*needs extracted or schematic*" $output]
} -result {1 1 1 1 1 1}

# VALUES OF THE SIGN-OFF

test crossings-values-read {values.csv gives each row with its corner, level, sample and line} -body {
    set path [spill [file join $scratch values.csv] "row,where,value,unit,netlist\ngbw,tt vcm=0.2,9.5,MHz,layout\ngbw,slow_cold_low,11.2,MHz,layout\ngbw,tt_low sample 3,16.9,MHz,layout\n"]
    ::nialsizer::crossings::values $path
} -result {{gbw tt 0.2 {} 9.5 2} {gbw slow_cold_low {} {} 11.2 3} {gbw tt_low {} 3 16.9 4}}

test crossings-values-garbled {a values.csv with a wrong header, a short line, a word for a value or a bad place fails} -body {
    set lines {}
    foreach {name text} {
        header "row,place,value,unit,netlist\n"
        short "row,where,value,unit,netlist\ngbw,tt,9.5\n"
        word "row,where,value,unit,netlist\ngbw,tt,fast,MHz,layout\n"
        place "row,where,value,unit,netlist\ngbw,tt at 0.2,9.5,MHz,layout\n"
        level "row,where,value,unit,netlist\ngbw,tt vcm=low,9.5,MHz,layout\n"
    } {
        lappend lines [refused {::nialsizer::crossings::values [spill [file join $scratch $name.csv] $text]}]
    }
    string map [list $scratch/ ""] [join $lines \n]
} -result {header.csv line 1: the header is not row,where,value,unit,netlist
short.csv line 2 holds 3 fields, not 5
word.csv line 2: the value 'fast' of gbw at tt is not a number
place.csv line 2: 'tt at 0.2' is no corner, no corner at a level of vcm and no sample of a corner
level.csv line 2: the level 'low' is not a number}

test crossings-values-missing {a run that left no values.csv, or an empty one, fails} -body {
    list [string map [list $scratch/ ""] [refused {::nialsizer::crossings::values [file join $scratch none.csv]}]] \
        [string map [list $scratch/ ""] [refused {::nialsizer::crossings::values [spill [file join $scratch empty.csv] ""]}]]
} -result {{none.csv: no such file} {empty.csv is empty}}

# JUDGEMENT

test crossings-judge {a value just under a min misses, just over it meets, and a corner with only a sample value is a failed run} -body {
    set values {{gbw tt {} {} 9.999 2} {gbw tt_low {} {} 10.001 3} {gbw ss {} 4 10.5 4}}
    lmap entry [::nialsizer::crossings::judge [list $gbw] {loop} $values {{tt {}} {tt_low {}} {ss {}}}] {
        dict get $entry state
    }
} -result {missed met failed}

test crossings-judge-benches {a row of a bench that did not run is not judged} -body {
    llength [::nialsizer::crossings::judge [list $gbw $current] {loop} {{gbw tt {} {} 11 2}} {{tt {}}}]
} -result 1

test crossings-worst-least {the least GBW is picked with its place, in both orders} -body {
    set a [entry gbw tt 0.2 9.8 missed]
    set b [entry gbw tt_low 0.2 10.4 met]
    list [::nialsizer::crossings::worst $gbw [list $a $b]] [::nialsizer::crossings::worst $gbw [list $b $a]]
} -result {{{tt at 0.2 V} 9.8} {{tt at 0.2 V} 9.8}}

test crossings-worst-greatest {the greatest current is picked for a row with a max, in both orders} -body {
    set a [entry current fast {} 640 met]
    set b [entry current slow {} 520 met]
    list [::nialsizer::crossings::worst $current [list $a $b]] [::nialsizer::crossings::worst $current [list $b $a]]
} -result {{fast 640} {fast 640}}

# INPUT RANGE

proc sweep {pattern} {
    set judged {}
    foreach {level state} $pattern {
        lappend judged [entry gbw tt $level 10 $state]
    }
    return $judged
}

test crossings-span-middle {the range is the unbroken run of met levels around vcm} -body {
    ::nialsizer::crossings::span [sweep {0.1 missed 0.2 met 0.3 met 0.45 met 0.6 met 0.7 missed 0.8 met}] {0.1 0.2 0.3 0.45 0.6 0.7 0.8} 0.45
} -result {0.2 0.6}

test crossings-span-orders {a miss below vcm and one above bound the range whichever order the entries come in} -body {
    set levels {0.2 0.3 0.45 0.6 0.7}
    set pattern {0.2 missed 0.3 met 0.45 met 0.6 met 0.7 missed}
    set forward [sweep $pattern]
    list [::nialsizer::crossings::span $forward $levels 0.45] [::nialsizer::crossings::span [lreverse $forward] [lreverse $levels] 0.45]
} -result {{0.3 0.6} {0.3 0.6}}

test crossings-span-corners {a level met at one corner and missed at another is out, in both orders} -body {
    set a [list [entry gbw tt 0.2 10.5 met] [entry gbw tt_low 0.2 9.9 missed] [entry gbw tt 0.45 11 met] [entry gbw tt_low 0.45 11 met]]
    list [::nialsizer::crossings::span $a {0.2 0.45} 0.45] [::nialsizer::crossings::span [lreverse $a] {0.2 0.45} 0.45]
} -result {{0.45 0.45} {0.45 0.45}}

test crossings-span-stretch {a stretch row that misses does not bound the range} -body {
    set judged [list [entry gbw tt 0.2 11 met] [entry dc_gain tt 0.2 30 missed 1] [entry gbw tt 0.45 11 met]]
    ::nialsizer::crossings::span $judged {0.2 0.45} 0.45
} -result {0.2 0.45}

test crossings-span-vcm {a miss at vcm gives no range, and a sweep without vcm fails} -body {
    list [::nialsizer::crossings::span [sweep {0.2 met 0.45 missed}] {0.2 0.45} 0.45] \
        [refused {::nialsizer::crossings::span [sweep {0.2 met 0.5 met}] {0.2 0.5} 0.45}]
} -result {{} {the sweep of the input does not hold vcm, 0.45 V}}

test crossings-span-unjudged {a level where no binding row was judged is not held} -body {
    set judged [list [entry gbw tt 0.3 11 met] [entry dc_gain tt 0.2 60 met 1] [entry gbw tt 0.45 11 met]]
    ::nialsizer::crossings::span $judged {0.2 0.3 0.45} 0.45
} -result {0.3 0.45}

test crossings-no-rows {a limits file with no row of the loop or slew bench fails the run before any level} -body {
    set folder [standin rowless {hot_high}]
    set limits [file join [file dirname $folder] signoff standin.limits.toml]
    set text [slurp $limits]
    set rows "\[\[spec\]\]\nname = \"current\"\nfigure = \"supply.idd_ua\"\nmax = 800\nunit = \"uA\"\n"
    spill $limits "[string range $text 0 [string first {# ROWS} $text]-1]$rows"
    lassign [runner $folder] status output
    list $status [string match "*no row of the benches loop and slew was judged at the crossings*" $output]
} -result {1 1}

test crossings-key-range {a miss inside the design's input range needs a pending row, one outside it bounds the range only} -body {
    list [::nialsizer::crossings::key opamp10 [entry gbw slow_hot_low 0.2 9.98 missed] {0.2 0.65}] \
        [::nialsizer::crossings::key opamp10 [entry gbw slow_hot_low 0.15 8.8 missed] {0.2 0.65}] \
        [::nialsizer::crossings::key opamp10 [entry gbw sf_cold_low 0.7 9.9 missed] {0.2 0.65}] \
        [::nialsizer::crossings::key opamp10 [entry slew fast_hot_low {} 9.9 missed] {0.2 0.65}]
} -result {input_range:opamp10:slow_hot_low:0.2:gbw {} {} crossing:opamp10:fast_hot_low:slew}

test crossings-verdict-stretch {a stretch row that misses at a crossing fails nothing} -body {
    ::nialsizer::crossings::verdict [list [entry dc_gain fast_hot_low {} 58 missed 1]] opamp10 {0.2 0.65} {}
} -result {lines {} errors {}}

# THE SIZER AT A CROSSING

test crossings-file-names {a crossing named as a corner of the specification is refused} -body {
    set spec [::nialsizer::design::specification [file join $root signoff opamp10.limits.toml]]
    set path [spill [file join $scratch twin.crossings.toml] "\[\[corner\]\]\nname = \"tt_low\"\nprocess = \"ss\"\nvdd = 2.25\ntemp = -40\nparams = {cload = 10e-12, ibias_scale = 0.8}\n"]
    string map [list $path PATH] [refused {::nialsizer::design::crossings $path $spec}]
} -result {PATH: the crossing tt_low has the name of a corner or of another crossing}

test crossings-file-empty {a crossings file without a corner, or one that cannot be read, is refused} -body {
    set spec [::nialsizer::design::specification [file join $root signoff opamp10.limits.toml]]
    set path [spill [file join $scratch empty.crossings.toml] "include = \"signoff/opamp10.toml\"\n"]
    list [string map [list $path PATH] [refused {::nialsizer::design::crossings $path $spec}]] \
        [string map [list $scratch SCRATCH] [refused {::nialsizer::design::crossings [file join $scratch none.toml] $spec}]]
} -result {{PATH: no crossing} {crossings file SCRATCH/none.toml cannot be read}}

# At fs -40 C with 2.25 V MR keeps about 0.15 V with the input at 0.2 V,
# so a supply 50 mV lower, outside the ranges, takes it under.
test crossings-size-overdrive {the sizer fails where MR's overdrive at a crossing falls under 0.15 V, naming the crossing} -body {
    set design [::nialsizer::design::read [file join $root designs opamp10.tcl]]
    dict set design crossings [spill [file join $scratch low.crossings.toml] \
        "\[\[corner\]\]\nname = \"fs_cold_lower\"\nprocess = \"fs\"\nvdd = 2.2\ntemp = -40\nres = \"low\"\ncap = \"low\"\nparams = {cload = 10e-12, ibias_scale = 1.2}\n"]
    set ::nialsizer::method::reporter {}
    set message [refused {::nialsizer::method::size $design [::nialsizer::design::sizing_spec $design] [file join $root build lut]}]
    regexp {^crossing fs_cold_lower: MR has 0\.1[0-4]\d V of overdrive with the input at (low|vcm), under the method's 0.15 V$} $message
} -result 1

# The sizer's MR overdrive at a crossing against ngspice on the sized
# netlist, at fs_cold_low with the input at 0.2 V, where it lies closest
# to its floor
test crossings-overdrive-ngspice {MR's predicted overdrive at fs_cold_low agrees with ngspice within 10 mV at vcm and at 0.2 V} -body {
    set predictions [::nialsizer::check::read_dict [file join $root build opamp10 predictions.tcl]]
    set crossing [dict get $predictions crossings fs_cold_low]
    set corner [dict get $crossing corner]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set device {@m.xdut.xmr_1.msky130_fd_pr__nfet_g5v0d10v5}
    set deck "MR of opamp10 at fs_cold_low
.lib $library [dict get $corner process]
.include [file join $root build opamp10 opamp10.spice]
.temp [dict get $corner temp]
vdd vdd 0 [dict get $corner vdd]
ibias ibias 0 [expr {20e-6 * [dict get $corner ibias_scale]}]
vinp inp 0 0.2
xdut vdd 0 inp out out ibias opamp10
.control
op
let low = $device\[vgs\] - $device\[vth\]
print low
alter vinp [dict get $predictions vcm]
op
let middle = $device\[vgs\] - $device\[vth\]
print middle
.endc
.end
"
    set folder [::nialsizer::ngspice::run [file join $scratch overdrive] $deck]
    set log [slurp [file join $folder ngspice.log]]
    if {![regexp -line {^low = (\S+)} $log -> low] || ![regexp -line {^middle = (\S+)} $log -> middle]} {
        error "no overdrive in [file join $folder ngspice.log]"
    }
    list [expr {abs($low - [dict get $crossing overdrive low]) < 0.01}] [expr {abs($middle - [dict get $crossing overdrive vcm]) < 0.01}] \
        [expr {[dict get $crossing overdrive low] < [dict get $crossing overdrive vcm]}]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
