package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer

set tables [file join $root build lut]
set scratch [makeDirectory edge]

# Fingers added to M5 and to M7 of the sized block
set steps {M5 4 M7 40}

# Band of the predicted change per finger over the simulated one. When
# this test was written the prediction read 0.97 of ngspice's change for
# M5 and 0.68 for M7, whose change is less than a hundredth of M5's. The
# band reaches down to 0.55 for M7 and stops short of 0.5 and of 2, so
# that a change off by a factor of two fails.
set band {0.55 1.8}

# SIZING

# Sizes opamp10 once from the characterized tables, as tests/size.test
# does, and takes the corner slow_hot_low from its specification.
proc sized_opamp10 {} {
    global root tables edge_test_sizing
    if {![info exists edge_test_sizing]} {
        set design [::nialsizer::design::read [file join $root designs opamp10.tcl]]
        set spec [::nialsizer::design::specification [file join $root [dict get $design spec]]]
        set result [::nialsizer::method::size $design $spec $tables]
        set corners [lsearch -all -inline -index 1 -exact [dict get $spec corners] slow_hot_low]
        if {[llength $corners] != 1} {
            error "[dict get $spec path] holds [llength $corners] corners named slow_hot_low, not one"
        }
        set edge_test_sizing [list $design [lindex $corners 0] [dict get $result sizes]]
    }
    return $edge_test_sizing
}

# The sizes as sized, and with M5 or M7 raised by its step, MR and the
# lengths kept
proc variants {sizes} {
    global steps
    set result [list as_sized $sizes]
    dict for {name step} $steps {
        dict set result $name [dict replace $sizes fingers [dict replace [dict get $sizes fingers] \
            $name [expr {[dict get $sizes fingers $name] + $step}]]]
    }
    return $result
}

# PREDICTED EDGE

# The rising edge as the sizer predicts it at the corner, in V/us
proc predicted_rise {design sizes corner} {
    set vin [::nialsizer::method::level $corner [dict get $design vcm]]
    set op [::nialsizer::method::operating_point $design $sizes $corner $vin]
    set op [::nialsizer::method::with_resistor $sizes $corner $op]
    set cc [::nialsizer::method::cc_at $sizes $corner]
    set caps [::nialsizer::method::capacitances $design $corner $cc $op]
    set edge [::nialsizer::method::edge $design $sizes $corner $op $caps rise]
    return [expr {[dict get $edge rate] / 1e6}]
}

# SIMULATED EDGE

# Writes the netlist, the bench parameters and the benches of the sizes
# as the size command does, and prepares the slew bench at the corner as
# the check does. Returns the run folder.
proc slew_run {design sizes corner folder} {
    set generator tests/edge.test
    file mkdir $folder
    set netlist [file join $folder opamp10.spice]
    set parameters [file join $folder design.spice]
    set written [::nialsizer::netlist::sizes $design [dict create sizes $sizes] $generator]
    foreach {path text} [list $netlist [::nialsizer::netlist::spice $written] \
            $parameters [::nialsizer::netlist::parameters $design $generator]] {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    ::nialsizer::netlist::write_benches [file join $folder benches] [dict get $design block] $generator
    set run [file join $folder slew]
    ::nialsizer::ngspice::prepare $run [::nialsizer::check::deck [file join $folder benches slew.sp] \
        $corner $parameters $netlist]
    return $run
}

proc finished {name folder} {
    puts "edge: $name slew run done"
}

# RATES

# Predicted and simulated rising edge of each variant in V/us, found
# once and printed for the test log
proc rates {} {
    global scratch measured
    if {![info exists measured]} {
        lassign [sized_opamp10] design corner sizes
        set sizings [variants $sizes]
        set runs {}
        set predicted {}
        dict for {name variant} $sizings {
            dict set predicted $name [predicted_rise $design $variant $corner]
            lappend runs [list [slew_run $design $variant $corner [file join $scratch $name]] \
                [list finished $name]]
        }
        ::nialsizer::ngspice::run_all 2 $runs
        set measured {}
        dict for {name value} $predicted {
            set log [file join $scratch $name slew ngspice.log]
            set simulated [dict get [::nialsizer::check::figures $log {sr_rise_vus}] sr_rise_vus]
            dict set measured $name [list $value $simulated]
            puts [format "edge: %s at %s, M5 %d and M7 %d fingers, rising edge predicted %.3f V/us, ngspice %.3f V/us" \
                $name [dict get $corner name] [dict get $sizings $name fingers M5] \
                [dict get $sizings $name fingers M7] $value $simulated]
        }
    }
    return $measured
}

# Change of the rising edge per added finger of a device, predicted and
# simulated, in V/us
proc per_finger {name} {
    global steps
    set rates [rates]
    lassign [dict get $rates as_sized] predicted_base simulated_base
    lassign [dict get $rates $name] predicted simulated
    set step [dict get $steps $name]
    set change [list [expr {($predicted - $predicted_base) / $step}] [expr {($simulated - $simulated_base) / $step}]]
    puts [format "edge: per finger of %s, predicted %+.5f V/us, ngspice %+.5f V/us" $name {*}$change]
    return $change
}

# Whether two changes have the same sign, and whether the predicted one
# lies in the band around the simulated one
proc agree {change} {
    global band
    lassign $change predicted simulated
    lassign $band low high
    if {$simulated == 0} {
        error "ngspice gives no change of the rising edge to set the prediction against"
    }
    set ratio [expr {$predicted / $simulated}]
    return [list [expr {$predicted * $simulated > 0}] [expr {$ratio >= $low && $ratio <= $high}]]
}

# BAND

test edge-band {a change of the other sign, or off by a factor of two either way, fails} -body {
    list [agree {-0.1 0.1}] [agree {0.5 1.0}] [agree {-2.0 -1.0}] [agree {1.0 1.0}]
} -result {{0 0} {1 0} {1 0} {1 1}}

# EDGE AGAINST NGSPICE

test edge-rates {the sizer and ngspice give a rising edge for each of the three sizings} -body {
    set counted {}
    dict for {name pair} [rates] {
        set positive 0
        foreach value $pair {
            if {[::nialsizer::finite $value] && $value > 0} {
                incr positive
            }
        }
        lappend counted $name $positive
    }
    set counted
} -result {as_sized 2 M5 2 M7 2}

test edge-tail {the change per finger of M5 has ngspice's sign and lies in the band around it} -body {
    agree [per_finger M5]
} -result {1 1}

test edge-output {the change per finger of M7 has ngspice's sign and lies in the band around it} -body {
    agree [per_finger M7]
} -result {1 1}

cleanupTests
