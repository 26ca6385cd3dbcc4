namespace eval ::nialsizer::cli {
    variable usage {usage:
  nial-sizer characterize [-j JOBS] [--out DIR]
  nial-sizer size DESIGN [--tables DIR] [--out DIR]
  nial-sizer search DESIGN [-j JOBS] [--sample COUNT] [--seed S] [--tables DIR]
  nial-sizer search-worker DESIGN --folder DIR [--tables DIR], started by search
  nial-sizer check FOLDER [-j JOBS] [--tables DIR] [--pending FILE]
  nial-sizer wiring compare DESIGN [--netlist FILE]
  nial-sizer wiring write DESIGN --round N --run TEXT [--netlist FILE] [--sizes FILE]
  nial-sizer extracted FOLDER --runs DIR [--pending FILE]
  nial-sizer yield DESIGN --runs N [--seed S] [-j JOBS] [--sshloginfile FILE] [--tables DIR]
  nial-sizer worked [--references FILE] [--block FOLDER] [--tables DIR]
  nial-sizer operating NETLIST [--block NAME] [--limits FILE] [--parameters FILE] [--decks DIR] [--out DIR]
  nial-sizer lookup nfet|pfet --corner PAIR --l L --vds V (--gmid G | --vgs V) [--vsb V] [--tables DIR]}
}

# Returns the exit code. An error in the work prints its message and gives
# 1, a wrong command line gives 2.
proc ::nialsizer::main {argv} {
    fconfigure stdout -encoding utf-8
    set words [lassign $argv command]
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
            yield        { ::nialsizer::cli::yield $words }
            worked       { ::nialsizer::cli::worked $words }
            operating    { ::nialsizer::cli::operating $words }
            default      { return -code error -errorcode USAGE "unknown command '$command'" }
        }
    } message options]} {
        puts stderr "nial-sizer: $message"
        if {[lindex [dict get $options -errorcode] 0] eq "USAGE"} {
            puts stderr $::nialsizer::cli::usage
            return 2
        }
        return 1
    }
    return 0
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
    set settings [options $words {j 1 out build/lut}]
    dict with settings {}
    if {![string is integer -strict $j] || $j < 1} {
        return -code error -errorcode USAGE "option -j needs a positive whole number of jobs, not '$j'"
    }
    if {$out eq ""} {
        return -code error -errorcode USAGE "option --out needs a folder"
    }
    set existing $out
    while {![file exists $existing] && [file dirname $existing] ne $existing} {
        set existing [file dirname $existing]
    }
    if {![file isdirectory $existing]} {
        return -code error -errorcode USAGE "option --out needs a folder, and $existing is a file"
    }
    ::nialsizer::characterize::run $out $j
}

# LOOKUP

