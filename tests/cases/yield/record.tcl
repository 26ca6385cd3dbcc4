#!/usr/bin/env tclsh
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require nialsizer

# RECORDED OUTCOME

# Six run folders under base as parallel leaves them, from the yield
# fixtures and cases, judged against the limits. Each note names its
# folder as a run of build/opamp10/yield would.
proc recorded_outcome {root base} {
    set spec [::nialsizer::design::specification [file join $root signoff opamp10.limits.toml]]
    lassign [::nialsizer::yield::rows $spec] corner rows
    set fixtures [file join $root tests fixtures yield]
    set cases [file join $root tests cases yield]
    set runs [list \
        1 [file join $fixtures seed_1.txt] {} 0 \
        2 [file join $fixtures seed_2.txt] {} 0 \
        3 [file join $cases low_margin.txt] {} 0 \
        4 [file join $cases truncated.txt] {} 0 \
        5 [file join $fixtures seed_1.txt] {} 1 \
        6 [file join $fixtures seed_1.txt] "Error: no such vector pm_deg\n" 0]

    file delete -force $base
    set seeds {}
    set results {}
    foreach {seed log tail status} $runs {
        set name [format run_%04d $seed]
        set folder [file join $base $name]
        file mkdir $folder
        set channel [open $log]
        set text [read $channel]
        close $channel
        foreach {file content} [list ngspice.log $text$tail status $status\n] {
            set channel [open [file join $folder $file] w]
            puts -nonewline $channel $content
            close $channel
        }
        set result [::nialsizer::yield::judge $folder $rows]
        dict set result note [string map [list $base build/opamp10/yield] [dict get $result note]]
        dict set seeds $name $seed
        dict set results $name $result
    }
    return [dict create folder $base corner $corner rows $rows seeds $seeds results $results]
}

# The spread of each row, one line each with every digit
proc recorded_spread {outcome} {
    set lines [list [join {row figure mean sigma worst count} \t]]
    dict for {row figures} [::nialsizer::yield::spread $outcome] {
        dict with figures {
            lappend lines [join [list $row $figure [format %.17g $mean] [format %.17g $sigma] \
                [format %.17g $worst] $count] \t]
        }
    }
    return "[join $lines \n]\n"
}

# WRITTEN FILES

# recorded.csv, recorded.tsv and recorded.count in the folder given, from
# the yield of the checkout that holds this script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv out
    if {$out eq "" || ![file isdirectory $out]} {
        puts stderr "record.tcl: give the folder to write into"
        exit 2
    }
    set outcome [recorded_outcome $root [file join [file normalize $out] record.runs]]
    set files [list recorded.csv [::nialsizer::yield::csv $outcome] recorded.tsv [recorded_spread $outcome] \
        recorded.count "[::nialsizer::yield::passing $outcome]/[dict size [dict get $outcome results]]\n"]
    foreach {name text} $files {
        set channel [open [file join $out $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    file delete -force [file join $out record.runs]
}
