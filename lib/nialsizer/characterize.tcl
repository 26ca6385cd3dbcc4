namespace eval ::nialsizer::characterize {
    # THE GRID
    variable lengths {0.5 0.6 0.8 1 1.5 2 3 4}
    variable vgs_stop 3.7
    variable vgs_step 0.02
    # The planes of 25 and 50 mV reach a device that the input range
    # pushes into triode, such as M1 with the input at its low end.
    variable vds_planes {0.025 0.05 0.1 0.2 0.3 0.45 0.6 0.8 1.0 1.3 1.6 2.0 2.5 3.0 3.7}
    variable vsb_planes {nfet {0 0.2 0.4 0.6 0.8 1.0 1.2} pfet {0}}
    variable triode_vds 0.01

    # Each VDS plane is swept again this far below and above it, for the
    # drain conductance that the terminals see.
    variable terminal_step 0.005

    # What the model's id, gm and gds leave out of the drain's current
    variable terminal_columns {isub ibd gbd}

    # Columns that ngspice saves for every point. cgg, cgs, cgd, cdd and
    # cdg are the intrinsic charge model's alone, so the overlaps cgdo and
    # cgso and the drain junction capbd are kept beside them.
    variable saved {id gm gds gmbs vth cgg cgs cgd cdd cdg vdsat capbd cgdo cgso}

    # The MIM unit whose capacitance gives the density
    variable mim_side 10
}

proc ::nialsizer::characterize::vgs_count {} {
    variable vgs_stop
    variable vgs_step
    return [expr {round($vgs_stop / $vgs_step) + 1}]
}

proc ::nialsizer::characterize::header {} {
    variable saved
    return [join [list l vsb vds vgs {*}$saved] \t]
}

# Instance name of a device at one length, such as xnfet_l0p5
proc ::nialsizer::characterize::instance {device l} {
    return x${device}_l[string map {. p} $l]
}

proc ::nialsizer::characterize::vector {device l column} {
    set model [::nialsizer::kit::model $device]
    return "@m.[instance $device $l].m$model\[$column\]"
}

# A device's part of the plane's own sweep, or the sweep a terminal step
# below or above it
proc ::nialsizer::characterize::sweep_file {vsb vds part} {
    return sweep_vsb${vsb}_vds${vds}_$part.txt
}

# Every VDS plane of the saturation grid and the triode plane, in sweep order
proc ::nialsizer::characterize::all_vds {} {
    variable triode_vds
    variable vds_planes
    return [list $triode_vds {*}$vds_planes]
}

# The lengths, planes and VGS points that the deck sweeps for one table
proc ::nialsizer::characterize::grid {device region} {
    variable lengths
    variable vsb_planes
    variable vds_planes
    variable triode_vds
    variable vgs_step
    switch -- $region {
        saturation { set vds $vds_planes }
        triode     { set vds [list $triode_vds] }
        default    { error "unknown table region '$region', expected saturation or triode" }
    }
    set vgs {}
    for {set row 0} {$row < [vgs_count]} {incr row} {
        lappend vgs [expr {$row * $vgs_step}]
    }
    return [dict create l $lengths vsb [dict get $vsb_planes $device] vds $vds vgs $vgs]
}

# DECK OF ONE PROCESS AND TEMPERATURE PAIR

