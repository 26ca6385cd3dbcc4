namespace eval ::nialsizer {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# OUTPUTS REPLACED WHOLE

# Every file is written beside its place first, so a kill leaves the old
# file or the new one, never a cut one.
proc ::nialsizer::replace {path text} {
    replace_all [list $path $text]
}

proc ::nialsizer::replace_all {files} {
    foreach {path text} $files {
        set channel [open $path.new w]
        fconfigure $channel -encoding utf-8
        puts -nonewline $channel $text
        close $channel
    }
    foreach {path text} $files {
        file rename -force $path.new $path
    }
}
