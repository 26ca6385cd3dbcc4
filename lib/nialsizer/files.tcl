namespace eval ::nialsizer {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# PATHS

# A path within the current folder relative to it, any other path whole
proc ::nialsizer::shown {path} {
    set full [file normalize $path]
    set here [file normalize [pwd]]
    if {[string first $here/ $full] == 0} {
        return [string range $full [string length $here/] end]
    }
    return $full
}

# A default of the project, which lies in its root whatever the current
# folder
proc ::nialsizer::project {path} {
    variable root
    return [shown [file join $root $path]]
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

# Between the two renames no folder stands in its place, and a kill there
# leaves the old set whole in FOLDER.old and the new one in the fresh
# folder.
proc ::nialsizer::replace_folder {folder fresh} {
    set old $folder.old
    file delete -force $old
    if {[file exists $folder]} {
        file rename $folder $old
    }
    file rename $fresh $folder
    file delete -force $old
}
