namespace eval ::nialsizer::check {
    # Tolerances of the check, relative or in the figure's own unit
    variable tolerances {
        id      {relative 0.03}
        gm      {relative 0.03}
        gds     {relative 0.10}
        vds     {absolute 0.01}
        vdsat   {relative 0.10}
        node1   {absolute 0.01}
        mirror  {absolute 0.01}
        tail    {absolute 0.01}
        rz      {relative 0.05}
        node1_rise_half {absolute 0.02}
        gbw     {relative 0.10}
        slew_rise {relative 0.10}
        slew_fall {relative 0.10}
        phase_margin {absolute 5}
        dc_gain {absolute 3}
        current {relative 0.03}
    }

    # Second simulations and hand figures at the first corner
    variable hand_tolerances {
        open_loop_margin {absolute 2}
        fall_itail_cc    {relative 0.15}
        branch_sum       {relative 0.01}
        gbw_gm1_cc       {relative 0.25}
        half_cc_margin   {absolute 5}
    }
    variable hand_captions {
        open_loop_margin {phase margin, loop probe against the open-loop run}
        fall_itail_cc    {falling edge against Itail/Cc}
        branch_sum       {supply current against M8, M5 and M7}
        gbw_gm1_cc       {GBW against gm1/(2π Cc)}
        half_cc_margin   {phase margin with half the MIM units, predicted against the loop probe}
    }

    # Figures of the sign-off's benches on the extracted block, each with
    # the bench and the name that it prints
    variable extracted_figures {
        gbw          {loop gbw_mhz}
        phase_margin {loop pm_deg}
        slew_rise    {slew sr_rise_vus}
        slew_fall    {slew sr_fall_vus}
        current      {supply idd_ua}
    }

    # The plan's budget for the prediction against the extraction
    variable budgets {
        gbw       {relative 0.03}
        slew_rise {relative 0.05}
        slew_fall {relative 0.05}
    }

    # What the supply bench prints of each device's first finger
    variable device_columns {id gm gds vds vdsat vgs vbs}

    # What each bench must print
    variable printed {
        loop   {gain_db gbw_mhz pm_deg}
        slew   {sr_rise_vus sr_fall_vus sr_vus}
        supply {idd_ua}
    }
}

# READING BENCH LOGS

# The figures that a run printed as name = number. A name that the bench
# must print and that is missing, printed twice with other values, or
# printed as no number fails the check.
proc ::nialsizer::check::figures {log names} {
    if {![file readable $log]} {
        error "no bench log at $log"
    }
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel
    set values {}
    foreach line $lines {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {![::nialsizer::finite $value]} {
            error "$log: $name is '$value', not a number"
        }
        if {[dict exists $values $name] && [dict get $values $name] != $value} {
            error "$log: $name is printed twice, as [dict get $values $name] and $value"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$log: the bench printed no $name"
        }
    }
    return $values
}

# COMPARISON

# Error of a simulated figure against its prediction, and whether it is
# inside the tolerance. A relative error is taken on the simulated value.
proc ::nialsizer::check::compare {kind limit predicted simulated} {
    if {![::nialsizer::finite $predicted] || ![::nialsizer::finite $simulated]} {
        error "a comparison needs two numbers, not '$predicted' and '$simulated'"
    }
    switch -- $kind {
        relative {
            if {$simulated == 0} {
                error "a relative error needs a simulated value other than zero"
            }
            set error [expr {($predicted - $simulated) / abs($simulated)}]
        }
        absolute {
            set error [expr {$predicted - $simulated}]
        }
        default {
            error "unknown kind of tolerance '$kind', expected relative or absolute"
        }
    }
    return [list $error [expr {abs($error) <= $limit}]]
}

proc ::nialsizer::check::tolerance {table name} {
    return [dict get $table [lindex $name 0]]
}

# DECKS

# A bench as the check runs it at one corner: the kit's models for the
# corner, the corner's parameters, the design's bench parameters, the
# netlist, and the bench without its title line. Lines can be added to the
# end of its control block.
proc ::nialsizer::check::deck {bench corner parameters netlist {extra {}}} {
    set channel [open $bench]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return [deck_text $bench $lines $corner $parameters $netlist $extra]
}

