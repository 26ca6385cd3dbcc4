#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib nialsizer files.tcl]

set xschem_version "xschem version=3.4.7 file_version=1.2"

# Each port of the block, its direction as xschem's pins give it, and its
# place on the symbol, with the end of its stub on the triangle and its
# name's corner and flip
set port_places {
    VDD   {direction inout pin {0 -120} stub {0 -50} name {-5 -100 1}}
    VSS   {direction inout pin {0 120} stub {0 50} name {-5 90 1}}
    INP   {direction in pin {-100 -20} stub {-80 -20} name {-75 -26 0}}
    INN   {direction in pin {-100 20} stub {-80 20} name {-75 14 0}}
    OUT   {direction out pin {100 0} stub {80 0} name {82 -16 0}}
    IBIAS {direction in pin {-100 60} stub {-80 60} name {-75 54 0}}
}

# SIZES FILE

proc need {values key what} {
    if {[catch {dict exists $values $key} present] || !$present} {
        error "$what has no $key"
    }
    return [dict get $values $key]
}

proc name_check {name what} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$what '$name' is not a letter followed by letters, digits and underscores"
    }
}

proc number_check {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what '$value' is not a number above zero"
    }
}

proc count_check {value what least} {
    if {![string is integer -strict $value] || $value < $least} {
        error "$what '$value' is not a whole count of $least or more"
    }
}

# The file is read line by line as data, never evaluated, so a line that
# is not one key and one value fails with its number.
proc read_sizes {path} {
    set shown [named $path]
    if {![file isfile $path] || ![file readable $path]} {
        error "sizes file $shown can't be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set sizes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![info complete $line] || [catch {llength $line} words] || $words != 2} {
            error "sizes file $shown, line $number is not a key and its value"
        }
        lassign $line key value
        if {[dict exists $sizes $key]} {
            error "sizes file $shown, line $number gives $key a second time"
        }
        dict set sizes $key $value
    }

    foreach key {block ports finger devices groups cc} {
        need $sizes $key "sizes file $shown"
    }
    check_sizes $sizes
    return $sizes
}

proc check_sizes {sizes} {
    global port_places
    name_check [dict get $sizes block] block

    set ports [dict get $sizes ports]
    foreach port $ports {
        if {![dict exists $port_places $port]} {
            error "port '$port' is none of [join [dict keys $port_places] {, }]"
        }
    }
    foreach port [dict keys $port_places] {
        if {[llength [lsearch -all -exact $ports $port]] != 1} {
            error "ports must hold $port once"
        }
    }

    set finger [dict get $sizes finger]
    foreach key {w nf ad as pd ps} {
        number_check [need $finger $key finger] "finger $key"
    }

    set devices [dict get $sizes devices]
    if {[catch {dict size $devices}] || [dict size $devices] == 0} {
        error "devices is not a list of devices and their values"
    }
    dict for {device values} $devices {
        name_check $device device
        foreach key {type role l fingers nets} {
            need $values $key "device $device"
        }
        name_check [dict get $values role] "device $device role"
        type_check [dict get $values type] "device $device"
        number_check [dict get $values l] "device $device l"
        count_check [dict get $values fingers] "device $device fingers" 1
        if {[llength [dict get $values nets]] != 4} {
            error "device $device: nets are not drain, gate, source and body"
        }
        foreach net [dict get $values nets] {
            name_check $net "device $device net"
        }
    }

    set groups [dict get $sizes groups]
    if {[catch {dict size $groups}]} {
        error "groups is not a list of groups and their values"
    }
    dict for {group values} $groups {
        name_check $group group
        foreach key {devices type l dummies} {
            need $values $key "group $group"
        }
        foreach device [dict get $values devices] {
            if {![dict exists $devices $device]} {
                error "group $group holds $device, which is no device"
            }
        }
        type_check [dict get $values type] "group $group"
        number_check [dict get $values l] "group $group l"
        count_check [dict get $values dummies] "group $group dummies" 0
        if {[dict get $values dummies] > 0} {
            name_check [need $values dummy_net "group $group"] "group $group dummy_net"
        }
    }

    set cc [dict get $sizes cc]
    foreach key {units w l top bottom} {
        need $cc $key cc
    }
    count_check [dict get $cc units] "cc units" 1
    number_check [dict get $cc w] "cc w"
    number_check [dict get $cc l] "cc l"
    name_check [dict get $cc top] "cc top"
    name_check [dict get $cc bottom] "cc bottom"
}

