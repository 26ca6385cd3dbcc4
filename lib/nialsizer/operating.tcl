namespace eval ::nialsizer::operating {
    # A dummy with all four terminals on TAIL carries nothing, while one on
    # VDD in the tail well forward-biases its diffusions by about 1 V and
    # draws microamps. 1 nA sits far between, over four decades under the
    # tail current.
    variable current_limit 1e-9

    # At -40 C kT/q is 20 mV, so 0.1 V forward lifts a junction's current to
    # e^5 times its saturation current, still far below a femtoamp for MR's
    # diffusions, while the wrong branch order forward-biases them by well
    # over half a volt.
    variable forward_limit 0.1

    # The findings of the second review, each at its corner and with its
    # deck of tests/cases/operating
    variable findings {
        R10 {corner fast_cold_high deck dummies.sp}
        R11 {corner sf_cold_low deck resistor.sp}
    }

    # Operating values of a finger, as the kit's BSIM4 model gives them
    variable dummy_values {id ibd ibs}
    variable resistor_values {ibd ibs isub igidl igisl vbs vds}
}

# NETLIST

# The ports and MOS fingers of one subcircuit. Nets are in lower case,
# since SPICE reads names without case.
proc ::nialsizer::operating::read_block {path block} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Continuation lines joined
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }

    set models [dict create]
    dict for {type model} $::nialsizer::kit::devices {
        dict set models $model $type
    }
    set ports {}
    set fingers {}
    set inside 0
    set ended 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string match {[*$]*} [lindex $words 0]]} continue
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $block]} {
                set inside 1
                set ports [lmap word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    set word
                }]
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set ended 1
            break
        }
        if {![string match x* [lindex $words 0]]} continue
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend nodes $word
        }
        set model [lindex $nodes end]
        if {![dict exists $models $model]} continue
        set nodes [lrange $nodes 0 end-1]
        if {[llength $nodes] != 4} {
            error "$path: [lindex $words 0] has [llength $nodes] nodes before its model, not drain, gate, source and body"
        }
        lassign $nodes drain gate source body
        lappend fingers [dict create name [lindex $words 0] type [dict get $models $model] model $model \
            drain $drain gate $gate source $source body $body]
    }
    if {!$inside} {
        error "$path holds no subcircuit $block"
    }
    if {!$ended} {
        error "$path: subcircuit $block has no .ends"
    }
    foreach port {vdd inp inn} {
        if {$port ni $ports} {
            error "$path: subcircuit $block has no port [string toupper $port]"
        }
    }
    return [dict create ports $ports fingers $fingers]
}

# The tail is the well of the input pair, whose gates are on INP and INN.
proc ::nialsizer::operating::tail {block} {
    set wells {}
    foreach finger [pair $block] {
        if {[dict get $finger body] ni $wells} {
            lappend wells [dict get $finger body]
        }
    }
    if {[llength $wells] != 1} {
        error "the input pair's fingers sit in [llength $wells] wells, not one"
    }
    return [lindex $wells 0]
}

proc ::nialsizer::operating::pair {block} {
    set found {}
    foreach finger [dict get $block fingers] {
        if {[dict get $finger type] eq "pfet" && [dict get $finger gate] in {inp inn}} {
            lappend found $finger
        }
    }
    return $found
}

# The pair's dummies are the pfets in the tail well with drain, gate and
# source on one net. We do not ask that net to be TAIL, so that a dummy
# wrongly tied to VDD is found and its current judged.
proc ::nialsizer::operating::dummies {block} {
    set well [tail $block]
    set found {}
    foreach finger [dict get $block fingers] {
        dict with finger {
            if {$type eq "pfet" && $body eq $well && $drain eq $gate && $source eq $gate} {
                lappend found $finger
            }
        }
    }
    if {[llength $found] == 0} {
        error "no dummy of the input pair, a pfet in the tail well with drain, gate and source on one net"
    }
    return $found
}

# MR's fingers are the nfets with their gate on VDD, wherever their
# diffusions and body sit.
proc ::nialsizer::operating::resistor {block} {
    set found {}
    foreach finger [dict get $block fingers] {
        if {[dict get $finger type] eq "nfet" && [dict get $finger gate] eq "vdd"} {
            lappend found $finger
        }
    }
    if {[llength $found] == 0} {
        error "no finger of MR, an nfet with its gate on VDD"
    }
    return $found
}

# DECKS

proc ::nialsizer::operating::vector {prefix index value} {
    return ${prefix}_${index}_$value
}