# The same deck from the lines of a bench that the caller has read
proc ::nialsizer::check::deck_text {bench lines corner parameters netlist extra} {
    set body [lrange $lines 1 end]
    set end [lsearch -exact $body .endc]
    if {$end < 0} {
        error "$bench has no .endc"
    }
    set body [linsert $body $end {*}$extra]
    set deck [list "[lindex $lines 0], at [dict get $corner name]"]
    lappend deck {*}[::nialsizer::kit::model_lines [dict get $corner process] [dict get $corner res] [dict get $corner cap]]
    lappend deck ".temp [dict get $corner temp]"
    lappend deck ".param vdd=[dict get $corner vdd] cload=[dict get $corner cload] ibias_scale=[dict get $corner ibias_scale]"
    lappend deck ".include \"[file normalize $parameters]\"" ".include \"[file normalize $netlist]\""
    lappend deck {*}$body
    return "[join $deck \n]\n"
}

# Lines that print each device's first finger, for the supply bench. vgs
# and vbs place the finger for its terminal values.
proc ::nialsizer::check::device_prints {devices} {
    variable device_columns
    set lines {}
    foreach node {node1 mirror tail} {
        lappend lines "let $node = v(xdut.$node)" "print $node"
    }
    dict for {name values} $devices {
        set model [::nialsizer::kit::model [dict get $values type]]
        foreach column $device_columns {
            set vector "@m.xdut.x[string tolower $name]_1.m$model\[$column\]"
            set vector_name [string tolower ${column}_$name]
            lappend lines "let $vector_name = abs($vector)" "print $vector_name"
        }
    }
    return $lines
}

proc ::nialsizer::check::device_names {devices} {
    variable device_columns
    set names {node1 mirror tail}
    dict for {name values} $devices {
        foreach column $device_columns {
            lappend names [string tolower ${column}_$name]
        }
    }
    return $names
}

# Node 1 at the 50 % point of the rising edge, for the slew bench
proc ::nialsizer::check::slew_prints {} {
    return [list "meas tran node1_half find v(xdut.node1) when v(out)=\$&rise_half rise=1"]
}

# The same buffer with the loop opened for AC by a large inductor from OUT
# to INN and a large capacitor to ground, for the second reading of the
# phase margin
proc ::nialsizer::check::open_loop {block corner parameters netlist} {
    set lines [list "$block open loop, at [dict get $corner name]"]
    lappend lines {*}[::nialsizer::kit::model_lines [dict get $corner process] [dict get $corner res] [dict get $corner cap]]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd] cload=[dict get $corner cload] ibias_scale=[dict get $corner ibias_scale]"
    lappend lines ".include \"[file normalize $parameters]\"" ".include \"[file normalize $netlist]\""
    lappend lines "vdd vdd 0 {vdd}" "ibias ibias 0 {ibias * ibias_scale}" "vinp inp 0 dc {vcm} ac 1"
    lappend lines "xdut vdd 0 inp inn out ibias $block" "lopen out inn 1e6" "copen inn 0 1" "cload out 0 {cload}"
    lappend lines ".control" "ac dec 40 10 1g" "let gain = db(v(out))" "let phase = 180 / pi * cph(v(out))"
    lappend lines "meas ac unity when gain=0" "meas ac phase_at_unity find phase when gain=0"
    lappend lines "let open_pm_deg = 180 + phase_at_unity" "print open_pm_deg" ".endc" ".end"
    return "[join $lines \n]\n"
}

# RUN