proc type_check {type what} {
    if {$type ni {nfet pfet}} {
        error "$what: type '$type' is neither nfet nor pfet"
    }
}

# A path in the project named from its root, any other path whole
proc named {path} {
    global root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $full
}

# SYMBOL

proc symbol {sizes note} {
    global xschem_version port_places
    set lines [list "v {$xschem_version" "* $note" "}" "G {}"]
    lappend lines "K {type=subcircuit" {format="@name @pinlist @symname"} {template="name=x1"} "}"
    lappend lines "V {}" "S {}" "E {}"

    # Triangle
    lappend lines "L 4 -80 -100 -80 100 {}" "L 4 -80 -100 80 0 {}" "L 4 -80 100 80 0 {}"

    # Pins in the order of the ports
    foreach port [dict get $sizes ports] {
        set place [dict get $port_places $port]
        lassign [dict get $place pin] x y
        lassign [dict get $place stub] sx sy
        lassign [dict get $place name] nx ny flip
        lappend lines "L 4 $x $y $sx $sy {}"
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]\
            {name=$port dir=[dict get $place direction]}"
        lappend lines "T {$port} $nx $ny 0 $flip 0.2 0.2 {}"
    }

    # Signs of the inputs
    lappend lines "T {+} -40 -31 0 0 0.3 0.3 {}" "T {-} -40 9 0 0 0.3 0.3 {}"
    lappend lines "T {@symname} -30 -8 0 0 0.25 0.25 {}" "T {@name} 5 -100 0 0 0.2 0.2 {}"
    return "[join $lines \n]\n"
}

# SCHEMATIC

