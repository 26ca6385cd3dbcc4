package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer

set cases [file join $root tests cases input]
set scratch [file join [tcltest::temporaryDirectory] input]
file delete -force $scratch
file mkdir $scratch

proc refused {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The exit status and what the command printed, run from a folder
proc sizer {folder args} {
    global root
    set back [pwd]
    cd $folder
    try {
        set status 0
        if {[catch {exec tclsh [file join $root bin nial-sizer] {*}$args 2>@1} output options]} {
            lassign [dict get $options -errorcode] kind pid status
            if {$kind ne "CHILDSTATUS"} {
                error $output
            }
            set output [string map {"\nchild process exited abnormally" ""} $output]
        }
    } finally {
        cd $back
    }
    return [list $status $output]
}

proc last_line {output} {
    return [lindex [split [string trimright $output \n] \n] end]
}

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

# A design file with one line replaced, in the scratch folder, by
# default the hand-sized case
proc hand_with {name pattern replacement {design {}}} {
    global root scratch
    if {$design eq ""} {
        set design [file join $root tests cases size hand.tcl]
    }
    set text [anchored [slurp $design] [file dirname $design]]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "the pattern $pattern is not in [file tail $design]"
    }
    return [spill [file join $scratch $name.tcl] $text]
}

# A folder of outputs that all say old, and whether they still do
proc old_outputs {folder names} {
    file delete -force $folder
    foreach name $names {
        spill [file join $folder $name] "old $name\n"
    }
    return $folder
}

proc still_old {folder names} {
    set changed {}
    foreach name $names {
        set path [file join $folder $name]
        if {![file isfile $path] || [slurp $path] ne "old $name\n"} {
            lappend changed $name
        }
    }
    return $changed
}

# LIMITS FILES

test input-twin-corners {two corners of one name fail} -body {
    refused {::nialsizer::design::specification [file join $cases twin_corners.limits.toml]}
} -match glob -result {*twin_corners.limits.toml: two corners are named tt}

test input-twin-rows {two rows of one name fail} -body {
    refused {::nialsizer::design::specification [file join $cases twin_rows.limits.toml]}
} -match glob -result {*twin_rows.limits.toml: two spec rows are named gbw}

# min 10 against max 10 reads, and against max 9.999 fails.
test input-min-above-max {a row whose min lies above its max fails on reading, and one of equal bounds reads} -body {
    list [dict get [lindex [dict get [::nialsizer::design::specification [file join $cases bounds.limits.toml]] rows] 0] max] \
        [refused {::nialsizer::design::specification [file join $cases min_above_max.limits.toml]}]
} -match glob -result {10 {*min_above_max.limits.toml: spec row gbw has min 10 above max 9.999, which no figure meets}}

# BLOCK NAMES

test input-block-names {a block name that is no SPICE and file name fails, and plain names read} -body {
    set result {}
    foreach name {{} ../../out/x 1st op-amp {op amp} opamp10 opamp_10b} {
        set path [hand_with block {^set block .*$} [list set block $name]]
        set message [refused {::nialsizer::design::read $path}]
        lappend result [expr {$message eq "ok" ? "ok" : [string match "design file *block.tcl: block '$name' is no name of a subcircuit and a folder*" $message]}]
    }
    set result
} -result {1 1 1 1 1 ok ok}

test input-block-outside {size with the block ../../out/x writes nothing outside its folder} -body {
    set path [hand_with outside {^set block .*$} {set block ../../out/x}]
    set out [file join $scratch outside out]
    file delete -force [file join $scratch outside]
    lassign [sizer $scratch size $path --out $out --tables [file join $root build lut]] status output
    list $status [file exists [file join $scratch outside]] [file exists [file join $scratch out]]
} -result {1 0 0}

# DESIGN SCRIPTS

test input-design-while {a design file caught in a while loop fails at the command limit} -body {
    refused {::nialsizer::design::read [file join $cases while.tcl]}
} -match glob -result {design file *while.tcl: stopped at the limit of 10000 commands}

test input-design-for {a design file caught in a for loop fails at the command limit} -body {
    refused {::nialsizer::design::read [file join $cases for.tcl]}
} -match glob -result {design file *for.tcl: stopped at the limit of 10000 commands}

test input-design-folder {a design path that is a folder fails naming it} -body {
    refused {::nialsizer::design::read $cases}
} -match glob -result {design file */cases/input does not exist, is no file or cannot be read}

# KEYS AT FAULT

test input-gmid-one {a gm/ID of 1 on M6 fails naming the key gmid} -body {
    set path [hand_with gmid_one {^set gmid .*$} {set gmid {input 12 load 9 cs 1 source 8 tail 8}}]
    lassign [sizer $scratch size $path --out [file join $scratch gmid_one]] status output
    list $status [string match "nial-sizer: design file *gmid_one.tcl: * The likely cause is its gm/ID (key gmid, input 12 load 9 cs 1 source 8 tail 8) or its input levels (keys vcm and input_range)" [last_line $output]]
} -result {1 1}

