#!/usr/bin/env tclsh

# NETLIST BY XSCHEM

proc failure {message} {
    if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
        return "exited with status [lindex $::errorCode 2]"
    }
    return "could not run: [lindex [split $message \n] 0]"
}

proc kit_file {path} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, it names the folder that holds sky130A"
    }
    set full [file join $::env(PDK_ROOT) sky130A libs.tech {*}$path]
    if {![file readable $full]} {
        error "the kit's $full can't be read"
    }
    return $full
}

# Where HOME has no .xschem folder, xschem exits 1 and writes no netlist,
# as in CI. It runs with a HOME of its own in the folder, which also keeps
# a user's own xschemrc out of the netlist. The folders of library join
# the kit's symbol path.
proc netlist {schematic folder {library {}}} {
    if {![file readable $schematic]} {
        error "schematic $schematic can't be read"
    }
    set rc [kit_file {xschem xschemrc}]
    set folder [file normalize $folder]
    set home [file join $folder home]
    file mkdir [file join $home .xschem]
    set name [file rootname [file tail $schematic]]
    set spice [file join $folder $name.spice]
    set log [file join $folder xschem.log]
    set settings {set undo_type memory; set top_is_subckt 1}
    foreach path $library {
        append settings "; append XSCHEM_LIBRARY_PATH :[file normalize $path]"
    }
    file delete $spice
    if {[catch {
        exec env HOME=$home xschem -n -s -q -x --rcfile $rc --tcl $settings \
            -o $folder -N $name.spice [file normalize $schematic] < /dev/null > $log 2>@1
    } message]} {
        error "xschem [failure $message] on $schematic, see $log"
    }
    if {![file exists $spice] || [file size $spice] == 0} {
        error "xschem wrote no netlist of $schematic, see $log"
    }
    return $spice
}

# LVS BY NETGEN

proc compare {spice reference cell folder} {
    if {![file readable $reference]} {
        error "reference netlist $reference can't be read"
    }
    set setup [kit_file {netgen sky130A_setup.tcl}]
    set report [file join $folder lvs.txt]
    set log [file join $folder netgen.log]
    file delete $report
    if {[catch {
        exec netgen -batch lvs [list $spice $cell] [list $reference $cell] $setup $report < /dev/null > $log 2>@1
    } message]} {
        error "netgen [failure $message], see $log"
    }
    return $report
}

# netgen ends with exit status 0 whatever it finds, so the verdict comes
# from its report alone. The last final result is the top cell's.
proc verdict {report} {
    if {![file isfile $report] || ![file readable $report]} {
        error "netgen report $report can't be read"
    }
    set channel [open $report]
    set lines [split [read $channel] \n]
    close $channel

    set final ""
    set flags {}
    set details {}
    foreach line $lines {
        set line [regsub -all {\s+} [string trim $line] " "]
        if {[regexp {^Final result: (.*)$} $line -> result]} {
            set final $result
        } elseif {[regexp -nocase {property errors|port errors|altered to match} $line]} {
            lappend flags $line
        } elseif {[regexp { vs\. .*:$| circuit1: .* circuit2: } $line]} {
            lappend details $line
        }
    }
    if {$final eq ""} {
        error "netgen report $report has no final result"
    }
    if {$final ne "Circuits match uniquely."} {
        error "netgen: $final"
    }
    if {[llength $flags] > 0} {
        error "netgen: [join [list [lindex $flags 0] {*}$details] " "]"
    }
    return "Circuits match uniquely."
}

# MAIN

proc main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh xschem/lvs.tcl SCHEMATIC REFERENCE FOLDER"
    }
    lassign $arguments schematic reference folder
    file mkdir $folder
    set cell [file rootname [file tail $schematic]]
    set spice [netlist $schematic $folder]
    set report [compare $spice $reference $cell $folder]
    verdict $report
    puts "lvs: $cell of $schematic matches $reference, see $report"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "lvs: $message"
        exit 1
    }
}
