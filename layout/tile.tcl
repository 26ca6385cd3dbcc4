set here [file dirname [file normalize [info script]]]
source [file join $here pattern.tcl]

addpath [file join $here cells]
units internal
snap internal

# DRAWING HELPERS

# Magic's internal unit is 5 nm with magscale 1 2.
proc internal {microns} {
    return [expr {round($microns * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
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
    box values 0 0 0 0
    getcell $cell child 0 0 parent [internal $x] [internal $y]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name c $layer
    port make $index
}

# Via regions hold the cut and its metal enclosure, as Magic draws them.
proc via1 {x y} { square via1 $x $y 0.26 }
proc via2 {x y} { square via2 $x $y 0.28 }

# DEVICE GEOMETRY

# Offsets inside a unit cell, in um from its diffusion corner.
set unit(pfet) {finger pfet_finger_w5_l1 dummy pfet_dummy_w5_l1 pitch 2.0 gate 0.80 source 0.145 drain 1.455}
set unit(nfet) {finger nfet_finger_w5_l2 dummy nfet_dummy_w5_l2 pitch 3.0 gate 1.30 source 0.145 drain 2.455}

# Buses on metal2, by slot, in um above the row's diffusion edge.
# Slots 0 to 2 lie over the 5 um diffusion, gate slots above the gate pads.
set bus_slot {0 {0.30 0.90} 1 {2.20 2.80} 2 {4.10 4.70}}
set gate_slot {0 {5.95 6.45} 1 {6.75 7.25}}
set gate_pad_bottom 5.25
set row_pitch 7.6
set bus_reach -0.1
set strap_width 0.6
set strap_space 0.6
set ring_width 0.41
set ring_clear 1.0

proc slot_centre {slots slot y0} {
    lassign [dict get $slots $slot] low high
    return [expr {$y0 + ($low + $high) / 2.0}]
}

# Top of a row's highest gate bus, where its gate stubs end too.
proc row_top {y0} {
    global gate_slot gate_slot_of
    set top $y0
    foreach slot [dict values $gate_slot_of] {
        set top [expr {max($top, $y0 + [lindex [dict get $gate_slot $slot] 1])}]
    }
    return $top
}

# ROW OF FINGERS

# roles gives A and B their gate and drain nets. Every source and every
# dummy sits on source_net.
proc row {type y0 letters roles source_net} {
    global unit bus_slot gate_slot slot_of gate_slot_of gate_pad_bottom
    set u $unit($type)
    set pitch [dict get $u pitch]
    set x 0.0
    set source_y [slot_centre $bus_slot [dict get $slot_of $source_net] $y0]
    foreach letter $letters {
        via1 [expr {$x + [dict get $u source]}] $source_y
        if {$letter eq "D"} {
            place [dict get $u dummy] $x $y0
        } else {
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

# BUSES AND STRAPS

# Each net's buses run from the left of the rows to its own metal3 strap
# on the right, where via2 joins them.
proc straps {x0 rows nets} {
    global bus_slot gate_slot slot_of gate_slot_of bus_reach strap_width strap_space
    set x [expr {$x0 + $strap_space}]
    foreach net $nets {
        set ys {}
        foreach y0 $rows {
            if {[dict exists $slot_of $net]} {
                lappend ys [slot_centre $bus_slot [dict get $slot_of $net] $y0]
            }
            if {[dict exists $gate_slot_of $net]} {
                lappend ys [slot_centre $gate_slot [dict get $gate_slot_of $net] $y0]
            }
        }
        set right [expr {$x + $strap_width}]
        set centre [expr {$x + $strap_width / 2.0}]
        foreach y $ys {
            rect metal2 $bus_reach [expr {$y - 0.3}] $right [expr {$y + 0.3}]
            via2 $centre $y
        }
        set ys [lsort -real $ys]
        set box [list $x [expr {[lindex $ys 0] - 0.3}] $right [expr {[lindex $ys end] + 0.3}]]
        rect metal3 {*}$box
        dict set strap_box $net $box
        set x [expr {$right + $strap_space}]
    }
    return [list $x $strap_box]
}

# GUARD RINGS

# A closed tap ring with a contact frame down its middle, local
# interconnect and metal1 over its whole width. x1 y1 x2 y2 is the inner edge.
proc tap_ring {tap contact x1 y1 x2 y2} {
    global ring_width
    set ox1 [expr {$x1 - $ring_width}]
    set oy1 [expr {$y1 - $ring_width}]
    set ox2 [expr {$x2 + $ring_width}]
    set oy2 [expr {$y2 + $ring_width}]
    set inset 0.12
    frame $tap $ox1 $oy1 $ox2 $oy2 $ring_width
    frame $contact [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] \
        [expr {$ox2 - $inset}] [expr {$oy2 - $inset}] 0.17
    frame locali $ox1 $oy1 $ox2 $oy2 $ring_width
    frame viali [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] \
        [expr {$ox2 - $inset}] [expr {$oy2 - $inset}] 0.17
    frame metal1 $ox1 $oy1 $ox2 $oy2 $ring_width
    return [list $ox1 $oy1 $ox2 $oy2]
}

# SOURCE BUS TO RING
proc tie_to_ring {y0 net ring_outer_x x_end} {
    global bus_slot slot_of ring_width
    set y [slot_centre $bus_slot [dict get $slot_of $net] $y0]
    rect metal2 $ring_outer_x [expr {$y - 0.3}] $x_end [expr {$y + 0.3}]
    via1 [expr {$ring_outer_x + $ring_width / 2.0}] $y
}

proc finish {name} {
    global out
    set back [pwd]
    cd $out
    select top cell
    save $name
    gds write $name
    cd $back
}

# INPUT PAIR

# A is M1 (gate INN, drain MIRROR), B is M2 (gate INP, drain NODE1). The
# pair's n-well is its own, tied to TAIL through the n-tap ring, so the
# dummies sit on TAIL too.
proc opamp10_pair {fingers} {
    global row_pitch ring_clear slot_of gate_slot_of ring_width
    cellname create opamp10_pair
    load opamp10_pair

    set slot_of {TAIL 0 MIRROR 1 NODE1 2}
    set gate_slot_of {INN 0 INP 1}
    set roles {A {INN MIRROR} B {INP NODE1}}
    lassign [pattern::pair_rows $fingers] top bottom

    set right [row pfet 0.0 $bottom $roles TAIL]
    row pfet $row_pitch $top $roles TAIL
    lassign [straps $right [list 0.0 $row_pitch] {TAIL MIRROR NODE1 INN INP}] right strap_box

    set x1 [expr {-$ring_clear}]
    set y1 [expr {-$ring_clear}]
    set x2 [expr {$right + $ring_clear - 0.6}]
    set y2 [expr {[row_top $row_pitch] + $ring_clear}]
    lassign [tap_ring mvnsd mvnsc $x1 $y1 $x2 $y2] nx1 ny1 nx2 ny2
    tie_to_ring 0.0 TAIL $nx1 0.0
    tie_to_ring $row_pitch TAIL $nx1 0.0

    set well 0.33
    rect nwell [expr {$nx1 - $well}] [expr {$ny1 - $well}] [expr {$nx2 + $well}] [expr {$ny2 + $well}]

    set gap 0.80
    lassign [tap_ring mvpsd mvpsc [expr {$nx1 - $gap}] [expr {$ny1 - $gap}] \
        [expr {$nx2 + $gap}] [expr {$ny2 + $gap}]] px1 py1 px2 py2

    set index 1
    foreach net {INP INN MIRROR NODE1 TAIL} {
        port_label $net metal3 {*}[dict get $strap_box $net] $index
        incr index
    }
    port_label VSS metal1 $px1 $py1 $px2 [expr {$py1 + $ring_width}] $index
    finish opamp10_pair
}

# MIRROR LOAD

# A is M3, the diode, and B is M4, both with their gates on MIRROR.
proc opamp10_load {fingers} {
    global ring_clear slot_of gate_slot_of ring_width
    cellname create opamp10_load
    load opamp10_load

    set slot_of {VSS 0 MIRROR 1 NODE1 2}
    set gate_slot_of {MIRROR 0}
    set roles {A {MIRROR MIRROR} B {MIRROR NODE1}}

    set right [row nfet 0.0 [pattern::load_row $fingers] $roles VSS]
    set row_end $right
    lassign [straps $right {0.0} {MIRROR NODE1}] right strap_box

    set x1 [expr {-$ring_clear}]
    set y1 [expr {-$ring_clear}]
    set x2 [expr {$right + $ring_clear - 0.6}]
    set y2 [expr {[row_top 0.0] + $ring_clear}]
    lassign [tap_ring mvpsd mvpsc $x1 $y1 $x2 $y2] px1 py1 px2 py2
    tie_to_ring 0.0 VSS $px1 $row_end

    set index 1
    foreach net {MIRROR NODE1} {
        port_label $net metal3 {*}[dict get $strap_box $net] $index
        incr index
    }
    port_label VSS metal1 $px1 $py1 $px2 [expr {$py1 + $ring_width}] $index
    finish opamp10_load
}

# BUILD

# Magic stays at its prompt after a script error, so every error leaves
# through exit with a message.
if {[catch {
    set out [file normalize $env(LAYOUT_OUT)]
    opamp10_pair $env(PAIR_FINGERS)
    opamp10_load $env(LOAD_FINGERS)
} message]} {
    puts stderr "tile: $message"
    exit 1
}
quit -noprompt
