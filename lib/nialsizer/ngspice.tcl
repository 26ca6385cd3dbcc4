namespace eval ::nialsizer::ngspice {
    # The kit's own spinit lines, without which ngspice bins a device with
    # nf above 1 by its total width, and one thread for each process.
    variable init_lines {
        {set ngbehavior=hsa}
        {set ng_nomodcheck}
        {set num_threads=1}
    }

    # The runner adds this echo as the last line of every control block, so
    # that a run which stopped early is told from one which ended.
    variable finished_mark "nial-sizer: control block finished"

    # Lines of the log that void a run
    variable failure_patterns {
        {(?i)\yerror\y}
        {(?i)aborted}
        {(?i)timestep too small}
        {(?i)doanalyses}
        {(?i)no simulations run}
        {(?i)singular matrix}
        {(?i)iteration limit}
        {(?i)no convergence}
        {(?i)stepping failed}
    }
}

# NUMBERS

# Tcl takes nan and inf for doubles, which no figure of ours may be
proc ::nialsizer::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e308}]
}

# A decimal number as ngspice and signoff write them, as a double, or
# nothing. Tcl's own reading would also take hex, nan and inf, and an
# integer with a leading zero as octal.
proc ::nialsizer::decimal {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text] || [scan $text %g value] != 1
        || !(abs($value) < 1e308)} {
        return ""
    }
    return $value
}

# RUN FOLDERS

# Writes deck.sp and .spiceinit into a new or emptied folder.
proc ::nialsizer::ngspice::prepare {folder deck} {
    variable init_lines
    variable finished_mark
    set last [string last "\n.endc" "\n$deck"]
    if {$last < 0} {
        error "ngspice deck for $folder has no .control block ending in .endc"
    }
    set deck "[string range $deck 0 $last-1]echo \"$finished_mark\"\n[string range $deck $last end]"

    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder deck.sp] $deck
    write_file [file join $folder .spiceinit] "[join $init_lines \n]\n"
    return $folder
}

proc ::nialsizer::ngspice::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::nialsizer::ngspice::command {folder} {
    return [list env -C $folder OMP_NUM_THREADS=1 ngspice -b deck.sp]
}

# LOG CHECK

# Fails with the folder's name on the first line that voids the run, on a
# missing finished mark, or on a non-zero exit.
proc ::nialsizer::ngspice::check {folder exit_note} {
    variable failure_patterns
    variable finished_mark
    set log [file join $folder ngspice.log]
    if {![file exists $log]} {
        error "ngspice run in $folder failed: no ngspice.log was written"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        foreach pattern $failure_patterns {
            if {[regexp $pattern $line]} {
                error "ngspice run in $folder failed: [string trim $line]"
            }
        }
    }
    if {$exit_note ne ""} {
        error "ngspice run in $folder failed: $exit_note"
    }
    if {[string first $finished_mark $text] < 0} {
        error "ngspice run in $folder failed: the control block did not finish"
    }
}

# Reads a wrdata file written with wr_singlescale and wr_vecnames into a
# dict of vector name to list of values, and fails unless every named
# vector is there with the given number of rows.
proc ::nialsizer::ngspice::read_vectors {folder file names rows} {
    set path [file join $folder $file]
    if {![file exists $path]} {
        error "ngspice run in $folder failed: $file was not written"
    }
    set channel [open $path]
    set header [gets $channel]
    set text [read $channel]
    close $channel
    set columns [regexp -all -inline {\S+} $header]
    set width [llength $columns]
    set indices {}
    foreach name $names {
        set index [lsearch -exact $columns $name]
        if {$index < 0} {
            error "ngspice run in $folder failed: vector $name is missing from $file"
        }
        lappend indices $index
    }

    # Rows as Tcl lists, which a row of numbers is
    set count 0
    foreach index $indices {
        set found($index) {}
    }
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        incr count
        if {[catch {llength $line} cells]} {
            error "ngspice run in $folder failed: row $count of $file is no row of numbers"
        }
        if {$cells != $width} {
            error "ngspice run in $folder failed: row $count of $file holds $cells cells, not $width"
        }
        foreach index $indices {
            lappend found($index) [lindex $line $index]
        }
    }

    set values [dict create]
    foreach name $names index $indices {
        set row 0
        foreach cell $found($index) {
            incr row
            if {![::nialsizer::finite $cell]} {
                error "ngspice run in $folder failed: row $row of $file holds '$cell' for $name"
            }
        }
        dict set values $name $found($index)
    }
    if {$count != $rows} {
        error "ngspice run in $folder failed: $file holds $count rows, not $rows"
    }
    return $values
}

# RUNS

proc ::nialsizer::ngspice::run {folder deck} {
    prepare $folder $deck
    set log [file join $folder ngspice.log]
    set note ""
    if {[catch {exec {*}[command $folder] >& $log < /dev/null} message options]} {
        set note [exit_note $options $message]
    }
    check $folder $note
    return $folder
}

proc ::nialsizer::ngspice::exit_note {options message} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS { return "ngspice exited with status [lindex $code 2]" }
        CHILDKILLED { return "ngspice was killed by [lindex $code 2]" }
        default     { return $message }
    }
}

# Runs prepared folders with at most jobs ngspice processes at a time. Each
# finished run is checked, then handed to its own done command with the
# folder appended. Every failure is collected, and the call fails at the
# end with all of them.
proc ::nialsizer::ngspice::run_all {jobs runs} {
    variable queue $runs
    variable running 0
    variable failures {}
    variable all_done 0
    variable job_limit $jobs
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "job count '$jobs' is not a positive whole number"
    }
    launch
    if {!$all_done} {
        vwait [namespace current]::all_done
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}

# Starts queued runs up to the job limit. A run that cannot start is a
# failure of its own, so that the wait always ends.
proc ::nialsizer::ngspice::launch {} {
    variable queue
    variable running
    variable failures
    variable all_done
    variable job_limit
    while {$running < $job_limit && [llength $queue] > 0} {
        set queue [lassign $queue run]
        lassign $run folder done_command
        if {[catch {open [file join $folder ngspice.log] w} log]} {
            lappend failures "ngspice run in $folder failed to start: $log"
            continue
        }
        if {[catch {open |[list {*}[command $folder] < /dev/null 2>@1] r} channel]} {
            close $log
            lappend failures "ngspice run in $folder failed to start: $channel"
            continue
        }
        fconfigure $channel -blocking 0
        fileevent $channel readable [list [namespace current]::collect $channel $log $folder $done_command]
        incr running
    }
    if {$running == 0 && [llength $queue] == 0} {
        set all_done 1
    }
}

proc ::nialsizer::ngspice::collect {channel log folder done_command} {
    variable running
    variable failures
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set note ""
    if {[catch {close $channel} message options]} {
        set note [exit_note $options $message]
    }
    if {[catch {
        check $folder $note
        {*}$done_command $folder
    } message]} {
        lappend failures $message
    }
    incr running -1
    launch
}