proc ::nialsizer::cli::lookup {words} {
    set words [lassign $words device]
    if {$device ni {nfet pfet}} {
        return -code error -errorcode USAGE "lookup needs a device, nfet or pfet"
    }
    set settings [options $words {corner {} l {} vds {} vsb 0 gmid {} vgs {} tables build/lut}]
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

proc ::nialsizer::cli::size {words} {
    set words [lassign $words path]
    if {$path eq "" || [string match -* $path]} {
        return -code error -errorcode USAGE "size needs a design file"
    }
    set settings [options $words {tables build/lut out {}}]
    set design [::nialsizer::design::read $path]
    set out [dict get $settings out]
    if {$out eq ""} {
        set out [file join build [dict get $design block]]
    }
    set spec [::nialsizer::design::specification [dict get $design spec]]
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

    set generator "bin/nial-sizer size $path"
    set sizes [::nialsizer::netlist::sizes $design $result $generator]
    file mkdir $out
    ::nialsizer::netlist::write_sizes [file join $out sizes.tcl] $sizes
    write [file join $out [dict get $design block].spice] [::nialsizer::netlist::spice $sizes]
    write [file join $out report.md] [::nialsizer::report::markdown $design $spec $result $sizes $generator]
    write [file join $out design.spice] [::nialsizer::netlist::parameters $design $generator]
    ::nialsizer::netlist::write_benches [file join $out benches] [dict get $design block] $generator
    ::nialsizer::netlist::write_sizes [file join $out predictions.tcl] [::nialsizer::report::predictions $design $result]
    if {[dict exists $design chosen]} {
        write [file join $out front.dat] [::nialsizer::report::front_data $design]
    }

    set missed {}
    foreach miss [::nialsizer::method::misses $spec [dict get $result predictions] 1] {
        lassign $miss row corner value
        dict lappend missed $row $corner $value
    }
    foreach row [dict get $spec rows] {
        set name [dict get $row name]
        if {![dict exists $missed $name]} continue
        set sense [expr {[dict exists $row min] ? "least" : "greatest"}]
        set values [dict get $missed $name]
        set worst [::nialsizer::method::worst $values $sense]
        puts [format "size: row %s%s predicted missed at %d corners, worst %.4g %s at %s" $name \
            [expr {[dict get $row stretch] ? " (stretch)" : ""}] [dict size $values] \
            [dict get $values $worst] [dict get $row unit] $worst]
    }
    puts "size: [dict get $design block] in $out"
}

proc ::nialsizer::cli::write {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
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
    set settings [options $words {j 1 sample all seed 1 tables build/lut}]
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
    set spec [::nialsizer::design::specification [dict get $design spec]]
    set folder [file join build [dict get $design block] search]
    file mkdir $folder
    set objective [dict get $design objective]
    puts "search: [llength $indices] of [::nialsizer::search::size_of $grid] grid points to visit on $jobs workers, objective $objective"
    set reporter [list apply {{text} {
        puts "search: $text"
        flush stdout
    }}]
    set results [::nialsizer::search::run $path $design $spec [dict get $settings tables] $grid $indices $folder $jobs $reporter]
    write [file join $folder candidates.tsv] [::nialsizer::search::table $results]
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
    set settings [options $words {folder {} tables build/lut}]
    require $settings folder
    ::nialsizer::search::worker $path [dict get $settings tables] [dict get $settings folder]
}

# CHECK

proc ::nialsizer::cli::check {words} {
    set words [lassign $words folder]
    if {$folder eq "" || [string match -* $folder]} {
        return -code error -errorcode USAGE "check needs the folder that nial-sizer size wrote"
    }
    set settings [options $words {j 1 tables build/lut pending {}}]
    set result [::nialsizer::check::run $folder [dict get $settings tables] [dict get $settings j]]
    set listed {}
    if {[dict get $settings pending] ne ""} {
        set listed [::nialsizer::check::listed [dict get $settings pending]]
    }
    set block [dict get [::nialsizer::check::read_dict [file join $folder sizes.tcl]] block]
    set verdict [::nialsizer::check::verdict $result $block $listed]
    foreach line [dict get $verdict lines] {
        puts "check: $line"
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
    set defaults [expr {$action eq "write" ? {netlist {} round {} run {} sizes {}} : {netlist {}}}]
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
        set netlist [file join build extracted $block.spice]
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
        set sizes_path [file join build $block sizes.tcl]
    }
    set sizes [::nialsizer::check::read_dict $sizes_path]
    set next [::nialsizer::wiring::next $file $fresh $sizes $round [dict get $settings run] \
        [::nialsizer::wiring::commit $target]]
    write $target [::nialsizer::wiring::text $next "bin/nial-sizer wiring write"]
    puts "wiring: round $round [expr {$converged ? "converged, the wiring of $target stays" : "has not converged, $target now holds its extraction"}]"
}

# AFTER EXTRACTION

proc ::nialsizer::cli::extracted {words} {
    set words [lassign $words folder]
    if {$folder eq "" || [string match -* $folder]} {
        return -code error -errorcode USAGE "extracted needs the folder that nial-sizer size wrote"
    }
    set settings [options $words {runs {} pending {}}]
    require $settings runs
    set listed {}
    if {[dict get $settings pending] ne ""} {
        set listed [::nialsizer::check::listed [dict get $settings pending] extracted]
    }
    set result [::nialsizer::check::extracted $folder [dict get $settings runs]]
    set block [dict get [::nialsizer::check::read_dict [file join $folder sizes.tcl]] block]
    write [file join $folder extracted.md] [::nialsizer::check::extracted_markdown $block [dict get $settings runs] $result]
    set verdict [::nialsizer::check::verdict $result $block $listed extracted]
    foreach line [dict get $verdict lines] {
        puts "extracted: $line"
    }
    if {[llength [dict get $verdict errors]] > 0} {
        error [join [dict get $verdict errors] "\n"]
    }
}

# YIELD

# The yield sizes the design again and runs only where build/BLOCK holds
# that sizing. The old results stay until the new set is whole.
proc ::nialsizer::cli::yield {words} {
    set words [lassign $words design]
    if {$design eq "" || [string match -* $design]} {
        return -code error -errorcode USAGE "yield needs a design file"
    }
    set settings [options $words [list runs {} seed 1 j 1 sshloginfile {} \
        tables [file join $::nialsizer::root build lut]]]
    require $settings runs
    dict with settings {}
    ::nialsizer::yield::options $runs $seed $j $sshloginfile $tables
    set block [dict get [::nialsizer::design::read $design] block]
    set outcome [::nialsizer::yield::run $design [file join $::nialsizer::root build $block] $tables \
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
    set settings [options $words {references designs/references.tcl block build/opamp10 tables build/lut}]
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
    set settings [options $words {block opamp10 limits signoff/opamp10.limits.toml
        parameters build/opamp10/design.spice decks tests/cases/operating out build/opamp10}]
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
    write [file join $out operating.md] [::nialsizer::operating::markdown $netlist $outcomes]
    if {[llength $failed] > 0} {
        error "[join $failed { and }] failed, in [file join $out operating.md]"
    }
}
