namespace eval ::nialsizer::lut {
    variable columns {l vsb vds vgs id gm gds gmbs vth cgg cgs cgd cdd cdg vdsat capbd cgdo cgso}

    # Slack at the grid's ends, for a bias that arithmetic lands a hair
    # beyond a plane
    variable epsilon 1e-9

    variable log_columns {id gm gds gmbs}

    # Index of each drawn length by handle and length as asked, and the
    # gm/ID curves and inverse lookups found so far
    variable length_indices
    variable curves
    variable gmid_points

    # Halvings of the VGS step in an inverse lookup, 20 mV down to 20 nV
    variable halvings 20

    # Loaded tables by handle, the rows of each with the first row of each
    # plane, and the planes that a lookup has read, by column
    variable tables
    variable rows
    variable scanned
}

# TABLE FILES

proc ::nialsizer::lut::path {root device corner {region saturation}} {
    ::nialsizer::kit::model $device
    ::nialsizer::kit::parse_pair $corner
    switch -- $region {
        saturation { set file $device.tsv }
        triode     { set file ${device}_triode.tsv }
        default    { error "unknown table region '$region', expected saturation or triode" }
    }
    return [file join $root $corner $file]
}

# Loads a table once and returns its handle.
proc ::nialsizer::lut::table {root device corner {region saturation}} {
    variable tables
    variable rows
    set path [path $root $device $corner $region]
    set handle [file normalize $path]
    if {![info exists tables($handle)]} {
        if {![file exists $path]} {
            error "no $region table of $device at corner $corner: $path does not exist"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set loaded [read_table $path $text [grid $root $device $corner $region] "$device at $corner"]
        set rows($handle) [dict get $loaded lines]
        dict for {place plane} [dict get $loaded places] {
            set rows($handle,$place) $plane
        }
        set tables($handle) [dict get $loaded table]
    }
    return $handle
}

# The text of a table that is not in its place yet, checked as its file
# would be on loading
proc ::nialsizer::lut::check {root device corner region text} {
    set path [path $root $device $corner $region]
    read_table $path $text [grid $root $device $corner $region] "$device at $corner"
    return
}

# The text is checked whole at loading, cheaply, and a plane's numbers
# are parsed when a lookup first reads it. Parsing a whole table of 89
# thousand rows took about 1.2 s, and a sizing reads under a third of the
# planes. A table must hold its planes one after the other, as the
# characterization writes them, and every plane of its grid. Returns the
# table's axes, its rows, and the first row and key of each plane by its
# place on the axes.
proc ::nialsizer::lut::read_table {path text grid context} {
    variable columns
    variable epsilon

    # NOTES AND HEADER
    # Lines above the header that begin with # are notes, such as the
    # generator of a test case.
    set begin 0
    set notes 0
    while {[string index $text $begin] eq "#"} {
        set break [string first \n $text $begin]
        set begin [expr {$break < 0 ? [string length $text] : $break + 1}]
        incr notes
    }
    set first_line [expr {$notes + 2}]
    set break [string first \n $text $begin]
    set header [string range $text $begin [expr {$break < 0 ? "end" : $break - 1}]]
    if {[split $header \t] ne $columns} {
        error "$path: header '$header' is not the columns [join $columns {, }]"
    }
    set body [expr {$break < 0 ? "" : [string trimright [string range $text $break+1 end] \n]}]
    if {$body eq ""} {
        error "$path holds no rows"
    }
    set lines [split $body \n]
    if {![well_formed $body]} {
        check_lines $path $lines $first_line
    }

    # PLANES ONE AFTER THE OTHER
    # Each plane holds the grid's VGS points, and its first and last row
    # are held to the grid's first and last VGS here.
    set vgs_grid [dict get $grid vgs]
    set count [llength $vgs_grid]
    set line_count [llength $lines]
    set starts {}
    for {set start 0} {$start < $line_count} {incr start $count} {
        set last [expr {$start + $count < $line_count ? $start + $count - 1 : $line_count - 1}]
        whole_row $path $lines $start $first_line
        whole_row $path $lines $last $first_line
        set key [row_key [lindex $lines $start]]
        if {[row_key [lindex $lines $last]] ne $key || $last - $start + 1 < $count} {
            set held [expr {$start + 1}]
            while {$held < $line_count && [row_key [lindex $lines $held]] eq $key} {
                incr held
            }
            error [format "%s: plane at L %g, VSB %g, VDS %g holds %d VGS points, not %d" \
                $path {*}$key [expr {$held - $start}] $count]
        }
        if {[dict exists $starts $key]} {
            error [format "%s: plane at L %g, VSB %g, VDS %g appears twice" $path {*}$key]
        }
        foreach index [list $start $last] due [list [lindex $vgs_grid 0] [lindex $vgs_grid end]] {
            set line_number [expr {$index + $first_line}]
            set vgs [number $path $line_number vgs [lindex [split [lindex $lines $index] \t] 3]]
            if {abs($vgs - $due) > $epsilon} {
                error [format "%s line %d: plane at L %g, VSB %g, VDS %g has VGS %s V where the grid's %g V is due" \
                    $path $line_number {*}$key $vgs $due]
            }
        }
        dict set starts $key $start
    }

    # VGS OF THE FIRST PLANE
    # The other planes are held to the first when a lookup parses them.
    set axes(vgs) {}
    set line_number [expr {$first_line - 1}]
    foreach line [lrange $lines 0 $count-1] {
        incr line_number
        set vgs [expr {double([number $path $line_number vgs [lindex [split $line \t] 3]])}]
        if {[llength $axes(vgs)] > 0 && $vgs <= [lindex $axes(vgs) end]} {
            error "$path: VGS does not rise along the first plane, $vgs after [lindex $axes(vgs) end]"
        }
        lappend axes(vgs) $vgs
    }
    set line_number [expr {$first_line - 1}]
    foreach vgs $axes(vgs) due $vgs_grid {
        incr line_number
        if {abs($vgs - $due) > $epsilon} {
            error "$path line $line_number: VGS $vgs V where the grid's [format %g $due] V is due"
        }
    }

    # PLANES AGAINST THE GRID
    set due {}
    foreach l [dict get $grid l] {
        foreach vsb [dict get $grid vsb] {
            foreach vds [dict get $grid vds] {
                dict set due [list [expr {double($l)}] [expr {double($vsb)}] [expr {double($vds)}]] 1
            }
        }
    }
    dict for {key start} $starts {
        if {![dict exists $due $key]} {
            error [format "%s: plane at L %g, VSB %g, VDS %g is not one that %s" $path {*}$key [dict get $grid source]]
        }
    }
    set held_lengths {}
    foreach key [dict keys $starts] {
        lappend held_lengths [format %g [lindex $key 0]]
    }
    set absent {}
    foreach l [dict get $grid l] {
        if {[format %g $l] ni $held_lengths} {
            lappend absent [format %g $l]
        }
    }
    if {[llength $absent] > 0} {
        set planes [expr {[llength $absent] == 1 ? "plane" : "planes"}]
        error "$path: no $planes at L [join $absent {, }] um, which [dict get $grid source]"
    }
    set missing {}
    foreach key [dict keys $due] {
        if {![dict exists $starts $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing] == 1} {
        error [format "%s: plane at L %g, VSB %g, VDS %g is missing" $path {*}[lindex $missing 0]]
    }
    if {[llength $missing] > 1} {
        error [format "%s: plane at L %g, VSB %g, VDS %g and %d more are missing" \
            $path {*}[lindex $missing 0] [expr {[llength $missing] - 1}]]
    }

    # AXES
    foreach axis {l vsb vds} index {0 1 2} {
        set values {}
        foreach key [dict keys $starts] {
            lappend values [lindex $key $index]
        }
        set axes($axis) [lsort -real -unique $values]
    }
    set places {}
    dict for {key start} $starts {
        lassign $key l vsb vds
        set place [lsearch -exact -real $axes(l) $l],[lsearch -exact -real $axes(vsb) $vsb],[lsearch -exact -real $axes(vds) $vds]
        dict set places $place [list $start $key]
    }
    return [dict create lines $lines places $places table [dict create path $path context $context \
        count $count first_line $first_line l $axes(l) vsb $axes(vsb) vds $axes(vds) vgs $axes(vgs)]]
}

# L, VSB and VDS of a row, as numbers
proc ::nialsizer::lut::row_key {line} {
    lassign [split $line \t] l vsb vds
    return [list [expr {double($l)}] [expr {double($vsb)}] [expr {double($vds)}]]
}

proc ::nialsizer::lut::number {path line_number column cell} {
    if {![string is double -strict $cell]} {
        error "$path line $line_number: $column is '$cell', not a number"
    }
    return $cell
}

# The first and last row of every plane are split whole at loading.
proc ::nialsizer::lut::whole_row {path lines index first_line} {
    variable columns
    set cells [llength [split [lindex $lines $index] \t]]
    if {$cells != [llength $columns]} {
        error "$path line [expr {$index + $first_line}]: $cells cells, not [llength $columns]"
    }
}

# Cells that hold only the characters of numbers, none of them empty.
# Anything else is sent to the line by line check, which names the line.
# A row short of cells inside a plane is found when the plane is parsed.
proc ::nialsizer::lut::well_formed {body} {
    return [expr {![regexp {[^-0-9eE.+\t\n]|\t\t|\t\n|\n\t|^\t|\t$} $body]}]
}

proc ::nialsizer::lut::check_lines {path lines first_line} {
    variable columns
    set width [llength $columns]
    set line_number [expr {$first_line - 1}]
    foreach line $lines {
        incr line_number
        set cells [split $line \t]
        if {[llength $cells] != $width} {
            error "$path line $line_number: [llength $cells] cells, not $width"
        }
        foreach cell $cells column $columns {
            if {![::nialsizer::finite $cell]} {
                error "$path line $line_number: $column is '$cell', not a number"
            }
        }
    }
}

# THE GRID OF A TABLE

# The lengths, planes and VGS points that a table must hold, those that
# the characterization sweeps. Trimmed tables, such as the unit tests
# read, name what they keep of that grid in trim.tsv beside them.
proc ::nialsizer::lut::grid {root device corner region} {
    variable epsilon
    set grid [::nialsizer::characterize::grid $device $region]
    dict set grid source "the characterization sweeps"
    set trim_path [file join $root $corner trim.tsv]
    if {![file exists $trim_path]} {
        return $grid
    }
    set kept [read_trim $trim_path]
    foreach axis {l vsb vds} name {length {VSB plane} {VDS plane}} {
        set values {}
        foreach value [dict get $grid $axis] {
            if {[on_grid $value [dict get $kept $axis]]} {
                lappend values $value
            }
        }
        if {[llength $values] == 0} {
            error "$trim_path keeps no $name of the $device $region table"
        }
        dict set grid $axis $values
    }
    set values {}
    foreach value [dict get $grid vgs] {
        if {$value >= [dict get $kept vgs_from] - $epsilon && $value <= [dict get $kept vgs_to] + $epsilon} {
            lappend values $value
        }
    }
    dict set grid vgs $values
    dict set grid source "$trim_path keeps"
    return $grid
}

# trim.tsv holds a line for each axis with its name and the values kept,
# tab-separated. l, vsb and vds list their planes, and vgs_from and vgs_to
# bound the VGS points kept. Lines that begin with # are notes.
proc ::nialsizer::lut::read_trim {path} {
    set vgs [dict get [::nialsizer::characterize::grid nfet saturation] vgs]
    set swept [dict create l $::nialsizer::characterize::lengths \
        vsb [lsort -real -unique [concat {*}[dict values $::nialsizer::characterize::vsb_planes]]] \
        vds [::nialsizer::characterize::all_vds] vgs_from $vgs vgs_to $vgs]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set kept {}
    set line_number 0
    foreach line [split [string trimright $text \n] \n] {
        incr line_number
        if {[string index $line 0] eq "#"} continue
        set values [lassign [split $line \t] axis]
        if {![dict exists $swept $axis]} {
            error "$path line $line_number: '$axis' is not one of [join [dict keys $swept] {, }]"
        }
        if {[dict exists $kept $axis]} {
            error "$path line $line_number: $axis appears twice"
        }
        if {[llength $values] == 0 || ([string match vgs_* $axis] && [llength $values] != 1)} {
            set wanted [expr {[string match vgs_* $axis] ? "one value" : "at least one value"}]
            error "$path line $line_number: $axis holds [llength $values] values, not $wanted"
        }
        foreach value $values {
            if {![::nialsizer::finite $value]} {
                error "$path line $line_number: $axis value '$value' is not a number"
            }
            if {![on_grid $value [dict get $swept $axis]]} {
                error "$path line $line_number: $axis $value is not on the grid that the characterization sweeps"
            }
        }
        dict set kept $axis $values
    }
    foreach axis [dict keys $swept] {
        if {![dict exists $kept $axis]} {
            error "$path holds no line for $axis"
        }
    }
    if {[dict get $kept vgs_from] >= [dict get $kept vgs_to]} {
        error "$path: vgs_from [dict get $kept vgs_from] is not below vgs_to [dict get $kept vgs_to]"
    }
    return $kept
}

proc ::nialsizer::lut::on_grid {value grid} {
    variable epsilon
    foreach point $grid {
        if {abs($value - $point) <= $epsilon} {
            return 1
        }
    }
    return 0
}

# Every column of one plane from its rows, on its first reading
proc ::nialsizer::lut::parse_plane {handle place} {
    variable columns
    variable tables
    variable rows
    variable scanned
    variable epsilon
    lassign $rows($handle,$place) start key
    set count [dict get $tables($handle) count]
    set path [dict get $tables($handle) path]
    set where [format "%s: plane at L %g, VSB %g, VDS %g" $path {*}$key]
    set names [lrange $columns 3 end]
    foreach name $names {
        set values($name) {}
    }
    set line_number [expr {$start + [dict get $tables($handle) first_line] - 1}]
    foreach line [lrange $rows($handle) $start [expr {$start + $count - 1}]] {
        incr line_number
        set cells [split $line \t]
        if {[llength $cells] != [llength $columns]} {
            error "$path line $line_number: [llength $cells] cells, not [llength $columns]"
        }
        foreach name $columns cell $cells {
            if {![string is double -strict $cell]} {
                error "$path line $line_number: $name is '$cell', not a number"
            }
            if {[info exists values($name)]} {
                lappend values($name) $cell
            }
        }
    }
    foreach vgs $values(vgs) due [dict get $tables($handle) vgs] {
        if {abs($vgs - $due) > $epsilon} {
            error "$where does not step VGS as the first plane does, $vgs where $due was due"
        }
    }
    foreach name [lrange $names 1 end] {
        set scanned($handle,$place,$name) $values($name)
    }
}

proc ::nialsizer::lut::axis {handle name} {
    variable tables
    return [dict get $tables($handle) $name]
}

# INTERPOLATION

# Index of the plane at or below value and the weight of the one above.
# A value outside the grid is an error naming the axis, never a clamp.
proc ::nialsizer::lut::bracket {grid value axis unit context} {
    variable epsilon
    if {![::nialsizer::finite $value]} {
        error "$context: $axis '$value' is not a number"
    }
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low - $epsilon || $value > $high + $epsilon} {
        if {$low == $high} {
            return -code error -errorcode {NIALSIZER GRID} \
                [format "%s: %s %s %s is outside the table, which holds %s %g %s only" $context $axis $value $unit $axis $low $unit]
        }
        return -code error -errorcode {NIALSIZER GRID} \
            [format "%s: %s %s %s is outside the table's %g to %g %s" $context $axis $value $unit $low $high $unit]
    }
    set last [expr {[llength $grid] - 1}]
    if {$last == 0} {
        return {0 0.0}
    }
    # Tcl's min and max are procs, too slow for the sizer's inner loops.
    set index [lsearch -sorted -real -bisect $grid $value]
    set index [expr {$index < 0 ? 0 : $index >= $last ? $last - 1 : $index}]
    set below [lindex $grid $index]
    set above [lindex $grid [expr {$index + 1}]]
    set weight [expr {($value - $below) / ($above - $below)}]
    return [list $index [expr {$weight < 0.0 ? 0.0 : $weight > 1.0 ? 1.0 : $weight}]]
}

proc ::nialsizer::lut::length_index {handle l} {
    variable epsilon
    variable length_indices
    if {[info exists length_indices($handle,$l)]} {
        return $length_indices($handle,$l)
    }
    set context [context $handle]
    if {![::nialsizer::finite $l]} {
        error "$context: L '$l' is not a number"
    }
    set index 0
    foreach drawn [axis $handle l] {
        if {abs($drawn - $l) <= $epsilon} {
            set length_indices($handle,$l) $index
            return $index
        }
        incr index
    }
    set drawn {}
    foreach length [axis $handle l] {
        lappend drawn [format %g $length]
    }
    error "$context: L $l um is not a drawn length of the table ([join $drawn {, }] um)"
}

proc ::nialsizer::lut::context {handle} {
    variable tables
    return [dict get $tables($handle) context]
}

# One column of one plane over VGS
proc ::nialsizer::lut::plane {handle l_index vsb_index vds_index column} {
    variable scanned
    set key $handle,$l_index,$vsb_index,$vds_index,$column
    if {![info exists scanned($key)]} {
        parse_plane $handle $l_index,$vsb_index,$vds_index
    }
    return $scanned($key)
}

# Currents and conductances change by decades along every axis, so they
# are interpolated on a log scale. The threshold and the capacitances are
# interpolated as they are.
proc ::nialsizer::lut::blend {column below above weight} {
    variable log_columns
    if {$weight == 0.0} {
        return $below
    }
    if {$column in $log_columns && $below > 0 && $above > 0} {
        return [expr {exp(log($below) + (log($above) - log($below)) * $weight)}]
    }
    return [expr {$below + ($above - $below) * $weight}]
}

# One column of one plane at a VGS between its points
proc ::nialsizer::lut::in_plane {handle l_index vsb_index vds_index column index weight} {
    set values [plane $handle $l_index $vsb_index $vds_index $column]
    set next [expr {$index + 1 < [llength $values] ? $index + 1 : $index}]
    return [blend $column [lindex $values $index] [lindex $values $next] $weight]
}

# Threshold at VSB from the three nearest VSB planes. The body effect bends
# the threshold like a square root of VSB, which a straight line between
# two planes misses by some 4 mV in the first step, or 8 % of ID in weak
# inversion. The three planes change only at a plane, where every choice
# gives the plane's own value.
proc ::nialsizer::lut::threshold {handle l_index vgs_index vgs_weight vds_index vsb} {
    set grid [axis $handle vsb]
    set count [llength $grid]
    if {$count == 1} {
        return [in_plane $handle $l_index 0 $vds_index vth $vgs_index $vgs_weight]
    }
    lassign [bracket $grid $vsb VSB V [context $handle]] index
    set first [expr {max(0, min($index - 1, $count - 3))}]
    set last [expr {min($first + 2, $count - 1)}]
    set result 0.0
    for {set i $first} {$i <= $last} {incr i} {
        set term [in_plane $handle $l_index $i $vds_index vth $vgs_index $vgs_weight]
        for {set j $first} {$j <= $last} {incr j} {
            if {$j != $i} {
                set term [expr {$term * ($vsb - [lindex $grid $j]) / ([lindex $grid $i] - [lindex $grid $j])}]
            }
        }
        set result [expr {$result + $term}]
    }
    return $result
}

# LOOKUPS

# The named columns at one bias, interpolated between the nearest planes of
# VDS and VSB. Each VSB plane is read at the VGS that gives it the same
# VGS - Vth as the bias, so that the body effect's shift of the curves is
# not smeared across the 0.4 V between planes. pfet voltages are the
# magnitudes VSG, VSD and VBS.
proc ::nialsizer::lut::evaluate {handle l vgs vds vsb columns} {
    variable epsilon
    variable scanned
    variable log_columns
    foreach column $log_columns {
        set logarithmic($column) 1
    }
    set context [context $handle]
    set l_index [length_index $handle $l]
    set vgs_grid [axis $handle vgs]
    lassign [bracket $vgs_grid $vgs VGS V $context] vgs_index vgs_weight
    lassign [bracket [axis $handle vds] $vds VDS V $context] vds_index vds_weight
    lassign [bracket [axis $handle vsb] $vsb VSB V $context] vsb_index vsb_weight

    # PLANES AND THEIR VGS
    # A bias on a VSB plane reads that plane at its own VGS, so the
    # threshold's shift is left out.
    set corners {}
    foreach vds_plane [list $vds_index [expr {$vds_index + 1}]] vds_share [list 0 1] {
        if {$vds_share == 1 && $vds_weight == 0.0} continue
        if {$vsb_weight == 0.0} {
            lappend corners $vds_share 0 $vds_plane $vsb_index [list $vgs_index $vgs_weight]
            continue
        }
        set target [threshold $handle $l_index $vgs_index $vgs_weight $vds_plane $vsb]
        foreach vsb_plane [list $vsb_index [expr {$vsb_index + 1}]] vsb_share [list 0 1] {
            if {$vsb_share == 1 && $vsb_weight == 0.0} continue
            set own [in_plane $handle $l_index $vsb_plane $vds_plane vth $vgs_index $vgs_weight]
            set shifted [expr {$vgs + $own - $target}]
            if {$shifted < [lindex $vgs_grid 0] - $epsilon || $shifted > [lindex $vgs_grid end] + $epsilon} {
                return -code error -errorcode {NIALSIZER SHIFTED} [format \
                    "%s: VGS %s V at VSB %s V needs VGS %.4g V on the VSB %g V plane, outside the table's %g to %g V" \
                    $context $vgs $vsb $shifted [lindex [axis $handle vsb] $vsb_plane] [lindex $vgs_grid 0] [lindex $vgs_grid end]]
            }
            lappend corners $vds_share $vsb_share $vds_plane $vsb_plane [bracket $vgs_grid $shifted VGS V $context]
        }
    }

    # BLEND
    set read $columns
    if {"id" in $columns || "gds" in $columns} {
        lappend read id gds
    }
    set read [lsort -unique $read]
    foreach {vds_share vsb_share vds_plane vsb_plane place} $corners {
        set key $handle,$l_index,$vsb_plane,$vds_plane
        if {![info exists scanned($key,id)]} {
            parse_plane $handle $l_index,$vsb_plane,$vds_plane
        }
        lassign $place index weight
        set next [expr {$index + 1 < [llength $scanned($key,id)] ? $index + 1 : $index}]
        foreach column $read {
            set below [lindex $scanned($key,$column) $index]
            set above [lindex $scanned($key,$column) $next]
            if {$weight == 0.0} {
                set values($column,$vds_share,$vsb_share) $below
            } elseif {[info exists logarithmic($column)] && $below > 0 && $above > 0} {
                set values($column,$vds_share,$vsb_share) [expr {exp(log($below) + (log($above) - log($below)) * $weight)}]
            } else {
                set values($column,$vds_share,$vsb_share) [expr {$below + ($above - $below) * $weight}]
            }
        }
    }
    set vds_grid [axis $handle vds]
    set step [expr {[llength $vds_grid] > 1 ? [lindex $vds_grid $vds_index+1] - [lindex $vds_grid $vds_index] : 0.0}]
    set result [dict create l $l vgs $vgs vds $vds vsb $vsb]
    foreach column $columns {
        set sides {}
        foreach vsb_share {0 1} {
            if {![info exists values($column,0,$vsb_share)]} continue
            if {$vds_weight == 0.0} {
                lappend sides $values($column,0,$vsb_share)
            } elseif {$column in {id gds}} {
                lappend sides [hermite $column $values(id,0,$vsb_share) $values(gds,0,$vsb_share) \
                    $values(id,1,$vsb_share) $values(gds,1,$vsb_share) $step $vds_weight]
            } else {
                lappend sides [blend $column $values($column,0,$vsb_share) $values($column,1,$vsb_share) $vds_weight]
            }
        }
        if {[llength $sides] == 1} {
            lappend sides [lindex $sides 0]
        }
        dict set result $column [blend $column {*}$sides $vsb_weight]
    }
    return $result
}

# ID alone, the sizer's most frequent lookup. A bias on a VSB plane and
# inside the grid is read here with the same arithmetic as in evaluate,
# written out in place since this runs some 10^5 times a sizing. Any
# other bias goes to evaluate, which also names what is wrong with it.
proc ::nialsizer::lut::current {handle l vgs vds vsb} {
    variable tables
    variable scanned
    variable epsilon
    variable length_indices
    set table $tables($handle)
    set vgs_grid [dict get $table vgs]
    set vds_grid [dict get $table vds]
    set vsb_grid [dict get $table vsb]
    set vsb_index [lsearch -exact -real $vsb_grid $vsb]
    if {[catch {expr {$vsb_index >= 0
                && $vgs >= [lindex $vgs_grid 0] - $epsilon && $vgs <= [lindex $vgs_grid end] + $epsilon
                && $vds >= [lindex $vds_grid 0] - $epsilon && $vds <= [lindex $vds_grid end] + $epsilon}} inside]
            || !$inside || ![info exists length_indices($handle,$l)]} {
        return [dict get [evaluate $handle $l $vgs $vds $vsb id] id]
    }
    set l_index $length_indices($handle,$l)

    # VGS AND VDS STEPS
    set last [expr {[llength $vgs_grid] - 1}]
    set index [lsearch -sorted -real -bisect $vgs_grid $vgs]
    set index [expr {$index < 0 ? 0 : $index >= $last ? $last - 1 : $index}]
    set below [lindex $vgs_grid $index]
    set weight [expr {($vgs - $below) / ([lindex $vgs_grid $index+1] - $below)}]
    set weight [expr {$weight < 0.0 ? 0.0 : $weight > 1.0 ? 1.0 : $weight}]
    set next [expr {$index + 1}]
    set last [expr {[llength $vds_grid] - 1}]
    set plane [lsearch -sorted -real -bisect $vds_grid $vds]
    set plane [expr {$plane < 0 ? 0 : $plane >= $last ? $last - 1 : $plane}]
    set low_vds [lindex $vds_grid $plane]
    set step [expr {[lindex $vds_grid $plane+1] - $low_vds}]
    set vds_weight [expr {($vds - $low_vds) / $step}]
    set vds_weight [expr {$vds_weight < 0.0 ? 0.0 : $vds_weight > 1.0 ? 1.0 : $vds_weight}]

    # ID AND GDS ON BOTH PLANES, ON A LOG SCALE ALONG VGS
    foreach side {0 1} {
        set place $l_index,$vsb_index,[expr {$plane + $side}]
        set columns $handle,$place
        if {![info exists scanned($columns,id)]} {
            parse_plane $handle $place
        }
        foreach column {id gds} {
            set a [lindex $scanned($columns,$column) $index]
            set b [lindex $scanned($columns,$column) $next]
            if {$weight == 0.0} {
                set value($column,$side) $a
            } elseif {$a > 0 && $b > 0} {
                set value($column,$side) [expr {exp(log($a) + (log($b) - log($a)) * $weight)}]
            } else {
                set value($column,$side) [expr {$a + ($b - $a) * $weight}]
            }
        }
        if {$vds_weight == 0.0} {
            return $value(id,0)
        }
    }
    set t $vds_weight
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    return [expr {(2*$t3 - 3*$t2 + 1) * $value(id,0) + ($t3 - 2*$t2 + $t) * $step * $value(gds,0)
        + (3*$t2 - 2*$t3) * $value(id,1) + ($t3 - $t2) * $step * $value(gds,1)}]
}

# Between two VDS planes ID is the cubic that meets ID and its slope gds on
# both, and gds is the slope of that cubic. gds falls by a factor of ten
# from 0.1 to 0.45 V, which a straight line or a log scale between planes
# overstates by several per cent.
proc ::nialsizer::lut::hermite {column id_below gds_below id_above gds_above step weight} {
    set t $weight
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    if {$column eq "id"} {
        return [expr {(2*$t3 - 3*$t2 + 1) * $id_below + ($t3 - 2*$t2 + $t) * $step * $gds_below
            + (3*$t2 - 2*$t3) * $id_above + ($t3 - $t2) * $step * $gds_above}]
    }
    return [expr {((6*$t2 - 6*$t) * ($id_below - $id_above)) / $step
        + (3*$t2 - 4*$t + 1) * $gds_below + (3*$t2 - 2*$t) * $gds_above}]
}

# Every saved column at one bias, with gm/ID, ID/W (A/m), gm·ro and fT
proc ::nialsizer::lut::point {handle l vgs vds vsb} {
    return [derive [evaluate $handle $l $vgs $vds $vsb [lrange $::nialsizer::lut::columns 4 end]]]
}

proc ::nialsizer::lut::derive {point} {
    set width [expr {[dict get $::nialsizer::kit::finger w] * 1e-6}]
    dict with point {}
    dict set point gmid [expr {$gm / $id}]
    dict set point id_w [expr {$id / $width}]
    dict set point gmro [expr {$gm / $gds}]
    dict set point ft [expr {$gm / (2 * acos(-1) * $cgg)}]
    return $point
}

proc ::nialsizer::lut::gmid_at {handle l vgs vds vsb} {
    set point [evaluate $handle $l $vgs $vds $vsb {gm id}]
    return [expr {[dict get $point gm] / [dict get $point id]}]
}

# The point whose gm/ID is the target, on the falling side of the gm/ID
# curve only. The curve is sampled at the table's VGS points that the
# lookup reaches, then the crossing is halved down inside its step.
# A table's curves and points are kept as they are found, since the
# sizer asks for the same ones again and again.
proc ::nialsizer::lut::at_gmid {handle l gmid vds vsb} {
    variable halvings
    variable curves
    variable gmid_points
    set key [list $handle $l $vds $vsb]
    if {[info exists gmid_points([list {*}$key $gmid])]} {
        return $gmid_points([list {*}$key $gmid])
    }
    set where "[context $handle], L $l um, VDS $vds V, VSB $vsb V"
    if {![info exists curves($key)]} {
        set vgs_values {}
        set gmid_values {}
        foreach vgs [axis $handle vgs] {
            if {[catch {gmid_at $handle $l $vgs $vds $vsb} ratio options]} {
                if {[dict get $options -errorcode] eq {NIALSIZER SHIFTED}} continue
                return -options $options $ratio
            }
            lappend vgs_values $vgs
            lappend gmid_values $ratio
        }
        set curves($key) [list $vgs_values $gmid_values]
    }
    lassign $curves($key) vgs_values gmid_values
    lassign [falling_step $vgs_values $gmid_values $gmid $where] low high
    for {set step 0} {$step < $halvings} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[gmid_at $handle $l $middle $vds $vsb] > $gmid} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set gmid_points([list {*}$key $gmid]) [point $handle $l [expr {($low + $high) / 2.0}] $vds $vsb]
    return $gmid_points([list {*}$key $gmid])
}