proc ::nialsizer::check::run {folder tables jobs} {
    variable printed
    set ::nialsizer::method::root $tables
    set predictions [read_dict [file join $folder predictions.tcl]]
    set sizes [read_dict [file join $folder sizes.tcl]]
    set block [dict get $sizes block]
    set netlist [file join $folder $block.spice]
    set parameters [file join $folder design.spice]
    set benches [file join $folder benches]
    set paths [list $netlist $parameters]
    foreach bench [dict keys $printed] {
        lappend paths [file join $benches $bench.sp]
    }
    foreach path $paths {
        if {![file readable $path]} {
            error "no $path, run nial-sizer size first"
        }
    }
    set spec [::nialsizer::design::specification [dict get $predictions spec]]
    set runs_folder [file join $folder check]
    file delete -force $runs_folder
    set devices [dict get $sizes devices]

    # The predictions count the wiring of the design's wiring file, so the
    # check simulates the netlist with the same capacitors.
    file mkdir $runs_folder
    if {![dict exists $predictions wiring]} {
        error "$folder/predictions.tcl holds no wiring, run nial-sizer size again"
    }
    set wired [file join $runs_folder wired.spice]
    write_wired $netlist $wired $block [dict get $predictions wiring]
    set netlist $wired

    # DECKS OF EVERY CORNER
    set end_parameters {}
    foreach end {low high} {
        set path [file join $runs_folder design_$end.spice]
        write_end_parameters $parameters $path $end
        dict set end_parameters $end $path
    }
    set runs {}
    set first [dict get [lindex [dict get $spec corners] 0] name]
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        if {![dict exists $predictions corners $name]} {
            error "$folder/predictions.tcl holds no corner $name"
        }
        foreach bench [dict keys $printed] {
            set extra [switch -- $bench {supply {device_prints $devices} slew {slew_prints} default {list}}]
            set run [file join $runs_folder ${name}_$bench]
            ::nialsizer::ngspice::prepare $run [deck [file join $benches $bench.sp] $corner $parameters $netlist $extra]
            lappend runs [list $run [list [namespace current]::done $name $bench]]
        }
        foreach end {low high} {
            set run [file join $runs_folder ${name}_supply_$end]
            ::nialsizer::ngspice::prepare $run [deck [file join $benches supply.sp] $corner \
                [dict get $end_parameters $end] $netlist [device_prints $devices]]
            lappend runs [list $run [list [namespace current]::done $name supply_$end]]
        }
        if {$name eq $first} {
            set run [file join $runs_folder ${name}_open_loop]
            ::nialsizer::ngspice::prepare $run [open_loop $block $corner $parameters $netlist]
            lappend runs [list $run [list [namespace current]::done $name open_loop]]
            set half [file join $runs_folder half_cc.spice]
            file mkdir $runs_folder
            write_half_cc $netlist $half [dict get $sizes cc units]
            set run [file join $runs_folder ${name}_half_cc]
            ::nialsizer::ngspice::prepare $run [deck [file join $benches loop.sp] $corner $parameters $half]
            lappend runs [list $run [list [namespace current]::done $name half_cc]]
        }
    }
    ::nialsizer::ngspice::run_all $jobs $runs

    # FIGURES
    set simulated {}
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        dict for {bench names} $printed {
            switch -- $bench {
                supply { lappend names {*}[device_names $devices] }
                slew { lappend names node1_half }
            }
            dict set simulated $name $bench [figures [file join $runs_folder ${name}_$bench ngspice.log] $names]
        }
        foreach end {low high} {
            dict set simulated $name supply_$end [figures [file join $runs_folder ${name}_supply_${end} ngspice.log] \
                [list idd_ua {*}[device_names $devices]]]
        }
    }
    # TERMINAL VALUES
    # The model's own id, gm and gds leave out what the drain passes to
    # the body, which the tables count. One finger of each device is set
    # at the bias that the supply bench gave it, and an AC run reads what
    # its terminals see.
    set runs {}
    set biases {}
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        dict set biases $name [terminal_biases $devices [dict get $simulated $name supply]]
        set run [file join $runs_folder ${name}_terminal]
        ::nialsizer::ngspice::prepare $run [::nialsizer::characterize::terminal_deck "terminal values at $name" \
            [dict get $corner pair] [dict get $biases $name] \
            [::nialsizer::kit::model_lines [dict get $corner process] [dict get $corner res] [dict get $corner cap]]]
        lappend runs [list $run [list [namespace current]::done $name terminal]]
    }
    ::nialsizer::ngspice::run_all $jobs $runs
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        set values [::nialsizer::characterize::read_terminal [file join $runs_folder ${name}_terminal] [dict get $biases $name]]
        foreach device [dict keys $devices] terminal $values {
            foreach column {id gm gds} {
                dict set simulated $name supply [string tolower ${column}_$device] [dict get $terminal $column]
            }
        }
    }

    dict set simulated $first open_loop [figures [file join $runs_folder ${first}_open_loop ngspice.log] open_pm_deg]
    dict set simulated $first half_cc [figures [file join $runs_folder ${first}_half_cc ngspice.log] [dict get $printed loop]]

    set result [judge $spec $predictions $sizes $simulated]
    ::nialsizer::replace [file join $folder check.md] [markdown $block $spec $result]
    return $result
}