# Lines that print the named values of each finger, and the names printed
proc ::nialsizer::operating::prints {prefix fingers values} {
    set lines {}
    set names {}
    set index 0
    foreach finger $fingers {
        incr index
        foreach value $values {
            set name [vector $prefix $index $value]
            lappend lines "let $name = @m.xdut.[dict get $finger name].m[dict get $finger model]\[$value\]" "print $name"
            lappend names $name
        }
    }
    return [list $lines $names]
}

# A deck of tests/cases/operating at one corner, with the block on its
# xdut line and the print lines at the end of its control block
proc ::nialsizer::operating::deck {template corner parameters netlist block prints} {
    if {![file readable $template]} {
        error "no operating deck $template"
    }
    set channel [open $template]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set found [lsearch -all -regexp $lines {^xdut\s.*\sBLOCK\s*$}]
    if {[llength $found] != 1} {
        error "$template holds [llength $found] xdut lines ending on BLOCK, not one"
    }
    set lines [lreplace $lines [lindex $found 0] [lindex $found 0] \
        [regsub {BLOCK\s*$} [lindex $lines [lindex $found 0]] $block]]
    return [::nialsizer::check::deck_text $template $lines $corner $parameters $netlist $prints]
}

proc ::nialsizer::operating::corner {limits name} {
    set spec [::nialsizer::design::specification $limits]
    foreach corner [dict get $spec corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "$limits holds no corner $name"
}

# JUDGING

# Each dummy's channel and junction currents, and the largest of them
# against the limit
proc ::nialsizer::operating::judge_dummies {fingers values} {
    variable current_limit
    set rows {}
    set worst {}
    set index 0
    foreach finger $fingers {
        incr index
        set row [dict create name [dict get $finger name] net [dict get $finger gate]]
        set largest 0.0
        foreach value {id ibd ibs} {
            set current [dict get $values [vector dummy $index $value]]
            dict set row $value $current
            set largest [expr {max($largest, abs($current))}]
        }
        dict set row largest $largest
        dict set row passed [expr {$largest <= $current_limit}]
        lappend rows $row
        if {$worst eq "" || $largest > [dict get $worst largest]} {
            set worst $row
        }
    }
    return [dict create rows $rows worst $worst passed [dict get $worst passed] \
        tail_current [tail_current $values] tail_level [dict get $values tail_level]]
}

# The tail current as the sum of the pair's drain currents
proc ::nialsizer::operating::tail_current {values} {
    set total 0.0
    dict for {name value} $values {
        if {[string match pair_*_id $name]} {
            set total [expr {$total + abs($value)}]
        }
    }
    return $total
}

# Each MR finger's body current, its junctions' currents and the
# substrate and GIDL currents added as magnitudes, so that it bounds the
# body terminal's current whatever their signs. The body's bias to each
# diffusion is judged beside it.
proc ::nialsizer::operating::judge_resistor {fingers values} {
    variable current_limit
    variable forward_limit
    set rows {}
    set worst {}
    set index 0
    foreach finger $fingers {
        incr index
        set row [dict create name [dict get $finger name] drain [dict get $finger drain] \
            source [dict get $finger source] body [dict get $finger body]]
        set body 0.0
        foreach value {ibd ibs isub igidl igisl} {
            set body [expr {$body + abs([dict get $values [vector resistor $index $value]])}]
        }
        set vbs [dict get $values [vector resistor $index vbs]]
        set vbd [expr {$vbs - [dict get $values [vector resistor $index vds]]}]
        set forward [expr {max($vbs, $vbd)}]
        dict set row body_current $body
        dict set row vbs $vbs
        dict set row vbd $vbd
        dict set row forward $forward
        dict set row passed [expr {$body <= $current_limit && $forward <= $forward_limit}]
        lappend rows $row
        if {$worst eq "" || [worse $row $worst]} {
            set worst $row
        }
    }
    return [dict create rows $rows worst $worst passed [dict get $worst passed] held [dict get $values held]]
}

# A failing finger is worse than a passing one, and then the larger body
# current is worse.
proc ::nialsizer::operating::worse {row other} {
    if {[dict get $row passed] != [dict get $other passed]} {
        return [expr {![dict get $row passed]}]
    }
    return [expr {[dict get $row body_current] > [dict get $other body_current]}]
}

# RUN

# Runs one finding's deck on the netlist and judges it. A deck that
# cannot be built or run, or a log that lacks a value, fails the call.
proc ::nialsizer::operating::check {finding netlist block limits parameters decks folder} {
    variable findings
    variable dummy_values
    variable resistor_values
    set setting [dict get $findings $finding]
    set corner [corner $limits [dict get $setting corner]]
    set parsed [read_block $netlist $block]
    switch -- $finding {
        R10 {
            set fingers [dummies $parsed]
            lassign [prints dummy $fingers $dummy_values] lines names
            lassign [prints pair [pair $parsed] id] pair_lines pair_names
            lappend lines {*}$pair_lines "let tail_level = v(xdut.[tail $parsed])" "print tail_level"
            lappend names {*}$pair_names tail_level
        }
        R11 {
            set fingers [resistor $parsed]
            lassign [prints resistor $fingers $resistor_values] lines names
            lappend names held
        }
    }
    set text [deck [file join $decks [dict get $setting deck]] $corner $parameters $netlist $block $lines]
    ::nialsizer::ngspice::run $folder $text
    set result [outcome $finding $fingers [file join $folder ngspice.log] $names]
    dict set result corner [dict get $corner name]
    return $result
}

proc ::nialsizer::operating::outcome {finding fingers log names} {
    return [judge $finding $fingers [::nialsizer::check::figures $log $names]]
}

proc ::nialsizer::operating::judge {finding fingers values} {
    switch -- $finding {
        R10 { return [judge_dummies $fingers $values] }
        R11 { return [judge_resistor $fingers $values] }
        default { error "unknown finding '$finding', expected R10 or R11" }
    }
}

# REPORT

proc ::nialsizer::operating::summary {finding result} {
    variable current_limit
    variable forward_limit
    set worst [dict get $result worst]
    set verdict [expr {[dict get $result passed] ? "pass" : "FAIL"}]
    switch -- $finding {
        R10 {
            return [format "R10 %s at %s, %d pair dummies, the largest current %.3g A in %s against %.3g A, tail %.1f uA" \
                $verdict [dict get $result corner] [llength [dict get $result rows]] [dict get $worst largest] \
                [dict get $worst name] $current_limit [expr {[dict get $result tail_current] * 1e6}]]
        }
        R11 {
            return [format "R11 %s at %s, %d MR fingers, the worst %s with body current %.3g A against %.3g A and forward bias %.3g V against %.3g V" \
                $verdict [dict get $result corner] [llength [dict get $result rows]] [dict get $worst name] \
                [dict get $worst body_current] $current_limit [dict get $worst forward] $forward_limit]
        }
    }
}

proc ::nialsizer::operating::markdown {netlist outcomes} {
    variable current_limit
    variable forward_limit
    set out [list "# Operating points of the extracted block" ""]
    lappend out "Generated by bin/nial-sizer operating on $netlist. The fingers are found in the netlist by their nets, and their currents are the kit's BSIM4 operating values in ngspice." ""

    lappend out "## R10, the input pair's dummies" ""
    set outcome [dict get $outcomes R10]
    if {[dict exists $outcome error]} {
        lappend out "The check failed to run: [dict get $outcome error]" ""
    } else {
        lappend out [format "At %s the buffer sits at its common mode, the tail at %.3f V, and the pair carries %.1f uA. Each dummy's channel, drain junction and source junction currents are held to %.3g A." \
            [dict get $outcome corner] [dict get $outcome tail_level] [expr {[dict get $outcome tail_current] * 1e6}] $current_limit] ""
        set rows {}
        foreach row [dict get $outcome rows] {
            lappend rows [list [dict get $row name] [string toupper [dict get $row net]] \
                {*}[lmap value {id ibd ibs} {format %.3g [dict get $row $value]}] \
                [expr {[dict get $row passed] ? "pass" : "FAIL"}]]
        }
        lappend out [::nialsizer::report::table {dummy {drain, gate, source} {id (A)} {ibd (A)} {ibs (A)} verdict} $rows] ""
    }

    lappend out "## R11, the nulling resistor's body" ""
    set outcome [dict get $outcomes R11]
    if {[dict exists $outcome error]} {
        lappend out "The check failed to run: [dict get $outcome error]" ""
    } else {
        lappend out [format "At %s the input and OUT are held at %.3g V, the slew bench's low level. Each finger's body current is held to %.3g A and its body's forward bias to either diffusion to %.3g V." \
            [dict get $outcome corner] [dict get $outcome held] $current_limit $forward_limit] ""
        set rows {}
        foreach row [dict get $outcome rows] {
            lappend rows [list [dict get $row name] {*}[lmap net {drain source body} {string toupper [dict get $row $net]}] \
                [format %.3g [dict get $row body_current]] [format %.3g [dict get $row vbs]] [format %.3g [dict get $row vbd]] \
                [expr {[dict get $row passed] ? "pass" : "FAIL"}]]
        }
        lappend out [::nialsizer::report::table {finger drain source body {body current (A)} {VBS (V)} {VBD (V)} verdict} $rows] ""
    }
    return [join $out \n]
}
