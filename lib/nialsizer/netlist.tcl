namespace eval ::nialsizer::netlist {
    variable ports {VDD VSS INP INN OUT IBIAS}

    # Groups as the layout draws them, with the net that their dummies sit
    # on. The pair's dummies share its well on TAIL, and MR's its isolated
    # p-well on NODE1. Every row ends on a dummy at both sides.
    variable groups {
        pair    {devices {M1 M2} role input  type pfet rows 2 dummy_net TAIL}
        load    {devices {M3 M4} role load   type nfet rows 1 dummy_net VSS}
        sources {devices {M5 M7 M8} role source type pfet dummy_net VDD}
        cs      {devices {M6}    role cs     type nfet dummy_net VSS}
    }

    # Fingers of one row
    variable longest_row 64

    # The layout's pitch, from which the fold rule estimates the block
    # before the tiler draws it. A finger takes l + 1 um of its row and a
    # row 7.6 um, with a tap strip of 2.4 um after every third. Rings add
    # about 1.5 um on each side of a group and 5 um around MR's isolated
    # well, the channel takes about 26 um and a Cc unit 1.5 um more than
    # its side. These follow layout/tile.tcl by hand, so a unit test holds
    # the block that the tiler draws from the sizes within 2 to 1.
    variable finger_gap 1.0
    variable row_pitch 7.6
    variable strip 2.4
    variable ring_margin 1.5
    variable isolated_margin 5.0
    variable group_gap 3.0
    variable channel 26.0
    variable mim_margin 1.5

    # The tiler's floorplan. The input side begins level with the Cc
    # array, its first group beside the array alone. cs stands below the
    # array and the sources above it, on the output side.
    variable input_side {resistor load pair}
    variable below_array cs
    variable above_array sources

    variable mim {w 10 l 10 top NZ bottom OUT}

    # Benches written per block from benches/ of the project
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable benches {loop slew supply}
}

# SIZES FOR THE LAYOUT

# The dict that the layout and the netlist are both written from
proc ::nialsizer::netlist::sizes {design result generator} {
    variable ports
    variable groups
    variable mim
    set sizes [dict get $result sizes]
    set mirror [expr {[dict get $design input] eq "nmos" ? {nfet pfet pfet nfet VDD VSS VSS VDD} : {}}]
    set devices {}
    dict for {name place} [::nialsizer::method::topology] {
        set role [dict get $place role]
        if {$name eq "MR"} {
            set l [dict get $sizes resistor l]
            set fingers [dict get $sizes resistor fingers]
        } else {
            set l [dict get $sizes lengths [::nialsizer::method::length_role $role]]
            set fingers [dict get $sizes fingers $name]
        }
        # MR stays an nfet on VDD in either polarity.
        set map [expr {$name eq "MR" ? {} : $mirror}]
        dict set devices $name [dict create type [string map $map [dict get $place type]] role $role \
            l $l fingers $fingers nets [string map $map [dict get $place nets]]]
    }
    set layout_groups {}
    set rows [fold $devices [dict merge $groups {resistor {devices MR rows 1 well isolated}}] \
        [dict get $sizes cc units]]
    dict for {group values} $groups {
        set count [dict get $rows $group]
        dict set layout_groups $group [dict create devices [dict get $values devices] \
            type [string map $mirror [dict get $values type]] l [dict get $sizes lengths [dict get $values role]] \
            rows $count dummies [expr {2 * $count}] dummy_net [string map $mirror [dict get $values dummy_net]]]
    }
    dict set layout_groups resistor [dict create devices MR type nfet l [dict get $sizes resistor l] rows 1 \
        dummies 2 dummy_net NODE1 well isolated]
    return [dict create block [dict get $design block] generator $generator ports $ports \
        finger $::nialsizer::kit::finger devices $devices groups $layout_groups \
        cc [dict merge [dict create units [dict get $sizes cc units]] $mim]]
}

proc ::nialsizer::netlist::row_count {devices group} {
    variable longest_row
    if {[dict exists $group rows]} {
        return [dict get $group rows]
    }
    set fingers [group_fingers $devices $group]
    return [expr {($fingers + $longest_row - 1) / $longest_row}]
}

