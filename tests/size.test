package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer

set cases [file join $root tests cases size]
set netlist [file join $root netlist opamp10.spice]

proc refused {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# SECOND POLE

# gm6 2 mS, C1 0.5 pF, CL 10 pF and Cc 2 pF by hand:
# p2 = gm6·Cc / (C1·CL + C1·Cc + CL·Cc) = 4e-15 / 26e-24 = 1.5385e8 rad/s.
# Without the C1·CL term it would read 4e-15 / 21e-24 = 1.905e8 rad/s.
test size-p2-hand {p2 of step 4 matches the hand-worked value} -body {
    near [::nialsizer::method::second_pole 2e-3 0.5e-12 10e-12 2e-12] 1.5385e8 0.001
} -result 1

# The same two nodes with G1 1 uS and Gout 20 uS: the denominator of the
# gain is a s² + b s + c with a = 26e-24, b = G1(CL + Cc) + Gout(C1 + Cc)
# + gm6·Cc = 4.062e-15 and c = 2e-11, so the exact second root is
# b/a less the first pole, 1.5623e8 rad/s.
test size-p2-two-node {p2 of step 4 is within 2 % of the exact root of the two-node circuit} -body {
    set a 26e-24
    set b 4.062e-15
    set c 2e-11
    set exact [expr {($b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a)}]
    list [near $exact 1.5623e8 0.001] [near [::nialsizer::method::second_pole 2e-3 0.5e-12 10e-12 2e-12] $exact 0.02]
} -result {1 1}

# WORST CORNER

test size-worst-least {the least value wins in either order} -body {
    list [::nialsizer::method::worst {slow 11.8 fast 27.7} least] \
        [::nialsizer::method::worst {fast 27.7 slow 11.8} least]
} -result {slow slow}

test size-worst-greatest {the greatest value wins in either order} -body {
    list [::nialsizer::method::worst {slow 2.3 fast 3.1} greatest] \
        [::nialsizer::method::worst {fast 3.1 slow 2.3} greatest]
} -result {fast fast}

test size-worst-predictions {the slowest corner for GBW and slew and the fastest for p2, in either order} -body {
    set forward {tt {gbw 18.5 slew 17.1 p2_ratio 3.15} slow_hot_low {gbw 11.9 slew 12.1 p2_ratio 3.36} fs_hot_high {gbw 19.8 slew 21.9 p2_ratio 2.32}}
    set backward {fs_hot_high {gbw 19.8 slew 21.9 p2_ratio 2.32} slow_hot_low {gbw 11.9 slew 12.1 p2_ratio 3.36} tt {gbw 18.5 slew 17.1 p2_ratio 3.15}}
    set result {}
    foreach predictions [list $forward $backward] {
        foreach figure {gbw slew p2_ratio} {
            lappend result [::nialsizer::method::worst_figure $predictions $figure least]
        }
    }
    set result
} -result {11.9 12.1 2.32 11.9 12.1 2.32}

test size-worst-garbled {a value that is no number fails} -body {
    refused {::nialsizer::method::worst {tt 1 ss fast} least}
} -result {corner ss has 'fast', not a number}

test size-worst-empty {no corner fails} -body {
    refused {::nialsizer::method::worst {} least}
} -result {no corner to pick the least from}

test size-worst-sense {an unknown sense fails} -body {
    refused {::nialsizer::method::worst {tt 1} lowest}
} -result {unknown sense 'lowest', expected least or greatest}

# SLEW INTEGRATION

proc steady {into_node1 into_out node1 out vsg} {
    return [list $into_node1 $into_out 0.0]
}

proc charging {current conductance node1 out vsg} {
    return [list 0.0 [expr {$current - $conductance * $out}] 0.0]
}

# Constant currents of -40 uA into node 1 and 100 uA into OUT, C1 0.3 pF,
# Cx 2 pF and Co 10 pF by hand: det = 2.3 · 12 - 2 · 2 = 23.6 pF², and
# OUT rises at (2 · -40 + 2.3 · 100) / 23.6 = 6.356 V/us. With 0.2 pF of
# tail charge det is 2.3 · 12 - 2 · 2.2 = 23.2 pF² and OUT rises at
# 150 / 23.2 = 6.466 V/us.
test size-edge-two-node {the integration of two nodes with constant currents matches the hand-worked rate} -body {
    set capacitors {c1 0.3e-12 cx 2e-12 co 10e-12 ct 0.0 cb 1e-12 cgd7 0.0}
    set plain [::nialsizer::method::integrate {steady -40e-6 100e-6} $capacitors {0.9 0.2 1.0} 0.65 1e-9]
    dict set capacitors ct 0.2e-12
    set tail [::nialsizer::method::integrate {steady -40e-6 100e-6} $capacitors {0.9 0.2 1.0} 0.65 1e-9]
    list [near [dict get $plain rate] 6.356e6 0.001] [near [dict get $tail rate] 6.466e6 0.001]
} -result {1 1}

# The same with the bias node of 2 pF joined to OUT by 0.5 pF: its charge
# balance gives dVSG/dt = -0.5 / 2.5 of OUT's rate, which leaves OUT with
# Co less 0.5² / 2.5 = 9.9 pF. det is 2.3 · 11.9 - 2 · 2 = 23.37 pF², and
# OUT rises at 150 / 23.37 = 6.418 V/us.
test size-edge-bias-node {the bias node joined to OUT changes the rate as worked by hand} -body {
    set capacitors {c1 0.3e-12 cx 2e-12 co 10e-12 ct 0.0 cb 2e-12 cgd7 0.5e-12}
    set result [::nialsizer::method::integrate {steady -40e-6 100e-6} $capacitors {0.9 0.2 1.0} 0.65 1e-9]
    near [dict get $result rate] 6.418e6 0.001
} -result 1

# OUT alone charged by 100 uA through 100 uS towards 1 V with Co 10 pF,
# tau 100 ns, from 0.2 V: it passes 0.245 V at tau · ln(0.8 / 0.755) and
# 0.425 V at tau · ln(0.8 / 0.575), 27.235 ns apart, which is 6.609 V/us.
test size-edge-charging {the integration of an RC charge matches its exponential within 0.5 %} -body {
    set capacitors {c1 1e-12 cx 0.0 co 10e-12 ct 0.0 cb 1e-12 cgd7 0.0}
    set hand [expr {0.18 / (100e-9 * (log(0.8 / 0.575) - log(0.8 / 0.755)))}]
    set result [::nialsizer::method::integrate {charging 100e-6 100e-6} $capacitors {0.9 0.2 1.0} 0.65 0.68e-9]
    list [near $hand 6.609e6 0.001] [near [dict get $result rate] $hand 0.005]
} -result {1 1}

test size-edge-falling {a falling edge gives a positive rate} -body {
    set result [::nialsizer::method::integrate {steady 40e-6 -100e-6} {c1 0.3e-12 cx 2e-12 co 10e-12 ct 0.0 cb 1e-12 cgd7 0.0} {0.9 0.65 1.0} 0.2 1e-9]
    near [dict get $result rate] 6.356e6 0.001
} -result 1

test size-edge-stalls {an edge that never reaches its 50 % point fails} -body {
    refused {::nialsizer::method::integrate {charging 100e-6 1e-3} {c1 1e-12 cx 0.0 co 10e-12 ct 0.0 cb 1e-12 cgd7 0.0} {0.9 0.2 1.0} 0.65 1e-9}
} -result {the edge does not reach its 50 % point in 20000 steps}

test size-slower-edge {the slower edge sets the slew rate, in either order} -body {
    list [::nialsizer::method::slower_edge 13.2e6 25.6e6] [::nialsizer::method::slower_edge 25.6e6 13.2e6]
} -result {{13.2e6 rising} {13.2e6 falling}}

test size-halving-bound {a node that the halving drives to a bound of its span fails, one inside passes} -body {
    list [refused {::nialsizer::method::inside 0.2 2.5 2.49999 "the tail node"}] \
        [refused {::nialsizer::method::inside 0.2 2.5 0.20001 "the tail node"}] \
        [::nialsizer::method::inside 0.2 2.5 1.3 "the tail node"]
} -result {{the tail node finds no balance between 0.200 and 2.500 V} {the tail node finds no balance between 0.200 and 2.500 V} 1.3}

# CHECKS OF THE METHOD

test size-overdrive-under {MR with overdrive just under 0.15 V fails, naming the corner} -body {
    refused {::nialsizer::method::resistor_check "corner sf_cold_low" vcm {overdrive 0.1499} 0.15}
} -result {corner sf_cold_low: MR has 0.150 V of overdrive with the input at vcm, under the method's 0.15 V}

test size-overdrive-over {MR with overdrive just over 0.15 V passes} -body {
    refused {::nialsizer::method::resistor_check "corner sf_cold_low" vcm {overdrive 0.1501} 0.15}
} -result ok

test size-saturation-under {a device just out of saturation fails, naming the corner} -body {
    refused {::nialsizer::method::overdrive_check slow_hot_low high M5 {vds 0.300 vdsat 0.301 headroom -0.001}}
} -result {corner slow_hot_low: M5 leaves saturation with the input at high, VDS 0.300 V against VDSAT 0.301 V}

test size-saturation-over {a device just in saturation passes} -body {
    refused {::nialsizer::method::overdrive_check slow_hot_low high M5 {vds 0.302 vdsat 0.301 headroom 0.001}}
} -result ok

# The window's middle is the square root of 1.2 · 6, 2.683, and the
# spread is |ln(gm6·Rz / 2.683)|: 0.8039 at 1.201, 0.8046 at 5.999,
# 0.6224 at 5 and 0.2939 at 2.

test size-rz-window-low {gm6·Rz just under 1.2 leaves the window, just over stays} -body {
    list [::nialsizer::method::resistor_spread {{1199 0 1e-3 1e-13 10e6}} 1] \
        [format %.4f [::nialsizer::method::resistor_spread {{1201 0 1e-3 1e-13 10e6}} 1]]
} -result {{} 0.8039}

test size-rz-window-high {gm6·Rz just over 6 leaves the window, just under stays} -body {
    list [::nialsizer::method::resistor_spread {{6001 0 1e-3 1e-13 10e6}} 1] \
        [format %.4f [::nialsizer::method::resistor_spread {{5999 0 1e-3 1e-13 10e6}} 1]]
} -result {{} 0.8046}

# Rz 2 kOhm and GBW 10 MHz put the pole of Rz and C1 at 4 GBW with C1 of
# 1 / (2π · 2000 · 40e6) = 1.989 pF.
test size-rz-pole {the pole of Rz and C1 just under 4 GBW fails, just over passes} -body {
    list [::nialsizer::method::resistor_spread {{2000 0 1e-3 1.995e-12 10e6}} 1] \
        [expr {[::nialsizer::method::resistor_spread {{2000 0 1e-3 1.985e-12 10e6}} 1] ne ""}]
} -result {{} 1}

test size-rz-worst-corner {the spread is the worst corner's, in either order} -body {
    set near {1000 0 2.683e-3 1e-13 10e6}
    set far {1000 0 5e-3 1e-13 10e6}
    list [format %.4f [::nialsizer::method::resistor_spread [list $near $far] 1]] \
        [format %.4f [::nialsizer::method::resistor_spread [list $far $near] 1]]
} -result {0.6224 0.6224}

test size-rz-fingers {fingers in parallel divide Rz and add their charge to C1} -body {
    list [format %.4f [::nialsizer::method::resistor_spread {{4000 0 1e-3 1e-13 10e6}} 2]] \
        [::nialsizer::method::resistor_spread {{2000 1e-12 1e-3 1e-13 10e6}} 2]
} -result {0.2939 {}}

test size-rz-pick {the least gate area within 0.05 of the best spread wins, in either order} -body {
    set candidates {{0.10 3.0 3 1.0} {0.14 1.5 3 0.5} {0.30 0.5 1 0.5}}
    list [::nialsizer::method::pick_resistor $candidates] [::nialsizer::method::pick_resistor [lreverse $candidates]]
} -result {{fingers 3 l 0.5} {fingers 3 l 0.5}}

test size-rz-pick-tie {equal areas go to the smaller spread, then the shorter length, in either order} -body {
    set candidates {{0.12 2.0 2 1.0} {0.10 2.0 4 0.5} {0.10 2.0 1 2.0}}
    list [::nialsizer::method::pick_resistor $candidates] [::nialsizer::method::pick_resistor [lreverse $candidates]]
} -result {{fingers 4 l 0.5} {fingers 4 l 0.5}}

test size-row-min {a figure just under a row's min misses it, just over meets it} -body {
    list [::nialsizer::method::meets {min 10} 9.999] [::nialsizer::method::meets {min 10} 10.001]
} -result {0 1}

test size-row-max {a figure just over a row's max misses it, just under meets it} -body {
    list [::nialsizer::method::meets {max 800} 800.1] [::nialsizer::method::meets {max 800} 799.9]
} -result {0 1}

# GAIN STEP

# The trimmed tt_27 tables of tests/cases/lut hold L 1 and 2 um and VDS
# 0.45 to 0.8 V.
proc trimmed_step {vds} {
    global root
    set ::nialsizer::method::root [file join $root tests cases lut]
    set design {gmid {input 12 load 9 cs 10 source 8 tail 8} longest {input 2 load 2 cs 1 source 2}}
    set spec {rows {{name dc_gain figure dc_gain min 80 samples 0}}}
    set corners {{name tt pair tt_27}}
    ::nialsizer::method::gain_step $design $spec $corners [list tt $vds]
}

test size-gain-step-shares {the shares of an 80 dB row are 200 for the pair and M6, scaled by gm/ID for the others} -body {
    ::nialsizer::method::gain_shares {gmid {input 12 load 9 cs 10 source 8}} {rows {{name dc_gain figure dc_gain min 80 samples 0}}}
} -result {input 200.0 load 150.0 cs 200.0 source 160.0}

# A copy of layout/cells without the named cells serves the script
proc without_cells {names script} {
    global root
    set folder [makeDirectory cells_without]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    foreach path [glob -directory [file join $root layout cells] *.mag] {
        if {[file rootname [file tail $path]] ni $names} {
            file copy $path $folder
        }
    }
    set kept $::nialsizer::kit::cells
    set ::nialsizer::kit::cells $folder
    try {
        return [uplevel 1 $script]
    } finally {
        set ::nialsizer::kit::cells $kept
    }
}

# The trimmed tables hold L 1 and 2 um, and the copy of layout/cells a
# pfet at 1 um but not at 2 um.
test size-gain-step-longest {a role whose share no length meets takes its longest length with cells, and says so} -body {
    set step [without_cells pfet_dummy_w5_l2 {trimmed_step {input 0.6 load 0.6 cs 0.45 source 0.8}}]
    list [dict get $step cs l] [dict get $step cs met] [dict get $step input l]
} -result {1.0 0 1.0}

test size-gain-step-off-grid {a VDS off the grid fails the gain step, it is not passed over} -body {
    refused {trimmed_step {input 0.3 load 0.6 cs 0.45 source 0.8}}
} -result {pfet at tt_27: VDS 0.3 V is outside the table's 0.45 to 0.8 V}

# DESIGN FILE AND SPECIFICATION

test size-design-missing-key {a design file without a key fails, naming it} -body {
    refused {::nialsizer::design::read [file join $cases missing_key.tcl]}
} -match glob -result {design file */missing_key.tcl: key 'cc_ratio' is missing, and no cc_units stands in its place}

test size-design-garbled {a design file that is no Tcl fails} -body {
    refused {::nialsizer::design::read [file join $cases garbled.tcl]}
} -match glob -result {design file */garbled.tcl: missing close-brace}

test size-design-missing {a missing design file fails} -body {
    refused {::nialsizer::design::read [file join $cases no_design.tcl]}
} -match glob -result {design file */no_design.tcl does not exist, is no file or cannot be read}

# A copy of the hand-chosen design of opamp10 with one line changed
# A case's design text with its file keys made whole, for a copy that
# stands in another folder
proc anchored {text folder} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^set (spec|point|wiring) (\S+)$} $line -> key value] && [file pathtype $value] eq "relative"} {
            set line "set $key [file normalize [file join $folder $value]]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc changed_design {name pattern replacement} {
    global cases
    set channel [open [file join $cases hand.tcl]]
    set text [anchored [read $channel] $cases]
    close $channel
    return [makeFile [regsub -line $pattern $text $replacement] $name.tcl]
}