# Each device's first finger as {type l vgs vds vsb}, in magnitudes, from
# the supply bench's figures
proc ::nialsizer::check::terminal_biases {devices supply} {
    set biases {}
    dict for {name values} $devices {
        set bias [list [dict get $values type] [dict get $values l]]
        foreach column {vgs vds vbs} {
            lappend bias [dict get $supply [string tolower ${column}_$name]]
        }
        lappend biases $bias
    }
    return $biases
}

proc ::nialsizer::check::done {corner bench folder} {
    puts "check: $corner $bench done"
}

proc ::nialsizer::check::read_dict {path} {
    if {![file readable $path]} {
        error "no $path, run nial-sizer size first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        error "$path is not a Tcl dict"
    }
    return $text
}

# JUDGEMENT

# Every comparison as corner, figure, predicted, simulated, error, limit,
# kind and whether it passed, with the hand checks at the first corner
proc ::nialsizer::check::judge {spec predictions sizes simulated} {
    variable tolerances
    variable hand_tolerances
    set rows {}
    set edges {}
    set first [dict get [lindex [dict get $spec corners] 0] name]
    foreach corner [dict get $spec corners] {
        set name [dict get $corner name]
        set predicted [dict get $predictions corners $name]
        set figures [dict get $predicted figures]
        set loop [dict get $simulated $name loop]
        set slew [dict get $simulated $name slew]
        set supply [dict get $simulated $name supply]
        set pairs [list \
            gbw [dict get $figures gbw] [dict get $loop gbw_mhz] \
            phase_margin [dict get $figures phase_margin] [dict get $loop pm_deg] \
            dc_gain [dict get $figures dc_gain] [dict get $loop gain_db] \
            slew_rise [dict get $figures slew_rise] [dict get $slew sr_rise_vus] \
            slew_fall [dict get $figures slew_fall] [dict get $slew sr_fall_vus] \
            current [dict get $figures current] [dict get $supply idd_ua]]
        lappend pairs node1 [dict get $predicted node1] [dict get $supply node1] \
            mirror [dict get $predicted mirror] [dict get $supply mirror] \
            tail [dict get $predicted tail] [dict get $supply tail] \
            rz [dict get $predicted rz] [expr {1.0 / ([dict get $predicted resistor_fingers] * [dict get $supply gds_mr])}] \
            node1_rise_half [dict get $figures node1_rise_half] [dict get $slew node1_half]
        dict for {device values} [dict get $predicted devices] {
            set count [dict get $values fingers]
            foreach column {id gm gds} {
                lappend pairs $column $device [dict get $values $column] [expr {$count * [dict get $supply [string tolower ${column}_$device]]}]
            }
            foreach column {vds vdsat} {
                lappend pairs $column $device [dict get $values $column] [dict get $supply [string tolower ${column}_$device]]
            }
        }
        foreach end {low high} {
            dict for {device values} [dict get $predicted ends $end] {
                foreach column {vds vdsat} {
                    lappend pairs "$column at $end" $device [dict get $values $column] \
                        [dict get $simulated $name supply_$end [string tolower ${column}_$device]]
                }
            }
        }
        foreach {figure predicted_value simulated_value} [figure_triples $pairs] {
            set kind_limit [tolerance $tolerances [lindex $figure 0]]
            lassign [compare {*}$kind_limit $predicted_value $simulated_value] error passed
            lappend rows [list $name [join $figure { }] $predicted_value $simulated_value $error {*}$kind_limit $passed]
        }
        dict set edges $name [list [lindex [::nialsizer::method::slower_edge [dict get $slew sr_rise_vus] [dict get $slew sr_fall_vus]] 1] \
            [dict get $figures slew_edge]]
    }

    # SECOND READINGS AT THE FIRST CORNER
    set units [dict get $sizes cc units]
    set corner [lindex [dict get $spec corners] 0]
    set cc [expr {$units * [dict get [::nialsizer::lut::mim $::nialsizer::method::root [dict get $corner cap]] c]}]
    set supply [dict get $simulated $first supply]
    set devices [dict get $predictions corners $first devices]
    set simulated_id {}
    foreach device {M1 M5 M7 M8} {
        dict set simulated_id $device [expr {[dict get $devices $device fingers] * [dict get $supply [string tolower id_$device]]}]
    }
    set gm1 [expr {[dict get $devices M1 fingers] * [dict get $supply gm_m1]}]
    set hand [list \
        open_loop_margin [dict get $simulated $first loop pm_deg] [dict get $simulated $first open_loop open_pm_deg] \
        fall_itail_cc [dict get $simulated $first slew sr_fall_vus] [expr {[dict get $simulated_id M5] / $cc / 1e6}] \
        branch_sum [dict get $supply idd_ua] [expr {([dict get $simulated_id M8] + [dict get $simulated_id M5] + [dict get $simulated_id M7]) * 1e6}] \
        gbw_gm1_cc [dict get $simulated $first loop gbw_mhz] [expr {$gm1 / (2 * acos(-1) * $cc) / 1e6}] \
        half_cc_margin [dict get $predictions corners $first figures half_cc_margin] [dict get $simulated $first half_cc pm_deg]]
    set hand_rows {}
    foreach {key measured reference} $hand {
        set kind_limit [tolerance $hand_tolerances $key]
        lassign [compare {*}$kind_limit $measured $reference] error passed
        lappend hand_rows [list $first $key $measured $reference $error {*}$kind_limit $passed]
    }
    return [dict create rows $rows hand $hand_rows edges $edges]
}

