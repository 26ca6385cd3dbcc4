namespace eval ::nialsizer::safe {
    # A design file or a formula of the write-ups runs a few commands, so
    # a script that runs this many is caught in a loop, and it gets here
    # within milliseconds.
    variable command_limit 10000

    # Commands that wait, or loop outside the count, and that no such
    # script needs. A child interpreter would have loops of its own.
    variable uncounted {after time interp}
}

# A loop with an empty body runs no command, so the command limit alone
# never stops [while 1 {}]. Each pass of while and for runs one counted
# command first, through the hidden loop command.
proc ::nialsizer::safe::interpreter {} {
    variable uncounted
    set child [interp create -safe]
    foreach loop {while for} {
        interp hide $child $loop
        interp alias $child $loop {} ::nialsizer::safe::counted_loop $child $loop
    }
    foreach name $uncounted {
        interp hide $child $name
    }

    # Bytecode assembler and timerate
    interp eval $child {namespace delete ::tcl::unsupported}
    return $child
}

proc ::nialsizer::safe::counted_loop {child loop args} {
    set body [lindex $args end]
    return [interp invokehidden $child $loop {*}[lrange $args 0 end-1] "info cmdcount\n$body"]
}

# The script's result, under the command limit. Errors carry the prefix.
proc ::nialsizer::safe::run {child script prefix} {
    variable command_limit
    interp limit $child command -value [expr {[$child eval {info cmdcount}] + $command_limit}]
    if {[catch {$child eval $script} result options]} {
        if {[lrange [dict get $options -errorcode] 0 2] eq {TCL LIMIT COMMANDS}} {
            error "$prefix: stopped at the limit of $command_limit commands"
        }
        error "$prefix: $result"
    }
    return $result
}
