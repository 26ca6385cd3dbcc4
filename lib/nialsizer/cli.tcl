namespace eval ::nialsizer::cli {
    variable usage {usage:
  nial-sizer characterize [-j JOBS] [--out DIR]
  nial-sizer lookup nfet|pfet --corner PAIR --l L --vds V (--gmid G | --vgs V) [--vsb V] [--tables DIR]}
}

# Returns the exit code. An error in the work prints its message and gives
# 1, a wrong command line gives 2.
proc ::nialsizer::main {argv} {
    fconfigure stdout -encoding utf-8
    set words [lassign $argv command]
    if {[catch {
        switch -- $command {
            characterize { ::nialsizer::cli::characterize $words }
            lookup       { ::nialsizer::cli::lookup $words }
            default      { return -code error -errorcode USAGE "unknown command '$command'" }
        }
    } message options]} {
        puts stderr "nial-sizer: $message"
        if {[lindex [dict get $options -errorcode] 0] eq "USAGE"} {
            puts stderr $::nialsizer::cli::usage
            return 2
        }
        return 1
    }
    return 0
}

# OPTIONS

# Reads --name value pairs into a dict that starts from the defaults. Any
# name without a default is refused.
proc ::nialsizer::cli::options {words defaults} {
    set result $defaults
    while {[llength $words] > 0} {
        set words [lassign $words name]
        set key [string trimleft $name -]
        if {![string match -* $name] || ![dict exists $defaults $key]} {
            return -code error -errorcode USAGE "unknown option '$name'"
        }
        if {[llength $words] == 0} {
            return -code error -errorcode USAGE "option $name needs a value"
        }
        set words [lassign $words value]
        dict set result $key $value
    }
    return $result
}

proc ::nialsizer::cli::require {settings names} {
    foreach name $names {
        if {[dict get $settings $name] eq ""} {
            return -code error -errorcode USAGE "option --$name is needed"
        }
    }
}

# CHARACTERIZE

proc ::nialsizer::cli::characterize {words} {
    set settings [options $words {j 1 out build/lut}]
    ::nialsizer::characterize::run [dict get $settings out] [dict get $settings j]
}

# LOOKUP

proc ::nialsizer::cli::lookup {words} {
    set words [lassign $words device]
    if {$device ni {nfet pfet}} {
        return -code error -errorcode USAGE "lookup needs a device, nfet or pfet"
    }
    set settings [options $words {corner {} l {} vds {} vsb 0 gmid {} vgs {} tables build/lut}]
    require $settings {corner l vds}
    dict with settings {}
    if {($gmid eq "") == ($vgs eq "")} {
        return -code error -errorcode USAGE "lookup needs one of --gmid and --vgs"
    }
    set handle [::nialsizer::lut::table $tables $device $corner]
    if {$gmid ne ""} {
        set point [::nialsizer::lut::at_gmid $handle $l $gmid $vds $vsb]
    } else {
        set point [::nialsizer::lut::point $handle $l $vgs $vds $vsb]
    }
    puts "$device at $corner, L $l um, VDS $vds V, VSB $vsb V"
    puts [format "%-7s %.4g 1/V" gm/ID [dict get $point gmid]]
    puts [format "%-7s %.4g V" VGS [dict get $point vgs]]
    puts [format "%-7s %.4g uA/um" ID/W [dict get $point id_w]]
    puts [format "%-7s %.4g" gm·ro [dict get $point gmro]]
    puts [format "%-7s %.4g GHz" fT [expr {[dict get $point ft] / 1e9}]]
}