# BINDING ROWS

test input-binding-miss {size fails with the missed binding rows on its last line, and writes its outputs} -body {
    set out [file join $scratch nmos_binding]
    file delete -force $out
    set design [hand_with nmos_binding {^set study 1$} {set study 0} [file join $root designs opamp10_nmos.tcl]]
    lassign [sizer $scratch size $design --out $out] status output
    list $status [last_line $output] [file exists [file join $out report.md]] [file exists [file join $out opamp10_nmos.spice]]
} -match glob -result {1 {nial-sizer: binding rows predicted missed: phase_margin, current, and the design file */nmos_binding.tcl is no study (key study)} 1 1}

test input-study {a study may miss its binding rows, and size says which} -body {
    lassign [sizer $scratch size [file join $root designs opamp10_nmos.tcl] --out [file join $scratch opamp10_nmos]] status output
    list $status [last_line $output]
} -match glob -result {0 {size: binding rows predicted missed: phase_margin, current, which the study */designs/opamp10_nmos.tcl may miss}}

test input-study-garbled {a study that is no boolean fails} -body {
    refused {::nialsizer::design::read [hand_with study {^set spec_margin 0.1$} "set spec_margin 0.1\nset study maybe"]}
} -match glob -result {design file *study.tcl: study 'maybe' is neither 1 nor 0}

test input-hopeless {a current row that the first pass misses ten times over fails naming the row} -body {
    set design [hand_with starved {^set spec .*$} "set spec [file join $cases starved.limits.toml]"]
    lassign [sizer $scratch size $design --out [file join $scratch starved]] status output
    list $status [last_line $output]
} -match glob -result {1 {nial-sizer: row current: the first pass draws * uA at tt, more than 10 times its max of 40 uA, which the later passes cannot bring back}}

# 800 uA of max takes 8000 uA at the first pass, and 8001 uA fails at
# whichever corner draws it. A stretch row and a mismatch row are not
# held.
test input-hopeless-edge {the first pass fails just past ten times the max, at its corner in either order} -body {
    set row {name current figure current unit uA max 800 stretch 0 samples 0 corners {tt ff}}
    set spec [dict create rows [list $row]]
    set result {}
    foreach predictions {
        {tt {current 8000} ff {current 100}}
        {tt {current 8001} ff {current 100}}
        {ff {current 100} tt {current 8001}}
    } {
        lappend result [refused {::nialsizer::method::hopeless $spec [dict create predictions $predictions]}]
    }
    set loose [dict create rows [list [dict replace $row stretch 1] [dict replace $row name current_mismatch samples 30]]]
    lappend result [refused {::nialsizer::method::hopeless $loose [dict create predictions {tt {current 9000}}]}]
} -result {ok {row current: the first pass draws 8001 uA at tt, more than 10 times its max of 800 uA, which the later passes cannot bring back} {row current: the first pass draws 8001 uA at tt, more than 10 times its max of 800 uA, which the later passes cannot bring back} ok}

# OPTIONS BEFORE OUTPUTS

set size_files {sizes.tcl report.md predictions.tcl design.spice opamp10_hand.spice benches/loop.sp}

test input-size-options {size refuses a missing tables folder and an output path under a file, and leaves the old outputs} -body {
    set out [old_outputs [file join $scratch size_options] $size_files]
    set design [hand_with options {^set block .*$} {set block opamp10_hand}]
    lassign [sizer $scratch size $design --tables [file join $scratch nowhere] --out $out] first
    lassign [sizer $scratch size $design --out [file join $out sizes.tcl inner] --tables [file join $root build lut]] second
    list $first $second [still_old $out $size_files]
} -result {2 2 {}}

set check_files {check.md check/tt_loop/ngspice.log check/tt_loop/deck.sp}

test input-check-options {check refuses -j 0, a missing pending list and a missing tables folder before it touches the logs} -body {
    set folder [old_outputs [file join $scratch check_options] [concat $check_files $size_files]]
    set result {}
    foreach options [list {-j 0} [list --pending [file join $scratch no_pending]] [list --tables [file join $scratch nowhere]]] {
        lappend result [lindex [sizer $scratch check $folder {*}$options] 0]
    }
    list $result [still_old $folder $check_files]
} -result {{2 2 2} {}}

test input-extracted-options {extracted refuses a missing runs folder and pending list before it writes} -body {
    set folder [old_outputs [file join $scratch extracted_options] {extracted.md sizes.tcl}]
    set first [lindex [sizer $scratch extracted $folder --runs [file join $scratch no_runs]] 0]
    set second [lindex [sizer $scratch extracted $folder --runs $scratch --pending [file join $scratch no_pending]] 0]
    list $first $second [still_old $folder {extracted.md}]
} -result {2 2 {}}