# One process holds a finger of each device at each length. The nfets share
# gate, drain and body sources, and VSB is stepped with alter. Each pfet has
# its source and body on the swept node and its gate on ground, so that the
# same sweep gives VSG, and its drain sits VSD below the source. The pfets
# ride along in every sweep and are read from the VSB 0 sweeps only.
proc ::nialsizer::characterize::deck {process temperature {lengths {}}} {
    variable saved
    variable vgs_stop
    variable vgs_step
    variable vsb_planes
    variable terminal_step
    variable terminal_columns
    if {$lengths eq ""} {
        set lengths $::nialsizer::characterize::lengths
    }
    set lines [list "characterization of nfet and pfet at $process, $temperature C"]
    lappend lines ".lib \"[::nialsizer::kit::library]\" $process"
    lappend lines ".temp $temperature"
    lappend lines ""

    lappend lines "* NFET FINGERS"
    lappend lines "vgs sweep 0 0"
    lappend lines "vdn ndrain 0 0"
    lappend lines "vbn nbody 0 0"
    foreach l $lengths {
        lappend lines "[instance nfet $l] ndrain sweep 0 nbody [::nialsizer::kit::model nfet] [::nialsizer::kit::finger_parameters $l]"
    }
    lappend lines ""

    lappend lines "* PFET FINGERS"
    lappend lines "vdp pdrain sweep 0"
    foreach l $lengths {
        lappend lines "[instance pfet $l] pdrain 0 sweep sweep [::nialsizer::kit::model pfet] [::nialsizer::kit::finger_parameters $l]"
    }
    lappend lines ""

    lappend lines ".control"
    foreach device {nfet pfet} {
        set names($device) {}
        set excess($device) {}
        foreach l $lengths {
            set own {}
            foreach column [list {*}$saved {*}$terminal_columns] {
                lappend own [vector $device $l $column]
            }
            lappend lines "save [join $own]"
            lappend names($device) {*}$own
            lappend excess($device) [vector $device $l isub]
        }
    }
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    foreach vsb [dict get $vsb_planes nfet] {
        set devices [expr {$vsb in [dict get $vsb_planes pfet] ? {nfet pfet} : {nfet}}]
        lappend lines "alter vbn dc = -$vsb"
        foreach vds [all_vds] {
            foreach side {plane below above} offset [list 0 -$terminal_step $terminal_step] {
                set level [format %.6g [expr {$vds + $offset}]]
                lappend lines "alter vdn dc = $level"
                lappend lines "alter vdp dc = -$level"
                lappend lines "dc vgs 0 $vgs_stop $vgs_step"
                if {$side eq "plane"} {
                    foreach device $devices {
                        lappend lines "wrdata [sweep_file $vsb $vds $device] [join $names($device)]"
                    }
                } else {
                    set written {}
                    foreach device $devices {
                        lappend written {*}$excess($device)
                    }
                    lappend lines "wrdata [sweep_file $vsb $vds $side] [join $written]"
                }
                lappend lines "destroy all"
            }
        }
    }
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ONE FINGER AT ONE BIAS

# Sources and instance of a finger named xfingerSUFFIX at a fixed bias,
# with its source on ground. pfet voltages are given as the magnitudes
# VSG, VSD and VBS, as in the tables. A signal of gate or drain puts a
# unit AC source there.
proc ::nialsizer::characterize::biased_finger {suffix device l vgs vds vsb {signal ""}} {
    set model [::nialsizer::kit::model $device]
    set sign [expr {$device eq "nfet" ? 1 : -1}]
    set ac [dict create gate "" drain ""]
    if {$signal ne ""} {
        dict set ac $signal " ac 1"
    }
    return [list \
        "vgate$suffix gate$suffix 0 [expr {$sign * $vgs}][dict get $ac gate]" \
        "vdrain$suffix drain$suffix 0 [expr {$sign * $vds}][dict get $ac drain]" \
        "vbody$suffix body$suffix 0 [expr {-$sign * $vsb}]" \
        "xfinger$suffix drain$suffix gate$suffix 0 body$suffix $model [::nialsizer::kit::finger_parameters $l]"]
}

# TERMINAL VALUES AT FIXED BIASES

# Each bias of the list {device l vgs vds vsb} is held by two fingers, one
# with the signal on its drain and one on its gate, so that one AC run at
# 1 Hz gives the gds and gm that the terminals see at every bias at once.
# The operating point gives ID at the drain source. The model's own id, gm
# and gds are kept beside them. The kit's library section of the pair is
# read unless other model lines are given.
proc ::nialsizer::characterize::terminal_deck {title pair biases {models {}}} {
    lassign [::nialsizer::kit::parse_pair $pair] process temperature
    if {$models eq ""} {
        set models [list ".lib \"[::nialsizer::kit::library]\" $process"]
    }
    set lines [list $title {*}$models ".temp $temperature"]
    set saved {}
    set operating {}
    set signals {}
    set index 0
    foreach bias $biases {
        lassign $bias device l vgs vds vsb
        set model [::nialsizer::kit::model $device]
        foreach side {d g} signal {drain gate} {
            lappend lines {*}[biased_finger $index$side $device $l $vgs $vds $vsb $signal]
            lappend saved i(vdrain$index$side)
        }
        foreach column {id gm gds} {
            lappend saved "@m.xfinger${index}d.m$model\[$column\]"
            lappend operating "@m.xfinger${index}d.m$model\[$column\]"
        }
        lappend operating vdrain${index}d#branch
        lappend signals "let gds$index = abs(real(i(vdrain${index}d)))" "let gm$index = abs(real(i(vdrain${index}g)))"
        incr index
    }
    set names {}
    for {set i 0} {$i < $index} {incr i} {
        lappend names gds$i gm$i
    }
    lappend lines .control "save [join $saved]" "set wr_singlescale" "set wr_vecnames" \
        op "wrdata operating.txt [join $operating]" "ac lin 1 1 1" {*}$signals "wrdata signal.txt [join $names]" .endc .end
    return "[join $lines \n]\n"
}

# A list of dicts, one a bias, of the terminal id, gm and gds and of the
# model's own as model_id, model_gm and model_gds
proc ::nialsizer::characterize::read_terminal {folder biases} {
    set operating {}
    set names {}
    set index 0
    foreach bias $biases {
        set model [::nialsizer::kit::model [lindex $bias 0]]
        foreach column {id gm gds} {
            lappend operating "@m.xfinger${index}d.m$model\[$column\]"
        }
        lappend operating vdrain${index}d#branch
        lappend names gds$index gm$index
        incr index
    }
    set point [::nialsizer::ngspice::read_vectors $folder operating.txt $operating 1]
    set signal [::nialsizer::ngspice::read_vectors $folder signal.txt $names 1]
    set result {}
    set index 0
    foreach bias $biases {
        set model [::nialsizer::kit::model [lindex $bias 0]]
        set values [dict create id [expr {abs([lindex [dict get $point vdrain${index}d#branch] 0])}] \
            gm [lindex [dict get $signal gm$index] 0] gds [lindex [dict get $signal gds$index] 0]]
        foreach column {id gm gds} {
            dict set values model_$column [lindex [dict get $point "@m.xfinger${index}d.m$model\[$column\]"] 0]
        }
        lappend result $values
        incr index
    }
    return $result
}

# TABLES OF ONE PAIR

# Turns the sweep files of a finished run into the text of one table per
# device and one triode table per device, as a list of file and text.
# ngspice gives a pfet's ID and Vth as positive magnitudes, and its sweep
# runs VSG, VSD and VBS, so both devices read alike. id, gm and gds are
# stored as the terminals see them.
proc ::nialsizer::characterize::table_texts {lengths folder} {
    variable saved
    variable vsb_planes
    variable triode_vds
    variable terminal_columns
    set rows [vgs_count]
    set texts {}
    foreach device {nfet pfet} {
        set names {}
        set excess {}
        foreach l $lengths {
            foreach column [list {*}$saved {*}$terminal_columns] {
                lappend names [vector $device $l $column]
            }
            lappend excess [vector $device $l isub]
        }
        foreach l $lengths {
            set lines($l,saturation) {}
            set lines($l,triode) {}
        }
        foreach vsb [dict get $vsb_planes $device] {
            foreach vds [all_vds] {
                set vectors [::nialsizer::ngspice::read_vectors $folder [sweep_file $vsb $vds $device] [list v-sweep {*}$names] $rows]
                foreach side {below above} {
                    set sides($side) [::nialsizer::ngspice::read_vectors $folder [sweep_file $vsb $vds $side] $excess $rows]
                }
                set region [expr {$vds == $triode_vds ? "triode" : "saturation"}]
                foreach l $lengths {
                    set columns [list [dict get $vectors v-sweep]]
                    foreach column $saved {
                        lappend columns [dict get $vectors [vector $device $l $column]]
                    }
                    set isub [vector $device $l isub]
                    set terminal [terminal [dict get $vectors v-sweep] [lrange $columns 1 3] [dict get $vectors $isub] \
                        [dict get $vectors [vector $device $l ibd]] [dict get $vectors [vector $device $l gbd]] \
                        [dict get $sides(below) $isub] [dict get $sides(above) $isub] \
                        "$device at L $l um, VSB $vsb V, VDS $vds V in $folder"]
                    lset columns 1 [dict get $terminal id]
                    lset columns 2 [dict get $terminal gm]
                    lset columns 3 [dict get $terminal gds]
                    lappend lines($l,$region) {*}[format_rows $l $vsb $vds $columns]
                }
            }
        }
        foreach region {saturation triode} file [list $device.tsv ${device}_triode.tsv] {
            set table [list [header]]
            foreach l $lengths {
                lappend table {*}$lines($l,$region)
            }
            lappend texts $file "[join $table \n]\n"
        }
    }
    return $texts
}

# TERMINAL VALUES

# The model's id, gm and gds are the channel's alone. The drain also passes
# the impact-ionisation current isub to the body, which grows with VDS, and
# the drain junction's current ibd, which holds ngspice's gmin of 1 pS. The
# tables add both to id, the slope of isub along VGS to gm, and to gds the
# junction's gbd and the change of isub between the sweeps a terminal step
# below and above the plane. A value that is not positive could not be
# read on a log scale, so the characterization fails there.
proc ::nialsizer::characterize::terminal {vgs model isub ibd gbd below above where} {
    variable terminal_step
    lassign $model id gm gds
    set last [expr {[llength $vgs] - 1}]
    set result {id {} gm {} gds {}}
    for {set row 0} {$row <= $last} {incr row} {
        set before [expr {$row == 0 ? 0 : $row - 1}]
        set after [expr {$row == $last ? $last : $row + 1}]
        set slope [expr {([lindex $isub $after] - [lindex $isub $before]) / ([lindex $vgs $after] - [lindex $vgs $before])}]
        set rise [expr {([lindex $above $row] - [lindex $below $row]) / (2 * $terminal_step)}]
        set values [list [expr {[lindex $id $row] + [lindex $isub $row] - [lindex $ibd $row]}] \
            [expr {[lindex $gm $row] + $slope}] [expr {[lindex $gds $row] + [lindex $gbd $row] + $rise}]]
        foreach column {id gm gds} value $values {
            if {!($value > 0)} {
                error "characterization of $where: terminal $column [format %.4g $value] is not positive at VGS [lindex $vgs $row] V"
            }
            dict lappend result $column $value
        }
    }
    return $result
}

proc ::nialsizer::characterize::format_rows {l vsb vds columns} {
    set lines {}
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        set cells [list $l $vsb $vds [format %.4g [lindex $columns 0 $row]]]
        foreach values [lrange $columns 1 end] {
            lappend cells [format %.6g [lindex $values $row]]
        }
        lappend lines [join $cells \t]
    }
    return $lines
}

# MIM DENSITY

# The process sections of the library carry only the nominal capacitor, so
# each capacitor corner is a small deck of its own parameter file and the
# capacitor models. The global models that the capacitor needs also read
# the typical fet and resistor parameters, which leave the MIM untouched.
proc ::nialsizer::characterize::mim_deck {corner} {
    variable mim_side
    set root [::nialsizer::kit::root]
    set lines [list "MIM unit of $mim_side by $mim_side um at capacitor corner $corner"]
    lappend lines ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    lappend lines ".include \"[file join $root continuous parameters_fet_tt.spice]\""
    lappend lines ".include \"[file join $root continuous parameters_res_nom.spice]\""
    lappend lines ".include \"[file join $root continuous parameters_cap_$corner.spice]\""
    lappend lines ".include \"[file join $root continuous models_global.spice]\""
    lappend lines ".include \"[file join $root continuous models_capacitors.spice]\""
    lappend lines "vtop top 0 dc 0 ac 1"
    lappend lines "xmim top 0 sky130_fd_pr__cap_mim_m3_1 w=$mim_side l=$mim_side"
    lappend lines ".control"
    lappend lines "ac lin 1 1e6 1e6"
    lappend lines "let capacitance = abs(imag(i(vtop))) / (2 * pi * 1e6)"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "wrdata mim.txt capacitance"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

proc ::nialsizer::characterize::read_mim {folder} {
    set vectors [::nialsizer::ngspice::read_vectors $folder mim.txt capacitance 1]
    set value [lindex [dict get $vectors capacitance] 0]
    if {$value <= 0} {
        error "ngspice run in $folder failed: MIM capacitance '$value' is not a positive number"
    }
    return $value
}

proc ::nialsizer::characterize::write_mim {out runs} {
    variable mim_side
    set lines [list [join {cap w l c} \t]]
    foreach corner $::nialsizer::kit::capacitor_corners {
        set value [read_mim [file join $runs mim_$corner]]
        lappend lines [join [list $corner $mim_side $mim_side [format %.6g $value]] \t]
    }
    ::nialsizer::replace [file join $out mim.tsv] "[join $lines \n]\n"
}

# THE WHOLE CHARACTERIZATION

# Runs every pair and capacitor corner under runs/ in out, at most jobs at a
# time. The tables of each pair replace the old ones as the pair finishes.
# The MIM table replaces its old one only after every run has finished, so
# that the build can take it as the mark of a whole run. A run that fails
# or is killed leaves mim.tsv as it was, and the Makefile's
# .DELETE_ON_ERROR then leaves it too.
proc ::nialsizer::characterize::run {out jobs {pairs {}}} {
    if {$pairs eq ""} {
        set pairs $::nialsizer::kit::pairs
    }
    set runs_folder [file join $out runs]
    set runs {}
    foreach pair $pairs {
        set name [::nialsizer::kit::pair_name {*}$pair]
        set folder [file join $runs_folder $name]
        ::nialsizer::ngspice::prepare $folder [deck {*}$pair]
        lappend runs [list $folder [list [namespace current]::pair_done $out $name]]
    }
    foreach corner $::nialsizer::kit::capacitor_corners {
        set folder [file join $runs_folder mim_$corner]
        ::nialsizer::ngspice::prepare $folder [mim_deck $corner]
        lappend runs [list $folder [list [namespace current]::mim_done $corner]]
    }
    variable clock_start [clock milliseconds]
    ::nialsizer::ngspice::run_all $jobs $runs
    write_mim $out $runs_folder
    puts "characterize: tables in $out"
}

# Every table is read back as the sizer reads it before it replaces the old
# one, so that a plane left out fails here and the old tables stay. The
# four tables of a pair are written beside their places first and then
# renamed into them, so a kill leaves each one old or new, never cut. The
# sweep files are some 60 MB a pair, so only the deck and its log stay.
proc ::nialsizer::characterize::pair_done {out name folder} {
    variable lengths
    set texts [table_texts $lengths $folder]
    set files {}
    foreach device {nfet pfet} {
        foreach region {saturation triode} {
            set path [::nialsizer::lut::path $out $device $name $region]
            set text [dict get $texts [file tail $path]]
            ::nialsizer::lut::check $out $device $name $region $text
            lappend files $path $text
        }
    }
    file mkdir [file join $out $name]
    ::nialsizer::replace_all $files
    file delete {*}[glob -directory $folder sweep_*.txt]
    progress "$name tables read back and in place"
}

proc ::nialsizer::characterize::mim_done {corner folder} {
    progress "MIM at capacitor corner $corner: [format %.2f [expr {[read_mim $folder] * 1e15}]] fF"
}

proc ::nialsizer::characterize::progress {text} {
    variable clock_start
    set seconds [expr {([clock milliseconds] - $clock_start) / 1000.0}]
    puts [format "characterize: %6.1f s  %s" $seconds $text]
    flush stdout
}