# Figure names with their values in threes, where a device's figures
# carry its name
proc ::nialsizer::check::figure_triples {pairs} {
    set result {}
    while {[llength $pairs] > 0} {
        if {[lindex $pairs 0] in {id gm gds vds vdsat {vds at low} {vdsat at low} {vds at high} {vdsat at high}}} {
            set pairs [lassign $pairs figure device predicted simulated]
            lappend result [list $figure $device] $predicted $simulated
        } else {
            set pairs [lassign $pairs figure predicted simulated]
            lappend result [list $figure] $predicted $simulated
        }
    }
    return $result
}

proc ::nialsizer::check::misses {result} {
    set misses {}
    foreach row [concat [dict get $result rows] [dict get $result hand]] {
        if {![lindex $row end]} {
            lappend misses $row
        }
    }
    return $misses
}

# REPORT

proc ::nialsizer::check::shown {figure value} {
    switch -glob -- $figure {
        "id *" { return [format "%.2f uA" [expr {$value * 1e6}]] }
        "gm *" { return [format "%.1f uS" [expr {$value * 1e6}]] }
        "gds *" { return [format "%.3f uS" [expr {$value * 1e6}]] }
        "vds *" - "vdsat *" - node1* - mirror - tail { return [format "%.3f V" $value] }
        rz { return [format "%.1f Ohm" $value] }
        default { return [format %.4g $value] }
    }
}

proc ::nialsizer::check::shown_error {kind error} {
    if {$kind eq "relative"} {
        return [format "%+.1f %%" [expr {$error * 100}]]
    }
    return [format "%+.3f" $error]
}

proc ::nialsizer::check::shown_limit {kind limit} {
    if {$kind eq "relative"} {
        return [format "%g %%" [expr {$limit * 100}]]
    }
    return [format "%g" $limit]
}