test size-design-unknown-key {a design file with a key that the sizer does not know fails} -body {
    refused {::nialsizer::design::read [changed_design unknown_key {^set cc_ratio 0.2$} "set cc_ratio 0.2\nset cc_ration 0.3"]}
} -match glob -result {design file */unknown_key.tcl: unknown key 'cc_ration', expected *}

test size-design-polarity {an input that is neither pmos nor nmos fails} -body {
    refused {::nialsizer::design::read [changed_design polarity {^set input pmos$} {set input cmos}]}
} -match glob -result {design file */polarity.tcl: input 'cmos' is neither pmos nor nmos}

test size-design-tail {a tail gm/ID apart from the source's fails} -body {
    refused {::nialsizer::design::read [changed_design tail {tail 8} {tail 9}]}
} -match glob -result {design file */tail.tcl: gmid tail and source differ, but M5 shares its gate and length with M7 and M8}

test size-design-finger {a finger other than the tables' fails} -body {
    refused {::nialsizer::design::read [changed_design finger {^set finger_um 5$} {set finger_um 4}]}
} -match glob -result {design file */finger.tcl: finger_um 4 is not the 5 um finger of the tables and unit cells}

test size-spec-unknown-figure {a row with a figure that the sizer does not predict fails} -body {
    refused {::nialsizer::design::specification [file join $cases unknown_figure.limits.toml]}
} -match glob -result {*/unknown_figure.limits.toml: spec row noise has the figure 'loop.noise_uv', which the sizer does not predict}

