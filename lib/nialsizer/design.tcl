namespace eval ::nialsizer::design {
    variable keys {block spec input vcm input_range ibias finger_um wiring spec_margin}

    # The choices of one sizing, which the design file gives by hand or
    # names a point file of the search to give. Cc is cc_ratio of the load,
    # or a count of whole MIM units.
    variable choices {gmid longest}
    variable cc_keys {cc_ratio cc_units}
    variable optional {search objective point study crossings}

    # Keys that name a file, which resolve against the design file's folder
    variable paths {spec point wiring crossings}

    variable point_keys {cc_units gmid longest chosen}
    variable roles {input load cs source tail}
    variable length_roles {input load cs source}

    # Figures of the benches that the sizer predicts, by bench and name
    variable figures {
        loop.gbw_mhz gbw
        loop.pm_deg phase_margin
        loop.gain_db dc_gain
        slew.sr_vus slew
        slew.sr_rise_vus slew_rise
        slew.sr_fall_vus slew_fall
        supply.idd_ua current
    }
}

# DESIGN FILE

# The design file is a Tcl script of set commands, read in a safe
# interpreter so that it can set values and nothing else. Where it names a
# point file, the point's choices are read from it too, unless with_point
# is unset, as for the search that writes it.
proc ::nialsizer::design::read {path {with_point 1}} {
    variable keys
    variable choices
    variable cc_keys
    variable optional
    variable point_keys
    variable paths
    set design [dict merge [dict create path $path] \
        [settings "design file $path" $path [concat $keys $choices $cc_keys $optional]]]
    foreach name $keys {
        if {![dict exists $design $name]} {
            error "design file $path: key '$name' is missing"
        }
    }
    block_name "design file $path" [dict get $design block]
    foreach name $paths {
        if {[dict exists $design $name]} {
            dict set design $name [beside $path [dict get $design $name]]
        }
    }
    if {![dict exists $design study]} {
        dict set design study 0
    } elseif {![string is boolean -strict [dict get $design study]]} {
        error "design file $path: study '[dict get $design study]' is neither 1 nor 0"
    }
    if {[dict exists $design objective] && [dict get $design objective] ni {current gain}} {
        error "design file $path: objective '[dict get $design objective]' is neither current nor gain"
    }
    if {[dict exists $design point]} {
        foreach name [concat $choices $cc_keys] {
            if {[dict exists $design $name]} {
                error "design file $path: $name is given beside the point file [dict get $design point], which holds the choices of the sizing"
            }
        }
        set point [dict get $design point]
        if {$with_point && ![file exists $point]} {
            error "design file $path: the point file $point does not exist, and nial-sizer search writes it"
        }
        if {$with_point} {
            set values [settings "point file $point" $point $point_keys]
            foreach name $point_keys {
                if {![dict exists $values $name]} {
                    error "point file $point: key '$name' is missing"
                }
            }
            set design [dict merge $design $values]
        }
    } elseif {$with_point} {
        foreach name $choices {
            if {![dict exists $design $name]} {
                error "design file $path: key '$name' is missing"
            }
        }
        if {![dict exists $design cc_ratio] && ![dict exists $design cc_units]} {
            error "design file $path: key 'cc_ratio' is missing, and no cc_units stands in its place"
        }
    }
    check $design $with_point
    return [with_wiring $design]
}

# A block name becomes a subcircuit and a folder, so it must be a plain
# SPICE word that no file system reads as a path.
proc ::nialsizer::design::block_name {what name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$what: block '$name' is no name of a subcircuit and a folder, which takes a letter, then letters, digits and underscores"
    }
}

# A path given in a file, against that file's folder. Within the current
# folder it is shown relative to it.
proc ::nialsizer::design::beside {path value} {
    if {[file pathtype $value] ne "relative"} {
        return $value
    }
    return [::nialsizer::shown [file join [file dirname [file normalize $path]] $value]]
}

# The variables that a script of set commands sets, each one of names
proc ::nialsizer::design::settings {what path names} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what does not exist, is no file or cannot be read"
    }
    set channel [open $path]
    set script [::read $channel]
    close $channel
    set reader [::nialsizer::safe::interpreter]
    try {
        set own [$reader eval {info vars}]
        ::nialsizer::safe::run $reader $script $what
        set result {}
        foreach name [$reader eval {info vars}] {
            if {$name in $own} continue
            if {$name ni $names} {
                error "$what: unknown key '$name', expected [join $names {, }]"
            }
            dict set result $name [$reader eval [list set $name]]
        }
    } finally {
        interp delete $reader
    }
    return $result
}