proc ::nialsizer::check::markdown {block spec result} {
    set out [list "# $block against ngspice" ""]
    lappend out "Generated by bin/nial-sizer check. Each figure that the sizer predicts is compared with ngspice on the sized netlist, at every corner of the specification. Errors are predicted less simulated, relative ones on the simulated value. Units are those of the rows, MHz, deg, dB, V/us and uA, and volts for nodes and VDS. A device's ID, gm and gds are what its terminals see, read from one finger set at the bias that the supply bench gave its first finger, and scaled by its fingers." ""
    set misses [misses $result]
    if {[llength $misses] == 0} {
        lappend out "Every comparison is inside its tolerance." ""
    } else {
        lappend out "[llength $misses] comparisons are outside their tolerance and are marked missed." ""
    }

    lappend out "## Slew edges" ""
    set rows {}
    dict for {corner pair} [dict get $result edges] {
        lassign $pair simulated predicted
        lappend rows [list $corner $simulated $predicted]
    }
    lappend out [::nialsizer::report::table {corner {edge that sets sr_vus in ngspice} {edge predicted}} $rows] ""

    lappend out "## Figures" ""
    set rows {}
    foreach row [dict get $result rows] {
        lassign $row corner figure predicted simulated error kind limit passed
        lappend rows [list $corner $figure [shown $figure $predicted] [shown $figure $simulated] \
            [shown_error $kind $error] [shown_limit $kind $limit] [expr {$passed ? "inside" : "missed"}]]
    }
    lappend out [::nialsizer::report::table {corner figure predicted simulated error tolerance verdict} $rows] ""

    lappend out "## Second readings" ""
    lappend out "At the first corner the loop probe's phase margin is read again from an open-loop AC run of the same circuit, and three figures of ngspice are set against hand figures from its own operating point." ""
    set rows {}
    foreach row [dict get $result hand] {
        lassign $row corner key measured reference error kind limit passed
        lappend rows [list $corner [dict get $::nialsizer::check::hand_captions $key] [format %.4g $measured] [format %.4g $reference] \
            [shown_error $kind $error] [shown_limit $kind $limit] [expr {$passed ? "inside" : "missed"}]]
    }
    lappend out [::nialsizer::report::table {corner comparison figure reference error tolerance verdict} $rows] ""
    return [join $out \n]
}

# LISTED MISSES