test size-spec-nokit {a kit of nokit fails} -body {
    refused {::nialsizer::design::specification [file join $cases nokit.limits.toml]}
} -match glob -result {*/nokit.limits.toml: kit 'nokit' is not sky130, the only kit on this machine}

test size-spec-missing {a missing limits file fails} -body {
    refused {::nialsizer::design::specification [file join $cases no.limits.toml]}
} -match glob -result {*/no.limits.toml does not exist}

test size-spec-opamp10 {the limits of opamp10 give six corners with their pairs and capacitor corners} -body {
    set spec [::nialsizer::design::specification [file join $root signoff opamp10.limits.toml]]
    lmap corner [dict get $spec corners] {list [dict get $corner name] [dict get $corner pair] [dict get $corner cap]}
} -result {{tt tt_27 nom} {tt_low tt_27 nom} {slow_hot_low ss_125 high} {fast_cold_high ff_n40 low} {sf_cold_low sf_n40 high} {fs_hot_high fs_125 low}}

# SIZING OPAMP10

# Sizes opamp10 once from the characterized tables that make test builds
# first. The result serves the tests below.
proc opamp10 {} {
    global root size_test_sizing
    if {![info exists size_test_sizing]} {
        set design [::nialsizer::design::read [file join $root designs opamp10.tcl]]
        set spec [::nialsizer::design::specification [file join $root [dict get $design spec]]]
        set result [::nialsizer::method::size $design $spec [file join $root build lut]]
        set size_test_sizing [list $design $spec $result]
    }
    return $size_test_sizing
}