proc ::nialsizer::netlist::group_fingers {devices group} {
    set fingers 0
    foreach name [dict get $group devices] {
        if {![dict exists $devices $name fingers]} {
            error "$name: no finger count"
        }
        set count [dict get $devices $name fingers]
        if {![string is integer -strict $count] || $count < 1} {
            error "$name: fingers '$count' is not a whole number above zero"
        }
        incr fingers $count
    }
    return $fingers
}

# FOLDING

# Each group's rows, row_count's or more. While the block would be more
# than twice as wide as it is high, its widest group takes one more row,
# unless its pattern fixes its rows or each of its fingers has a row.
proc ::nialsizer::netlist::fold {devices groups units} {
    set rows {}
    dict for {group values} $groups {
        dict set rows $group [row_count $devices $values]
    }
    while 1 {
        lassign [block_sides $devices $groups $rows $units] width height
        if {$width <= 2 * $height} {
            return $rows
        }
        set widest ""
        set most 0.0
        dict for {group values} $groups {
            set group_width [lindex [footprint $devices $values [dict get $rows $group]] 0]
            if {$group_width > $most} {
                set widest $group
                set most $group_width
            }
        }
        set values [dict get $groups $widest]
        if {[dict exists $values rows] || [dict get $rows $widest] >= [group_fingers $devices $values]} {
            return $rows
        }
        dict incr rows $widest
    }
}

# Width and height of a group out to its rings, in um. Every row has a
# dummy at each end.
proc ::nialsizer::netlist::footprint {devices group rows} {
    variable finger_gap
    variable row_pitch
    variable strip
    variable ring_margin
    variable isolated_margin
    set fingers [group_fingers $devices $group]
    set l [dict get $devices [lindex [dict get $group devices] 0] l]
    set cells [expr {($fingers + $rows - 1) / $rows + 2}]
    set margin [expr {[dict exists $group well] ? $isolated_margin : $ring_margin}]
    return [list [expr {$cells * ($l + $finger_gap) + 2 * $margin}] \
        [expr {$rows * $row_pitch + ($rows - 1) / 3 * $strip + 2 * $margin}]]
}

# Width and height of the block, in um, as the tiler would place the
# groups at these rows
proc ::nialsizer::netlist::block_sides {devices groups rows units} {
    variable group_gap
    variable channel
    variable mim
    variable mim_margin
    variable input_side
    variable below_array
    variable above_array
    dict for {group values} $groups {
        dict set sides $group [footprint $devices $values [dict get $rows $group]]
    }

    set input_width 0.0
    set input_height [expr {-$group_gap}]
    foreach group $input_side {
        lassign [dict get $sides $group] width height
        set input_width [expr {max($input_width, $width)}]
        set input_height [expr {$input_height + $height + $group_gap}]
    }

    # The array takes as many columns as the output side's widest group
    # holds, and no more than its rows need.
    lassign [dict get $sides $below_array] below_width below_height
    lassign [dict get $sides $above_array] above_width above_height
    set output_width [expr {max($below_width, $above_width)}]
    set pitch [expr {[dict get $mim w] + $mim_margin}]
    set columns [expr {min($units, max(1, int($output_width / $pitch)))}]
    set array_rows [expr {($units + $columns - 1) / $columns}]
    set columns [expr {($units + $array_rows - 1) / $array_rows}]

    set beside [lindex [dict get $sides [lindex $input_side 0]] 1]
    set level [expr {$below_height + $group_gap}]
    set output_height [expr {$level + max($array_rows * $pitch, $beside) + $group_gap + $above_height}]
    return [list [expr {$input_width + $channel + max($output_width, $columns * $pitch)}] \
        [expr {max($output_height, $level + $input_height)}]]
}

proc ::nialsizer::netlist::sizes_text {sizes} {
    set lines {}
    dict for {key value} $sizes {
        lappend lines [list $key $value]
    }
    return "[join $lines \n]\n"
}

# The files of a sizing that the benches simulate, by their paths in the
# block's folder. The netlist comes last, since make takes it for the
# whole set.
proc ::nialsizer::netlist::files {design sizes generator} {
    variable root
    variable benches
    set block [dict get $design block]
    set files [list sizes.tcl [sizes_text $sizes] design.spice [parameters $design $generator]]
    foreach name $benches {
        lappend files [file join benches $name.sp] [bench [file join $root benches $name.sp] $block $generator]
    }
    lappend files $block.spice [spice $sizes]
    return $files
}

