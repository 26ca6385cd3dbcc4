package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout rings.py]
set generator [file join $root tests cases rings cases.py]
set scratch [makeDirectory rings]

# The check's refusals go to stderr, so both streams are read together.
# Tcl adds a line of its own when the child exits non-zero.
proc rings {args} {
    global script
    set code 0
    if {[catch {exec $::env(PYTHON_EXE) $script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [string trim $output]]
}

proc draw {case} {
    global generator scratch
    set gds [file join $scratch $case.gds]
    exec $::env(PYTHON_EXE) $generator $case $gds
    return $gds
}

# CLOSED RINGS

test rings-nmos {an NMOS finger in a contacted p-tap ring under metal1 passes} -body {
    rings [draw nmos]
} -result {0 {guard rings pass: 1 device group, 0 wells and 1 ring checked}}

test rings-pmos {a PMOS finger with its n-tap ring in an n-well on VDD passes} -body {
    rings [draw pmos]
} -result {0 {guard rings pass: 1 device group, 0 wells and 1 ring checked}}

test rings-strip {a ring with a strip across it holds a finger in each of its two holes and passes} -body {
    rings [draw strip]
} -result {0 {guard rings pass: 1 device group, 0 wells and 1 ring checked}}

# RING FAULTS

test rings-unringed {two fingers close together with no ring are reported once} -body {
    rings [draw unringed]
} -result {1 {guard ring missing: p-tap ring around 2 NMOS at 0.0, 0.0 um}}

test rings-gap {a 0.2 um gap through the tap, li and metal1 leaves no ring} -body {
    rings [draw gap]
} -result {1 {guard ring missing: p-tap ring around 1 NMOS at 0.0, 0.0 um (the p-tap there is open)}}

test rings-uncontacted {a side without licon fails} -body {
    rings [draw uncontacted]
} -result {1 {guard ring not contacted: p-tap ring around 1 NMOS at -3.2, 0.0 um}}

test rings-uncovered {a side without metal1 fails} -body {
    rings [draw uncovered]
} -result {1 {guard ring not covered by metal1: p-tap ring around 1 NMOS at -3.2, 0.0 um}}

test rings-strip-uncovered {a strip without metal1 between the ring's sides fails} -body {
    rings [draw strip-uncovered]
} -result {1 {guard ring not covered by metal1: p-tap ring around 2 NMOS at 0.0, 0.0 um}}

# OUTER RINGS

test rings-well-open {an n-well on TAIL without a p-tap ring outside fails} -body {
    rings [draw pair-open]
} -result {1 {guard ring missing: p-tap ring around the n-well on TAIL at 0.0, 0.0 um}}

test rings-well-closed {the same n-well inside a p-tap ring passes} -body {
    rings [draw pair]
} -result {0 {guard rings pass: 1 device group, 1 well and 2 rings checked}}

test rings-well-supply {an n-well on the supply named by --supply needs no outer ring} -body {
    rings --supply TAIL [draw pair-open]
} -result {0 {guard rings pass: 1 device group, 0 wells and 1 ring checked}}

test rings-deep {a deep n-well without a p-tap ring outside fails} -body {
    rings [draw deep]
} -result {1 {guard ring missing: p-tap ring around the deep n-well at 0.0, 0.0 um}}

# REFUSED FILES

test rings-no-file {a missing GDS fails} -body {
    lassign [rings [file join $scratch absent.gds]] code output
    list $code [string match "rings: no GDS at *absent.gds" $output]
} -result {2 1}

test rings-not-gds {a file that is not GDS fails} -body {
    lassign [rings [makeFile "not a layout" text.gds $scratch]] code output
    list $code [string match "rings: *text.gds is not a GDS file" $output]
} -result {2 1}

test rings-no-transistor {a GDS holding a ring and no transistor fails} -body {
    lassign [rings [draw no-transistor]] code output
    list $code [string match "rings: no transistor in *no-transistor.gds" $output]
} -result {2 1}

# BUILT BLOCK

test rings-block {the built opamp10 passes with its five groups} -body {
    set gds [file join $root build opamp10 opamp10.gds]
    if {![file exists $gds]} {
        error "build/opamp10/opamp10.gds is missing, make layout writes it"
    }
    rings $gds
} -result {0 {guard rings pass: 5 device groups, 2 wells and 7 rings checked}}

cleanupTests