# Sizes the design of opamp10 as it was chosen by hand before the search,
# on which the tests of the descent and of L6 were worked out.
proc hand {} {
    global root cases size_test_hand
    if {![info exists size_test_hand]} {
        set design [::nialsizer::design::read [file join $cases hand.tcl]]
        set spec [::nialsizer::design::specification [file join $root [dict get $design spec]]]
        set result [::nialsizer::method::size $design $spec [file join $root build lut]]
        set size_test_hand [list $design $spec $result]
    }
    return $size_test_hand
}

test size-opamp10-corners {sizing opamp10 predicts every figure at every corner with no lookup off the grid} -body {
    lassign [opamp10] design spec result
    set count 0
    dict for {corner figures} [dict get $result predictions] {
        foreach name {gbw phase_margin dc_gain slew current half_cc_margin} {
            if {[::nialsizer::finite [dict get $figures $name]]} {
                incr count
            }
        }
    }
    list [dict keys [dict get $result predictions]] $count
} -result {{tt tt_low slow_hot_low fast_cold_high sf_cold_low fs_hot_high} 36}

test size-opamp10-rz {gm6·Rz stays in the window of 1.2 to 6 at every corner} -body {
    lassign [opamp10] design spec result
    set outside {}
    dict for {corner figures} [dict get $result predictions] {
        set product [dict get $figures gm6_rz]
        if {$product < 1.2 || $product > 6} {
            lappend outside $corner
        }
    }
    set outside
} -result {}

