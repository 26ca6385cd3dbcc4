package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch

tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv

# runAllTests is true when a test failed or a test file did not load
exit [expr {[tcltest::runAllTests] ? 1 : 0}]
