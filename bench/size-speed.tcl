set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer

set base 3cefe74
set design designs/opamp10.tcl
set lut [file join $root build lut]
set out [file join $root build bench size]
set tables [file join $out tables]
set tree [file join $out $base]

proc fail {message} {
    puts stderr "size-speed: $message"
    exit 1
}

# RUNS PER SIZER
set count 1
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh bench/size-speed.tcl ?RUNS?"
    exit 2
}
if {[llength $argv] == 1} {
    set count [lindex $argv 0]
    if {![string is integer -strict $count] || $count < 1} {
        puts stderr "usage: tclsh bench/size-speed.tcl ?RUNS?, RUNS a whole number above zero"
        exit 2
    }
}

if {[auto_execok taskset] eq ""} {
    fail "taskset is needed"
}
set gnu_time [expr {[auto_execok /usr/bin/time] ne ""}]

# WORKTREE OF THE BASE COMMIT

proc registered {root tree} {
    foreach line [split [exec git -C $root worktree list --porcelain] \n] {
        if {$line eq "worktree $tree"} {
            return 1
        }
    }
    return 0
}

set commit [exec git -C $root rev-parse --verify $base^{commit}]
if {[registered $root $tree]} {
    if {![file isdirectory $tree]} {
        fail "$tree is registered as a worktree but is gone, git worktree prune clears it"
    }
    set head [exec git -C $tree rev-parse HEAD]
    if {$head ne $commit} {
        fail "$tree holds [string range $head 0 6], not $base, git worktree remove --force $tree clears it"
    }
} elseif {[file exists $tree]} {
    fail "$tree is there but is no worktree of this repository"
} else {
    file mkdir $out
    if {[catch {exec git -C $root worktree add --detach $tree $commit 2>@1} message]} {
        fail "git worktree add of $base failed, $message"
    }
    puts "size-speed: made the worktree $tree at $base"
}

# ONE COPY OF THE TABLES

# A characterization that starts during the bench deletes mim.tsv and
# rewrites build/lut under a running sizer, so both sizers read a copy.
# The MIM table is written last, and the copy is whole if that table is
# there and unchanged both before and after it.
proc copy_tables {from to} {
    set mark [file join $from mim.tsv]
    if {![file exists $mark]} {
        fail "no tables in $from, make characterize writes them"
    }
    set written [file mtime $mark]
    file delete -force $to
    file mkdir $to
    foreach path [glob -directory $from *] {
        if {[file tail $path] ne "runs"} {
            file copy $path $to
        }
    }
    if {![file exists $mark] || [file mtime $mark] != $written} {
        fail "the tables in $from changed during the copy, a characterization is running"
    }
}

copy_tables $lut $tables

# ONE CORE

# The last core this script may run on, taken for both sizers
proc last_core {} {
    set channel [open /proc/self/status]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Cpus_allowed_list:\s*(\S+)} $text -> list]} {
        fail "no Cpus_allowed_list in /proc/self/status"
    }
    return [lindex [split [lindex [split $list ,] end] -] end]
}

proc load_average {} {
    set channel [open /proc/loadavg]
    set words [regexp -all -inline {\S+} [read $channel]]
    close $channel
    return [lrange $words 0 2]
}

set core [last_core]

# ONE SIZING

# Each sizer runs from its own tree, with its own design file and limits,
# on the copied tables of the working tree. The output folder is cleared
# first so that a sizes.tcl left by an earlier run cannot pass for this one's.
proc size {name folder} {
    global core design tables out gnu_time
    set sized [file join $out sized-$name]
    file delete -force $sized
    file mkdir $sized
    set log [file join $sized size.log]

    set command [list taskset -c $core]
    if {$gnu_time} {
        lappend command /usr/bin/time -f %U -o [file join $sized time.txt]
    }
    lappend command bin/nial-sizer size $design --tables $tables --out $sized

    set start [clock milliseconds]
    set failed [catch {exec env -C $folder {*}$command < /dev/null > $log 2>@1}]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$failed} {
        fail "the sizing of $name failed, its output is in $log"
    }
    if {![file exists [file join $sized sizes.tcl]]} {
        fail "the sizing of $name wrote no [file join $sized sizes.tcl]"
    }

    set user ""
    if {$gnu_time} {
        set channel [open [file join $sized time.txt]]
        set user [string trim [read $channel]]
        close $channel
        if {![string is double -strict $user]} {
            fail "GNU time wrote '$user', not user seconds"
        }
    }
    return [list wall $wall user $user]
}