# CURRENTS SOLVED BOTH WAYS

# A stand-in rule that needs 30 fingers at corner a and 24 at corner b,
# as a ratio of need to reach that falls as the inverse of the count
proc need {needs count} {
    set worst {}
    foreach {corner fingers} $needs {
        set ratio [expr {double($fingers) / $count}]
        if {$worst eq "" || $ratio > [dict get $worst ratio]} {
            set worst [dict create ratio $ratio corner $corner rule stand-in value $ratio target 1.0]
        }
    }
    return $worst
}

test size-count-overshoot {a first count above the need is solved down to it, the binding corner in either order} -body {
    set result {}
    foreach needs {{a 30 b 24} {b 24 a 30}} {
        lassign [::nialsizer::method::least_count [list need $needs] 100 2 "the stand-in"] count met missed short
        lappend result $count [dict get $met corner] $missed [dict get $short corner]
    }
    set result
} -result {30 a 28 a 30 a 28 a}

test size-count-short {a first count below the need is solved up to it, the binding corner in either order} -body {
    set result {}
    foreach needs {{a 30 b 24} {b 24 a 30}} {
        lassign [::nialsizer::method::least_count [list need $needs] 6 2 "the stand-in"] count met
        lappend result $count [dict get $met corner]
    }
    set result
} -result {30 a 30 a}

test size-count-least {a rule met at the least count returns it with nothing below} -body {
    lassign [::nialsizer::method::least_count [list need {a 1}] 8 2 "the stand-in"] count met missed short
    list $count $missed $short
} -result {2 0 {}}

test size-count-garbled {a ratio that is no number fails} -body {
    refused {::nialsizer::method::least_count {apply {{count} {dict create ratio nan corner a rule stand-in}}} 8 2 "the stand-in"}
} -result {the stand-in: the ratio of need to reach at 8 fingers is 'nan'}

# A probe that raises the count by 10 % or more and brings the ratio 1 %
# closer sits on the ceiling's limit, 1.485 from 1.5.
test size-ceiling-gain {a ratio brought just under 1 % closer by a long step marks a ceiling, just over 1 % does not} -body {
    list [::nialsizer::method::at_ceiling {100 1.5} 120 1.486] [::nialsizer::method::at_ceiling {100 1.5} 120 1.484]
} -result {1 0}

test size-ceiling-step {a step just under 10 % never marks a ceiling, one just over may} -body {
    list [::nialsizer::method::at_ceiling {100 1.5} 109 1.5] [::nialsizer::method::at_ceiling {100 1.5} 111 1.5]
} -result {0 1}

# p2 against gm1/Cc that saturates at 1.9 as M6 grows, as C1 grows with it
proc saturating {count} {
    set value [expr {1.9 - 50.0 / $count}]
    return [dict create ratio [expr {2.3 / $value}] corner fs_hot_high rule p2 value $value target 2.3 \
        fingers [expr {$count / 5}]]
}

test size-ceiling-p2 {p2 that saturates below its need fails naming p2, the corner and the last ratio} -body {
    refused {::nialsizer::method::least_count saturating 58 2 "the output current"}
} -match glob -result {p2 cannot be held at 2.3 times gm1/Cc at corner fs_hot_high: the ratio stops near 1.8* with * M6 fingers, as C1 grows with M6}

proc slow_edge {count} {
    set value [expr {9.0 - 20.0 / $count}]
    return [dict create ratio [expr {11.0 / $value}] corner slow_hot_low rule {rising edge} value $value target 11.0]
}

test size-ceiling-tail {a rising edge that the tail alone cannot raise to its need fails naming the rule and corner} -body {
    refused {::nialsizer::method::least_count slow_edge 8 2 "the tail current"}
} -match glob -result {the tail current cannot meet the rising edge at corner slow_hot_low: 8.* against 11 with * fingers of M5}

# One finger of MR, 1 mS of gm6: gm6·Rz is 1.19 with Rz of 1190 Ohm and
# falls with every finger added, so no count reaches the window of 1.2.
test size-mr-window {no MR inside the window fails with its own message, one just inside is picked} -body {
    list [refused {::nialsizer::method::resistor_of {0.5 {{1190 0 1e-3 1e-13 10e6}}}}] \
        [::nialsizer::method::resistor_of {0.5 {{1210 0 1e-3 1e-13 10e6}}}]
} -result {{no MR of 1 to 400 fingers at any drawn length holds gm6·Rz between 1.2 and 6 with the Rz·C1 pole beyond 4 GBW at every corner} {fingers 1 l 0.5}}

test size-mr-provisional {while a current is solved, a block that no MR fits gets the nearest MR, marked provisional} -body {
    list [::nialsizer::method::resistor_of {0.5 {{1190 0 1e-3 1e-13 10e6}}} 0] \
        [::nialsizer::method::resistor_of {0.5 {{1210 0 1e-3 1e-13 10e6}}} 0]
} -result {{fingers 1 l 0.5 provisional 1} {fingers 1 l 0.5}}

