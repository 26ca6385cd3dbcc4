namespace eval ::nialsizer::search {
    variable objectives {current gain}

    # Dimensions of the grid in the order that numbers its points, the
    # lengths last
    variable gmid_roles {input load cs source}

    # Error codes of the method by the rule that they name, so that the
    # search can count its refusals
    variable rules {
        P2 {steps 4 and 9, p2 at 2.3 times gm1/Cc or MR's window at every L6}
        CEILING {step 3, an edge or GBW that the tail cannot reach}
        GMID {step 7, a gm/ID beyond the table's reach}
        LENGTH {step 6, a gain step that finds no length}
        SATURATION {step 13, a device out of saturation}
        OVERDRIVE {step 9, MR's overdrive under 0.15 V}
        REACH {step 7, a current beyond the table's reach}
        SETTLE {steps 2 to 5, currents that do not settle}
        GRID {a bias outside the tables}
    }

    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# GRID

# The grid of a design file's search key, with every list checked. Each
# length must have the finger and the dummy cell of its role's device, so
# that the tiler can draw every kept point (review R24).
proc ::nialsizer::search::grid {design} {
    variable gmid_roles
    set path [dict get $design path]
    if {![dict exists $design search]} {
        error "design file $path has no search key, and nial-sizer search needs its grid"
    }
    set search [dict get $design search]
    if {[catch {dict size $search}] || [lsort [dict keys $search]] ne {cc_units gmid longest}} {
        error "design file $path: search needs cc_units, gmid and longest, each as lists"
    }
    set grid [dict create cc_units [choices $path "search cc_units" [dict get $search cc_units] units]]
    foreach {name roles} [list gmid $gmid_roles longest $::nialsizer::design::length_roles] {
        set values [dict get $search $name]
        if {[catch {dict size $values}] || [lsort [dict keys $values]] ne [lsort $roles]} {
            error "design file $path: search $name needs a list for each of [join $roles {, }]"
        }
        foreach role $roles {
            dict set grid $name $role [choices $path "search $name $role" [dict get $values $role] \
                [expr {$name eq "gmid" ? "positive" : "length"}]]
        }
    }
    set mirrored [expr {[dict get $design input] eq "nmos"}]
    foreach role $::nialsizer::design::length_roles type {pfet nfet nfet pfet} {
        set device [expr {$mirrored ? [dict get {nfet pfet pfet nfet} $type] : $type}]
        foreach l [dict get $grid longest $role] {
            if {![::nialsizer::kit::has_cells $device $l]} {
                error "design file $path: search longest $role holds [format %g $l] um, which has no finger and dummy cell of the $device in layout/cells (review R24)"
            }
        }
    }
    return $grid
}

# One list of the grid, in rising order. Cc takes even whole units only,
# so that the half_cc fault halves it exactly (review R25).
proc ::nialsizer::search::choices {path name values kind} {
    if {[catch {llength $values} count] || $count == 0} {
        error "design file $path: $name needs a list of one value or more"
    }
    foreach value $values {
        if {$kind eq "units"} {
            if {![string is integer -strict $value] || $value <= 0 || $value % 2} {
                error "design file $path: $name holds '$value', not an even whole number of MIM units"
            }
        } elseif {![::nialsizer::finite $value] || $value <= 0} {
            error "design file $path: $name holds '$value', not a positive number"
        }
    }
    set sorted [lsort -real $values]
    if {[llength [lsort -unique -real $sorted]] != $count} {
        error "design file $path: $name holds a value twice"
    }
    return $sorted
}

# The grid's dimensions as a list of name and values, in the order that
# numbers its points
proc ::nialsizer::search::dimensions {grid} {
    variable gmid_roles
    set result [list cc_units [dict get $grid cc_units]]
    foreach role $gmid_roles {
        lappend result [list gmid $role] [dict get $grid gmid $role]
    }
    foreach role $::nialsizer::design::length_roles {
        lappend result [list longest $role] [dict get $grid longest $role]
    }
    return $result
}

proc ::nialsizer::search::size_of {grid} {
    set count 1
    foreach {name values} [dimensions $grid] {
        set count [expr {$count * [llength $values]}]
    }
    return $count
}

# The choices of the grid's point at index, counted with the last
# dimension fastest. The tail takes the source's gm/ID, since M5 shares
# its gate and length with M7 and M8.
proc ::nialsizer::search::point {grid index} {
    set dimensions [dimensions $grid]
    set result {}
    set rest $index
    foreach {values name} [lreverse $dimensions] {
        set count [llength $values]
        dict set result {*}$name [lindex $values [expr {$rest % $count}]]
        set rest [expr {$rest / $count}]
    }
    if {$rest != 0} {
        error "grid point $index is past the grid's [size_of $grid] points"
    }
    dict set result gmid tail [dict get $result gmid source]
    return [dict create cc_units [dict get $result cc_units] \
        gmid [ordered [dict get $result gmid] {input load cs source tail}] \
        longest [ordered [dict get $result longest] $::nialsizer::design::length_roles]]
}

proc ::nialsizer::search::ordered {values names} {
    set result {}
    foreach name $names {
        dict set result $name [dict get $values $name]
    }
    return $result
}

# The indices that the search visits, every point or a sample of count
# drawn with the seed, in rising order. The draw is Tcl's own rand(),
# whose sequence follows from the seed alone.
proc ::nialsizer::search::visited {grid count seed} {
    set total [size_of $grid]
    if {$count eq "all"} {
        return [lsearch -all [lrepeat $total x] x]
    }
    if {![string is integer -strict $count] || $count <= 0} {
        error "a sample of '$count' points is not a positive whole number"
    }
    if {![string is integer -strict $seed]} {
        error "seed '$seed' is not a whole number"
    }
    if {$count >= $total} {
        error "a sample of $count points is not smaller than the grid's $total, visit every point instead"
    }

    # PARTIAL SHUFFLE
    # Only the moved places are held, so the draw costs its count and not
    # the grid's size.
    expr {srand($seed)}
    set moved {}
    set result {}
    for {set place 0} {$place < $count} {incr place} {
        set pick [expr {$place + int(rand() * ($total - $place))}]
        set chosen [expr {[dict exists $moved $pick] ? [dict get $moved $pick] : $pick}]
        dict set moved $pick [expr {[dict exists $moved $place] ? [dict get $moved $place] : $place}]
        lappend result $chosen
    }
    return [lsort -integer $result]
}

# CANDIDATES

# The design of one candidate, the design file with the point's choices
proc ::nialsizer::search::candidate_design {design choices} {
    set candidate [dict merge [dict remove $design search point objective cc_ratio] $choices]
    ::nialsizer::design::check $candidate
    return $candidate
}

# Groups of visited points whose gain step gives the same lengths, with
# the same Cc and gm/ID. Each group is sized once, as its first point,
# which with rising lists has the least longest length of every role that
# the group holds.
proc ::nialsizer::search::groups {design spec tables grid indices} {
    set groups {}
    foreach index $indices {
        set choices [point $grid $index]
        set candidate [candidate_design $design $choices]
        if {[catch {::nialsizer::method::first_lengths $candidate $spec $tables} lengths]} {
            set lengths [list refused $index]
        }
        set key [list [dict get $choices cc_units] [dict get $choices gmid] $lengths]
        dict lappend groups $key $index
    }
    return [dict values $groups]
}

# Sizes one candidate by the whole method and gives what the search
# records: worst-corner figures and the margin of each binding row, or
# the rule that refused it.
proc ::nialsizer::search::size_candidate {design spec tables choices} {
    set candidate [candidate_design $design $choices]
    if {[catch {::nialsizer::method::size $candidate $spec $tables} result options]} {
        return [dict create status refused rule [rule_of [dict get $options -errorcode]] \
            message [string map {\n { }} $result]]
    }
    return [judged $candidate $spec [dict get $result predictions]]
}

# The rule that an error code of the method names. Any other error is a
# fault of the sizer or its tables, and is counted under its own name.
proc ::nialsizer::search::rule_of {code} {
    variable rules
    if {[lindex $code 0] eq "NIALSIZER" && [dict exists $rules [lindex $code 1]]} {
        return [dict get $rules [lindex $code 1]]
    }
    return "unclassified error"
}

# Worst-corner figures of a sizing and its margins. A candidate meets the
# search's condition when every binding row holds by spec_margin at every
# corner, so that opamp10's current row of 800 uA admits 720 uA at most.
proc ::nialsizer::search::judged {design spec predictions} {
    set margin [dict get $design spec_margin]
    set margins [margins $spec $predictions]
    set result [dict create status sized \
        current [::nialsizer::method::worst_figure $predictions current greatest] \
        dc_gain [::nialsizer::method::worst_figure $predictions dc_gain least] \
        phase_margin [::nialsizer::method::worst_figure $predictions phase_margin least] \
        margins $margins]
    set missed {}
    dict for {row value} $margins {
        if {$value < $margin} {
            lappend missed $row
        }
    }
    if {[llength $missed] > 0} {
        dict set result status refused
        dict set result rule "row [lindex $missed 0] short of the spec margin"
        return $result
    }
    dict set result status met
    return $result
}

# The worst margin of each binding row over the corners, as a fraction of
# its limit, value/min - 1 above a min and 1 - value/max below a max
proc ::nialsizer::search::margins {spec predictions} {
    set result {}
    foreach row [dict get $spec rows] {
        if {[dict get $row samples] > 0 || [dict get $row stretch]} continue
        set name [dict get $row name]
        set values {}
        foreach corner [dict get $row corners] {
            if {![dict exists $predictions $corner]} {
                error "row $name: no prediction at corner $corner"
            }
            set value [dict get $predictions $corner [dict get $row figure]]
            if {![::nialsizer::finite $value]} {
                error "row $name: the prediction at corner $corner is '$value', not a number"
            }
            foreach bound {min max} {
                if {![dict exists $row $bound]} continue
                set limit [dict get $row $bound]
                if {$limit == 0} {
                    error "row $name has a $bound of zero, which gives no margin as a fraction of it"
                }
                set fraction [expr {($bound eq "min" ? $value - $limit : $limit - $value) / abs(double($limit))}]
                lappend values $fraction
            }
        }
        dict set result $name [tcl::mathfunc::min {*}$values]
    }
    return $result
}

# PICKS

# Whether candidate a is kept before candidate b under the objective. Each
# is a dict with index, current and dc_gain. Ties go to the other figure,
# then to the lower grid index, so that the pick is the same in any order.
proc ::nialsizer::search::before {objective a b} {
    set current [expr {[dict get $a current] - [dict get $b current]}]
    set gain [expr {[dict get $a dc_gain] - [dict get $b dc_gain]}]
    switch -- $objective {
        current { set keys [list $current [expr {-$gain}]] }
        gain    { set keys [list [expr {-$gain}] $current] }
        default { error "objective '$objective' is neither current nor gain" }
    }
    foreach key $keys {
        if {$key != 0} {
            return [expr {$key < 0}]
        }
    }
    return [expr {[dict get $a index] < [dict get $b index]}]
}

# The kept candidate of those that meet every row, or an error that names
# the rule that refused most
proc ::nialsizer::search::keep {objective results} {
    set kept {}
    foreach result $results {
        if {[dict get $result status] ne "met"} continue
        if {$kept eq "" || [before $objective $result $kept]} {
            set kept $result
        }
    }
    if {$kept eq ""} {
        set refusals [refusals $results]
        if {[llength $refusals] == 0} {
            error "the search sized no candidate"
        }
        lassign [lindex $refusals 0] rule count
        error "no candidate of [llength $results] meets every binding row by the spec margin, and most, $count, were refused by $rule"
    }
    return $kept
}

# Refusals by rule, most first and then by name
proc ::nialsizer::search::refusals {results} {
    set counts {}
    foreach result $results {
        if {[dict get $result status] eq "refused"} {
            dict incr counts [dict get $result rule]
        }
    }
    set pairs {}
    dict for {rule count} $counts {
        lappend pairs [list $rule $count]
    }
    return [lsort -index 1 -integer -decreasing [lsort -index 0 $pairs]]
}

# The candidates that meet every row and that no other beats on both
# current and DC gain, in rising current
proc ::nialsizer::search::front {results} {
    set met {}
    foreach result $results {
        if {[dict get $result status] eq "met"} {
            lappend met $result
        }
    }
    set sorted [lsort -command [list apply {{a b} {
        expr {[::nialsizer::search::before current $a $b] ? -1 : 1}
    }}] $met]
    set result {}
    foreach candidate $sorted {
        if {[llength $result] == 0 || [dict get $candidate dc_gain] > [dict get [lindex $result end] dc_gain]} {
            lappend result $candidate
        }
    }
    return $result
}

# WORKERS

# Sizes the first point of every group on jobs worker processes, each in
# its own run folder, and gives the result of every visited point. A
# worker that ends before it answers fails the search.
proc ::nialsizer::search::run {design_path design spec tables grid indices folder jobs {reporter {}}} {
    variable root
    variable pending
    variable answers
    variable folders
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-j '$jobs' is not a positive whole number of workers"
    }
    set groups [groups $design $spec $tables $grid $indices]
    set queue [lmap group $groups {lindex $group 0}]
    set workers {}
    set answers {}
    array unset pending
    array unset folders
    set sized {}
    set done 0
    set met 0
    set total [llength $indices]
    set size_of_group {}
    foreach group $groups {
        dict set size_of_group [lindex $group 0] [llength $group]
    }
    for {set number 1} {$number <= min($jobs, [llength $queue])} {incr number} {
        set run [file join $folder worker_$number]
        file delete -force $run
        file mkdir $run
        set channel [open |[list [info nameofexecutable] [file join $root bin nial-sizer] search-worker \
            $design_path --tables $tables --folder $run 2> [file join $run errors.txt]] r+]
        set folders($channel) $run
        fconfigure $channel -buffering line -encoding utf-8
        lappend workers $channel
    }
    foreach channel $workers {
        fileevent $channel readable [list ::nialsizer::search::answer $channel]
        send $channel queue $grid
    }
    while {[array size pending] > 0} {
        vwait ::nialsizer::search::answers
        while {[llength $answers] > 0} {
            set answers [lassign $answers answer]
            lassign $answer channel index result
            if {$index eq "ended"} {
                foreach channel $workers {
                    catch {close $channel}
                }
                error $result
            }
            dict set sized $index $result
            incr done [dict get $size_of_group $index]
            if {[dict get $result status] eq "met"} {
                incr met [dict get $size_of_group $index]
            }
            if {$reporter ne ""} {
                {*}$reporter [format "%d of %d candidates done, %d sized, %d meet every row" \
                    $done $total [dict size $sized] $met]
            }
            send $channel queue $grid
        }
    }
    foreach channel $workers {
        close $channel
    }
    array unset folders

    # EVERY VISITED POINT
    set results {}
    foreach group $groups {
        set first [lindex $group 0]
        foreach index $group {
            lappend results [dict merge [dict get $sized $first] \
                [dict create index $index sized_as $first choices [point $grid $index]]]
        }
    }
    return [lsort -command [list apply {{a b} {expr {[dict get $a index] - [dict get $b index]}}}] $results]
}

# Gives the worker its next point, where one is left
proc ::nialsizer::search::send {channel queue_name grid} {
    variable pending
    upvar 1 $queue_name queue
    if {[llength $queue] == 0} {
        return
    }
    set queue [lassign $queue index]
    set pending($channel) $index
    puts $channel [list $index [point $grid $index]]
}

proc ::nialsizer::search::answer {channel} {
    variable pending
    variable answers
    variable folders
    if {[gets $channel line] < 0} {
        if {[eof $channel]} {
            fileevent $channel readable {}
            if {[info exists pending($channel)]} {
                set index $pending($channel)
                unset pending($channel)
                set where [expr {[info exists folders($channel)] ? ", and its errors are in [file join $folders($channel) errors.txt]" : ""}]
                lappend answers [list $channel ended "a search worker ended while it sized grid point $index$where"]
            }
        }
        return
    }
    if {![info exists pending($channel)] || [catch {lassign $line index result}] || $index != $pending($channel)} {
        lappend answers [list $channel ended "a search worker answered '[string range $line 0 80]', not the point it was given"]
        unset -nocomplain pending($channel)
        return
    }
    unset pending($channel)
    lappend answers [list $channel $index $result]
}

# The worker's loop: one point a line in, its result a line out. The
# tables stay loaded from one point to the next.
proc ::nialsizer::search::worker {design_path tables folder} {
    set design [::nialsizer::design::read $design_path 0]
    set spec [::nialsizer::design::sizing_spec $design]
    set log [open [file join $folder sizing.log] w]
    fconfigure $log -buffering line -encoding utf-8
    set ::nialsizer::method::reporter [list puts $log]
    fconfigure stdout -buffering line -encoding utf-8
    while {[gets stdin line] >= 0} {
        lassign $line index choices
        puts $log "grid point $index: $choices"
        set result [size_candidate $design $spec $tables $choices]
        puts $log "grid point $index: [dict get $result status] [expr {[dict exists $result rule] ? [dict get $result rule] : {}}]"
        puts [list $index $result]
    }
    close $log
}

# Every visited point as a line of tab-separated cells
proc ::nialsizer::search::table {results} {
    set lines [list [join {index sized_as status current_ua dc_gain_db phase_margin_deg margins rule choices} \t]]
    foreach result $results {
        set cells [list [dict get $result index] [dict get $result sized_as] [dict get $result status]]
        foreach {name format} {current %.2f dc_gain %.3f phase_margin %.2f} {
            lappend cells [expr {[dict exists $result $name] ? [format $format [dict get $result $name]] : "-"}]
        }
        set margins [expr {[dict exists $result margins] ? [dict map {row value} [dict get $result margins] {format %.4f $value}] : "-"}]
        lappend cells $margins [expr {[dict exists $result rule] ? [dict get $result rule] : "-"}] [dict get $result choices]
        lappend lines [join $cells \t]
    }
    return "[join $lines \n]\n"
}

# POINT FILE

# The point file that size reads: the kept point's choices, then what the
# search saw, for report.md. It is a script of set commands, as the
# design file is.
proc ::nialsizer::search::point_file {path design grid count seed commit jobs results kept other} {
    set objective [dict get $design objective]
    set wiring [dict get $design wiring_read]
    set record [dict create objective $objective grid $grid count $count seed $seed commit $commit jobs $jobs \
        wiring [dict create file [dict get $design wiring_file] source [dict get $wiring source] \
            ground [dict map {net value} [dict get $wiring ground] {set value}] \
            coupling [dict map {pair value} [dict get $wiring coupling] {set value}]] \
        visited [llength $results] sized [llength [lsort -unique [lmap result $results {dict get $result sized_as}]]] \
        met [llength [lsearch -all -exact [lmap result $results {dict get $result status}] met]] \
        refused [refusals $results] \
        kept [summary $kept] other [summary $other] \
        front [lmap candidate [front $results] {summary $candidate}]]
    set lines [list "# Generated by nial-sizer search from [dict get $design path] at commit $commit, not written by hand." \
        "# It holds the point that objective $objective kept, which nial-sizer size sizes." ""]
    foreach name {cc_units gmid longest} {
        lappend lines [list set $name [dict get $kept choices $name]]
    }
    lappend lines "" "set chosen \{"
    dict for {key value} $record {
        if {$key eq "front"} {
            lappend lines "    front \{" {*}[lmap point $value {format "        %s" [list $point]}] "    \}"
            continue
        }
        lappend lines "    [list $key $value]"
    }
    lappend lines "\}"
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts $channel [join $lines \n]
    close $channel
}

proc ::nialsizer::search::summary {result} {
    set figures [dict create index [dict get $result index] choices [dict get $result choices]]
    foreach {name format} {current %.2f dc_gain %.3f phase_margin %.2f} {
        dict set figures $name [format $format [dict get $result $name]]
    }
    dict set figures margins [dict map {row value} [dict get $result margins] {format %.4f $value}]
    return $figures
}

# The commit of the work tree, marked when files differ from it
proc ::nialsizer::search::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} {
        return "outside git"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes] || $changes ne ""} {
        return "$head with changes"
    }
    return $head
}
