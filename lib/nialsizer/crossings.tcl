namespace eval ::nialsizer::crossings {
    # The benches that run at the crossings, and the one that sweeps the
    # input level at every corner
    variable crossing_benches {loop slew}
    variable level_benches {loop}
    variable header {row where value unit netlist}
}

# RUNS

# The sign-off's simulation of some benches at some corners, at each
# level of the input where levels are given, in a fresh folder. A figure
# that the sign-off could not measure leaves no value in values.csv, which
# the caller finds missing. signoff runs from the configuration's project.
proc ::nialsizer::crossings::simulate {config benches corners out jobs netlist {levels {}}} {
    set out [file normalize $out]
    file delete -force $out
    set command [list signoff sim [file tail [file dirname $config]]/[file tail $config] {*}$benches \
        --corner [join $corners ,] --samples 0 -j $jobs --out $out]
    if {$netlist eq "schematic"} {
        lappend command --schematic
    }
    if {[llength $levels] > 0} {
        lappend command --at vcm=[join [lmap level $levels {format %g $level}] ,]
    }
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on the PATH"
    }
    set here [pwd]
    cd [file dirname [file dirname $config]]
    set failed [catch {exec {*}$command 2>@1} output]
    cd $here
    if {$failed && [lindex $::errorCode 0] ni {NONE CHILDSTATUS}} {
        error "signoff sim could not run: $output"
    }
    set path [file join $out spec values.csv]
    if {![file readable $path]} {
        error "signoff sim left no $path: $output"
    }
    return [dict create values [values $path] output $output]
}

# Rows of a values.csv that signoff leaves beside its runs, as row,
# corner, input level or {}, sample or {}, value and line number
proc ::nialsizer::crossings::values {path} {
    variable header
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne [join $header ,]} {
        error "$path line 1: the header is not [join $header ,]"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path line $number holds [llength $fields] fields, not [llength $header]"
        }
        lassign $fields row where value
        set level {}
        set sample {}
        if {[regexp {^(\S+) vcm=(\S+)$} $where -> corner level]} {
            if {[::nialsizer::decimal $level] eq ""} {
                error "$path line $number: the level '$level' is not a number"
            }
        } elseif {![regexp {^([A-Za-z][A-Za-z0-9_]*)( sample ([0-9]+))?$} $where -> corner -> sample]} {
            error "$path line $number: '$where' is no corner, no corner at a level of vcm and no sample of a corner"
        }
        if {[::nialsizer::decimal $value] eq ""} {
            error "$path line $number: the value '$value' of $row at $where is not a number"
        }
        lappend values [list $row $corner $level $sample [::nialsizer::decimal $value] $number]
    }
    return $values
}

# The value of a row at a corner and level, or {} where the run gave none
proc ::nialsizer::crossings::value_of {values row corner {level {}}} {
    foreach entry $values {
        lassign $entry name where at sample value
        if {$name ne $row || $where ne $corner || $sample ne ""} continue
        if {($level eq "" && $at eq "") || ($level ne "" && $at ne "" && abs($at - $level) < 1e-9)} {
            return $value
        }
    }
    return {}
}

# JUDGEMENT

# Every row of a bench that ran, judged at each place, as a list of
# dicts. A row without a value is a failed run.
proc ::nialsizer::crossings::judge {rows benches values places} {
    set judged {}
    foreach place $places {
        lassign $place corner level
        foreach row $rows {
            if {[dict get $row samples] > 0} continue
            if {[lindex [split [dict get $row bench_figure] .] 0] ni $benches} continue
            set value [value_of $values [dict get $row name] $corner $level]
            set entry [dict create row [dict get $row name] corner $corner level $level value $value \
                stretch [dict get $row stretch]]
            if {$value eq ""} {
                dict set entry state failed
            } elseif {[::nialsizer::method::meets $row $value]} {
                dict set entry state met
            } else {
                dict set entry state missed
            }
            lappend judged $entry
        }
    }
    return $judged
}

# The levels around vcm at which every binding row is met at every
# corner, as the least and greatest of that unbroken run. A level where no
# binding row was judged is not held.
proc ::nialsizer::crossings::span {judged levels vcm} {
    set held {}
    foreach level [lsort -real $levels] {
        set good 0
        foreach entry $judged {
            if {[dict get $entry level] eq "" || abs([dict get $entry level] - $level) > 1e-9} continue
            if {[dict get $entry stretch]} continue
            if {[dict get $entry state] ne "met"} {
                set good 0
                break
            }
            set good 1
        }
        lappend held $level $good
    }
    set at [lsearch -exact -real [dict keys $held] $vcm]
    if {$at < 0} {
        error "the sweep of the input does not hold vcm, $vcm V"
    }
    if {![lindex [dict values $held] $at]} {
        return {}
    }
    set low $at
    while {$low > 0 && [lindex [dict values $held] [expr {$low - 1}]]} {
        incr low -1
    }
    set high $at
    while {$high < [dict size $held] - 1 && [lindex [dict values $held] [expr {$high + 1}]]} {
        incr high
    }
    return [list [lindex [dict keys $held] $low] [lindex [dict keys $held] $high]]
}

