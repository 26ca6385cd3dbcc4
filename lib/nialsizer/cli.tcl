namespace eval ::nialsizer::cli {
    # Each command's line of usage, what it does, and its options with
    # their meanings. A default that begins with @ lies in the project's
    # root, whatever the current folder.
    variable commands {
        characterize {
            usage {characterize [-j JOBS] [--out DIR]}
            does {sweeps nfet and pfet at every process and temperature pair, and the MIM unit at its three capacitor corners, into the device tables}
            options {j {ngspice runs at a time} out {folder of the tables}}
            defaults {j 1 out @build/lut}
        }
        lookup {
            usage {lookup nfet|pfet --corner PAIR --l L --vds V (--gmid G | --vgs V) [--vsb V] [--tables DIR]}
            does {reads one bias point from the device tables}
            options {corner {process and temperature pair, as tt_27} l {drawn length in um} vds {drain to source in V}
                vsb {source to body in V} gmid {gm/ID in 1/V} vgs {gate to source in V} tables {folder of the tables}}
            defaults {corner {} l {} vds {} vsb 0 gmid {} vgs {} tables @build/lut}
        }
        size {
            usage {size DESIGN [--tables DIR] [--out DIR]}
            does {sizes the block of a design file and writes its sizes, netlist, parameters, benches, predictions and report, and fails where a binding row is predicted missed, unless the design is a study}
            options {tables {folder of the tables} out {folder of the outputs, build/BLOCK in the project where not given}}
            defaults {tables @build/lut out {}}
        }
        search {
            usage {search DESIGN [-j JOBS] [--sample COUNT] [--seed S] [--tables DIR]}
            does {sizes every point of the design's search grid, or a sample of them, and writes the kept point into the design's point file}
            options {j {worker processes} sample {grid points to visit, or all} seed {seed of the sample}
                tables {folder of the tables}}
            defaults {j 1 sample all seed 1 tables @build/lut}
        }
        search-worker {
            usage {search-worker DESIGN --folder DIR [--tables DIR]}
            does {one worker of the search, which search starts}
            options {folder {the worker's folder} tables {folder of the tables}}
            defaults {folder {} tables @build/lut}
        }
        check {
            usage {check FOLDER [-j JOBS] [--tables DIR] [--pending FILE]}
            does {runs the benches at every corner on the sizing that size wrote into FOLDER and compares them with its predictions}
            options {j {ngspice runs at a time} tables {folder of the tables}
                pending {list of known misses, whose check:BLOCK:CORNER:FIGURE rows do not fail the check}}
            defaults {j 1 tables @build/lut pending {}}
        }
        wiring {
            usage {wiring compare|write DESIGN [--netlist FILE] [--round N --run TEXT] [--sizes FILE]}
            does {compares the extracted wiring with the design's wiring file, or records a round of the wiring loop in that file}
            options {netlist {extracted netlist, build/extracted/BLOCK.spice in the project where not given}
                round {round of the loop, write only} run {what ran the round, write only}
                sizes {sizes of the round, build/BLOCK/sizes.tcl in the project where not given, write only}}
            defaults {netlist {} round {} run {} sizes {}}
        }
        extracted {
            usage {extracted FOLDER --runs DIR [--pending FILE]}
            does {compares the predictions in FOLDER with the figures of the sign-off's runs on the extracted block}
            options {runs {folder of the sign-off's run logs} pending {list of known misses, whose extracted:BLOCK:CORNER:FIGURE rows do not fail}}
            defaults {runs {} pending {}}
        }
        crossings {
            usage {crossings FOLDER [-j JOBS] [--pending FILE] [--from V] [--to V] [--step V] [--netlist extracted|schematic]}
            does {runs the loop and slew benches at the crossings that the sizing in FOLDER names, and the loop bench at every corner over a sweep of the input, through signoff sim on the extracted block}
            options {j {cores for signoff sim} pending {list of known misses, whose crossing:BLOCK:CROSSING:ROW and input_range:BLOCK:CORNER:LEVEL:ROW rows do not fail}
                from {lowest input level in V} to {highest input level in V} step {step of the input in V}
                netlist {the extracted block or the sized netlist}}
            defaults {j 1 pending {} from 0.05 to 1.0 step 0.05 netlist extracted}
        }
        yield {
            usage {yield DESIGN --runs N [--seed S] [-j JOBS] [--sshloginfile FILE] [--tables DIR]}
            does {runs mismatch samples of the sized block at the corner of the rows with samples, once the stored sizing is the design's own}
            options {runs {samples} seed {seed of the first sample} j {samples at a time}
                sshloginfile {GNU parallel's login file, for runs on other machines} tables {folder of the tables}}
            defaults {runs {} seed 1 j 1 sshloginfile {} tables @build/lut}
        }
        worked {
            usage {worked [--references FILE] [--block FOLDER] [--tables DIR]}
            does {recomputes the worked figures of the two reference write-ups and sets opamp10's figures beside them}
            options {references {the write-ups' figures} block {folder of the sized and checked block} tables {folder of the tables}}
            defaults {references @designs/references.tcl block @build/opamp10 tables @build/lut}
        }
        operating {
            usage {operating NETLIST [--block NAME] [--limits FILE] [--parameters FILE] [--decks DIR] [--out DIR]}
            does {judges the review findings R10 and R11 at operating points of the extracted block}
            options {block {subcircuit of the block} limits {limits file of the block} parameters {design parameters that size wrote}
                decks {folder of the findings' decks} out {folder of operating.md and the runs}}
            defaults {block opamp10 limits @signoff/opamp10.limits.toml parameters @build/opamp10/design.spice
                decks @tests/cases/operating out @build/opamp10}
        }
    }
}

# Returns the exit code. An error in the work prints its message and gives
# 1, a wrong command line gives 2. Help is asked for with help, --help or
# -h, alone or after a command.
proc ::nialsizer::main {argv} {
    fconfigure stdout -encoding utf-8
    set words [lassign $argv command]
    if {$command in {help --help -h}} {
        set command [lindex $words 0]
        puts [expr {$command eq "" ? [::nialsizer::cli::usage] : [::nialsizer::cli::usage $command]}]
        return [expr {$command eq "" || [dict exists $::nialsizer::cli::commands $command] ? 0 : 2}]
    }
    if {[dict exists $::nialsizer::cli::commands $command] && ([lsearch -exact $words --help] >= 0 || [lsearch -exact $words -h] >= 0)} {
        puts [::nialsizer::cli::usage $command]
        return 0
    }
    if {[catch {
        switch -- $command {
            characterize { ::nialsizer::cli::characterize $words }
            lookup       { ::nialsizer::cli::lookup $words }
            size         { ::nialsizer::cli::size $words }
            search       { ::nialsizer::cli::search $words }
            search-worker { ::nialsizer::cli::search_worker $words }
            check        { ::nialsizer::cli::check $words }
            wiring       { ::nialsizer::cli::wiring $words }
            extracted    { ::nialsizer::cli::extracted $words }
            crossings    { ::nialsizer::cli::crossings $words }
            yield        { ::nialsizer::cli::yield $words }
            worked       { ::nialsizer::cli::worked $words }
            operating    { ::nialsizer::cli::operating $words }
            default      { return -code error -errorcode USAGE "unknown command '$command'" }
        }
    } message options]} {
        puts stderr "nial-sizer: $message"
        if {[lindex [dict get $options -errorcode] 0] eq "USAGE"} {
            puts stderr [::nialsizer::cli::usage $command]
            return 2
        }
        return 1
    }
    return 0
}

# USAGE

# Every command's line, or one command's line with its options and
# their defaults
proc ::nialsizer::cli::usage {{command {}}} {
    variable commands
    if {![dict exists $commands $command]} {
        set lines {usage:}
        dict for {name entry} $commands {
            lappend lines "  nial-sizer [dict get $entry usage]"
        }
        lappend lines "" "nial-sizer help COMMAND, or COMMAND --help, describes one command and its options."
        return [join $lines \n]
    }
    set entry [dict get $commands $command]
    set lines [list "usage: nial-sizer [dict get $entry usage]" "" "[string totitle [dict get $entry does] 0 0]." ""]
    set defaults [defaults $command]
    dict for {name meaning} [dict get $entry options] {
        set flag [expr {[string length $name] == 1 ? "-$name" : "--$name"}]
        set value [dict get $defaults $name]
        lappend lines [format "  %-16s %s%s" $flag $meaning [expr {$value eq "" ? "" : ", default $value"}]]
    }
    return [join $lines \n]
}

# A command's defaults, those of the project resolved
proc ::nialsizer::cli::defaults {command} {
    variable commands
    set result {}
    dict for {name value} [dict get $commands $command defaults] {
        if {[string index $value 0] eq "@"} {
            set value [::nialsizer::project [string range $value 1 end]]
        }
        dict set result $name $value
    }
    return $result
}

# OPTIONS

# Reads --name value pairs into a dict that starts from the defaults. Any
# name without a default is refused.
proc ::nialsizer::cli::options {words defaults} {
    set result $defaults
    while {[llength $words] > 0} {
        set words [lassign $words name]
        set key [string trimleft $name -]
        if {![string match -* $name] || ![dict exists $defaults $key]} {
            return -code error -errorcode USAGE "unknown option '$name'"
        }
        if {[llength $words] == 0} {
            return -code error -errorcode USAGE "option $name needs a value"
        }
        set words [lassign $words value]
        dict set result $key $value
    }
    return $result
}

# A job count, checked before anything is touched
proc ::nialsizer::cli::jobs {settings {name j}} {
    set value [dict get $settings $name]
    if {![string is integer -strict $value] || $value < 1} {
        return -code error -errorcode USAGE "option -$name needs a positive whole number of jobs, not '$value'"
    }
}

# A folder that a command reads
proc ::nialsizer::cli::folder {settings name what} {
    set value [dict get $settings $name]
    if {![file isdirectory $value]} {
        return -code error -errorcode USAGE "option --$name names $value, which is no folder of $what"
    }
}

# A file that a command reads
proc ::nialsizer::cli::readable {settings name what} {
    set value [dict get $settings $name]
    if {![file isfile $value] || ![file readable $value]} {
        return -code error -errorcode USAGE "option --$name names $value, which is no readable $what"
    }
}

# A folder that a command writes, which may not be made yet
proc ::nialsizer::cli::writable {name value} {
    if {$value eq ""} {
        return -code error -errorcode USAGE "option --$name needs a folder"
    }
    set existing $value
    while {![file exists $existing] && [file dirname $existing] ne $existing} {
        set existing [file dirname $existing]
    }
    if {![file isdirectory $existing]} {
        return -code error -errorcode USAGE "option --$name needs a folder, and $existing is a file"
    }
}

proc ::nialsizer::cli::require {settings names} {
    foreach name $names {
        if {[dict get $settings $name] eq ""} {
            return -code error -errorcode USAGE "option --$name is needed"
        }
    }
}

# CHARACTERIZE

# Both options are checked before the run touches the folder.
proc ::nialsizer::cli::characterize {words} {
    set settings [options $words [defaults characterize]]
    jobs $settings
    writable out [dict get $settings out]
    ::nialsizer::characterize::run [dict get $settings out] [dict get $settings j]
}

# LOOKUP

proc ::nialsizer::cli::lookup {words} {
    set words [lassign $words device]
    if {$device ni {nfet pfet}} {
        return -code error -errorcode USAGE "lookup needs a device, nfet or pfet"
    }
    set settings [options $words [defaults lookup]]
    require $settings {corner l vds}
    dict with settings {}
    if {($gmid eq "") == ($vgs eq "")} {
        return -code error -errorcode USAGE "lookup needs one of --gmid and --vgs"
    }
    set handle [::nialsizer::lut::table $tables $device $corner]
    if {$gmid ne ""} {
        set point [::nialsizer::lut::at_gmid $handle $l $gmid $vds $vsb]
    } else {
        set point [::nialsizer::lut::point $handle $l $vgs $vds $vsb]
    }
    puts "$device at $corner, L $l um, VDS $vds V, VSB $vsb V"
    puts [format "%-7s %.4g 1/V" gm/ID [dict get $point gmid]]
    puts [format "%-7s %.4g V" VGS [dict get $point vgs]]
    puts [format "%-7s %.4g uA/um" ID/W [dict get $point id_w]]
    puts [format "%-7s %.4g" gm·ro [dict get $point gmro]]
    puts [format "%-7s %.4g GHz" fT [expr {[dict get $point ft] / 1e9}]]
}

# SIZE

# Every option is checked before the sizing, and the outputs are written
# beside their places and renamed in once all are whole.
proc ::nialsizer::cli::size {words} {
    set words [lassign $words path]
    if {$path eq "" || [string match -* $path]} {
        return -code error -errorcode USAGE "size needs a design file"
    }
    set settings [options $words [defaults size]]
    folder $settings tables "device tables"
    set design [::nialsizer::design::read $path]
    set block [dict get $design block]
    set out [dict get $settings out]
    if {$out eq ""} {
        set out [::nialsizer::project [file join build $block]]
    }
    writable out $out
    set spec [::nialsizer::design::sizing_spec $design]
    set ::nialsizer::method::reporter [list apply {{text} {
        puts "size: $text"
        flush stdout
    }}]
    set before $::nialsizer::method::candidates
    set result [::nialsizer::method::size $design $spec [dict get $settings tables]]
    set candidates [expr {$::nialsizer::method::candidates - $before}]
    if {[dict exists $design point]} {
        puts "size: $candidates candidate sized, the point of [dict get $design point]"
    }

    # OUTPUTS
    set generator "bin/nial-sizer size $path"
    set sizes [::nialsizer::netlist::sizes $design $result $generator]
    set files [list report.md [::nialsizer::report::markdown $design $spec $result $sizes $generator] \
        predictions.tcl [::nialsizer::netlist::sizes_text [::nialsizer::report::predictions $design $result]]]
    if {[dict exists $design chosen]} {
        lappend files front.dat [::nialsizer::report::front_data $design]
    }
    lappend files {*}[::nialsizer::netlist::files $design $sizes $generator]
    file mkdir [file join $out benches]
    ::nialsizer::replace_all [concat {*}[lmap {name text} $files {list [file join $out $name] $text}]]

    # MISSED ROWS
    set missed {}
    foreach miss [::nialsizer::method::misses $spec [dict get $result predictions] 1] {
        lassign $miss row corner value
        dict lappend missed $row $corner $value
    }
    set binding {}
    foreach row [dict get $spec rows] {
        set name [dict get $row name]
        if {![dict exists $missed $name]} continue
        set sense [expr {[dict exists $row min] ? "least" : "greatest"}]
        set values [dict get $missed $name]
        set worst [::nialsizer::method::worst $values $sense]
        set text [format "row %s%s predicted missed at %d corners, worst %.4g %s at %s" $name \
            [expr {[dict get $row stretch] ? " (stretch)" : ""}] [dict size $values] \
            [dict get $values $worst] [dict get $row unit] $worst]
        puts "size: $text"
        if {![dict get $row stretch]} {
            lappend binding $name
        }
    }
    puts "size: $block in $out"
    if {[llength $binding] > 0} {
        set rows "binding rows predicted missed: [join $binding {, }]"
        if {![dict get $design study]} {
            error "$rows, and the design file [dict get $design path] is no study (key study)"
        }
        puts "size: $rows, which the study [dict get $design path] may miss"
    }
}

# SEARCH

# The search writes the point file that the design names, and keeps every
# candidate's figures in the search folder beside the workers' run
# folders.
proc ::nialsizer::cli::search {words} {
    set words [lassign $words path]
    if {$path eq "" || [string match -* $path]} {
        return -code error -errorcode USAGE "search needs a design file"
    }
    set settings [options $words [defaults search]]
    jobs $settings
    folder $settings tables "device tables"
    set jobs [dict get $settings j]
    set design [::nialsizer::design::read $path 0]
    foreach name {point objective} {
        if {![dict exists $design $name]} {
            error "design file $path has no $name key, which nial-sizer search needs"
        }
    }
    set grid [::nialsizer::search::grid $design]
    set sample [dict get $settings sample]
    set seed [dict get $settings seed]
    set indices [::nialsizer::search::visited $grid $sample $seed]
    set spec [::nialsizer::design::sizing_spec $design]
    set folder [::nialsizer::project [file join build [dict get $design block] search]]
    file mkdir $folder
    set objective [dict get $design objective]
    puts "search: [llength $indices] of [::nialsizer::search::size_of $grid] grid points to visit on $jobs workers, objective $objective"
    set reporter [list apply {{text} {
        puts "search: $text"
        flush stdout
    }}]
    set results [::nialsizer::search::run $path $design $spec [dict get $settings tables] $grid $indices $folder $jobs $reporter]
    ::nialsizer::replace [file join $folder candidates.tsv] [::nialsizer::search::table $results]
    foreach refusal [::nialsizer::search::refusals $results] {
        puts "search: [lindex $refusal 1] refused by [lindex $refusal 0]"
    }
    set kept [::nialsizer::search::keep $objective $results]
    set other [::nialsizer::search::keep [expr {$objective eq "current" ? "gain" : "current"}] $results]
    ::nialsizer::search::point_file [dict get $design point] $design $grid $sample \
        [expr {$sample eq "all" ? "none" : $seed}] [::nialsizer::search::commit] $jobs $results $kept $other
    puts [format "search: kept grid point %d, %.1f uA and %.1f dB at the worst corners, in %s" \
        [dict get $kept index] [dict get $kept current] [dict get $kept dc_gain] [dict get $design point]]
}

proc ::nialsizer::cli::search_worker {words} {
    set words [lassign $words path]
    set settings [options $words [defaults search-worker]]
    require $settings folder
    ::nialsizer::search::worker $path [dict get $settings tables] [dict get $settings folder]
}

# CHECK

proc ::nialsizer::cli::check {words} {
    set words [lassign $words folder]
    if {$folder eq "" || [string match -* $folder]} {
        return -code error -errorcode USAGE "check needs the folder that nial-sizer size wrote"
    }
    set settings [options $words [defaults check]]
    jobs $settings
    folder $settings tables "device tables"
    set listed {}
    if {[dict get $settings pending] ne ""} {
        readable $settings pending "list of known misses"
        set listed [::nialsizer::check::listed [dict get $settings pending]]
    }
    set result [::nialsizer::check::run $folder [dict get $settings tables] [dict get $settings j]]
    set block [dict get [::nialsizer::check::read_dict [file join $folder sizes.tcl]] block]
    verdict check [::nialsizer::check::verdict $result $block $listed]
}

# Prints a verdict's lines and fails with its errors
proc ::nialsizer::cli::verdict {prefix verdict} {
    foreach line [dict get $verdict lines] {
        puts "$prefix: $line"
    }
    if {[llength [dict get $verdict errors]] > 0} {
        error [join [dict get $verdict errors] "\n"]
    }
}

# WIRING

# The extraction of the block beside the design's wiring file. compare
# fails where a figure lies beyond the tolerance, and write records the
# extraction as a round of the loop, which replaces the file's wiring only
# where the round has not converged.
proc ::nialsizer::cli::wiring {words} {
    set words [lassign $words action path]
    if {$action ni {compare write}} {
        return -code error -errorcode USAGE "wiring needs compare or write"
    }
    if {$path eq "" || [string match -* $path]} {
        return -code error -errorcode USAGE "wiring $action needs a design file"
    }
    set defaults [defaults wiring]
    if {$action eq "compare"} {
        set defaults [dict filter $defaults key netlist]
    }
    set settings [options $words $defaults]
    if {$action eq "write"} {
        require $settings {round run}
        set round [dict get $settings round]
        if {![string is integer -strict $round] || $round < 1} {
            return -code error -errorcode USAGE "--round '$round' is not a round number from 1"
        }
    }
    set design [::nialsizer::design::read $path]
    set block [dict get $design block]
    set netlist [dict get $settings netlist]
    if {$netlist eq ""} {
        set netlist [::nialsizer::project [file join build extracted $block.spice]]
    }
    set file [dict get $design wiring_read]
    set raw [::nialsizer::wiring::extracted $netlist $block]
    set fresh [::nialsizer::wiring::floored $raw [dict keys [dict get $file coupling]]]
    set rows [::nialsizer::wiring::compare $file $fresh]
    puts [::nialsizer::wiring::table $rows]
    set converged [::nialsizer::wiring::converged $rows]
    set target [dict get $design wiring_file]
    set percent [format "%g %%" [expr {$::nialsizer::wiring::tolerance * 100}]]
    if {$action eq "compare"} {
        if {!$converged} {
            error "the extraction $netlist lies beyond $percent of the wiring file $target in [llength [lsearch -all -exact -index 4 $rows 0]] figures, and make wiring-loop writes it again"
        }
        puts "wiring: the extraction $netlist lies within $percent of $target"
        return
    }

    set sizes_path [dict get $settings sizes]
    if {$sizes_path eq ""} {
        set sizes_path [::nialsizer::project [file join build $block sizes.tcl]]
    }
    set sizes [::nialsizer::check::read_dict $sizes_path]
    set next [::nialsizer::wiring::next $file $fresh $sizes $round [dict get $settings run] \
        [::nialsizer::wiring::commit $target]]
    ::nialsizer::replace $target [::nialsizer::wiring::text $next "bin/nial-sizer wiring write"]
    puts "wiring: round $round [expr {$converged ? "converged, the wiring of $target stays" : "has not converged, $target now holds its extraction"}]"
}

# AFTER EXTRACTION

proc ::nialsizer::cli::extracted {words} {
    set words [lassign $words folder]
    if {$folder eq "" || [string match -* $folder]} {
        return -code error -errorcode USAGE "extracted needs the folder that nial-sizer size wrote"
    }
    set settings [options $words [defaults extracted]]
    require $settings runs
    folder $settings runs "the sign-off's runs"
    set listed {}
    if {[dict get $settings pending] ne ""} {
        readable $settings pending "list of known misses"
        set listed [::nialsizer::check::listed [dict get $settings pending] extracted]
    }
    set result [::nialsizer::check::extracted $folder [dict get $settings runs]]
    set block [dict get [::nialsizer::check::read_dict [file join $folder sizes.tcl]] block]
    ::nialsizer::replace [file join $folder extracted.md] [::nialsizer::check::extracted_markdown $block [dict get $settings runs] $result]
    verdict extracted [::nialsizer::check::verdict $result $block $listed extracted]
}

# CROSSINGS

# The crossings and the sweep of the input. Misses that the pending list
# names are printed, and crossings.md is written before the verdict.
proc ::nialsizer::cli::crossings {words} {
    set words [lassign $words folder]
    if {$folder eq "" || [string match -* $folder]} {
        return -code error -errorcode USAGE "crossings needs the folder that nial-sizer size wrote"
    }
    set settings [options $words [defaults crossings]]
    jobs $settings
    if {[dict get $settings netlist] ni {extracted schematic}} {
        return -code error -errorcode USAGE "option --netlist needs extracted or schematic, not '[dict get $settings netlist]'"
    }
    foreach name {from to step} {
        if {![::nialsizer::finite [dict get $settings $name]] || [dict get $settings $name] < 0} {
            return -code error -errorcode USAGE "option --$name needs a level in V, not '[dict get $settings $name]'"
        }
    }
    dict with settings {}
    if {$step <= 0 || $to < $from} {
        return -code error -errorcode USAGE "options --from $from, --to $to and --step $step give no levels"
    }
    set levels {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend levels [expr {round(($from + $index * $step) * 1e6) / 1e6}]
    }
    set listed {}
    if {$pending ne ""} {
        readable $settings pending "list of known misses"
        set listed [concat [::nialsizer::check::listed $pending crossing] [::nialsizer::check::listed $pending input_range]]
    }
    set result [::nialsizer::crossings::run $folder $levels $j $netlist]
    set predictions [dict get $result predictions]
    ::nialsizer::replace [file join $folder crossings.md] [::nialsizer::crossings::markdown $result]
    set judged [concat [dict get $result crossings] [dict get $result levels]]
    set verdict [::nialsizer::crossings::verdict $judged [dict get $predictions block] [dict get $predictions input_range] $listed]
    set span [dict get $result span]
    dict lappend verdict lines [expr {$span eq "" ? "no input level holds every binding row at every corner" :
        [format "every binding row holds at every corner with the input from %g to %g V" {*}$span]}]
    verdict crossings $verdict
}

# YIELD

# The yield sizes the design again and runs only where build/BLOCK holds
# that sizing. The old results stay until the new set is whole.
proc ::nialsizer::cli::yield {words} {
    set words [lassign $words design]
    if {$design eq "" || [string match -* $design]} {
        return -code error -errorcode USAGE "yield needs a design file"
    }
    set settings [options $words [defaults yield]]
    require $settings runs
    dict with settings {}
    set block [dict get [::nialsizer::design::read $design] block]
    set outcome [::nialsizer::yield::run $design [::nialsizer::project [file join build $block]] $tables \
        $runs $seed $j $sshloginfile]
    set folder [::nialsizer::yield::keep $outcome]

    set runs [dict size [dict get $outcome results]]
    set passing [::nialsizer::yield::passing $outcome]
    dict for {name result} [dict get $outcome results] {
        if {[dict get $result note] ne ""} {
            puts "yield: seed [dict get $outcome seeds $name] failed and counts as a failed sample: [dict get $result note]"
        }
    }
    dict for {row figures} [::nialsizer::yield::spread $outcome] {
        if {$figures eq ""} {
            puts "yield: $row, no run printed its figure"
            continue
        }
        dict with figures {
            puts [format "yield: %s, %s mean %.4g, sigma %.3g, worst %.4g %s over %d runs" \
                $row $figure $mean $sigma $worst $unit $count]
        }
    }
    puts "yield: $passing/$runs samples meet every row at [dict get $outcome corner name], in [file join $folder yield.csv]"
}

# WORKED FIGURES

proc ::nialsizer::cli::worked {words} {
    set settings [options $words [defaults worked]]
    set writeups [::nialsizer::worked::read [dict get $settings references]]
    puts "## Worked figures of the write-ups\n"
    puts [::nialsizer::worked::table {write-up figure section unit printed recomputed verdict} \
        [lmap row [::nialsizer::worked::recompute $writeups] {lrange $row 0 end-1}]]
    set unit [dict get [::nialsizer::lut::mim [dict get $settings tables] nom] c]
    lassign [::nialsizer::worked::counterparts $writeups [dict get $settings block] $unit] corner rows
    puts "\n## opamp10 beside the 10 MHz write-up, at $corner\n"
    puts [::nialsizer::worked::table {figure {in opamp10} {write-up} sizer ngspice unit} $rows]
}

# OPERATING POINTS

# Both findings run and are written up even when the first fails, and a
# finding that cannot run fails.
proc ::nialsizer::cli::operating {words} {
    set words [lassign $words netlist]
    if {$netlist eq "" || [string match -* $netlist]} {
        return -code error -errorcode USAGE "operating needs the extracted netlist of the block"
    }
    set settings [options $words [defaults operating]]
    readable $settings limits "limits file"
    readable $settings parameters "design parameters"
    folder $settings decks "decks"
    writable out [dict get $settings out]
    dict with settings {}
    file mkdir $out
    set outcomes {}
    set failed {}
    foreach finding [dict keys $::nialsizer::operating::findings] {
        set folder [file join $out operating $finding]
        if {[catch {::nialsizer::operating::check $finding $netlist $block $limits $parameters $decks $folder} result]} {
            dict set outcomes $finding [dict create error $result passed 0]
            puts "operating: $finding FAIL, $result"
        } else {
            dict set outcomes $finding $result
            puts "operating: [::nialsizer::operating::summary $finding $result]"
        }
        if {![dict get $outcomes $finding passed]} {
            lappend failed $finding
        }
    }
    ::nialsizer::replace [file join $out operating.md] [::nialsizer::operating::markdown $netlist $outcomes]
    if {[llength $failed] > 0} {
        error "[join $failed { and }] failed, in [file join $out operating.md]"
    }
}