# The wiring that the method counts on each of its nodes, from the wiring
# file that the design names
proc ::nialsizer::design::with_wiring {design} {
    set path [dict get $design wiring]
    if {[catch {::nialsizer::wiring::read $path} wiring]} {
        error "design file [dict get $design path]: $wiring"
    }
    return [dict replace $design wiring_file $path wiring_read $wiring \
        wiring [::nialsizer::wiring::counted $wiring]]
}

# The keys of a design. Those of the sizing's choices are checked where
# they are given, and all of them where a sizing is to follow.
proc ::nialsizer::design::check {design {sizing 1}} {
    variable roles
    variable length_roles
    set path [dict get $design path]
    if {[dict get $design input] ni {pmos nmos}} {
        error "design file $path: input '[dict get $design input]' is neither pmos nor nmos"
    }
    foreach name {vcm ibias finger_um spec_margin} {
        positive $path $name [dict get $design $name]
    }
    if {[dict exists $design cc_ratio]} {
        positive $path cc_ratio [dict get $design cc_ratio]
    }
    set finger [dict get $::nialsizer::kit::finger w]
    if {[dict get $design finger_um] != $finger} {
        error "design file $path: finger_um [dict get $design finger_um] is not the $finger um finger of the tables and unit cells"
    }
    set range [dict get $design input_range]
    if {[llength $range] != 2} {
        error "design file $path: input_range needs a low and a high input level"
    }
    lassign $range low high
    positive $path input_range $low
    positive $path input_range $high
    if {!($low < [dict get $design vcm] && [dict get $design vcm] < $high)} {
        error "design file $path: vcm [dict get $design vcm] V is not inside input_range $low to $high V"
    }
    foreach {name names} [list gmid $roles longest $length_roles] {
        if {!$sizing && ![dict exists $design $name]} continue
        set values [dict get $design $name]
        if {[catch {dict size $values}] || [lsort [dict keys $values]] ne [lsort $names]} {
            error "design file $path: $name needs a value for each of [join $names {, }]"
        }
        dict for {role value} $values {
            positive $path "$name $role" $value
        }
    }
    if {[dict exists $design cc_units]} {
        set units [dict get $design cc_units]
        if {![string is integer -strict $units] || $units <= 0} {
            error "design file $path: cc_units '$units' is not a whole number of MIM units"
        }
        if {$units % 2} {
            error "design file $path: cc_units $units is odd, and the half_cc fault must halve Cc exactly"
        }
    }
    if {[dict exists $design gmid] && [dict get $design gmid tail] != [dict get $design gmid source]} {
        error "design file $path: gmid tail and source differ, but M5 shares its gate and length with M7 and M8"
    }
}

proc ::nialsizer::design::positive {path name value} {
    if {![::nialsizer::finite $value] || $value <= 0} {
        error "design file $path: $name '$value' is not a positive number"
    }
}

# SPECIFICATION