# The worst value of a row over the entries given, with its place
proc ::nialsizer::crossings::worst {row judged} {
    set values {}
    foreach entry $judged {
        if {[dict get $entry row] ne [dict get $row name] || [dict get $entry value] eq ""} continue
        set place [dict get $entry corner]
        if {[dict get $entry level] ne ""} {
            append place " at [format %g [dict get $entry level]] V"
        }
        dict set values $place [dict get $entry value]
    }
    if {[dict size $values] == 0} {
        return {}
    }
    set sense [expr {[dict exists $row min] ? "least" : "greatest"}]
    set place [::nialsizer::method::worst $values $sense]
    return [list $place [dict get $values $place]]
}

# The pending key of a miss. A level outside the design's input range
# only bounds the range that the datasheet states, so it needs no key.
proc ::nialsizer::crossings::key {block entry input_range} {
    set level [dict get $entry level]
    if {$level eq ""} {
        return "crossing:$block:[dict get $entry corner]:[dict get $entry row]"
    }
    lassign $input_range low high
    if {$level < $low - 1e-9 || $level > $high + 1e-9} {
        return {}
    }
    return "input_range:$block:[dict get $entry corner]:[format %g $level]:[dict get $entry row]"
}

# Lines to print and errors. A failed run fails, a miss of a binding row
# fails unless the pending list names it, and a listed key fails once
# its row is met or where it names nothing that ran.
proc ::nialsizer::crossings::verdict {judged block input_range listed} {
    set lines {}
    set errors {}
    set keys {}
    foreach entry $judged {
        set place [dict get $entry corner]
        if {[dict get $entry level] ne ""} {
            append place " with the input at [format %g [dict get $entry level]] V"
        }
        set key [key $block $entry $input_range]
        if {$key ne ""} {
            lappend keys $key
        }
        switch -- [dict get $entry state] {
            failed {
                set why [expr {[dict exists $entry why] ? ", [dict get $entry why]" : ""}]
                lappend errors "[dict get $entry row] at $place: the run gave no value$why"
            }
            met {
                if {$key in $listed} {
                    lappend errors "$key is met now, so its row leaves the pending list"
                }
            }
            missed {
                if {[dict get $entry stretch] || $key eq ""} continue
                set text [format "%s missed at %s, %.4g" [dict get $entry row] $place [dict get $entry value]]
                if {$key in $listed} {
                    lappend lines "$text, listed as $key"
                } else {
                    lappend errors "$text, and the pending list has no row $key"
                }
            }
        }
    }
    foreach key $listed {
        if {$key ni $keys} {
            lappend errors "the pending list names $key, which no run of make crossings judges"
        }
    }
    return [dict create lines $lines errors $errors]
}

# The state of a place over its binding rows, a failed run before a miss
proc ::nialsizer::crossings::state {entries} {
    set states [lmap entry $entries {expr {[dict get $entry stretch] ? [continue] : [dict get $entry state]}}]
    foreach state {failed missed} {
        if {$state in $states} {
            return $state
        }
    }
    return met
}

# Each failed entry with the first line of signoff's output that tells
# why a run gave no value
proc ::nialsizer::crossings::reasons {judged outcome} {
    set why [lsearch -inline -glob [split [dict get $outcome output] \n] {*ngspice*}]
    if {$why eq ""} {
        set why [lindex [split [string trim [dict get $outcome output]] \n] end]
    }
    return [lmap entry $judged {
        expr {[dict get $entry state] eq "failed" ? [dict replace $entry why $why] : $entry}
    }]
}

# WHOLE RUN

# The crossings of the design and the sweep of the input at every corner
# of the specification, on the extracted block or its schematic
proc ::nialsizer::crossings::run {folder levels jobs netlist} {
    variable crossing_benches
    variable level_benches
    set predictions [::nialsizer::check::read_dict [file join $folder predictions.tcl]]
    foreach name {block spec vcm input_range crossings_file crossings} {
        if {![dict exists $predictions $name]} {
            error "$folder/predictions.tcl holds no $name, run nial-sizer size again on a design that names its crossings"
        }
    }
    set spec [::nialsizer::design::specification [dict get $predictions spec]]
    set config [dict get $predictions crossings_file]
    set crossings [dict keys [dict get $predictions crossings]]
    set corners [lmap corner [dict get $spec corners] {dict get $corner name}]
    set vcm [dict get $predictions vcm]
    if {[lsearch -exact -real $levels $vcm] < 0} {
        error "the levels of the input, [join $levels {, }] V, do not hold vcm, $vcm V"
    }
    set runs [file join [file normalize $folder] crossings]

    # One run of signoff sim for each crossing and each corner, since a
    # run that fails leaves no value of its row at any place of that run.
    set judged {}
    foreach name $crossings {
        set outcome [simulate $config $crossing_benches [list $name] [file join $runs $name] $jobs $netlist]
        lappend judged {*}[reasons [judge [dict get $spec rows] $crossing_benches [dict get $outcome values] [list [list $name {}]]] $outcome]
    }
    if {[llength $judged] == 0} {
        error "no row of the benches [join $crossing_benches { and }] was judged at the crossings"
    }
    set swept {}
    foreach corner $corners {
        set outcome [simulate $config $level_benches [list $corner] [file join $runs $corner] $jobs $netlist $levels]
        set places [lmap level $levels {list $corner $level}]
        lappend swept {*}[reasons [judge [dict get $spec rows] $level_benches [dict get $outcome values] $places] $outcome]
    }
    if {[llength $swept] == 0} {
        error "no row of the bench [join $level_benches { and }] was judged over the input"
    }
    return [dict create predictions $predictions spec $spec crossings $judged levels $swept \
        span [span $swept $levels $vcm] netlist $netlist]
}