test size-mr-miss {MR's miss is zero just inside the window and grows just outside it} -body {
    list [expr {[::nialsizer::method::resistor_miss {{1190 0 1e-3 1e-13 10e6}} 1] > 0}] \
        [::nialsizer::method::resistor_miss {{1210 0 1e-3 1e-13 10e6}} 1]
} -result {1 0.0}

# gm6·Rz of 1.19 misses the window by ln(1.2 / 1.19) = 0.0084 and 1.0 by
# ln(1.2) = 0.1823.
test size-mr-miss-worst {MR's miss is the worst corner's, in either order} -body {
    set near {1190 0 1e-3 1e-13 10e6}
    set far {1000 0 1e-3 1e-13 10e6}
    list [format %.4f [::nialsizer::method::resistor_miss [list $near $far] 1]] \
        [format %.4f [::nialsizer::method::resistor_miss [list $far $near] 1]]
} -result {0.1823 0.1823}

# The trimmed tables reach VGS 2 V, where one finger at L 1 um and VDS
# 0.6 V carries what the table gives there.
test size-grid-reach {a current just past the table's reach fails naming the device and length, one just inside is solved} -setup {
    set ::nialsizer::method::root [file join $root tests cases lut]
    set corner {name tt pair tt_27}
    set table [::nialsizer::lut::table $::nialsizer::method::root nfet tt_27]
    set reach [::nialsizer::lut::current $table 1 2.0 0.6 0]
} -body {
    list [refused {::nialsizer::method::solve_vgs $corner nfet 1 [expr {$reach * 1.001}] 0.6}] \
        [format %.2f [::nialsizer::method::solve_vgs $corner nfet 1 [expr {$reach * 0.999}] 0.6]]
} -match glob -result {{nfet at L 1 um needs more than the table's VGS of 2 V to carry * uA a finger} 2.00}

test size-crossing {the crossing of a steep curve is found within its tolerance} -body {
    set x [::nialsizer::method::crossing {apply {{x} {expr {exp(20 * ($x - 0.7)) - 1}}}} 0.0 3.7 1e-9]
    expr {abs($x - 0.7) < 1e-8}
} -result 1

# STEP 1, CC IN WHOLE UNITS

# 10 pF at 0.15 is 7.28 units of 206.05 fF and at 0.14 is 6.79, which
# round to 7 either way, and step 1 takes them to 8 and 6.
test size-cc-even {Cc rounds to the nearest even count of MIM units} -setup {
    set ::nialsizer::method::root [file join $root build lut]
    set corners {{name tt cload 10e-12}}
} -body {
    list [::nialsizer::method::cc_units {cc_ratio 0.15} $corners] [::nialsizer::method::cc_units {cc_ratio 0.14} $corners] \
        [::nialsizer::method::cc_units {cc_ratio 0.14 cc_units 10} $corners]
} -result {8 6 10}

test size-cc-odd-by-hand {an odd count of MIM units given by hand fails, an even one is kept} -body {
    list [refused {::nialsizer::design::read [changed_design odd_units {^set cc_ratio 0.2$} "set cc_ratio 0.2\nset cc_units 7"]}] \
        [dict get [::nialsizer::design::read [changed_design even_units {^set cc_ratio 0.2$} "set cc_ratio 0.2\nset cc_units 8"]] cc_units]
} -match glob -result {{design file */odd_units.tcl: cc_units 7 is odd, and the half_cc fault must halve Cc exactly} 8}

test size-opamp10-cc-units {opamp10's Cc is an even count of MIM units} -body {
    lassign [opamp10] design spec result
    expr {[dict get $result sizes cc units] % 2}
} -result 0

test size-opamp10-least-counts {M5 and M7 each end one step above a count that misses its rule} -body {
    lassign [opamp10] design spec result
    set found {}
    foreach current {tail output} device {M5 M7} {
        lassign [dict get $result binding $current] count met missed short
        lappend found [expr {$count == [dict get $result sizes fingers $device]}] [expr {$missed == $count - 2}] \
            [expr {[dict get $met ratio] <= 1.0}] [expr {[dict get $short ratio] > 1.0}]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

# At opamp10's lengths M5 16 with M7 196 holds every rule and settles
# the rounds, and so does M5 14 with M7 162, the pair that the sizer keeps.
test size-descent {rounds settled above a smaller pair that holds every rule descend to it, and stay at the smaller} -body {
    lassign [hand] design spec result
    set ::nialsizer::method::root [file join $root build lut]
    set corners [dict get $spec corners]
    set lengths [dict get $result sizes lengths]
    set found {}
    foreach start {{16 196} {14 162}} {
        set sized [::nialsizer::method::size_at $design $spec $corners $lengths $start]
        lappend found [dict get $sized sizes fingers M5] [dict get $sized sizes fingers M7] [dict get $sized descents]
    }
    set found
} -result {14 162 1 14 162 0}

# UNIT CELLS

test size-cells {a length has cells only where layout/cells holds both its finger and its dummy} -body {
    list [lmap {device l} {nfet 0.5 nfet 0.8 pfet 2 pfet 4 nfet 1.2 pfet 0.7} {::nialsizer::kit::has_cells $device $l}] \
        [without_cells nfet_dummy_w5_l0p8 {::nialsizer::kit::has_cells nfet 0.8}] \
        [without_cells pfet_finger_w5_l3 {::nialsizer::kit::has_cells pfet 3}]
} -result {{1 1 1 1 0 0} 0 0}

test size-drawable {the gain step takes only the lengths with cells} -body {
    list [::nialsizer::method::drawable {0.5 0.6 0.8 1 1.5 2} nfet 1] \
        [without_cells {nfet_finger_w5_l0p6 nfet_dummy_w5_l1} {::nialsizer::method::drawable {0.5 0.6 0.8 1 1.5 2} nfet 1.5}] \
        [::nialsizer::method::drawable {0.7 1.2} pfet 4]
} -result {{0.5 0.6 0.8 1} {0.5 0.8 1.5} {}}

test size-refuses-no-cells {size refuses a longest length of a role that has no finger and dummy cell, naming the rule} -body {
    lassign [opamp10] design spec result
    set odd $design
    dict set odd longest cs 1.2
    set missing $design
    dict set missing longest source 3
    list [refused {::nialsizer::method::size $odd $spec [file join $root build lut]}] \
        [without_cells pfet_dummy_w5_l3 {refused {::nialsizer::method::size $missing $spec [file join $root build lut]}}]
} -match glob -result {{design file */opamp10.tcl: longest cs 1.2 um has no finger and dummy cell of the nfet in layout/cells, and the sizer takes only lengths that the tiler can draw (review R24)} {design file */opamp10.tcl: longest source 3 um has no finger and dummy cell of the pfet in layout/cells, and the sizer takes only lengths that the tiler can draw (review R24)}}

test size-opamp10-drawable {every device of opamp10, MR with them, has a length that layout/cells can draw} -body {
    lassign [opamp10] design spec result
    set missing {}
    dict for {role l} [dict get $result sizes lengths] {
        set type [dict get {input pfet load nfet cs nfet source pfet} $role]
        if {![::nialsizer::kit::has_cells $type $l]} {
            lappend missing $role
        }
    }
    if {![::nialsizer::kit::has_cells nfet [dict get $result sizes resistor l]]} {
        lappend missing MR
    }
    set missing
} -result {}

# L6 AND ITS REFUSALS

test size-l6-steps-down {where p2 cannot be held at a long L6, L6 steps down until it can} -body {
    lassign [hand] design spec result
    dict set design longest cs 2
    set lines {}
    set ::nialsizer::method::reporter [list apply {{text} {lappend ::lines $text}}]
    set ::lines {}
    set stepped [::nialsizer::method::size $design $spec [file join $root build lut]]
    set ::nialsizer::method::reporter {}
    list [lsearch -all -inline -glob $::lines "L6 steps down to * um, since with L6 * um p2 cannot be held*"] \
        [expr {[dict get $stepped sizes lengths cs] < 2}]
} -match glob -result {{{L6 steps down to 1.5 um, since with L6 2 um p2 cannot be held at 2.3 times gm1/Cc at corner * with * M6 fingers, as C1 grows with M6} {L6 steps down to 1 um, since with L6 1.5 um p2 cannot be held at 2.3 times gm1/Cc at corner * with * M6 fingers, as C1 grows with M6}} 1}

test size-l6-none {a design whose p2 no L6 can hold fails naming p2, the corner, each L6 and its last ratio} -body {
    lassign [hand] design spec result
    dict set design spec_margin 2.0
    refused {::nialsizer::method::size $design $spec [file join $root build lut]}
} -match glob -result {no L6 down to the shortest drawn length can be sized: *with L6 0.5 um p2 cannot be held at 2.3 times gm1/Cc at corner fs_hot_high: the ratio stops near * with * M6 fingers, as C1 grows with M6}

# The wiring that the extraction of the block of 3cefe74 found, which cut
# its rising edge, against the allowance of 50 fF on node 1 alone, on the
# hand-chosen design whose tail the rising edge sets. The sizer adds M5
# fingers, and M7 stays the least count that holds p2.
test size-wiring-tail {with the extracted wiring the tail grows and M7 stays at its p2 bound} -body {
    lassign [hand] design spec result
    dict set design wiring {node1 125e-15 tail 368e-15 out 532e-15 bias 339e-15 nz 0 mirror 0
        node1_out 0 nz_out 0 bias_out 80e-15}
    set wired [::nialsizer::method::size $design $spec [file join $root build lut]]
    lassign [dict get $wired binding output] count met missed short
    list [expr {[dict get $wired sizes fingers M5] > [dict get $result sizes fingers M5]}] \
        [dict get $met rule] [expr {$missed == $count - 2}] [dict get $short rule] \
        [expr {$count == [dict get $wired sizes fingers M7]}]
} -result {1 p2 1 p2 1}

# COMMITTED NETLIST

proc instances {pattern} {
    global netlist
    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel
    return [lsearch -all -inline -regexp $lines $pattern]
}

test size-netlist-fingers {every MOS instance is one unit finger with its junctions} -body {
    set mos [instances {sky130_fd_pr__[np]fet_g5v0d10v5}]
    set odd [lsearch -all -inline -not -regexp $mos { l=[0-9.]+ w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6$}]
    list [expr {[llength $mos] > 0}] $odd
} -result {1 {}}

test size-netlist-mult {no instance carries m= or mult=} -body {
    instances {(?i)\s(m|mult)=}
} -result {}

test size-netlist-mim {one MIM instance per unit, top plate on nz and bottom plate on OUT} -body {
    set units [instances {sky130_fd_pr__cap_mim_m3_1}]
    list [expr {[llength $units] >= 1}] [lsearch -all -inline -not -regexp $units {^XCC_[0-9]+ NZ OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10$}]
} -result {1 {}}

test size-netlist-resistor {MR runs from node 1 to nz with its gate on VDD and its body on node 1} -body {
    set fingers [instances {^XMR_}]
    list [expr {[llength $fingers] >= 1}] [lsearch -all -inline -not -regexp $fingers {^XMR_[0-9]+ NODE1 VDD NZ NODE1 sky130_fd_pr__nfet_g5v0d10v5 }]
} -result {1 {}}

test size-netlist-ideal {the block holds no ideal element} -body {
    instances {^[^X*.+ ]}
} -result {}

# LAYOUT ROWS

test size-rows-limit {a group takes as many rows of 64 fingers as it needs, with no upper bound} -body {
    set group {devices {M5 M7 M8}}
    set result {}
    foreach m7 {172 173 178 380} {
        lappend result [::nialsizer::netlist::row_count [list M5 {fingers 14} M7 [list fingers $m7] M8 {fingers 6}] $group]
    }
    set result
} -result {3 4 4 7}

test size-rows-split {65 fingers take two rows and 64 one} -body {
    list [::nialsizer::netlist::row_count {M6 {fingers 64}} {devices M6}] \
        [::nialsizer::netlist::row_count {M6 {fingers 65}} {devices M6}]
} -result {1 2}

test size-rows-fixed {the pair keeps its two rows and the load its one whatever their counts} -body {
    list [::nialsizer::netlist::row_count {M1 {fingers 200} M2 {fingers 200}} {devices {M1 M2} rows 2}] \
        [::nialsizer::netlist::row_count {M3 {fingers 70} M4 {fingers 70}} {devices {M3 M4} rows 1}]
} -result {2 1}

test size-rows-garbled {a finger count that is no whole number above zero fails, naming the device} -body {
    list [refused {::nialsizer::netlist::row_count {M6 {fingers 0}} {devices M6}}] \
        [refused {::nialsizer::netlist::row_count {M6 {fingers 6x}} {devices M6}}]
} -result {{M6: fingers '0' is not a whole number above zero} {M6: fingers '6x' is not a whole number above zero}}

test size-netlist-dummies {every group's dummies sit on its well or substrate, two to a row} -body {
    set dummies [instances {^XDUMMY_}]
    set count {}
    foreach line $dummies {
        regexp {^XDUMMY_([A-Z]+)_[0-9]+ (\S+) (\S+) (\S+) (\S+) } $line -> group d g s b
        if {$d ne $b || $g ne $b || $s ne $b} {
            lappend count "$group not tied"
        }
        dict incr count "$group $b"
    }
    set count
} -result {{PAIR TAIL} 4 {LOAD VSS} 2 {SOURCES VDD} 6 {CS VSS} 2 {RESISTOR NODE1} 2}

# NMOS-INPUT VARIANT

test size-mirror-levels {the mirror image takes input levels down from VDD, lower level first} -body {
    set corner {name tt_low vdd 2.25}
    set design {input_range {1.4 1.75}}
    set ::nialsizer::method::mirrored 1
    set mirrored [list [::nialsizer::method::level $corner 1.6] [::nialsizer::method::input_range $design $corner]]
    set ::nialsizer::method::mirrored 0
    list {*}[lmap value [concat {*}$mirrored] {format %.3f $value}] \
        [::nialsizer::method::level $corner 1.6] [::nialsizer::method::input_range $design $corner]
} -result {0.650 0.500 0.850 1.6 {1.4 1.75}}

# The variant is sized last, since sizing sets the method's polarity.
test size-nmos-variant {the nmos-input variant sizes, predicts every corner and writes a netlist of swapped devices} -body {
    set design [::nialsizer::design::read [file join $root designs opamp10_nmos.tcl]]
    set spec [::nialsizer::design::specification [file join $root [dict get $design spec]]]
    try {
        set result [::nialsizer::method::size $design $spec [file join $root build lut]]
    } finally {
        set ::nialsizer::method::mirrored 0
    }
    set count 0
    dict for {corner figures} [dict get $result predictions] {
        foreach name {gbw phase_margin dc_gain slew current half_cc_margin} {
            if {[::nialsizer::finite [dict get $figures $name]]} {
                incr count
            }
        }
    }
    set sizes [::nialsizer::netlist::sizes $design $result test]
    set spice [::nialsizer::netlist::spice $sizes]
    set first {}
    foreach name {M1 M3 M5 M6 M7 M8 MR} {
        regexp -line "^X${name}_1 (.*) sky130_fd_pr__(\[np\]fet)_g5v0d10v5 " $spice -> nets type
        lappend first $name $type $nets
    }
    list $count $first
} -result {36 {M1 nfet {MIRROR INN TAIL TAIL} M3 pfet {MIRROR MIRROR VDD VDD} M5 nfet {TAIL IBIAS VSS VSS} M6 pfet {OUT NODE1 VDD VDD} M7 nfet {OUT IBIAS VSS VSS} M8 nfet {IBIAS IBIAS VSS VSS} MR nfet {NODE1 VDD NZ NODE1}}}

cleanupTests