# BOTH SIZERS, OLD FIRST
set sizers [list $base $tree working $root]
set labels [dict create $base $base working "working tree"]
set before [load_average]
set runs {}
for {set round 1} {$round <= $count} {incr round} {
    foreach {name folder} $sizers {
        lappend runs [list $round $name [size $name $folder]]
    }
}
set after [load_average]

# LEAST OF EACH
foreach {name folder} $sizers {
    set least($name,wall) {}
    set least($name,user) {}
}
foreach run $runs {
    lassign $run round name figures
    lappend least($name,wall) [dict get $figures wall]
    if {$gnu_time} {
        lappend least($name,user) [dict get $figures user]
    }
}
foreach {name folder} $sizers {
    foreach key {wall user} {
        set least($name,$key) [lindex [lsort -real $least($name,$key)] 0]
    }
}

# REPORT
set head [exec git -C $root rev-parse --short HEAD]
set changes [exec git --no-optional-locks -C $root status --porcelain]
set state [expr {$changes eq "" ? "no uncommitted changes" : "uncommitted changes"}]
puts "One sizing of opamp10, $base against the working tree at $head with $state"
puts "Core $core of [exec nproc --all], load average [join $before {, }] before and [join $after {, }] after"
puts ""
puts "| run | sizer | wall s | user s |"
puts "|---|---|---|---|"
foreach run $runs {
    lassign $run round name figures
    set user [dict get $figures user]
    set user [expr {$user eq "" ? "-" : [format %.1f $user]}]
    puts [format "| %d | %s | %.1f | %s |" $round [dict get $labels $name] [dict get $figures wall] $user]
}
puts ""
puts [format "Least wall time %.1f s at %s and %.1f s in the working tree, %.1f times as fast" \
    $least($base,wall) $base $least(working,wall) [expr {$least($base,wall) / $least(working,wall)}]]
if {$gnu_time} {
    puts [format "Least user time %.1f s at %s and %.1f s in the working tree, %.1f times as fast" \
        $least($base,user) $base $least(working,user) [expr {$least($base,user) / $least(working,user)}]]
}

# SIZES SIDE BY SIDE
foreach {name folder} $sizers {
    set sizes($name) [::nialsizer::check::read_dict [file join $out sized-$name sizes.tcl]]
    set devices($name) [dict get $sizes($name) devices]
}
set names [dict keys $devices($base)]
foreach name [dict keys $devices(working)] {
    if {$name ni $names} {
        lappend names $name
    }
}

proc device_figure {devices name key} {
    if {![dict exists $devices $name]} {
        return -
    }
    return [dict get $devices $name $key]
}

puts ""
puts "| device | $base fingers | working tree fingers |"
puts "|---|---|---|"
set lengths {}
foreach name $names {
    set old [device_figure $devices($base) $name fingers]
    set new [device_figure $devices(working) $name fingers]
    puts "| $name | $old | $new |"
    set old_length [device_figure $devices($base) $name l]
    set new_length [device_figure $devices(working) $name l]
    if {$old_length ne $new_length} {
        lappend lengths "$name $old_length against $new_length um"
    }
}
puts "| cc units | [dict get $sizes($base) cc units] | [dict get $sizes(working) cc units] |"
puts ""
if {[llength $lengths] == 0} {
    puts "Every device has the same length in both."
} else {
    puts "Lengths differ, [join $lengths {, }]."
}
