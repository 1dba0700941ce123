namespace eval reports {}

# the commit that a report names, with the files changed since, leaving out the files that the generator writes
proc reports::commit {written} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        arbtrim::fail "git cannot name the commit: $commit"
    }
    if {[catch {exec git status --porcelain} status]} {
        arbtrim::fail "git cannot tell local changes: $status"
    }
    set changed {}
    foreach line [split $status \n] {
        set path [string range $line 3 end]
        if {$line ne "" && $path ni $written} {
            lappend changed $path
        }
    }
    if {[llength $changed]} {
        return "$commit with local changes to [join $changed {, }]"
    }
    return $commit
}

# the load average over one minute
proc reports::load_average {path} {
    if {![file isfile $path]} {
        arbtrim::fail "$path is missing, so the load of the machine cannot be read"
    }
    set text [string trim [read_text $path]]
    if {![regexp {^(\S+)\s} $text -> value] || ![arbtrim::is_number $value]} {
        arbtrim::fail "$path cannot be parsed: $text"
    }
    return $value
}

proc reports::read_text {path} {
    if {[catch {
        set handle [open $path]
        try {
            set text [read $handle]
        } finally {
            close $handle
        }
    } message]} {
        arbtrim::fail "cannot read $path: $message"
    }
    return $text
}
