namespace eval ::nialsizer::wiring {
    # Nets of the block that carry wiring, and the rails that a net's
    # capacitance to counts as capacitance to ground
    variable nets {NODE1 TAIL OUT INN INP IBIAS NZ MIRROR}
    variable rails {VDD VSS}

    # A coupling below the floor is counted as ground on both of its nets,
    # unless the wiring file already holds it.
    variable floor 10e-15

    # The loop has converged, and CI passes, when every figure of the
    # extraction lies within this of the file.
    variable tolerance 0.10

    # The method's capacitances that each net's ground wiring joins. INN
    # is OUT in every bench, and INP hangs on the bench's source.
    variable sides {NODE1 node1 TAIL tail OUT out INN out INP {} IBIAS bias NZ nz MIRROR mirror}

    # Couplings that the method places between two of its nodes, each pair
    # in sorted order as the file holds it. A coupling
    # from nz to OUT lies in parallel with Cc, one from node 1 to OUT beside
    # M6's gate-drain overlap, and one from the bias node to OUT beside M7's.
    variable placed {{NODE1 OUT} node1_out {INN NODE1} node1_out {NZ OUT} nz_out {INN NZ} nz_out
        {IBIAS OUT} bias_out {IBIAS INN} bias_out}

    variable keys {source ground coupling rounds}
}

# READING AN EXTRACTED NETLIST

# Each net's capacitance to the rails and each coupling between two nets,
# summed over the capacitors of the block's subcircuit. Net names are read
# without case, and with rc extraction every piece NET__n of a net is
# folded onto NET first. Lines that are neither a device, a capacitor, a
# resistor, a comment nor a subcircuit card fail, as does a net of the
# block that no capacitor touches.
proc ::nialsizer::wiring::extracted {path block} {
    variable nets
    variable rails
    if {![file isfile $path] || ![file readable $path]} {
        error "no extracted netlist at $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set inside 0
    set found 0
    set ground {}
    set coupling {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {$card eq ".subckt"} {
            if {[string equal -nocase [lindex $words 1] $block]} {
                set inside 1
                incr found
            }
            continue
        }
        if {$card eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        switch -glob -- $card {
            c* {
                if {[llength $words] != 4} {
                    error "$path line $number: a capacitor needs two nets and a value: $line"
                }
                lassign $words name first second value
                set value [spice_number $value]
                if {$value eq "" || $value < 0} {
                    error "$path line $number: '[lindex $words 3]' is not a capacitance: $line"
                }
                set first [fold $first]
                set second [fold $second]
                if {$first eq $second} continue
                if {$first in $rails && $second in $rails} continue
                if {$second in $rails} {
                    dict set ground $first [expr {[value_of $ground $first] + $value}]
                } elseif {$first in $rails} {
                    dict set ground $second [expr {[value_of $ground $second] + $value}]
                } else {
                    set pair [lsort [list $first $second]]
                    dict set coupling $pair [expr {[value_of $coupling $pair] + $value}]
                }
            }
            x* - r* - m* - d* - + {}
            default {
                error "$path line $number: not a line of an extracted netlist: $line"
            }
        }
    }
    if {$found != 1} {
        error "$path holds $found subcircuits $block, not one"
    }
    set touched [dict keys $ground]
    foreach pair [dict keys $coupling] {
        lappend touched {*}$pair
    }
    foreach net $nets {
        if {$net ni $touched} {
            error "$path: no capacitor touches the net $net of $block"
        }
        if {![dict exists $ground $net]} {
            dict set ground $net 0.0
        }
    }
    foreach net $touched {
        if {$net ni $nets} {
            error "$path: the net $net is not one of [join $nets {, }]"
        }
    }
    return [dict create ground $ground coupling $coupling]
}

proc ::nialsizer::wiring::fold {net} {
    regsub {__[0-9A-Za-z_]*$} [string toupper $net] {} net
    return $net
}

proc ::nialsizer::wiring::value_of {values key} {
    return [expr {[dict exists $values $key] ? [dict get $values $key] : 0.0}]
}

# A SPICE number with its scale suffix, or empty where it is none
proc ::nialsizer::wiring::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?$} $text -> number suffix]} {
        return ""
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {double($number) * $scale}]
}