# Pin offsets of the kit's symbols from their origin. The pfet has its
# drain below and its source above.
set terminals {
    nfet {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    pfet {D {20 30} G {-20 0} S {20 -30} B {20 0}}
}

# Each terminal's wire runs clear of the symbol's own texts, which stand
# to the right of the body, and ends on a label of its net.
proc terminal {x y offset stretch net} {
    global label_index
    lassign $offset dx dy
    lassign $stretch ex ey
    set x1 [expr {$x + $dx}]
    set y1 [expr {$y + $dy}]
    set x2 [expr {$x1 + $ex}]
    set y2 [expr {$y1 + $ey}]
    set flip [expr {$ex < 0 ? 0 : 1}]
    incr label_index
    return [list "N $x1 $y1 $x2 $y2 {lab=$net}" \
        "C {lab_pin.sym} $x2 $y2 0 $flip {name=l$label_index sig_type=std_logic lab=$net}"]
}

# One instance stands for count fingers, as a bus-style array that
# xschem writes as count separate instances.
proc instance_name {name count} {
    if {$count == 1} {
        return $name
    }
    return "$name\[[expr {$count - 1}]:0\]"
}

proc transistor {x y name count type l nets finger caption} {
    global terminals
    lassign $nets drain gate source body
    set lines [list "T {$caption} [expr {$x - 60}] [expr {$y - 110}] 0 0 0.3 0.3 {}"]
    lappend lines "C {sky130_fd_pr/${type}_g5v0d10v5.sym} $x $y 0 0 {name=[instance_name $name $count]"
    lappend lines "L=[format %g $l]" "W=[format %g [dict get $finger w]]" "nf=[format %g [dict get $finger nf]]"
    lappend lines "ad=[format %g [dict get $finger ad]] as=[format %g [dict get $finger as]]"
    lappend lines "pd=[format %g [dict get $finger pd]] ps=[format %g [dict get $finger ps]]"
    lappend lines "mult=1" "model=${type}_g5v0d10v5" "spiceprefix=X" "}"
    set pins [dict get $terminals $type]
    set vertical [expr {$type eq "nfet" ? -30 : 30}]
    lappend lines {*}[terminal $x $y [dict get $pins D] [list 0 $vertical] $drain]
    lappend lines {*}[terminal $x $y [dict get $pins S] [list 0 [expr {-$vertical}]] $source]
    lappend lines {*}[terminal $x $y [dict get $pins G] {-40 0} $gate]
    lappend lines {*}[terminal $x $y [dict get $pins B] {180 0} $body]
    return $lines
}

proc capacitor {x y name count cc caption} {
    set lines [list "T {$caption} [expr {$x - 60}] [expr {$y - 110}] 0 0 0.3 0.3 {}"]
    lappend lines "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=[instance_name $name $count]"
    lappend lines "model=cap_mim_m3_1" "W=[format %g [dict get $cc w]]" "L=[format %g [dict get $cc l]]"
    lappend lines "MF=1" "spiceprefix=X" "}"
    lappend lines {*}[terminal $x $y {0 -30} {0 -30} [dict get $cc top]]
    lappend lines {*}[terminal $x $y {0 30} {0 30} [dict get $cc bottom]]
    return $lines
}

# The devices in the order of the sizes, then one dummy set for each
# group, then Cc, four to a row of the grid
proc schematic {sizes note} {
    global xschem_version port_places label_index
    set label_index 0
    set lines [list "v {$xschem_version" "* $note" "}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {[dict get $sizes block]} 0 -320 0 0 0.8 0.8 {}" "T {$note} 0 -260 0 0 0.4 0.4 {}"

    # Ports
    set y -300
    set index 0
    foreach port [dict get $sizes ports] {
        incr index
        set symbol [dict get {in ipin out opin inout iopin} [dict get $port_places $port direction]]
        lappend lines "C {$symbol.sym} -300 $y 0 0 {name=p$index lab=$port}"
        incr y 40
    }

    # Devices
    set finger [dict get $sizes finger]
    set cell 0
    dict for {device values} [dict get $sizes devices] {
        lassign [grid $cell] x y
        set count [dict get $values fingers]
        set caption "$device, [dict get $values role], $count [expr {$count == 1 ? "finger" : "fingers"}]"
        lappend lines {*}[transistor $x $y $device $count [dict get $values type] [dict get $values l] \
            [dict get $values nets] $finger $caption]
        incr cell
    }

    # Dummies
    dict for {group values} [dict get $sizes groups] {
        set count [dict get $values dummies]
        if {$count == 0} continue
        lassign [grid $cell] x y
        set net [dict get $values dummy_net]
        set caption "dummies of $group, $count on $net"
        lappend lines {*}[transistor $x $y DUMMY_[string toupper $group] $count [dict get $values type] \
            [dict get $values l] [list $net $net $net $net] $finger $caption]
        incr cell
    }

    # Miller capacitor
    set cc [dict get $sizes cc]
    lassign [grid $cell] x y
    set count [dict get $cc units]
    lappend lines {*}[capacitor $x $y CC $count $cc "CC, $count MIM units"]
    return "[join $lines \n]\n"
}

proc grid {cell} {
    return [list [expr {($cell % 4) * 500}] [expr {($cell / 4) * 320}]]
}

# MAIN

proc main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh xschem/draw.tcl SIZES FOLDER"
    }
    lassign $arguments sizes_path folder
    set sizes [read_sizes $sizes_path]
    set shown [named $sizes_path]
    if {[regexp {[{}\\]} $shown]} {
        error "sizes path $shown holds a brace or a backslash, which xschem's files can't carry"
    }
    set note "Generated by xschem/draw.tcl from $shown, not drawn by hand"
    file mkdir $folder
    set block [dict get $sizes block]
    ::nialsizer::replace_all [list \
        [file join $folder $block.sym] [symbol $sizes $note] \
        [file join $folder $block.sch] [schematic $sizes $note]]
}

if {[catch {main $argv} message]} {
    puts stderr "draw: $message"
    exit 1
}