# The step of VGS in which gm/ID falls through the target, from a curve
# given in either order of VGS. Only the longest run that falls without a
# break is searched, so a crossing on the rising side in weak inversion is
# never taken. At L of 2 um and above, leakage lifts gm/ID near VGS 0 above
# the weak-inversion peak, and a search from the greatest value would stop
# in that leakage run.
proc ::nialsizer::lut::falling_step {vgs_values gmid_values target context} {
    set count [llength $vgs_values]
    if {$count < 2 || [llength $gmid_values] != $count} {
        error "$context: a gm/ID curve needs at least two points, each with a VGS"
    }
    if {![::nialsizer::finite $target] || $target <= 0} {
        error "$context: gm/ID '$target' is not a positive number"
    }
    set points {}
    foreach vgs $vgs_values ratio $gmid_values {
        lappend points [list $vgs $ratio]
    }
    set points [lsort -real -index 0 $points]

    # LONGEST FALLING RUN
    set peak 0
    set end 0
    set start 0
    for {set index 1} {$index <= $count} {incr index} {
        if {$index < $count && [lindex $points $index 1] < [lindex $points $index-1 1]} continue
        set last [expr {$index - 1}]
        set longer [expr {$last - $start > $end - $peak}]
        set equal_but_higher [expr {$last - $start == $end - $peak && [lindex $points $start 1] > [lindex $points $peak 1]}]
        if {$longer || $equal_but_higher} {
            set peak $start
            set end $last
        }
        set start $index
    }
    set highest [lindex $points $peak 1]
    set lowest [lindex $points $end 1]
    if {$target > $highest || $target < $lowest} {
        return -code error -errorcode {NIALSIZER GMID} \
            "$context: gm/ID $target is outside the falling part of the curve, [format %.3g $lowest] to [format %.3g $highest] 1/V"
    }

    # CROSSING
    for {set index $peak} {$index < $end} {incr index} {
        if {$target >= [lindex $points $index+1 1]} {
            return [list [lindex $points $index 0] [lindex $points $index+1 0]]
        }
    }
    return [list [lindex $points $peak 0] [lindex $points $peak 0]]
}

# MIM

# Capacitance of the 10 by 10 um MIM unit at one capacitor corner
proc ::nialsizer::lut::mim {root corner} {
    set path [file join $root mim.tsv]
    if {![file exists $path]} {
        error "no MIM table: $path does not exist"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "cap\tw\tl\tc"} {
        error "$path: header '[lindex $lines 0]' is not the columns cap, w, l, c"
    }
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set cells [split $line \t]
        if {[llength $cells] != 4} {
            error "$path line $line_number: [llength $cells] cells, not 4"
        }
        lassign $cells name width length value
        foreach cell [lrange $cells 1 end] {
            if {![::nialsizer::finite $cell] || $cell <= 0} {
                error "$path line $line_number: '$cell' is not a positive number"
            }
        }
        if {$name eq $corner} {
            return [dict create w $width l $length c $value]
        }
    }
    error "$path holds no capacitor corner '$corner'"
}
