package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require nialsizer

set references [file join $root designs references.tcl]
set scratch [makeDirectory worked]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Recomputed values by write-up and figure, in SI units
proc recomputed {path} {
    set values {}
    foreach row [::nialsizer::worked::recompute [::nialsizer::worked::read $path]] {
        dict set values "[lindex $row 0] [lindex $row 1]" [lindex $row end]
    }
    return $values
}

proc verdicts {path} {
    set found {}
    foreach row [::nialsizer::worked::recompute [::nialsizer::worked::read $path]] {
        dict set found "[lindex $row 0] [lindex $row 1]" [lindex $row 6]
    }
    return $found
}

# Figures more than 0.5 % from the hand value, as figure, recomputed, hand
proc off_hand {values hand} {
    set off {}
    dict for {figure expected} $hand {
        set value [dict get $values $figure]
        if {abs($value - $expected) > 0.005 * abs($expected)} {
            lappend off $figure $value $expected
        }
    }
    return $off
}

# HAND FIGURES

# 2π · 10 MHz · 3.6 pF = 226.2 uS, 226.2 uS / 12 = 18.85 uA, and the rest
# from the printed values that each section uses
test worked-10mhz-hand {every figure of the 10 MHz write-up within 0.5 % of a hand value} -body {
    off_hand [recomputed $references] {
        {gmid_10mhz cl_design} 12e-12  {gmid_10mhz cc} 3.6e-12  {gmid_10mhz gm1} 226.2e-6
        {gmid_10mhz id1} 18.85e-6  {gmid_10mhz w1} 10.91e-6  {gmid_10mhz gm8} 2.262e-3
        {gmid_10mhz id8} 600e-6  {gmid_10mhz w8} 155.84e-6  {gmid_10mhz table_gm1} 720e-6
        {gmid_10mhz gm3} 600e-6  {gmid_10mhz w3} 65.79e-6  {gmid_10mhz gm5} 1200e-6
        {gmid_10mhz w5} 32.43e-6  {gmid_10mhz gm7} 6000e-6  {gmid_10mhz w7} 162.16e-6
        {gmid_10mhz slew} 10e6  {gmid_10mhz total} 720e-6
    }
} -result {}

# 2π · 50 MHz · 6 pF = 1.885 mS, 1.885 mS / 12 = 0.1571 mA
test worked-50mhz-hand {every figure of the 50 MHz write-up within 0.5 % of a hand value} -body {
    off_hand [recomputed $references] {
        {miller_50mhz gain} 10000  {miller_50mhz gm1} 1.885e-3  {miller_50mhz id1} 0.1571e-3
        {miller_50mhz w1} 26.17e-6  {miller_50mhz w3} 9.8125e-6  {miller_50mhz gm6} 18.85e-3
        {miller_50mhz id6} 2.356e-3  {miller_50mhz w6} 36.30e-6  {miller_50mhz cc} 3.333e-12
    }
} -result {}

# FLAGS

test worked-flags {the figures that do not follow from their inputs are flagged, and only they} -body {
    set flagged {}
    dict for {figure verdict} [verdicts $references] {
        if {[string match flagged* $verdict]} {
            lappend flagged $figure
        }
    }
    set flagged
} -result {{gmid_10mhz id1} {gmid_10mhz gm8} {miller_50mhz w3} {miller_50mhz cc}}

