package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc count {name {make_status 0}} {
    global root
    set code [catch {exec /bin/bash [file join $root .ci count] [file join $root tests cases $name] $make_status 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [string trim $output]]
}

# WHOLE RUNS

test count-open {all unit tests and an OPEN verdict pass} -body {
    count ci-open.txt
} -result {0 {18 passed, 0 failed}}

test count-two-failed {failed unit tests are counted} -body {
    count ci-two-failed.txt
} -result {1 {16 passed, 2 failed}}

test count-one-skipped {a skipped unit test counts as failed} -body {
    count ci-one-skipped.txt
} -result {1 {1 unit tests were skipped
17 passed, 1 failed}}

test count-file-error {a test file that did not load counts as failed} -body {
    count ci-file-error.txt
} -result {1 {1 test files did not load
1 passed, 1 failed}}

test count-make-failed {a failed make fails the run though every count passed} -body {
    count ci-open.txt 2
} -result {1 {make test exited with 2
18 passed, 1 failed}}

test count-make-failed-counted {a failed make adds nothing when a failure is already counted} -body {
    count ci-two-failed.txt 2
} -result {1 {16 passed, 2 failed}}

# VERDICTS

test count-signoff-fail {a FAIL verdict counts as failed} -body {
    count ci-signoff-fail.txt
} -result {1 {signoff gave no whole verdict of PASS or OPEN: SIGNOFF FAIL opamp10 (not signed off): 3 passed; failed: drc
17 passed, 1 failed}}

test count-signoff-partial {a PARTIAL verdict is not a whole run} -body {
    count ci-signoff-partial.txt
} -result {1 {signoff gave no whole verdict of PASS or OPEN: SIGNOFF PARTIAL opamp10 (not signed off): 3 passed; not run: spec
17 passed, 1 failed}}

# MISSING AND GARBLED OUTPUT

test count-no-verdict {a run with no verdict fails} -body {
    count ci-no-verdict.txt
} -result {1 {signoff gave no whole verdict of PASS or OPEN: none
17 passed, 1 failed}}

test count-no-summary {a run with no unit test summary fails} -body {
    count ci-no-summary.txt
} -result {1 {no unit test summary was printed
1 passed, 1 failed}}

test count-garbled-summary {a summary that does not parse fails} -body {
    count ci-garbled-summary.txt
} -result {1 {no unit test summary was printed
1 passed, 1 failed}}

test count-no-file {a missing output file fails} -body {
    count ci-nothing-here.txt
} -match glob -result {1 {no test output at *ci-nothing-here.txt
0 passed, 1 failed}}

cleanupTests