# REPORT

proc ::nialsizer::crossings::markdown {result} {
    set predictions [dict get $result predictions]
    set block [dict get $predictions block]
    set rows [lmap row [dict get $result spec rows] {
        expr {[dict get $row samples] == 0 ? $row : [continue]}
    }]
    set netlist [expr {[dict get $result netlist] eq "schematic" ? "the sized netlist" : "the extracted block"}]
    lappend out "# $block beyond its corners" ""
    lappend out "Written by nial-sizer crossings from `signoff sim` runs on $netlist, with the sizer's predictions of [::nialsizer::shown [dict get $predictions design]] beside them." ""

    # CROSSINGS
    lappend out "## Crossings" ""
    lappend out "Each crossing takes the corner of its process from the specification and changes what its name says. Each cell reads predicted, then simulated. MR's overdrive is the sizer's, the least of vcm and both ends of the input range." ""
    set judged [dict get $result crossings]
    set table {}
    dict for {name crossing} [dict get $predictions crossings] {
        set corner [dict get $crossing corner]
        set cells [list $name [dict get $corner process] [format %g [dict get $corner temp]] [format %g [dict get $corner vdd]] \
            [dict get $corner cap] [format %g [dict get $corner ibias_scale]]]
        set here [lmap entry $judged {expr {[dict get $entry corner] eq $name ? $entry : [continue]}}]
        set simulated [dict create]
        foreach entry $here {
            dict set simulated [dict get $entry row] [dict get $entry value]
        }
        foreach key {gbw phase_margin slew dc_gain} {
            set value none
            if {[dict exists $simulated $key] && [dict get $simulated $key] ne ""} {
                set value [format %.2f [dict get $simulated $key]]
            }
            lappend cells [format "%.2f / %s" [dict get $crossing figures $key] $value]
        }
        lappend cells [format %.3f [tcl::mathfunc::min {*}[dict values [dict get $crossing overdrive]]]] [state $here]
        lappend table $cells
    }
    lappend out [::nialsizer::report::table {crossing process {T (C)} {VDD (V)} passives ibias_scale \
        {GBW (MHz)} {PM (deg)} {slew (V/us)} {DC gain (dB)} {least MR overdrive (V)} status} $table] ""
    set table {}
    foreach row $rows {
        set worst [worst $row $judged]
        if {$worst ne ""} {
            lappend table [list [dict get $row name] [format %.4g [lindex $worst 1]] [lindex $worst 0]]
        }
    }
    lappend out "The worst of each row over the crossings:" ""
    lappend out [::nialsizer::report::table {row worst where} $table] ""

    # INPUT RANGE
    lappend out "## Input range" ""
    set swept [dict get $result levels]
    set levels [lsort -real -unique [lmap entry $swept {dict get $entry level}]]
    set span [dict get $result span]
    lassign [dict get $predictions input_range] low high
    if {$span eq ""} {
        lappend out "A binding row misses at vcm, so no input range holds every row." ""
    } else {
        lappend out [format "The loop bench ran at every corner with the input from %g to %g V in steps of %g V. Every binding row holds at every corner from %g to %g V. The design's input range is %g to %g V." \
            [lindex $levels 0] [lindex $levels end] [expr {[lindex $levels 1] - [lindex $levels 0]}] \
            {*}$span $low $high] ""
    }
    set level_rows [lmap row $rows {
        expr {[lindex [split [dict get $row bench_figure] .] 0] in {loop} ? $row : [continue]}
    }]
    set table {}
    foreach level $levels {
        set at [lmap entry $swept {expr {abs([dict get $entry level] - $level) < 1e-9 ? $entry : [continue]}}]
        set cells [list [format %g $level]]
        foreach row $level_rows {
            set worst [worst $row $at]
            lappend cells [expr {$worst eq "" ? "none" : [format "%.4g at %s" [lindex $worst 1] [lindex [split [lindex $worst 0]] 0]]}]
        }
        lappend cells [state $at]
        lappend table $cells
    }
    lappend out [::nialsizer::report::table [list {input (V)} {*}[lmap row $level_rows {
        format "%s (%s)" [dict get $row name] [dict get $row unit]
    }] status] $table] ""
    return [join $out \n]
}
