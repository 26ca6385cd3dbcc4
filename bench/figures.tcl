namespace eval ::bench {}

# LIBRARY LOADS

# Opens of the library that strace saw succeed, in a trace of -e openat
proc ::bench::library_loads {trace library} {
    set count 0
    foreach line [split $trace \n] {
        if {[regexp {openat\([^,]*, "([^"]*)", [^)]*\) = (-?[0-9]+)} $line -> path result] && $path eq $library && $result >= 0} {
            incr count
        }
    }
    return $count
}

# GNU TIME

# Wall seconds and peak MB from a file that GNU time wrote with -f "%e %M"
proc ::bench::time_figures {text} {
    set words [regexp -all -inline {\S+} $text]
    if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] || ![string is integer -strict [lindex $words 1]]} {
        error "GNU time wrote '[string trim $text]', not wall seconds and peak kB"
    }
    return [list wall [lindex $words 0] peak [expr {[lindex $words 1] / 1024.0}]]
}

# Loads and wall time add up over the runs, the peak is the largest run's
proc ::bench::total {runs} {
    set loads 0
    set wall 0.0
    set peak 0.0
    foreach run $runs {
        incr loads [dict get $run loads]
        set wall [expr {$wall + [dict get $run wall]}]
        set peak [expr {max($peak, [dict get $run peak])}]
    }
    return [list processes [llength $runs] loads $loads wall $wall peak $peak]
}

# ERRORS

proc ::bench::worst {errors} {
    set result 0.0
    foreach error $errors {
        set result [expr {max($result, abs($error))}]
    }
    return $result
}

proc ::bench::beyond {errors limit} {
    return [expr {[worst $errors] > $limit}]
}
