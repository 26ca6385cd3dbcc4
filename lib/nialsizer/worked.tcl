namespace eval ::nialsizer::worked {
    # A recomputed figure agrees with the printed one within this share.
    variable agreement 0.005

    # Display scale of each unit
    variable scales {
        MHz 1e-6 pF 1e12 uS 1e6 mS 1e3 uA 1e6 mA 1e3 um 1e6 V/us 1e-6 dB 1 {} 1 1/V 1 uA/um 1
    }
}

# READING THE WRITE-UPS' FIGURES

# The file holds writeup commands, each a name and a dict of title, inputs
# and figures, read in a safe interpreter like a design file.
proc ::nialsizer::worked::read {path} {
    if {![file readable $path]} {
        error "worked: no reference file at $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set reader [::nialsizer::safe::interpreter]
    interp alias $reader writeup {} ::nialsizer::worked::collect
    variable collected {}
    try {
        ::nialsizer::safe::run $reader $text "worked: $path"
    } finally {
        interp delete $reader
    }
    if {[dict size $collected] == 0} {
        error "worked: $path holds no writeup"
    }
    dict for {name writeup} $collected {
        foreach key {title inputs figures} {
            if {![dict exists $writeup $key]} {
                error "worked: $path: writeup $name has no $key"
            }
        }
    }
    return $collected
}

proc ::nialsizer::worked::collect {name body} {
    variable collected
    if {[catch {dict size $body}]} {
        error "writeup $name is not a list of keys and values"
    }
    dict set collected $name $body
}

# RECOMPUTATION

# The values that formulas may name: every input, the printed value of
# every figure, and pi.
proc ::nialsizer::worked::known {name writeup} {
    set values [dict create pi [expr {acos(-1)}]]
    dict for {input entry} [dict get $writeup inputs] {
        if {![dict exists $entry value] || ![::nialsizer::finite [dict get $entry value]]} {
            error "worked: $name: input $input has no number"
        }
        dict set values $input [dict get $entry value]
    }
    dict for {figure entry} [dict get $writeup figures] {
        if {[dict exists $entry printed]} {
            dict set values $figure [dict get $entry printed]
        }
    }
    return $values
}

proc ::nialsizer::worked::evaluate {name figure formula values} {
    foreach used [regexp -all -inline {\$[A-Za-z_][A-Za-z0-9_]*} $formula] {
        set used [string range $used 1 end]
        if {![dict exists $values $used]} {
            error "worked: $name: figure $figure needs $used, which the reference file does not hold"
        }
    }
    set child [::nialsizer::safe::interpreter]
    try {
        dict for {symbol value} $values {
            $child eval [list set $symbol $value]
        }
        set result [::nialsizer::safe::run $child [list expr $formula] "worked: $name: figure $figure"]
    } finally {
        interp delete $child
    }
    if {![::nialsizer::finite $result]} {
        error "worked: $name: figure $figure comes to '$result', not a number"
    }
    return $result
}

proc ::nialsizer::worked::agrees {recomputed printed} {
    variable agreement
    if {$printed == 0} {
        return [expr {$recomputed == 0}]
    }
    return [expr {abs($recomputed - $printed) / abs($printed) <= $agreement}]
}

# One row per figure: writeup, figure, section, unit, printed or limit,
# recomputed, the verdict with its reason, and the recomputed value in SI
# units.
proc ::nialsizer::worked::recompute {writeups} {
    set rows {}
    dict for {name writeup} $writeups {
        set values [known $name $writeup]
        dict for {figure entry} [dict get $writeup figures] {
            foreach key {section unit formula} {
                if {![dict exists $entry $key]} {
                    error "worked: $name: figure $figure has no $key"
                }
            }
            set recomputed [evaluate $name $figure [dict get $entry formula] $values]
            if {[dict exists $entry limit]} {
                lassign [dict get $entry limit] sense bound
                set met [expr {$sense eq "min" ? $recomputed >= $bound : $recomputed <= $bound}]
                set shown "$sense [show $bound [dict get $entry unit]]"
                set verdict [expr {$met ? "meets its $sense" : "misses its $sense"}]
            } elseif {[dict exists $entry printed]} {
                set printed [dict get $entry printed]
                set shown [show $printed [dict get $entry unit]]
                if {[agrees $recomputed $printed]} {
                    set verdict agrees
                } else {
                    set because [expr {[dict exists $entry because] ? [dict get $entry because] : "does not follow from its inputs"}]
                    if {[dict exists $entry alternative]} {
                        set other [evaluate $name $figure [dict get $entry alternative] $values]
                        if {![agrees $other $printed]} {
                            set because "does not follow from its inputs"
                        }
                    }
                    set verdict "flagged, $because"
                }
            } else {
                error "worked: $name: figure $figure has neither a printed value nor a limit"
            }
            lappend rows [list $name $figure [dict get $entry section] [dict get $entry unit] $shown \
                [show $recomputed [dict get $entry unit]] $verdict $recomputed]
        }
    }
    return $rows
}

proc ::nialsizer::worked::show {value unit} {
    variable scales
    if {![dict exists $scales $unit]} {
        error "worked: unknown unit '$unit'"
    }
    return [format %.4g [expr {$value * [dict get $scales $unit]}]]
}

# OPAMP10 BESIDE THE WRITE-UP

# Figures of the check's markdown at its first corner, by figure name
proc ::nialsizer::worked::simulated {check_md corner} {
    if {![file readable $check_md]} {
        error "worked: no $check_md, nial-sizer check writes it"
    }
    set channel [open $check_md]
    set text [::read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] == 7 && [lindex $cells 0] eq $corner} {
            dict set values [lindex $cells 1] [lindex $cells 3]
        }
    }
    return $values
}