# The floor. A coupling under it, and not in the file before, is counted as
# ground on both nets.
proc ::nialsizer::wiring::floored {raw {kept {}}} {
    variable floor
    set ground [dict get $raw ground]
    set coupling {}
    dict for {pair value} [dict get $raw coupling] {
        if {$value >= $floor || $pair in $kept} {
            dict set coupling $pair $value
            continue
        }
        foreach net $pair {
            dict set ground $net [expr {[value_of $ground $net] + $value}]
        }
    }
    foreach pair $kept {
        if {![dict exists $coupling $pair]} {
            dict set coupling $pair 0.0
        }
    }
    return [dict create ground $ground coupling $coupling]
}

# WIRING FILE

# A wiring file is a script of set commands, read in a safe interpreter
# as a design file is.
proc ::nialsizer::wiring::read {path} {
    variable keys
    variable nets
    set values [::nialsizer::design::settings "wiring file $path" $path $keys]
    foreach name {source ground coupling} {
        if {![dict exists $values $name]} {
            error "wiring file $path: key '$name' is missing"
        }
    }
    if {![dict exists $values rounds]} {
        dict set values rounds {}
    }
    set ground [dict get $values ground]
    if {[catch {dict size $ground}]} {
        error "wiring file $path: ground is not a list of nets and capacitances"
    }
    foreach net $nets {
        if {![dict exists $ground $net]} {
            error "wiring file $path: ground has no value for $net"
        }
    }
    dict for {net value} $ground {
        if {$net ni $nets} {
            error "wiring file $path: ground names $net, not one of [join $nets {, }]"
        }
        capacitance $path "ground $net" $value
    }
    set coupling [dict get $values coupling]
    if {[catch {dict size $coupling}]} {
        error "wiring file $path: coupling is not a list of net pairs and capacitances"
    }
    dict for {pair value} $coupling {
        if {[llength $pair] != 2 || [lindex $pair 0] eq [lindex $pair 1]
                || [lindex $pair 0] ni $nets || [lindex $pair 1] ni $nets} {
            error "wiring file $path: coupling '$pair' is not two of [join $nets {, }]"
        }
        if {$pair ne [lsort $pair]} {
            error "wiring file $path: coupling '$pair' is not in sorted order"
        }
        capacitance $path "coupling $pair" $value
    }
    if {[catch {dict size [dict get $values source]}]} {
        error "wiring file $path: source is not a list of names and values"
    }
    return $values
}

proc ::nialsizer::wiring::capacitance {path name value} {
    if {![::nialsizer::finite $value] || $value < 0 || $value > 1e-9} {
        error "wiring file $path: $name '$value' is not a wiring capacitance in farads"
    }
}

# The capacitances that the method adds to its nodes, from the nets and
# couplings of a wiring file. A coupling that the method does not place
# between two nodes loads each of its nets, except between INN and OUT,
# which every bench joins.
proc ::nialsizer::wiring::counted {wiring} {
    variable sides
    variable placed
    set counted [dict create node1 0.0 tail 0.0 out 0.0 bias 0.0 nz 0.0 mirror 0.0 \
        node1_out 0.0 nz_out 0.0 bias_out 0.0]
    dict for {net value} [dict get $wiring ground] {
        set side [dict get $sides $net]
        if {$side ne ""} {
            dict set counted $side [expr {[dict get $counted $side] + $value}]
        }
    }
    dict for {pair value} [dict get $wiring coupling] {
        if {[dict exists $placed $pair]} {
            set name [dict get $placed $pair]
            dict set counted $name [expr {[dict get $counted $name] + $value}]
            continue
        }
        if {$pair eq {INN OUT}} continue
        foreach net $pair {
            set side [dict get $sides $net]
            if {$side ne ""} {
                dict set counted $side [expr {[dict get $counted $side] + $value}]
            }
        }
    }
    return $counted
}