test input-operating-options {operating refuses a missing limits file, parameters file and decks folder before it writes} -body {
    set folder [old_outputs [file join $scratch operating_options] {operating.md}]
    set netlist [file join $root netlist opamp10.spice]
    set result {}
    foreach {name value} [list limits [file join $scratch none.toml] parameters [file join $scratch none.spice] decks [file join $scratch no_decks]] {
        lappend result [lindex [sizer $scratch operating $netlist --out $folder --$name $value] 0]
    }
    list $result [still_old $folder {operating.md}]
} -result {{2 2 2} {}}

# WHOLE OUTPUTS

# The netlist is the last file that size writes. With its place beside
# taken by a folder, every other new file is written, and none of them
# may be renamed into place.
test input-size-whole {a size that fails writing its last file leaves every old output} -body {
    set out [old_outputs [file join $scratch size_whole] $size_files]
    file mkdir [file join $out opamp10_hand.spice.new]
    set design [hand_with whole {^set block .*$} {set block opamp10_hand}]
    lassign [sizer $scratch size $design --out $out --tables [file join $root build lut]] status
    list $status [still_old $out $size_files]
} -result {1 {}}

test input-replace-whole {replace_all renames nothing when a file cannot be written} -body {
    set folder [old_outputs [file join $scratch replace] {a b}]
    file mkdir [file join $folder b.new]
    list [catch {::nialsizer::replace_all [list [file join $folder a] new [file join $folder b] new]}] \
        [still_old $folder {a b}]
} -result {1 {}}

test input-replace-folder {a folder is replaced whole, with and without an old one} -body {
    set folder [file join $scratch swap]
    file delete -force $folder $folder.old
    spill [file join $scratch fresh_one note] one
    ::nialsizer::replace_folder $folder [file join $scratch fresh_one]
    spill [file join $scratch fresh_two note] two
    ::nialsizer::replace_folder $folder [file join $scratch fresh_two]
    list [slurp [file join $folder note]] [file exists $folder.old] [file exists [file join $scratch fresh_two]]
} -result {two 0 0}

# The Makefile's check recipe in a copy, with a stand-in nial-sizer that
# writes check.md and fails as a missed row does.
test input-make-check-keeps {make check keeps check.md when the check fails, and runs again} -constraints unix -body {
    set copy [file join $scratch make_check]
    file delete -force $copy
    file mkdir [file join $copy bin] [file join $copy build opamp10] [file join $copy signoff]
    file copy [file join $root Makefile] $copy
    spill [file join $copy bin nial-sizer] "#!/bin/sh\necho new >build/opamp10/check.md\nexit 1\n"
    file attributes [file join $copy bin nial-sizer] -permissions 0755
    spill [file join $copy build opamp10 opamp10.spice] ""
    spill [file join $copy signoff pending] ""
    set runs {}
    foreach pass {1 2} {
        file delete [file join $copy build opamp10 check.md]
        lappend runs [catch {exec make --no-print-directory -s -C $copy -o build/opamp10/opamp10.spice check 2>@1}] \
            [file exists [file join $copy build opamp10 check.md]]
    }
    set runs
} -result {1 1 1 1}

# HELP

test input-help {help, --help and -h print every command with exit 0} -body {
    set result {}
    foreach words {help --help -h} {
        lassign [sizer $scratch {*}$words] status output
        lappend result $status [lindex [split $output \n] 0] \
            [expr {[llength [regexp -all -inline -line {^  nial-sizer } $output]] == [dict size $::nialsizer::cli::commands]}]
    }
    set result
} -result {0 usage: 1 0 usage: 1 0 usage: 1}

test input-help-command {each command's help names every option with its default, and a wrong command line exits 2} -body {
    set missing {}
    dict for {command entry} $::nialsizer::cli::commands {
        lassign [sizer $scratch $command --help] status output
        if {$status != 0} {
            lappend missing "$command exit $status"
        }
        # Defaults in the project are shown from the folder that the command ran in
        set back [pwd]
        cd $scratch
        set defaults [::nialsizer::cli::defaults $command]
        cd $back
        dict for {name value} $defaults {
            set flag [expr {[string length $name] == 1 ? "-$name" : "--$name"}]
            set line [lsearch -inline -regexp [split $output \n] "^  [string map {- \\-} $flag] "]
            if {$line eq "" || ($value ne "" && ![string match "*, default $value" $line])} {
                lappend missing "$command $flag"
            }
        }
    }
    lassign [sizer $scratch help nosuch] unknown
    lassign [sizer $scratch] bare
    lassign [sizer $scratch size] no_design
    list $missing $unknown $bare $no_design
} -result {{} 2 2 2}

# PATHS

test input-other-folder {size run from another folder finds the design's files and the project's tables} -body {
    set out [file join $scratch elsewhere]
    file delete -force $out
    lassign [sizer $scratch size [file join $root tests cases size hand.tcl] --out $out] status output
    list $status [last_line $output] [file exists [file join $out opamp10_hand.spice]]
} -result [list 0 "size: opamp10_hand in [file join $scratch elsewhere]" 1]

file delete -force $scratch
cleanupTests
