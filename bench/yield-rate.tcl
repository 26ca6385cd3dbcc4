set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer

set runs 8
set block opamp10
set built [file join $root build $block]
foreach name [list $block.spice design.spice benches] {
    if {![file exists [file join $built $name]]} {
        puts stderr "yield-rate: no [file join $built $name], make size writes it"
        exit 1
    }
}

# SCRATCH PROJECT

# The yield runs write into build/BLOCK/yield of the folder they start in,
# so each job count gets its own copy and the project's runs stay as they are.
proc project {folder} {
    global root built block
    file delete -force $folder
    file mkdir [file join $folder build $block]
    foreach name [list $block.spice design.spice benches] {
        file copy [file join $built $name] [file join $folder build $block]
    }
    foreach name {designs signoff} {
        file copy [file join $root $name] [file join $folder $name]
    }
    return $folder
}

# SAMPLES PER MINUTE

# Both job counts run the same seeds, one after the other in one call.
set back [pwd]
foreach jobs {1 4} {
    cd [project [file join $root build bench yield j$jobs]]
    set start [clock milliseconds]
    set outcome [::nialsizer::yield::run designs/$block.tcl $runs 1 $jobs {}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    cd $back
    set passing [::nialsizer::yield::passing $outcome]
    if {$passing != $runs} {
        puts stderr "yield-rate: only $passing of $runs samples passed at -j $jobs"
        exit 1
    }
    puts [format "yield-rate: -j %d, %d samples in %.1f s, %.1f samples per minute" \
        $jobs $runs $seconds [expr {60.0 * $runs / $seconds}]]
}
