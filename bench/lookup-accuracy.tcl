set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer
source [file join $root bench figures.tcl]

set tables [file join $root build lut]
set corners [expr {[llength $argv] > 0 ? $argv : {tt_27 ss_125 ff_n40}}]
set seed 7
set count(nfet) 40
set count(pfet) 20
set budget 5
set tight 1

# RANDOM BIASES

# Off-grid biases in the range the blocks use, drawn from a fixed seed and
# the same at every corner
expr {srand($seed)}
set lengths $::nialsizer::characterize::lengths
set biases {}
foreach device {nfet pfet} {
    for {set i 0} {$i < $count($device)} {incr i} {
        set l [lindex $lengths [expr {int(rand() * [llength $lengths])}]]
        set vgs [format %.4f [expr {0.55 + rand() * 1.2}]]
        set vds [format %.4f [expr {0.12 + rand() * 3.5}]]
        set vsb [expr {$device eq "nfet" ? [format %.4f [expr {rand() * 1.2}]] : 0}]
        lappend biases [list $device $l $vgs $vds $vsb]
    }
}

# ONE NGSPICE RUN A CORNER

puts "Lookup against the terminal values of ngspice operating points, seed $seed"
foreach corner $corners {
    set folder [::nialsizer::ngspice::run [file join $root build bench accuracy $corner] \
        [::nialsizer::characterize::terminal_deck "lookup accuracy probe at $corner" $corner $biases]]
    set simulated [::nialsizer::characterize::read_terminal $folder $biases]

    # ERRORS
    foreach device {nfet pfet} {
        foreach column {id gm gds} {
            set worst($device,$column) 0.0
        }
        set over($device) 0
        set outside($device) 0
    }
    set misses {}
    foreach bias $biases values $simulated {
        lassign $bias device l vgs vds vsb
        set looked [::nialsizer::lut::point [::nialsizer::lut::table $tables $device $corner] $l $vgs $vds $vsb]
        set errors {}
        foreach column {id gm gds} {
            set error [expr {100.0 * ([dict get $looked $column] / [dict get $values $column] - 1)}]
            set worst($device,$column) [::bench::worst [list $worst($device,$column) $error]]
            lappend errors $error
        }
        if {[::bench::beyond $errors $budget]} {
            incr outside($device)
        }
        if {[::bench::beyond $errors $tight]} {
            incr over($device)
            lappend misses [list $device $l $vgs $vds $vsb [format %.1f [dict get $looked gmid]] {*}[lmap error $errors {format %+.2f $error}]]
        }
    }

    # REPORT
    puts ""
    puts "At $corner"
    puts ""
    puts "| device | points | worst ID % | worst gm % | worst gds % | points over $tight % | points over $budget % |"
    puts "|---|---|---|---|---|---|---|"
    foreach device {nfet pfet} {
        puts [format "| %s | %d | %.2f | %.2f | %.2f | %d | %d |" $device $count($device) \
            $worst($device,id) $worst($device,gm) $worst($device,gds) $over($device) $outside($device)]
    }
    if {[llength $misses] > 0} {
        puts ""
        puts "| device | L um | VGS V | VDS V | VSB V | gm/ID | ID % | gm % | gds % |"
        puts "|---|---|---|---|---|---|---|---|---|"
        foreach miss $misses {
            puts "| [join $miss { | }] |"
        }
    }
}
