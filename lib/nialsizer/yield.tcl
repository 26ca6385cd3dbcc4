package require csv
package require math::statistics

namespace eval ::nialsizer::yield {
    # The three benches in the order that one sample runs them. The supply
    # and loop benches sit at vcm, and the slew bench steps the input.
    variable benches {supply loop slew}
    variable figures {gain_db gbw_mhz pm_deg sr_rise_vus sr_fall_vus sr_vus idd_ua}
}

# ONE SAMPLE'S DECK

# A bench split into its title, the circuit lines before .control and the
# lines inside the control block.
proc ::nialsizer::yield::parts {bench} {
    set channel [open $bench]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set start [lsearch -exact $lines .control]
    set end [lsearch -exact $lines .endc]
    if {$start < 0 || $end < $start} {
        error "$bench has no .control block ending in .endc"
    }
    return [dict create title [lindex $lines 0] circuit [lrange $lines 1 $start-1] \
        control [lrange $lines $start+1 $end-1]]
}

# The loop bench's circuit, whose input also carries the slew bench's
# step. ngspice takes the source's dc value for op and ac and its pulse
# for tran, so one circuit holds all three benches and the sample's
# mismatch is drawn once.
proc ::nialsizer::yield::circuit {loop slew} {
    set step {}
    foreach line [dict get $slew circuit] {
        if {[regexp {^vinp\s+inp\s+0\s+(pulse\(.*\))\s*$} $line -> pulse]} {
            lappend step $pulse
        }
    }
    if {[llength $step] != 1} {
        error "the slew bench holds [llength $step] pulse sources on inp, not one"
    }
    set lines {}
    set found 0
    foreach line [dict get $loop circuit] {
        if {[regexp {^vinp\s+inp\s+0\s+(\{vcm\})\s*$} $line -> level]} {
            set line "vinp inp 0 dc $level [lindex $step 0]"
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "the loop bench holds $found sources of vcm on inp, not one"
    }
    foreach line [dict get $slew circuit] {
        if {[string match .csparam* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# One sample from the benches that nial-sizer size wrote for the block
proc ::nialsizer::yield::deck {block corner folder parameters netlist seed} {
    variable benches
    foreach bench $benches {
        dict set part $bench [parts [file join $folder $bench.sp]]
    }
    set deck [list "$block yield sample at [dict get $corner name], seed $seed, [join $benches {, }] in one run"]
    lappend deck {*}[::nialsizer::kit::model_lines [dict get $corner process] [dict get $corner res] \
        [dict get $corner cap] 1]
    lappend deck ".option seed=$seed" ".temp [dict get $corner temp]"
    lappend deck ".param vdd=[dict get $corner vdd] cload=[dict get $corner cload] ibias_scale=[dict get $corner ibias_scale]"
    lappend deck ".include \"$parameters\"" ".include \"$netlist\""
    lappend deck {*}[circuit [dict get $part loop] [dict get $part slew]]
    lappend deck .control
    foreach bench $benches {
        lappend deck "* [string toupper $bench] BENCH" {*}[dict get $part $bench control]
    }
    lappend deck .endc .end
    return "[join $deck \n]\n"
}

# ROWS

# The mismatch rows of the specification, which must all share one corner
proc ::nialsizer::yield::rows {spec} {
    set rows [lmap row [dict get $spec rows] {expr {[dict get $row samples] > 0 ? $row : [continue]}}]
    if {[llength $rows] == 0} {
        error "[dict get $spec path]: no row with samples"
    }
    set corners [lsort -unique [lmap row $rows {dict get $row corners}]]
    if {[llength $corners] != 1 || [llength [lindex $corners 0]] != 1} {
        error "[dict get $spec path]: the rows with samples name the corners [join $corners {, }], not one corner"
    }
    set name [lindex $corners 0 0]
    foreach corner [dict get $spec corners] {
        if {[dict get $corner name] eq $name} {
            return [list $corner $rows]
        }
    }
    error "[dict get $spec path]: no corner $name"
}

# The figures of one finished run and its verdict on each row. A run
# that failed, or printed a figure wrongly, fails every row with its note.
proc ::nialsizer::yield::judge {folder rows} {
    variable figures
    set values {}
    set note ""
    if {[catch {
        set channel [open [file join $folder status]]
        set status [string trim [read $channel]]
        close $channel
        set exit_note [expr {$status eq "0" ? "" : "ngspice exited with status $status"}]
        ::nialsizer::ngspice::check $folder $exit_note
        set values [::nialsizer::check::figures [file join $folder ngspice.log] $figures]
    } message]} {
        set note $message
        set values {}
    }
    set verdicts {}
    foreach row $rows {
        set name [lindex [split [dict get $row bench_figure] .] 1]
        set passed [expr {$note eq "" && [::nialsizer::method::meets $row [dict get $values $name]]}]
        dict set verdicts [dict get $row name] $passed
    }
    return [dict create values $values verdicts $verdicts note $note]
}

# RUNS

# Every option is checked before the design is sized or a file is touched
proc ::nialsizer::yield::options {runs seed jobs login tables} {
    foreach {name value least} [list runs $runs 1 seed $seed 0 jobs $jobs 1] {
        if {![string is integer -strict $value] || $value < $least} {
            error "yield: $name '$value' is not a whole number[expr {$least > 0 ? " above zero" : ""}]"
        }
    }
    if {$login ne "" && (![file isfile $login] || ![file readable $login])} {
        error "yield: the ssh login file $login does not exist or cannot be read"
    }
    if {![file isdirectory $tables]} {
        error "yield: the tables folder $tables does not exist, and nial-sizer characterize writes it"
    }
}

# A line that names the command which wrote a file
proc ::nialsizer::yield::generator_line {line} {
    return [expr {[string match "generator *" $line] || [string match "\\* Generated by *" $line]}]
}

# The design is sized again in memory, and each file that the samples
# simulate must be what nial-sizer size would write for it now, but for
# the line that names its generator.
proc ::nialsizer::yield::current {design spec tables built} {
    set path [dict get $design path]
    set generator "bin/nial-sizer size $path"
    set result [::nialsizer::method::size $design $spec $tables]
    set sizes [::nialsizer::netlist::sizes $design $result $generator]
    set expected [::nialsizer::netlist::files $design $sizes $generator]

    foreach {name text} $expected {
        set file [file join $built $name]
        if {![file readable $file]} {
            error "yield: no $file, nial-sizer size $path writes it"
        }
        set channel [open $file]
        fconfigure $channel -encoding utf-8
        set stored [read $channel]
        close $channel
        set lines [lmap line [split $stored \n] {expr {[generator_line $line] ? [continue] : $line}}]
        set wanted [lmap line [split $text \n] {expr {[generator_line $line] ? [continue] : $line}}]
        if {$lines ne $wanted} {
            error "yield: $file is not the sizing of $path, and nial-sizer size $path writes it"
        }
    }
}

# One self-contained folder per seed, run by GNU parallel, which prints
# each folder's name as its run ends. The runs go into yield.new beside
# the yield folder, which keep swaps in once every file is written. A
# login file sends the runs to other machines, which need the same kit
# under the same PDK_ROOT, and parallel copies each folder there and back.
proc ::nialsizer::yield::run {design_path built tables runs seed jobs login} {
    options $runs $seed $jobs $login $tables
    set remote {}
    if {$login ne ""} {
        set remote [list --sshloginfile [file normalize $login] --transferfile {} --return {} --cleanup]
    }

    set design [::nialsizer::design::read $design_path]
    set block [dict get $design block]
    set spec [::nialsizer::design::sizing_spec $design]
    lassign [rows $spec] corner rows
    current $design $spec $tables $built

    # FOLDERS OF THE SAMPLES
    set folder [file join $built yield]
    set fresh $folder.new
    file delete -force $fresh
    file mkdir $fresh
    set names {}
    for {set sample $seed} {$sample < $seed + $runs} {incr sample} {
        set name [format run_%04d $sample]
        set run [file join $fresh $name]
        ::nialsizer::ngspice::prepare $run [deck $block $corner [file join $built benches] design.spice $block.spice $sample]
        file copy [file join $built $block.spice] [file join $built design.spice] $run
        lappend names $name
        dict set seeds $name $sample
    }

    # RUNS
    set job {cd {} && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1 < /dev/null; echo $? > status; echo {}}
    set command [list env -C $fresh parallel --will-cite --jobs $jobs --halt never {*}$remote $job ::: {*}$names]
    set channel [open |[list {*}$command 2>@1] r]
    set done 0
    set results {}
    while {[gets $channel line] >= 0} {
        if {![dict exists $seeds $line]} {
            puts "yield: parallel: $line"
            continue
        }
        set result [judge [file join $fresh $line] $rows]

        # Notes name the run folder where it stands after the swap
        dict set result note [string map [list [file join $fresh $line] [file join $folder $line]] [dict get $result note]]
        dict set results $line $result
        incr done
        set verdict [expr {[dict get $result note] ne "" ? "failed, [dict get $result note]" :
            [expr {0 in [dict values [dict get $result verdicts]] ? "misses a row" : "passes"}]}]
        puts "yield: $done of $runs, seed [dict get $seeds $line] $verdict"
    }
    if {[catch {close $channel} message]} {
        error "yield: parallel failed: $message"
    }
    foreach name $names {
        if {![dict exists $results $name]} {
            dict set results $name [dict create values {} verdicts {} note "parallel reported no end of this run"]
            foreach row $rows {
                dict set results $name verdicts [dict get $row name] 0
            }
        }
    }
    return [dict create folder $folder fresh $fresh corner $corner rows $rows seeds $seeds results $results]
}

# yield.csv and count.txt are written into the new folder, which then
# takes the place of the old one.
proc ::nialsizer::yield::keep {outcome} {
    set folder [dict get $outcome folder]
    set fresh [dict get $outcome fresh]
    ::nialsizer::replace_all [list [file join $fresh yield.csv] [csv $outcome] \
        [file join $fresh count.txt] "[passing $outcome]/[dict size [dict get $outcome results]]\n"]
    ::nialsizer::replace_folder $folder $fresh
    return $folder
}

# REPORT

proc ::nialsizer::yield::passing {outcome} {
    set count 0
    dict for {name result} [dict get $outcome results] {
        if {[dict get $result note] eq "" && 0 ni [dict values [dict get $result verdicts]]} {
            incr count
        }
    }
    return $count
}

proc ::nialsizer::yield::csv {outcome} {
    variable figures
    set rows [lmap row [dict get $outcome rows] {dict get $row name}]
    set lines [list [::csv::join [list seed {*}$figures {*}$rows sample note]]]
    foreach name [lsort [dict keys [dict get $outcome results]]] {
        set result [dict get $outcome results $name]
        set line [list [dict get $outcome seeds $name]]
        foreach figure $figures {
            lappend line [expr {[dict exists $result values $figure] ? [dict get $result values $figure] : ""}]
        }
        set all 1
        foreach row $rows {
            set passed [dict get $result verdicts $row]
            lappend line [expr {$passed ? "pass" : "fail"}]
            set all [expr {$all && $passed}]
        }
        lappend line [expr {$all ? "pass" : "fail"}] [dict get $result note]
        lappend lines [::csv::join $line]
    }
    return "[join $lines \n]\n"
}

# Mean, sigma and worst of each row's figure over the runs that ended.
# One run has no spread, and its sigma is given as zero.
proc ::nialsizer::yield::spread {outcome} {
    set table {}
    foreach row [dict get $outcome rows] {
        set name [lindex [split [dict get $row bench_figure] .] 1]
        set values {}
        dict for {run result} [dict get $outcome results] {
            if {[dict exists $result values $name]} {
                lappend values [dict get $result values $name]
            }
        }
        if {[llength $values] == 0} {
            dict set table [dict get $row name] {}
            continue
        }
        set mean [::math::statistics::mean $values]
        set sigma [expr {[llength $values] > 1 ? [::math::statistics::stdev $values] : 0.0}]
        set worst [expr {[dict exists $row min] ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
        dict set table [dict get $row name] [dict create figure $name unit [dict get $row unit] \
            mean $mean sigma $sigma worst $worst count [llength $values]]
    }
    return $table
}