# Keys of the pending list's rows for the check, check:BLOCK:CORNER:FIGURE
proc ::nialsizer::check::listed {path {prefix check}} {
    if {![file readable $path]} {
        error "no pending list at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set keys {}
    foreach line $lines {
        set key [lindex [split [string trim $line]] 0]
        if {[string match $prefix:* $key]} {
            lappend keys $key
        }
    }
    return $keys
}

proc ::nialsizer::check::key {block corner figure {prefix check}} {
    return "$prefix:$block:$corner:[string map {{ } _} $figure]"
}

# The lines to print and the errors of a check. A miss fails unless the
# pending list names it, and a listed row fails once its comparison is
# inside its tolerance or names none of the comparisons.
proc ::nialsizer::check::verdict {result block listed {prefix check}} {
    set lines {}
    set errors {}
    set all [concat [dict get $result rows] [dict get $result hand]]
    set keys {}
    foreach row $all {
        lassign $row corner figure predicted simulated error kind limit passed
        set key [key $block $corner $figure $prefix]
        lappend keys $key
        if {$passed} {
            if {$key in $listed} {
                lappend errors "$key is inside its tolerance now, so its row leaves the pending list"
            }
            continue
        }
        set text [format "%s %s outside its tolerance, %.4g against %.4g" $corner $figure $predicted $simulated]
        if {$key in $listed} {
            lappend lines "$text, listed as $key"
        } else {
            lappend errors $text
        }
    }
    foreach key $listed {
        if {$key ni $keys} {
            lappend errors "the pending list names $key, which is no comparison of the check"
        }
    }
    set inside [llength [lsearch -all -exact -index end $all 1]]
    lappend lines "$inside of [llength $all] comparisons inside their tolerance"
    return [dict create lines $lines errors $errors]
}

# AFTER EXTRACTION

# The sizer's predictions against the figures of the sign-off's benches
# on the extracted block, at every corner that the predictions hold, with
# the check's tolerances, and again with the plan's budget for GBW and the
# edges.
proc ::nialsizer::check::extracted {folder runs} {
    variable tolerances
    variable budgets
    variable extracted_figures
    set predictions [read_dict [file join $folder predictions.tcl]]
    if {![dict exists $predictions corners] || [dict size [dict get $predictions corners]] == 0} {
        error "$folder/predictions.tcl holds no corners"
    }
    set rows {}
    set budget_rows {}
    dict for {corner predicted} [dict get $predictions corners] {
        set simulated {}
        dict for {figure place} $extracted_figures {
            lassign $place bench name
            set log [file join $runs $bench $corner run.log]
            set value [dict get [figures $log [list $name]] $name]
            set prediction [dict get $predicted figures $figure]
            lassign [compare {*}[tolerance $tolerances $figure] $prediction $value] error passed
            lappend rows [list $corner $figure $prediction $value $error {*}[tolerance $tolerances $figure] $passed]
            if {[dict exists $budgets $figure]} {
                lassign [compare {*}[dict get $budgets $figure] $prediction $value] error passed
                lappend budget_rows [list $corner "$figure budget" $prediction $value $error {*}[dict get $budgets $figure] $passed]
            }
        }
    }
    return [dict create rows $rows hand $budget_rows]
}

proc ::nialsizer::check::extracted_markdown {block runs result} {
    set out [list "# $block after extraction" ""]
    lappend out "Generated by bin/nial-sizer extracted. The sizer's predictions, made with the wiring file that the design names, are compared with the figures that the sign-off's benches printed on the extracted block in $runs, at every corner, with the check's tolerances. Errors are predicted less extracted, relative ones on the extracted value. Units are those of the rows, MHz, deg, V/us and uA." ""
    foreach {part title} {rows {## Check's tolerances} hand {## The plan's budget}} {
        lappend out $title ""
        set rows {}
        foreach row [dict get $result $part] {
            lassign $row corner figure predicted simulated error kind limit passed
            lappend rows [list $corner $figure [shown $figure $predicted] [shown $figure $simulated] \
                [shown_error $kind $error] [shown_limit $kind $limit] [expr {$passed ? "inside" : "missed"}]]
        }
        lappend out [::nialsizer::report::table {corner figure predicted extracted error tolerance verdict} $rows] ""
    }
    return [join $out \n]
}

# The netlist with a capacitor for each net's wiring and each coupling of
# a wiring file. Wiring to either rail goes to VSS, which every bench
# holds as still as VDD.
proc ::nialsizer::check::write_wired {netlist path block wiring} {
    set channel [open $netlist]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set end [lsearch -exact $lines ".ends $block"]
    if {$end < 0} {
        error "$netlist has no line .ends $block"
    }
    set added [list "" "* WIRING OF [dict get $wiring file]"]
    set index 0
    dict for {net value} [dict get $wiring ground] {
        if {$value > 0} {
            lappend added "CWIRING_[incr index] $net VSS [format %.4e $value]"
        }
    }
    dict for {pair value} [dict get $wiring coupling] {
        if {$value > 0} {
            lappend added "CWIRING_[incr index] [join $pair] [format %.4e $value]"
        }
    }
    set channel [open $path w]
    puts $channel [join [linsert $lines $end {*}$added ""] \n]
    close $channel
}

# The netlist with half its MIM units, for the second reading of the
# half-Cc phase margin
proc ::nialsizer::check::write_half_cc {netlist path units} {
    if {$units % 2} {
        error "$units MIM units do not halve"
    }
    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    foreach line $lines {
        if {[regexp {^XCC_([0-9]+) } $line -> index] && $index > $units / 2} continue
        lappend kept $line
    }
    if {[llength $lines] - [llength $kept] != $units / 2} {
        error "$netlist does not hold the $units MIM units XCC_1 to XCC_$units"
    }
    set channel [open $path w]
    puts -nonewline $channel [join $kept \n]
    close $channel
}

# The design's bench parameters with the buffer's input at one end of
# the input range, for the supply bench's operating point there
proc ::nialsizer::check::write_end_parameters {parameters path end} {
    set channel [open $parameters]
    set text [read $channel]
    close $channel
    if {![regexp {vlow=(\S+) vhigh=(\S+)} $text -> low high]} {
        error "$parameters gives no vlow and vhigh"
    }
    set level [expr {$end eq "low" ? $low : $high}]
    set changed [regsub {vcm=\S+} $text vcm=$level text]
    if {$changed != 1} {
        error "$parameters gives no vcm"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
