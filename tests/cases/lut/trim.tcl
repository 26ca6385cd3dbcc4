# Writes the trimmed tables of tests/cases/lut from a characterized pair,
# run from the project's root as
#   tclsh tests/cases/lut/trim.tcl build/lut/tt_27 tests/cases/lut/tt_27
lassign $argv source target

set keep(l) {1 2}
set keep(vsb) {0 0.4 0.8}
set keep(vds) {0.45 0.6 0.8}
set vgs_low 0.3
set vgs_high 2.0

file mkdir $target
foreach device {nfet pfet} {
    set input [open [file join $source $device.tsv]]
    set output [open [file join $target $device.tsv] w]
    puts $output [gets $input]
    while {[gets $input line] >= 0} {
        lassign [split $line \t] l vsb vds vgs
        if {$l in $keep(l) && $vsb in $keep(vsb) && $vds in $keep(vds) && $vgs >= $vgs_low - 1e-9 && $vgs <= $vgs_high + 1e-9} {
            puts $output $line
        }
    }
    close $input
    close $output
}

# WHAT THE TABLES KEEP
set output [open [file join $target trim.tsv] w]
puts $output "# Written by tests/cases/lut/trim.tcl with the tables beside it"
foreach axis {l vsb vds} {
    puts $output [join [list $axis {*}$keep($axis)] \t]
}
puts $output "vgs_from\t$vgs_low"
puts $output "vgs_to\t$vgs_high"
close $output
