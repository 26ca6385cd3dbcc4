set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer
source [file join $root bench figures.tcl]

set tables [file join $root build lut]
set out [file join $root build bench accuracy]
set corner tt_27
set seed 7
set count(nfet) 40
set count(pfet) 20

# RANDOM BIASES

# Off-grid biases in the range the blocks use, drawn from a fixed seed
expr {srand($seed)}
set lengths $::nialsizer::characterize::lengths
set points {}
foreach device {nfet pfet} {
    for {set i 0} {$i < $count($device)} {incr i} {
        set l [lindex $lengths [expr {int(rand() * [llength $lengths])}]]
        set vgs [format %.4f [expr {0.55 + rand() * 1.2}]]
        set vds [format %.4f [expr {0.12 + rand() * 3.5}]]
        set vsb [expr {$device eq "nfet" ? [format %.4f [expr {rand() * 1.2}]] : 0}]
        lappend points [list $device $l $vgs $vds $vsb]
    }
}

# ONE NGSPICE RUN FOR ALL POINTS
lassign [::nialsizer::kit::parse_pair $corner] process temperature
set lines [list "lookup accuracy probe at $corner" ".lib \"[::nialsizer::kit::library]\" $process" ".temp $temperature"]
set names {}
set index 0
foreach point $points {
    lassign $point device l vgs vds vsb
    set model [::nialsizer::kit::model $device]
    lappend lines {*}[::nialsizer::characterize::biased_finger $index $device $l $vgs $vds $vsb]
    foreach column {id gm gds} {
        lappend names "@m.xfinger$index.m$model\[$column\]"
    }
    incr index
}
lappend lines .control "save [join $names]" op "set wr_singlescale" "set wr_vecnames" "wrdata points.txt all" .endc .end
set folder [::nialsizer::ngspice::run $out "[join $lines \n]\n"]
set vectors [::nialsizer::ngspice::read_vectors $folder points.txt $names 1]

# ERRORS
foreach device {nfet pfet} {
    foreach column {id gm gds} {
        set worst($device,$column) 0.0
    }
    set over($device) 0
}
set misses {}
set index 0
foreach point $points {
    lassign $point device l vgs vds vsb
    set model [::nialsizer::kit::model $device]
    set looked [::nialsizer::lut::point [::nialsizer::lut::table $tables $device $corner] $l $vgs $vds $vsb]
    set errors {}
    foreach column {id gm gds} {
        set simulated [lindex [dict get $vectors "@m.xfinger$index.m$model\[$column\]"] 0]
        set error [expr {100.0 * ([dict get $looked $column] / $simulated - 1)}]
        set worst($device,$column) [::bench::worst [list $worst($device,$column) $error]]
        lappend errors $error
    }
    if {[::bench::beyond $errors 2]} {
        incr over($device)
        lappend misses [list $device $l $vgs $vds $vsb [format %.1f [dict get $looked gmid]] {*}[lmap error $errors {format %+.2f $error}]]
    }
    incr index
}

# REPORT
puts "Lookup against ngspice operating points at $corner, seed $seed"
puts ""
puts "| device | points | worst ID % | worst gm % | worst gds % | points over 2 % |"
puts "|---|---|---|---|---|---|"
foreach device {nfet pfet} {
    puts [format "| %s | %d | %.2f | %.2f | %.2f | %d |" $device $count($device) \
        $worst($device,id) $worst($device,gm) $worst($device,gds) $over($device)]
}
if {[llength $misses] > 0} {
    puts ""
    puts "| device | L um | VGS V | VDS V | VSB V | gm/ID | ID % | gm % | gds % |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach miss $misses {
        puts "| [join $miss { | }] |"
    }
}
