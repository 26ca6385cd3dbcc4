# Writes the small tables of tests/cases/lut/grid from the trimmed tt_27
# nfet table, run as
#   tclsh tests/cases/lut/grid_cases.tcl
set here [file dirname [file normalize [info script]]]

# KEPT GRID
set keep(l) {1 2}
set keep(vsb) {0}
set keep(vds) {0.45 0.6 0.8}
set vgs_low 0.9
set vgs_high 0.96

set input [open [file join $here tt_27 nfet.tsv]]
set header [gets $input]
set rows {}
while {[gets $input line] >= 0} {
    lassign [split $line \t] l vsb vds vgs
    if {$l in $keep(l) && $vsb in $keep(vsb) && $vds in $keep(vds) && $vgs >= $vgs_low - 1e-9 && $vgs <= $vgs_high + 1e-9} {
        lappend rows $line
    }
}
close $input

# CASES
# Each plane holds four rows, and L 1 comes before L 2.
set cases [dict create \
    intact $rows \
    cut_after_length [lrange $rows 0 11] \
    cut_in_plane [lrange $rows 0 17] \
    cut_in_first_plane [lrange $rows 0 1] \
    missing_vds_plane [lmap row $rows {
        if {[lindex [split $row \t] 2] == 0.6} continue
        set row
    }]]

set note "# Written by tests/cases/lut/grid_cases.tcl"
dict for {name lines} $cases {
    set folder [file join $here grid $name tt_27]
    file mkdir $folder
    set output [open [file join $folder nfet.tsv] w]
    puts $output $note
    puts $output $header
    puts $output [join $lines \n]
    close $output
    set output [open [file join $folder trim.tsv] w]
    puts $output $note
    foreach axis {l vsb vds} {
        puts $output [join [list $axis {*}$keep($axis)] \t]
    }
    puts $output "vgs_from\t$vgs_low"
    puts $output "vgs_to\t$vgs_high"
    close $output
}