test worked-id1-reason {ID1 of 60 uA is flagged as following from 720 uS} -body {
    dict get [verdicts $references] {gmid_10mhz id1}
} -result {flagged, follows from the table's gm1 of 720 uS in section 3, not from the 226.2 uS of section 2.2}

test worked-doubled {a figure doubled in a copy of the table is flagged} -body {
    set text [string map {{printed 155.84e-6} {printed 311.68e-6}} [slurp $references]]
    dict get [verdicts [makeFile $text doubled.tcl $scratch]] {gmid_10mhz w8}
} -result {flagged, does not follow from its inputs}

test worked-halved-alternative {an alternative that no longer gives the printed value leaves no reason} -body {
    set text [string map {{printed 60e-6} {printed 30e-6}} [slurp $references]]
    dict get [verdicts [makeFile $text halved.tcl $scratch]] {gmid_10mhz id1}
} -result {flagged, does not follow from its inputs}

test worked-limit-missed {a total over its max is said so} -body {
    set text [string map {{value 120e-6} {value 240e-6}} [slurp $references]]
    dict get [verdicts [makeFile $text tail.tcl $scratch]] {gmid_10mhz total}
} -result {misses its max}

# REFUSED TABLES

test worked-missing-input {a missing input fails with its name} -body {
    set text [regsub -line {^\s*idw8 .*$} [slurp $references] {}]
    list [catch {verdicts [makeFile $text missing.tcl $scratch]} message] $message
} -result {1 {worked: gmid_10mhz: figure w8 needs idw8, which the reference file does not hold}}

test worked-garbled {a table cut off mid-way fails} -body {
    set text [string range [slurp $references] 0 600]
    list [catch {verdicts [makeFile $text cut.tcl $scratch]} message] [string match "worked: *" $message]
} -result {1 1}

test worked-no-file {a missing table fails} -body {
    list [catch {::nialsizer::worked::read [file join $scratch absent.tcl]} message] $message
} -match glob -result {1 {worked: no reference file at *absent.tcl}}

# FORMULAS IN A SAFE INTERPRETER

set cases [file join $root tests cases worked]

proc outcome {path} {
    list [catch {verdicts $path} message] $message
}

# The small case with another formula for gm1, and more lines after it
proc small_with {name formula {more {}}} {
    global cases scratch
    set small [slurp [file join $cases small.tcl]]
    set text [string map [list {formula {$gmid * $tail / 2}} [list formula $formula]] $small]
    if {![string match {*formula {$gmid * $tail / 2}*} $small]} {
        error "tests/cases/worked/small.tcl has no formula of gm1 to replace"
    }
    return [makeFile "$text$more" $name.tcl $scratch]
}

proc value_of {formula} {
    list [catch {::nialsizer::worked::evaluate small gm1 $formula {}} message] $message
}

test worked-small {the small case recomputes} -body {
    outcome [file join $cases small.tcl]
} -result {0 {{small gm1} agrees}}

# The case would touch exec-ran in the current folder, the scratch folder here.
test worked-exec {a formula that calls exec fails and runs nothing} -setup {
    set here [pwd]
    cd $scratch
    file delete exec-ran
} -body {
    list {*}[outcome [small_with exec {[exec touch exec-ran] + $gmid * $tail / 2}]] [file exists exec-ran]
} -cleanup {
    file delete exec-ran
    cd $here
} -result {1 {worked: small: figure gm1: invalid command name "exec"} 0}

test worked-while {an endless while fails at the command limit} -body {
    outcome [small_with while {[while 1 {}]}]
} -result {1 {worked: small: figure gm1: stopped at the limit of 10000 commands}}

test worked-for {an endless for fails at the command limit} -body {
    outcome [small_with for {[for {} 1 {} {}]}]
} -result {1 {worked: small: figure gm1: stopped at the limit of 10000 commands}}

# The formula's expr is one command and each abs() one more.
test worked-limit-edge {a formula of 10000 commands recomputes, and one of 10001 fails} -body {
    list [value_of "1 + [join [lrepeat 9999 abs(0)] +]"] [value_of "1 + [join [lrepeat 10000 abs(0)] +]"]
} -result {{0 1} {1 {worked: small: figure gm1: stopped at the limit of 10000 commands}}}

test worked-loops-end {loops that end keep their results, break and continue} -body {
    lmap formula {
        {[while {[incr k] < 3} {}; incr k]}
        {[for {} {[incr k] < 3} {} {}; incr k]}
        {[while 1 {if {[incr k] == 5} break}; incr k]}
        {[for {} 1 {} {if {[incr k] == 5} break}; incr k]}
        {[while {[incr k] < 5} {continue; error unreached}; incr k]}
    } {
        value_of $formula
    }
} -result {{0 4} {0 4} {0 6} {0 6} {0 6}}

test worked-uncounted {commands that wait or loop outside the count are absent} -body {
    lmap formula {
        {[after 10]}
        {[time {} 10]}
        {[interp create inner]}
        {[::tcl::unsupported::assemble {push 1}]}
    } {
        value_of $formula
    }
} -result {{1 {worked: small: figure gm1: invalid command name "after"}} {1 {worked: small: figure gm1: invalid command name "time"}} {1 {worked: small: figure gm1: invalid command name "interp"}} {1 {worked: small: figure gm1: invalid command name "::tcl::unsupported::assemble"}}}

test worked-not-a-number {a formula that gives no finite number fails} -body {
    list [value_of {[list abc]}] [value_of {1 / 0.0}]
} -result {{1 {worked: small: figure gm1 comes to 'abc', not a number}} {1 {worked: small: figure gm1 comes to 'Inf', not a number}}}

test worked-file-loop {a reference file that loops fails at the command limit} -body {
    list [catch {::nialsizer::worked::read [small_with file_loop {$gmid * $tail / 2} "\nwhile 1 {}\n"]} message] $message
} -match glob -result {1 {worked: *file_loop.tcl: stopped at the limit of 10000 commands}}

# One writeup, one expr and the abs() calls
test worked-file-limit-edge {a reference file of 10000 commands reads, and one of 10001 fails} -body {
    set small [slurp [file join $cases small.tcl]]
    set at [makeFile "$small\nexpr {[join [lrepeat 9998 abs(0)] +]}" at_limit.tcl $scratch]
    set past [makeFile "$small\nexpr {[join [lrepeat 9999 abs(0)] +]}" past_limit.tcl $scratch]
    list [dict keys [::nialsizer::worked::read $at]] \
        [catch {::nialsizer::worked::read $past} message] [string match "worked: *past_limit.tcl: stopped at the limit of 10000 commands" $message]
} -result {small 1 1}

# OPAMP10 BESIDE THE WRITE-UP

test worked-counterparts {the sizer's and ngspice's gm and ID of M1 and M6 agree within 3 %} -body {
    set block [file join $root build opamp10]
    foreach name {predictions.tcl check.md sizes.tcl} {
        if {![file exists [file join $block $name]]} {
            error "build/opamp10/$name is missing, make size and make check write it"
        }
    }
    set unit [dict get [::nialsizer::lut::mim [file join $root build lut] nom] c]
    lassign [::nialsizer::worked::counterparts [::nialsizer::worked::read $references] $block $unit] corner rows
    set off {}
    foreach row [lrange $rows 0 3] {
        lassign $row figure what printed sizer ngspice
        if {abs($sizer - $ngspice) > 0.03 * $ngspice} {
            lappend off $figure
        }
    }
    list $corner [llength $rows] $off
} -result {tt 19 {}}

cleanupTests