# The wiring file's text. Each round is the extraction of one layout
# with the sizes that it was tiled from.
proc ::nialsizer::wiring::text {wiring generator} {
    set lines [list "# Generated by $generator from the sign-off's extracted netlist, not written by hand."]
    lappend lines "# Capacitances in farads, each net's to the rails and the couplings between nets." ""
    lappend lines "set source [list [dict get $wiring source]]" ""
    lappend lines "set ground \{"
    dict for {net value} [dict get $wiring ground] {
        lappend lines [format "    %-6s %.4e" $net $value]
    }
    lappend lines "\}" "" "set coupling \{"
    dict for {pair value} [dict get $wiring coupling] {
        lappend lines [format "    %-14s %.4e" "{$pair}" $value]
    }
    lappend lines "\}" "" "set rounds \{"
    foreach round [dict get $wiring rounds] {
        lappend lines "    [list $round]"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# COMPARISON

# Every net and coupling of the file beside the extraction, as name, file,
# extracted, deviation from the file and whether it lies within the
# tolerance. Nets and couplings are those of the file, and a coupling of
# the extraction above the floor that the file lacks is compared with
# zero.
proc ::nialsizer::wiring::compare {file fresh} {
    variable floor
    set rows {}
    dict for {net value} [dict get $file ground] {
        lappend rows [row $net $value [value_of [dict get $fresh ground] $net]]
    }
    set pairs [dict keys [dict get $file coupling]]
    dict for {pair value} [dict get $fresh coupling] {
        if {$value >= $floor && $pair ni $pairs} {
            lappend pairs $pair
        }
    }
    foreach pair $pairs {
        lappend rows [row $pair [value_of [dict get $file coupling] $pair] [value_of [dict get $fresh coupling] $pair]]
    }
    return $rows
}

proc ::nialsizer::wiring::row {name file extracted} {
    variable tolerance
    if {$file == 0} {
        set deviation [expr {$extracted == 0 ? 0.0 : "Inf"}]
    } else {
        set deviation [expr {($extracted - $file) / $file}]
    }
    set within [expr {$deviation ne "Inf" && abs($deviation) <= $tolerance}]
    return [list $name $file $extracted $deviation $within]
}

proc ::nialsizer::wiring::converged {rows} {
    return [expr {[llength [lsearch -all -exact -index 4 $rows 0]] == 0}]
}

proc ::nialsizer::wiring::table {rows} {
    variable tolerance
    set beyond [format "  beyond %g %%" [expr {$tolerance * 100}]]
    set lines [list [format "%-14s %10s %10s %10s" net/coupling "file fF" "layout fF" deviation]]
    foreach row $rows {
        lassign $row name file extracted deviation within
        set shown [expr {$deviation eq "Inf" ? "new" : [format "%+.1f %%" [expr {$deviation * 100}]]}]
        lappend lines [format "%-14s %10.1f %10.1f %10s%s" $name [expr {$file * 1e15}] [expr {$extracted * 1e15}] \
            $shown [expr {$within ? "" : $beyond}]]
    }
    return [join $lines \n]
}

# ROUNDS

proc ::nialsizer::wiring::rounded {values} {
    return [dict map {name value} $values {format %.4e $value}]
}

# The commit of the work tree, marked where it holds changes other than
# to the wiring file, which each round rewrites
proc ::nialsizer::wiring::commit {wiring_file} {
    if {[catch {exec git rev-parse --short HEAD} head]} {
        error "the work tree's commit cannot be read: $head"
    }
    if {[catch {exec git status --porcelain --untracked-files=no -- . ":(exclude)$wiring_file"} changes]} {
        error "the work tree's state cannot be read: $changes"
    }
    return [expr {$changes eq "" ? $head : "$head with uncommitted changes"}]
}

# One round of the loop: the extraction and the sizes it was tiled from.
# The file's wiring is replaced only where the round has not converged, so
# a converged file keeps the wiring that its sizes were solved with.
proc ::nialsizer::wiring::next {file fresh sizes round run commit} {
    set rows [compare $file $fresh]
    set done [converged $rows]
    set fingers {}
    dict for {name device} [dict get $sizes devices] {
        lappend fingers $name [dict get $device fingers]
    }
    set record [dict create round $round converged $done commit $commit \
        ground [rounded [dict get $fresh ground]] coupling [rounded [dict get $fresh coupling]] \
        fingers $fingers cc_units [dict get $sizes cc units]]
    set rounds [expr {$round == 1 ? {} : [dict get $file rounds]}]
    if {[llength $rounds] != $round - 1} {
        error "round $round follows [llength $rounds] recorded rounds"
    }
    lappend rounds $record
    if {$done} {
        return [dict replace $file rounds $rounds]
    }
    return [dict create source [dict create run $run commit $commit round $round] \
        ground [dict get $fresh ground] coupling [dict get $fresh coupling] rounds $rounds]
}
