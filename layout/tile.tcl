set here [file dirname [file normalize [info script]]]
source [file join $here pattern.tcl]

set cells [file join $here cells]
addpath $cells
units internal
snap internal

# DRAWING HELPERS

# Every shape is drawn relative to origin, the corner of the group being
# drawn, in um. Magic's internal unit is 5 nm with magscale 1 2.
set origin {0.0 0.0}

proc internal {microns} {
    return [expr {round($microns * 200)}]
}

proc box_at {x1 y1 x2 y2} {
    global origin
    lassign $origin ox oy
    box values [internal [expr {$x1 + $ox}]] [internal [expr {$y1 + $oy}]] \
        [internal [expr {$x2 + $ox}]] [internal [expr {$y2 + $oy}]]
}

proc rect {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    erase $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

proc place {cell x y} {
    global origin
    lassign $origin ox oy
    box values 0 0 0 0
    getcell $cell child 0 0 parent [internal [expr {$x + $ox}]] [internal [expr {$y + $oy}]]
}

proc net_label {name layer x1 y1 x2 y2 index} {
    box_at $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# Via regions hold the cut and its metal enclosure, as Magic draws them.
proc via1 {x y} { square via1 $x $y 0.26 }

# SIZES FILE

proc need {values key what} {
    if {![dict exists $values $key]} {
        error "$what: no $key"
    }
    return [dict get $values $key]
}

proc read_sizes {path} {
    if {![file readable $path]} {
        error "sizes file $path can't be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        error "sizes file $path is not a list of keys and values"
    }
    foreach key {block ports finger devices groups cc} {
        need $text $key "sizes file $path"
    }
    dict for {device values} [dict get $text devices] {
        foreach key {type l fingers nets} {
            need $values $key $device
        }
        if {[llength [dict get $values nets]] != 4} {
            error "$device: nets are not drain, gate, source and body"
        }
        pattern::whole_count $device [dict get $values fingers] 1
    }
    foreach port {VDD VSS} {
        if {$port ni [dict get $text ports]} {
            error "sizes file $path: no $port port"
        }
    }
    return $text
}

# UNIT CELLS

# A finger is 0.3 um of source, the gate and 0.3 um of drain, and fingers
# stand 0.4 um apart. The cell's name carries its width and length, with
# p for the decimal point.
proc unit {device type l width} {
    global cells
    set tag "w[format %g $width]_l[string map {. p} [format %g $l]]"
    set finger ${type}_finger_$tag
    set dummy ${type}_dummy_$tag
    foreach cell [list $finger $dummy] {
        if {![file exists [file join $cells $cell.mag]]} {
            error "$device: no unit cell $cell for $type at L $l um"
        }
    }
    return [dict create finger $finger dummy $dummy pitch [expr {$l + 1.0}] \
        source 0.145 gate [expr {0.3 + $l / 2.0}] drain [expr {0.445 + $l}]]
}

# ROWS OF FINGERS

# Buses on metal2, by slot, in um above the row's diffusion edge. Bus
# slots lie over the 5 um diffusion, gate slots above the gate pads.
set bus_slot {0 {0.25 0.85} 1 {1.55 2.15} 2 {2.85 3.45} 3 {4.15 4.75}}
set gate_slot {0 {5.95 6.45} 1 {6.75 7.25}}
set gate_pad_bottom 5.25
set row_pitch 7.6
set bus_reach -0.1
set bus_half 0.3

proc slot_centre {slots slot y0} {
    lassign [dict get $slots $slot] low high
    return [expr {$y0 + ($low + $high) / 2.0}]
}

# roles gives each letter its gate and drain nets. Every source sits on
# source_net and every dummy on dummy_net.
proc row {u y0 letters roles source_net dummy_net slot_of gate_slot_of} {
    global bus_slot gate_slot gate_pad_bottom
    set pitch [dict get $u pitch]
    set x 0.0
    set source_y [slot_centre $bus_slot [dict get $slot_of $source_net] $y0]
    set dummy_y [slot_centre $bus_slot [dict get $slot_of $dummy_net] $y0]
    foreach letter $letters {
        if {$letter eq "D"} {
            via1 [expr {$x + [dict get $u source]}] $dummy_y
            place [dict get $u dummy] $x $y0
        } else {
            via1 [expr {$x + [dict get $u source]}] $source_y
            place [dict get $u finger] $x $y0
            lassign [dict get $roles $letter] gate_net drain_net
            via1 [expr {$x + [dict get $u drain]}] \
                [slot_centre $bus_slot [dict get $slot_of $drain_net] $y0]

            set gate_x [expr {$x + [dict get $u gate]}]
            set gate_y [slot_centre $gate_slot [dict get $gate_slot_of $gate_net] $y0]
            rect metal1 [expr {$gate_x - 0.16}] [expr {$y0 + $gate_pad_bottom}] \
                [expr {$gate_x + 0.16}] [expr {$gate_y + 0.25}]
            via1 $gate_x $gate_y
        }
        set x [expr {$x + $pitch}]
    }
    return [expr {$x - $pitch + [dict get $u drain] + 0.16}]
}

# GUARD RINGS

set ring_width 0.41
set ring_clear 1.0
set well_over_tap 0.33
set tap_to_well 0.6
set outer_gap 0.8
set tap_layers {ntap {mvnsd mvnsc} ptap {mvpsd mvpsc}}
set contact_inset 0.12
set contact_width 0.17
set rows_between_taps 3

# A closed tap ring with a contact frame down its middle, local
# interconnect and metal1 over its whole width, drawn ring_width outside
# the box x1 y1 x2 y2. Its box and the centre of its bottom side are
# returned.
proc tap_ring {kind box} {
    global ring_width tap_layers contact_inset contact_width
    lassign $box x1 y1 x2 y2
    lassign [dict get $tap_layers $kind] tap contact
    set ox1 [expr {$x1 - $ring_width}]
    set oy1 [expr {$y1 - $ring_width}]
    set ox2 [expr {$x2 + $ring_width}]
    set oy2 [expr {$y2 + $ring_width}]
    set inset $contact_inset
    frame $tap $ox1 $oy1 $ox2 $oy2 $ring_width
    frame $contact [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] \
        [expr {$ox2 - $inset}] [expr {$oy2 - $inset}] $contact_width
    frame locali $ox1 $oy1 $ox2 $oy2 $ring_width
    frame viali [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] \
        [expr {$ox2 - $inset}] [expr {$oy2 - $inset}] $contact_width
    frame metal1 $ox1 $oy1 $ox2 $oy2 $ring_width
    return [list $ox1 $oy1 $ox2 $oy2]
}

# A strip of a ring's tap layers from x1 to x2, its lower edge at y. The
# ring's sides lie within x1 and x2, so the two join into one tap.
proc tap_strip {kind x1 x2 y} {
    global ring_width tap_layers contact_inset contact_width
    lassign [dict get $tap_layers $kind] tap contact
    set y2 [expr {$y + $ring_width}]
    set cx1 [expr {$x1 + $contact_inset}]
    set cx2 [expr {$x2 - $contact_inset}]
    set cy1 [expr {$y + $contact_inset}]
    set cy2 [expr {$cy1 + $contact_width}]
    rect $tap $x1 $y $x2 $y2
    rect $contact $cx1 $cy1 $cx2 $cy2
    rect locali $x1 $y $x2 $y2
    rect viali $cx1 $cy1 $cx2 $cy2
    rect metal1 $x1 $y $x2 $y2
}

proc grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

# Rings from the rows outwards. Each entry is a kind, a net and the
# distance of its inner edge from the rows, and wells are a layer and the
# distances of their inner and outer edges.
proc ring_stack {type body well supply ground} {
    global ring_width ring_clear well_over_tap tap_to_well outer_gap
    set inner $ring_clear
    set outer [expr {$inner + $ring_width}]
    if {$type eq "pfet"} {
        set rings [list [list ntap $body $inner]]
        set wells [list [list nwell 0 [expr {$outer + $well_over_tap}]]]
        if {$body ne $supply} {
            set next [expr {$outer + $outer_gap}]
            lappend rings [list ptap $ground $next]
            set outer [expr {$next + $ring_width}]
        } else {
            set outer [expr {$outer + $well_over_tap}]
        }
        return [list $rings $wells $outer]
    }
    set rings [list [list ptap $body $inner]]
    set wells {}
    if {$well eq "isolated"} {
        # nwell must reach 0.4 um outside the deep n-well's edge and
        # 1.03 um inside it
        set band_in [expr {$outer + $tap_to_well}]
        set deep_edge [expr {$band_in + 1.2}]
        set band_out [expr {$deep_edge + 0.5}]
        lappend rings [list ntap $supply [expr {$band_in + $well_over_tap}]]
        lappend wells [list nwell $band_in $band_out] [list dnwell 0 $deep_edge]
        set next [expr {$band_out + $tap_to_well}]
        lappend rings [list ptap $ground $next]
        set outer [expr {$next + $ring_width}]
    } elseif {$body ne $ground} {
        error "an nfet group with its body on $body needs an isolated well"
    }
    return [list $rings $wells $outer]
}

# GROUPS

# Letters A, B and C are the group's devices in the order of sizes.tcl.
proc group_rows {name group devices} {
    set letters {A B C}
    set counts {}
    foreach device [dict get $group devices] letter $letters {
        if {$device eq ""} continue
        if {$letter eq ""} {
            error "$name: more than three devices"
        }
        lappend counts $letter [dict get $devices $device fingers]
    }
    set rows [need $group rows $name]
    set names [join [dict get $group devices] {, }]

    # The pair and the mirror draw two sides of equal count, and the pair's
    # pattern gives its top row first.
    switch $name {
        pair - load {
            set count [lindex $counts 1]
            set other [lindex $counts 3]
            if {$other != $count} {
                error "$names: the [dict get {pair pair load mirror} $name]'s sides have $count and $other fingers"
            }
            set script [dict get {pair {lreverse [pattern::pair_rows $count]} load {list [pattern::load_row $count]}} $name]
        }
        default {
            set script {pattern::spread $name $counts $rows}
        }
    }
    if {[catch $script result]} {
        error "$names: $result"
    }
    if {[llength $result] != $rows} {
        error "$name: the sizes give $rows rows, the pattern draws [llength $result]"
    }
    set dummies [llength [lsearch -all [concat {*}$result] D]]
    if {$dummies != [need $group dummies $name]} {
        error "$name: the sizes give [dict get $group dummies] dummies, the rows hold $dummies"
    }
    return $result
}

# Everything that a group's drawing needs, read from the sizes, with the
# width of the group out to its outermost ring.
proc plan_group {name group devices supply ground} {
    global bus_slot gate_slot
    set names [dict get $group devices]
    set first [lindex $names 0]
    set type [dict get $devices $first type]
    set l [dict get $devices $first l]
    lassign [dict get $devices $first nets] drain gate source body
    foreach key {type l} {
        if {[dict exists $group $key] && [dict get $group $key] != [dict get $devices $first $key]} {
            error "$first: $key differs from its group $name"
        }
    }
    set u [unit $first $type $l [dict get $::sizes finger w]]

    set roles {}
    set gate_slot_of {}
    set drains {}
    foreach device $names letter {A B C} {
        if {$device eq ""} continue
        set values [dict get $devices $device]
        lassign [dict get $values nets] d g s b
        if {[dict get $values type] ne $type || [dict get $values l] != $l} {
            error "$device: type and length differ from $first in group $name"
        }
        if {$s ne $source || $b ne $body} {
            error "$device: source or body differs from $first in group $name"
        }
        dict set roles $letter [list $g $d]
        dict incr drains $d [dict get $values fingers]
        if {![dict exists $gate_slot_of $g]} {
            dict set gate_slot_of $g [dict size $gate_slot_of]
        }
    }

    # The drain with most fingers lies next to the source bus, and a drain
    # on a gate net of the group next to the gate buses, which keeps the
    # output bus of the sources away from their bias.
    set dummy_net [need $group dummy_net $name]
    set slot_of [dict create $source 0]
    foreach last {0 1} {
        foreach {net count} [lsort -stride 2 -index 1 -integer -decreasing $drains] {
            if {[dict exists $gate_slot_of $net] == $last && ![dict exists $slot_of $net]} {
                dict set slot_of $net [dict size $slot_of]
            }
        }
    }
    if {![dict exists $slot_of $dummy_net]} {
        dict set slot_of $dummy_net [dict size $slot_of]
    }
    if {[dict size $slot_of] > [dict size $bus_slot]} {
        error "$name: [dict size $slot_of] bus nets, the rows have [dict size $bus_slot] slots"
    }
    if {[dict size $gate_slot_of] > [dict size $gate_slot]} {
        error "$name: [dict size $gate_slot_of] gate nets, the rows have [dict size $gate_slot] slots"
    }

    set well ""
    if {[dict exists $group well]} {
        set well [dict get $group well]
    }
    lassign [ring_stack $type $body $well $supply $ground] rings wells outer
    set rows [group_rows $name $group $devices]
    set right 0.0
    foreach letters $rows {
        set right [expr {max($right, ([llength $letters] - 1) * [dict get $u pitch] + [dict get $u drain] + 0.16)}]
    }
    return [dict create unit $u rows $rows roles $roles source $source dummy_net $dummy_net slot_of $slot_of \
        gate_slot_of $gate_slot_of rings $rings wells $wells outer $outer right $right \
        width [expr {$right + 2 * $outer}] isolated [expr {$well eq "isolated"}]]
}

# Draws a planned group with the lower left corner of its outermost ring
# at x_left and y_bottom, and returns its outer box and the metal2 wires
# that the channel must reach, each a net, a y and the x of its far end.
# The channel lies on the group's left or right.
proc draw_group {plan x_left y_bottom channel} {
    global origin row_pitch bus_slot gate_slot bus_reach ring_width ring_clear rows_between_taps
    dict with plan {}
    set origin [list [expr {$x_left + $outer}] [expr {$y_bottom + $outer}]]
    set row_top [lindex [dict get $gate_slot [expr {[dict size $gate_slot_of] - 1}]] 1]
    set y0 0.0
    set wires {}
    set far [expr {$channel eq "right" ? $bus_reach : $right - $bus_reach}]

    # Rows, with room for a strip after every third
    set strips {}
    set drawn 0
    foreach letters $rows {
        if {$drawn > 0 && $drawn % $rows_between_taps == 0} {
            set strip [expr {$top + $ring_clear}]
            lappend strips $strip
            set y0 [expr {$strip + $ring_width + $ring_clear}]
        }
        row $unit $y0 $letters $roles $source $dummy_net $slot_of $gate_slot_of
        dict for {net slot} $slot_of {
            lappend wires [list $net [slot_centre $bus_slot $slot $y0] $far]
        }
        dict for {net slot} $gate_slot_of {
            lappend wires [list $net [slot_centre $gate_slot $slot $y0] $far]
        }
        set top [expr {$y0 + $row_top}]
        set y0 [expr {$y0 + $row_pitch}]
        incr drawn
    }
    set box [list 0.0 0.0 $right $top]

    foreach entry $wells {
        lassign $entry layer inside outside
        rect $layer {*}[grow $box $outside]
        if {$inside > 0} {
            clear $layer {*}[grow $box $inside]
        }
    }

    # Each ring reaches the channel from the near end of its bottom side.
    foreach entry $rings {
        lassign $entry kind net inner
        lassign [tap_ring $kind [grow $box $inner]] x1 y1 x2 y2
        set y [expr {$y1 + $ring_width / 2.0}]
        if {$channel eq "right"} {
            set x [expr {$x2 - $ring_width - 0.5}]
            set end [expr {$x - 0.13}]
        } else {
            set x [expr {$x1 + $ring_width + 0.5}]
            set end [expr {$x + 0.13}]
        }
        via1 $x $y
        lappend wires [list $net $y $end]
    }

    # A tap must lie within 15 um of every diffusion against latch-up, and
    # a ring around more than three rows leaves the middle rows farther
    # away. So a strip of the innermost ring's tap crosses the group after
    # every third row, as clear of the rows as the ring is.
    lassign [lindex $rings 0] kind net inner
    lassign [grow $box [expr {$inner + $ring_width}]] x1 y1 x2 y2
    foreach strip $strips {
        tap_strip $kind $x1 $x2 $strip
    }

    set absolute {}
    lassign $origin ox oy
    foreach wire $wires {
        lassign $wire net y x
        lappend absolute [list $net [expr {$y + $oy}] [expr {$x + $ox}]]
    }
    lassign [grow $box $outer] x1 y1 x2 y2
    set outer_box [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
    return [list $outer_box $absolute]
}

# CHANNEL

# Lanes from the input side to the output side. Nets that only the input
# side reaches come first, and TAIL is the last of those that both sides
# reach, so no wire of the pair or the load crosses one of the sources.
# nz and OUT come last, OUT beside the Cc array.
set lanes {INN INP MIRROR NODE1 VSS TAIL VDD IBIAS OUT}

# Each net has a vertical metal3 trunk, and every metal2 wire of its net
# runs to it and drops through via2. Supply and output trunks are wider.
set trunk_space 1.0
set channel_clear 2.0
set wire_space 0.14

proc lane_width {net} {
    if {$net in {VDD VSS OUT}} {
        return 2.0
    }
    return 1.0
}

# Nets of a group's buses and rings
proc plan_nets {plan} {
    set nets [concat [dict keys [dict get $plan slot_of]] [dict keys [dict get $plan gate_slot_of]]]
    foreach entry [dict get $plan rings] {
        lappend nets [lindex $entry 1]
    }
    return $nets
}

# A wire runs from its far end across the whole of its lane.
proc wire_span {wire lane} {
    lassign $wire net y end
    lassign [dict get $lane $net] x1 x2
    return [list [expr {min($end, $x1)}] [expr {max($end, $x2)}]]
}

# Both sides' wires lie on metal2, so a wire that passes a lane of the
# other side at the height of one of its wires would short the two nets.
# The floorplan keeps them apart, and this stops a floorplan that does not.
proc check_crossings {input_wires output_wires lane} {
    global bus_half wire_space
    foreach a $input_wires {
        lassign $a net_a y_a
        lassign [wire_span $a $lane] a1 a2
        foreach b $output_wires {
            lassign $b net_b y_b
            if {$net_a eq $net_b || abs($y_a - $y_b) >= 2 * $bus_half + $wire_space} continue
            lassign [wire_span $b $lane] b1 b2
            if {$a2 + $wire_space > $b1 && $b2 + $wire_space > $a1} {
                error "channel: wires of $net_a and $net_b cross at [format %.2f $y_a] um"
            }
        }
    }
}

# CC ARRAY

set mim_plate 0.75
set mim_strap 2.0

# BLOCK

# The channel runs up the middle of the block. On its output side cs
# stands below the Cc array and the sources above it, so OUT's trunk runs
# from M6 past the array to M7. The input side begins level with the
# array with MR, whose wires reach VDD and nz beyond TAIL, so only the
# array faces it. The load and the pair stand above MR, beside the array
# or the sources.
set input_side {resistor load pair}
set below_array {cs}
set above_array {sources}
set group_gap 3.0
set deep_gap 6.0

# Draws groups upwards from y with their sides on the channel at x, and
# returns the top of each and their wires.
proc column {plans groups x y channel} {
    global group_gap deep_gap
    set tops {}
    set wires {}
    set previous_deep 0
    foreach group $groups {
        set plan [dict get $plans $group]
        set deep [dict get $plan isolated]
        if {[llength $tops] > 0 && ($deep || $previous_deep)} {
            set y [expr {$y + $deep_gap - $group_gap}]
        }
        set left [expr {$channel eq "right" ? $x - [dict get $plan width] : $x}]
        lassign [draw_group $plan $left $y $channel] box group_wires
        lappend wires {*}$group_wires
        lappend tops [lindex $box 3]
        set y [expr {[lindex $box 3] + $group_gap}]
        set previous_deep $deep
    }
    return [list $tops $wires]
}

proc block {sizes_path} {
    global sizes origin input_side below_array above_array lanes group_gap trunk_space channel_clear \
        bus_half mim_plate mim_strap out cells
    set sizes [read_sizes $sizes_path]
    set name [dict get $sizes block]
    set devices [dict get $sizes devices]
    set groups [dict get $sizes groups]
    set placed [concat $input_side $below_array $above_array]
    foreach group [dict keys $groups] {
        if {$group ni $placed} {
            error "sizes file: group $group has no place in the tiler's floorplan"
        }
        foreach device [need [dict get $groups $group] devices $group] {
            if {![dict exists $devices $device]} {
                error "$device: in group $group but not among the devices"
            }
        }
    }
    foreach group $placed {
        need $groups $group "sizes file $sizes_path"
    }
    dict for {device values} $devices {
        set found 0
        dict for {group entry} $groups {
            if {$device in [dict get $entry devices]} { set found 1 }
        }
        if {!$found} {
            error "$device: in no group"
        }
    }

    cellname create $name
    load $name

    # PLANS
    set input_width 0.0
    set output_width 0.0
    set used {}
    foreach group $placed {
        set plan [plan_group $group [dict get $groups $group] $devices VDD VSS]
        dict set plans $group $plan
        if {$group in $input_side} {
            set input_width [expr {max($input_width, [dict get $plan width])}]
        } else {
            set output_width [expr {max($output_width, [dict get $plan width])}]
        }
        lappend used {*}[plan_nets $plan]
    }

    # LANES OF THE CHANNEL
    set cc [dict get $sizes cc]
    set top_net [need $cc top cc]
    set bottom_net [need $cc bottom cc]
    set used [lsort -unique $used]
    foreach net $used {
        if {$net ni $lanes && $net ne $top_net} {
            error "net $net has no lane in the channel"
        }
    }
    set nets {}
    foreach net $lanes {
        if {$net in $used && $net ne $bottom_net} {
            lappend nets $net
        }
    }
    lappend nets $top_net $bottom_net
    set x [expr {$input_width + $channel_clear}]
    foreach net $nets {
        set width [lane_width $net]
        dict set lane $net [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $trunk_space}]
    }
    set output_x [expr {$x - $trunk_space + $channel_clear}]

    # The array takes as many columns as the widest group of its side
    # holds, and no more than its rows need.
    set units [need $cc units cc]
    pattern::whole_count "cc units" $units 1
    set cell "mim_w[format %g [need $cc w cc]]_l[format %g [need $cc l cc]]"
    if {![file exists [file join $cells $cell.mag]]} {
        error "cc: no unit cell $cell"
    }
    set side [dict get $cc w]
    set pitch [expr {$side + 2 * $mim_plate}]
    set columns [expr {min($units, max(1, int($output_width / $pitch)))}]
    set array_rows [expr {($units + $columns - 1) / $columns}]
    set columns [expr {($units + $array_rows - 1) / $array_rows}]

    # GROUPS BESIDE THE CHANNEL
    lassign [column $plans $below_array $output_x 0.0 left] tops output_wires
    set plate_low [expr {[lindex $tops end] + $group_gap}]
    set plate_high [expr {$plate_low + $array_rows * $pitch}]
    lassign [column $plans $input_side $input_width $plate_low right] input_tops input_wires
    set above [expr {max($plate_high, [lindex $input_tops 0]) + $group_gap}]
    lassign [column $plans $above_array $output_x $above left] tops wires
    lappend output_wires {*}$wires
    set origin {0.0 0.0}
    check_crossings $input_wires $output_wires $lane
    set wires [concat $input_wires $output_wires]

    # CC ARRAY BESIDE THE CHANNEL
    set array_x [expr {$output_x + $mim_plate}]
    set array_y [expr {$plate_low + $mim_plate}]
    for {set index 0} {$index < $units} {incr index} {
        place $cell [expr {$array_x + ($index % $columns) * $pitch}] \
            [expr {$array_y + ($index / $columns) * $pitch}]
    }
    lassign [dict get $lane $bottom_net] bx1 bx2
    rect metal3 $bx1 $plate_low $output_x [expr {$plate_low + $pitch}]

    # The top plate net leaves the resistor group on metal2, climbs to
    # metal4 in its lane, and one metal4 strap runs along each row of units.
    lassign [dict get $lane $top_net] tx1 tx2
    set strap_x [expr {($tx1 + $tx2) / 2.0}]
    set drop {}
    foreach wire $wires {
        lassign $wire net y
        if {$net eq $top_net} {
            lappend drop $y
        }
    }
    if {[llength $drop] == 0} {
        error "cc: no wire of $top_net leaves the groups"
    }
    set drop [lsort -real $drop]
    set drop_y [lindex $drop end]
    rect metal3 $tx1 [expr {[lindex $drop 0] - $bus_half}] $tx2 [expr {$drop_y + 1.5}]
    square via3 $strap_x [expr {$drop_y + 1.0}] 0.6
    set strap_low [expr {$drop_y + 0.5}]
    set strap_high [expr {$drop_y + 1.5}]
    for {set row 0} {$row < $array_rows} {incr row} {
        set centre [expr {$array_y + $row * $pitch + $side / 2.0}]
        set low [expr {$centre - $mim_strap / 2.0}]
        set high [expr {$centre + $mim_strap / 2.0}]
        rect metal4 [expr {$strap_x - $mim_strap / 2.0}] $low \
            [expr {$array_x + ($columns - 1) * $pitch + $side - 0.3}] $high
        set strap_low [expr {min($strap_low, $low)}]
        set strap_high [expr {max($strap_high, $high)}]
    }
    rect metal4 [expr {$strap_x - $mim_strap / 2.0}] $strap_low [expr {$strap_x + $mim_strap / 2.0}] $strap_high
    net_label $top_net metal4 [expr {$strap_x - 0.5}] [expr {$drop_y + 0.5}] \
        [expr {$strap_x + 0.5}] [expr {$drop_y + 1.5}] 0

    # WIRES AND TRUNKS
    dict set span $bottom_net [list $plate_low [expr {$plate_low + $pitch}]]
    foreach wire $wires {
        lassign $wire net y
        lassign [dict get $lane $net] x1 x2
        lassign [wire_span $wire $lane] low high
        rect metal2 $low [expr {$y - $bus_half}] $high [expr {$y + $bus_half}]
        if {$net eq $top_net} {
            square via2 [expr {($x1 + $x2) / 2.0}] $y 0.5
            continue
        }
        rect via2 [expr {$x1 + 0.1}] [expr {$y - $bus_half + 0.05}] \
            [expr {$x2 - 0.1}] [expr {$y + $bus_half - 0.05}]
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
        } else {
            dict set span $net [list $y $y]
        }
    }
    set ports [dict get $sizes ports]
    dict for {net extent} $span {
        lassign $extent low high
        lassign [dict get $lane $net] x1 x2
        set trunk [list $x1 [expr {$low - 0.5}] $x2 [expr {$high + 0.5}]]
        rect metal3 {*}$trunk
        set position [lsearch -exact $ports $net]
        net_label $net metal3 {*}$trunk [expr {$position + 1}]
    }
    foreach port $ports {
        if {![dict exists $span $port]} {
            error "port $port: no wire reaches it"
        }
    }

    # Magic's box leaves out the implants that the GDS writer grows
    # around the diffusion, some 0.2 um at the block's edges.
    box values 0 0 0 0
    select top cell
    lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    puts [format "tile: %s is %.1f by %.1f um, %.0f um2, sides %.2f to 1" $name $width $height \
        [expr {$width * $height}] [expr {max($width, $height) / min($width, $height)}]]

    set back [pwd]
    cd $out
    select top cell
    save $name
    gds write $name
    cd $back
}

# BUILD

# Magic stays at its prompt after a script error, so every error leaves
# through exit with a message.
if {[catch {
    set out [file normalize $env(LAYOUT_OUT)]
    block $env(LAYOUT_SIZES)
} message]} {
    puts stderr "tile: $message"
    exit 1
}
quit -noprompt
