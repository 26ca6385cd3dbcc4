set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require nialsizer

# SMALL GRID
set ::nialsizer::characterize::lengths {1 2}
set ::nialsizer::characterize::vsb_planes {nfet {0 0.4} pfet {0}}
set ::nialsizer::characterize::vds_planes {0.45 0.6}
set ::nialsizer::characterize::vgs_stop 0.1

exit [::nialsizer::main [list characterize {*}$argv]]