# NETLIST

# Each finger is its own instance with nf 1 and the unit cell's junctions,
# as the layout extracts, and each MIM unit is its own instance, because
# the kit's capacitor ignores mult=.
proc ::nialsizer::netlist::spice {sizes} {
    set block [dict get $sizes block]
    set lines [list "* $block, two-stage Miller op-amp"]
    lappend lines "* Generated by [dict get $sizes generator], do not edit"
    lappend lines ""
    lappend lines ".subckt $block [join [dict get $sizes ports]]"
    set captions {
        M1 {M1, INPUT ON INN} M2 {M2, INPUT ON INP} M3 {M3, MIRROR DIODE} M4 {M4, MIRROR OUTPUT}
        M5 {M5, TAIL SOURCE} M6 {M6, SECOND STAGE} M7 {M7, OUTPUT SOURCE} M8 {M8, BIAS DIODE}
        MR {MR, NULLING RESISTOR IN ITS ISOLATED P-WELL}
    }
    dict for {name device} [dict get $sizes devices] {
        lappend lines "" "* [dict get $captions $name]"
        set model [::nialsizer::kit::model [dict get $device type]]
        for {set index 1} {$index <= [dict get $device fingers]} {incr index} {
            lappend lines "X${name}_$index [join [dict get $device nets]] $model [finger [dict get $device l]]"
        }
    }
    lappend lines "" "* DUMMIES"
    dict for {group values} [dict get $sizes groups] {
        if {[dict get $values dummies] == 0} continue
        set model [::nialsizer::kit::model [dict get $values type]]
        set net [dict get $values dummy_net]
        for {set index 1} {$index <= [dict get $values dummies]} {incr index} {
            lappend lines "XDUMMY_[string toupper $group]_$index $net $net $net $net $model [finger [dict get $values l]]"
        }
    }
    set cc [dict get $sizes cc]
    lappend lines "" "* CC, TOP PLATE ON NZ"
    for {set index 1} {$index <= [dict get $cc units]} {incr index} {
        lappend lines "XCC_$index [dict get $cc top] [dict get $cc bottom] sky130_fd_pr__cap_mim_m3_1 w=[dict get $cc w] l=[dict get $cc l]"
    }
    lappend lines "" ".ends $block"
    return "[join $lines \n]\n"
}

proc ::nialsizer::netlist::finger {l} {
    return [::nialsizer::kit::finger_parameters [format %g $l]]
}

# BENCH PARAMETERS

# The design's values that every bench takes, so that they are written
# once, in the design file
proc ::nialsizer::netlist::parameters {design generator} {
    lassign [dict get $design input_range] low high
    set lines [list "* [dict get $design block] bench parameters from the design file" \
        "* Generated by $generator, do not edit" \
        [format ".param vcm=%g ibias=%g vlow=%g vhigh=%g" [dict get $design vcm] [dict get $design ibias] $low $high]]
    return "[join $lines \n]\n"
}

# BENCHES

# The sign-off finds the cell in a bench only under its own name, so each
# bench is written for the block from its template in benches/.
proc ::nialsizer::netlist::bench {template block generator} {
    variable root
    if {![file readable $template]} {
        error "no bench template $template"
    }
    set channel [open $template]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set found [lsearch -all -regexp $lines {^xdut }]
    if {[llength $found] != 1} {
        error "$template holds [llength $found] lines beginning xdut, not one"
    }
    set index [lindex $found 0]
    if {![regexp {^(xdut\s.*\s)BLOCK\s*$} [lindex $lines $index] -> head]} {
        error "$template: its xdut line does not end on the subcircuit BLOCK"
    }

    set source [file normalize $template]
    if {[string first $root/ $source] == 0} {
        set source [string range $source [string length $root/] end]
    }
    set lines [lreplace $lines $index $index $head$block]
    set title "$block [lindex $lines 0]"
    return "[join [list $title "* Generated by $generator from $source, do not edit" {*}[lrange $lines 1 end]] \n]\n"
}

proc ::nialsizer::netlist::write_benches {folder block generator} {
    variable root
    variable benches
    file mkdir $folder
    set files {}
    foreach name $benches {
        lappend files [file join $folder $name.sp] [bench [file join $root benches $name.sp] $block $generator]
    }
    ::nialsizer::replace_all $files
}