# A cell of the check's table, as a number and a unit, in SI units
proc ::nialsizer::worked::si {cell} {
    variable scales
    lassign $cell number unit
    if {![::nialsizer::finite $number]} {
        error "worked: the check's cell '$cell' holds no number"
    }
    if {[dict exists $scales $unit]} {
        return [expr {$number / [dict get $scales $unit]}]
    }
    return $number
}

# The method's counterpart of each worked figure of the 10 MHz write-up,
# from the sizer's predictions and the check against ngspice, at the
# first corner. Each row holds the write-up's figure, what it stands for
# in opamp10, the printed value, the sizer's and ngspice's, all in the
# write-up's unit, and the unit.
proc ::nialsizer::worked::counterparts {writeups folder mim_unit} {
    set predictions [::nialsizer::check::read_dict [file join $folder predictions.tcl]]
    set corner [lindex [dict keys [dict get $predictions corners]] 0]
    set predicted [dict get $predictions corners $corner]
    set measured [simulated [file join $folder check.md] $corner]
    set sizes [::nialsizer::check::read_dict [file join $folder sizes.tcl]]
    set width [dict get $sizes finger w]
    set units [dict get $sizes cc units]
    if {![dict exists $writeups gmid_10mhz]} {
        error "worked: the reference file holds no writeup gmid_10mhz"
    }
    set writeup [dict get $writeups gmid_10mhz figures]

    set rows {}
    foreach {figure device quantity} {gm1 M1 gm id1 M1 id gm8 M6 gm id8 M6 id} {
        set unit [dict get $writeup $figure unit]
        lappend rows [list $figure "$quantity of $device" [show [dict get $writeup $figure printed] $unit] \
            [show [dict get $predicted devices $device $quantity] $unit] \
            [show [si [need $measured "$quantity $device"]] $unit] $unit]
    }
    foreach {figure device} {w1 M1 w3 M3 w5 M5 w8 M6 w7 M7} {
        set fingers [dict get $predicted devices $device fingers]
        set w [expr {$fingers * $width}]
        lappend rows [list $figure "W of $device, $fingers fingers" [show [dict get $writeup $figure printed] um] \
            [format %.4g $w] "" um]
        lappend rows [list "" "ID/W of $device" "" \
            [format %.4g [expr {[dict get $predicted devices $device id] * 1e6 / $w}]] \
            [format %.4g [expr {[si [need $measured "id $device"]] * 1e6 / $w}]] uA/um]
    }
    lappend rows [list cc "Cc, $units MIM units" [show [dict get $writeup cc printed] pF] \
        [show [dict get $predicted figures cc] pF] [show [expr {$units * $mim_unit}] pF] pF]
    lappend rows [list "" "p2 over gm1/Cc" 2.3 [format %.3g [dict get $predicted figures p2_ratio]] "" {}]
    lappend rows [list "" "phase margin that p2 gives" 60 [format %.4g [dict get $predicted figures phase_margin]] \
        [need $measured phase_margin] deg]
    set edge [dict get $predicted figures slew_edge]
    set key [dict get {rising slew_rise falling slew_fall} $edge]
    lassign [dict get $writeup slew limit] sense bound
    lappend rows [list slew "slew rate, the $edge edge" "$sense [show $bound V/us]" \
        [format %.4g [dict get $predicted figures slew]] [need $measured $key] V/us]
    lassign [dict get $writeup total limit] sense bound
    lappend rows [list total "supply current" "$sense [show $bound uA]" \
        [format %.4g [dict get $predicted figures current]] [need $measured current] uA]
    return [list $corner $rows]
}

proc ::nialsizer::worked::need {values key} {
    if {![dict exists $values $key]} {
        error "worked: the check holds no '$key' at its first corner"
    }
    return [dict get $values $key]
}

# MARKDOWN

proc ::nialsizer::worked::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat { --- |} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}