# Corners and rows of a limits file. A row with samples is held by the
# mismatch runs and is not predicted here.
proc ::nialsizer::design::specification {path} {
    variable figures
    set document [::nialsizer::toml::read $path]
    if {![dict exists $document kit] || [dict get $document kit] ne "sky130"} {
        set kit [expr {[dict exists $document kit] ? [dict get $document kit] : ""}]
        error "$path: kit '$kit' is not sky130, the only kit on this machine"
    }
    if {![dict exists $document corner] || [llength [dict get $document corner]] == 0} {
        error "$path: no corner"
    }
    set corners {}
    foreach corner [dict get $document corner] {
        set corner [corner $path $corner]
        if {[dict get $corner name] in [lmap known $corners {dict get $known name}]} {
            error "$path: two corners are named [dict get $corner name]"
        }
        lappend corners $corner
    }
    set rows {}
    foreach row [dict get $document spec] {
        foreach name {name figure unit} {
            if {![dict exists $row $name]} {
                error "$path: a spec row has no $name"
            }
        }
        set name [dict get $row name]
        if {$name in [lmap known $rows {dict get $known name}]} {
            error "$path: two spec rows are named $name"
        }
        set figure [dict get $row figure]
        if {![dict exists $figures $figure]} {
            error "$path: spec row $name has the figure '$figure', which the sizer does not predict"
        }
        set bounds {}
        foreach bound {min max} {
            if {[dict exists $row $bound]} {
                if {![::nialsizer::finite [dict get $row $bound]]} {
                    error "$path: spec row $name has $bound '[dict get $row $bound]', not a number"
                }
                dict set bounds $bound [dict get $row $bound]
            }
        }
        if {[dict size $bounds] == 0} {
            error "$path: spec row $name has neither min nor max"
        }
        if {[dict size $bounds] == 2 && [dict get $bounds min] > [dict get $bounds max]} {
            error "$path: spec row $name has min [dict get $bounds min] above max [dict get $bounds max], which no figure meets"
        }
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        set samples [expr {[dict exists $row samples] ? [dict get $row samples] : 0}]
        set row_corners [lmap corner $corners {dict get $corner name}]
        if {[dict exists $row corners]} {
            set row_corners [dict get $row corners]
            foreach corner $row_corners {
                if {$corner ni [lmap known $corners {dict get $known name}]} {
                    error "$path: spec row $name names the corner '$corner', which the file does not hold"
                }
            }
        }
        lappend rows [dict create name $name figure [dict get $figures $figure] bench_figure $figure \
            unit [dict get $row unit] {*}$bounds stretch $stretch samples $samples corners $row_corners]
    }
    return [dict create path $path corners $corners rows $rows]
}

# The specification with the crossings that the design names, which the
# method holds to MR's overdrive and predicts
proc ::nialsizer::design::sizing_spec {design} {
    set spec [specification [dict get $design spec]]
    if {[dict exists $design crossings]} {
        dict set spec crossings [crossings [dict get $design crossings] $spec]
    }
    return $spec
}

# Corners of a crossings file, a sign-off configuration of our own that
# adds them to the block's. Its include and other keys are the sign-off's.
proc ::nialsizer::design::crossings {path spec} {
    if {![file readable $path]} {
        error "crossings file $path cannot be read"
    }
    set document [::nialsizer::toml::read $path]
    if {![dict exists $document corner] || [llength [dict get $document corner]] == 0} {
        error "$path: no crossing"
    }
    set names [lmap corner [dict get $spec corners] {dict get $corner name}]
    set crossings {}
    foreach corner [dict get $document corner] {
        set corner [corner $path $corner]
        set name [dict get $corner name]
        if {$name in $names} {
            error "$path: the crossing $name has the name of a corner or of another crossing"
        }
        lappend names $name
        lappend crossings $corner
    }
    return $crossings
}

proc ::nialsizer::design::corner {path corner} {
    foreach name {name process vdd temp params} {
        if {![dict exists $corner $name]} {
            error "$path: a corner has no $name"
        }
    }
    set name [dict get $corner name]
    set process [dict get $corner process]
    if {$process ni $::nialsizer::kit::processes} {
        error "$path: corner $name has the process '$process', not one of [join $::nialsizer::kit::processes {, }]"
    }
    foreach passive {res cap} {
        set $passive [expr {[dict exists $corner $passive] ? [dict get $corner $passive] : "nom"}]
        if {[set $passive] ni $::nialsizer::kit::capacitor_corners} {
            error "$path: corner $name has the $passive corner '[set $passive]', not one of [join $::nialsizer::kit::capacitor_corners {, }]"
        }
    }
    foreach parameter {cload ibias_scale} {
        if {![dict exists $corner params $parameter]} {
            error "$path: corner $name has no $parameter in its params"
        }
        set value [dict get $corner params $parameter]
        if {![::nialsizer::finite $value] || $value <= 0} {
            error "$path: corner $name has $parameter '$value', not a positive number"
        }
    }
    foreach number {vdd temp} {
        if {![::nialsizer::finite [dict get $corner $number]]} {
            error "$path: corner $name has $number '[dict get $corner $number]', not a number"
        }
    }
    return [dict create name $name process $process vdd [dict get $corner vdd] temp [dict get $corner temp] \
        pair [::nialsizer::kit::pair_name $process [dict get $corner temp]] res $res cap $cap \
        cload [dict get $corner params cload] ibias_scale [dict get $corner params ibias_scale]]
}
