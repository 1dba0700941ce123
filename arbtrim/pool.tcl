namespace eval arbtrim::pool {
    variable finished ""
    variable running [dict create]
    variable progress_ms 5000
}

# ngspice is looked for before any run folder is touched
proc arbtrim::pool::check_tools {folders} {
    if {[auto_execok ngspice] eq ""} {
        set verb [expr {[llength $folders] == 1 ? "is" : "are"}]
        arbtrim::fail "ngspice is not on PATH, so no run started and [join $folders { and }] $verb as before"
    }
}

# a job is a dict with step, corner, folder, deck and, where it can tell how far it has got,
# a progress command that takes a line of output; the result maps each folder to its log
proc arbtrim::pool::run {design jobs limit} {
    if {![llength $jobs]} {
        arbtrim::fail "no runs to start"
    }
    global env
    set env(PDK_ROOT) [arbtrim::pdk_root]
    set env(PDK) [dict get $design process kit]
    set env(OMP_NUM_THREADS) 1

    variable finished
    variable running
    set queue $jobs
    set total [llength $jobs]
    set running [dict create]
    set count 0
    set failures {}
    set logs [dict create]
    while {[llength $queue] || [dict size $running]} {
        while {[dict size $running] < $limit && [llength $queue] && ![llength $failures]} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            arbtrim::hold {
                set channel [start $job]
                set now [clock milliseconds]
                dict set running $channel [dict merge $job \
                    [dict create started $now printed $now pids [pid $channel] partial "" reached "" lost ""]]
            }
        }
        if {![dict size $running]} {
            break
        }
        vwait arbtrim::pool::finished
        lassign $finished channel status
        set job [dict get $running $channel]
        dict unset running $channel
        incr count
        set folder [dict get $job folder]
        set log ""
        if {[lindex $status 0] ne "unwritten"} {
            set log [read_log $folder]
        }
        set problem [judge $status $log]
        set seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
        if {$problem ne ""} {
            lappend failures "[dict get $job step] [dict get $job corner] failed in $folder: $problem"
            arbtrim::say [format "%s %s: run %d of %d failed (%.1f s)" [dict get $job step] [dict get $job corner] $count $total $seconds]
            continue
        }
        dict set logs $folder $log
        arbtrim::say [format "%s %s: run %d of %d finished (%.1f s)" [dict get $job step] [dict get $job corner] $count $total $seconds]
    }
    if {[llength $failures]} {
        if {[llength $queue]} {
            lappend failures "[llength $queue] runs were not started"
        }
        arbtrim::fail [join $failures \n]
    }
    return $logs
}

proc arbtrim::pool::start {job} {
    set folder [dict get $job folder]
    set where "[dict get $job step] [dict get $job corner] could not start in $folder"
    if {[catch {open [file join $folder run.log] w} log]} {
        arbtrim::fail "$where: $log"
    }
    set here [pwd]
    set code [catch {
        cd $folder
        open |[list ngspice -b [dict get $job deck] 2>@1] r
    } channel]
    cd $here
    if {$code} {
        close $log
        arbtrim::fail "$where: $channel"
    }
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $log -translation binary
    fileevent $channel readable [list arbtrim::pool::drain $channel $log]
    return $channel
}

# a log that cannot be written fails the run, and ngspice is still read to its end
proc arbtrim::pool::drain {channel log} {
    variable running
    set data [read $channel]
    if {[catch {puts -nonewline $log $data} message] && [dict get $running $channel lost] eq ""} {
        dict set running $channel lost $message
    }
    watch $channel $data
    if {![eof $channel]} {
        return
    }
    if {[catch {close $log} message] && [dict get $running $channel lost] eq ""} {
        dict set running $channel lost $message
    }
    fconfigure $channel -blocking 1
    set status [list exit 0]
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set status [list exit [lindex $code 2]]
            }
            CHILDKILLED {
                set status [list killed [lindex $code 2]]
            }
            NONE {
                set status [list exit 0]
            }
            default {
                set status [list broken $message]
            }
        }
    }
    if {[dict get $running $channel lost] ne "" && [lindex $status 0] eq "exit"} {
        set status [list unwritten [dict get $running $channel lost]]
    }
    variable finished [list $channel $status]
}

# a run that goes on for a while prints how far it has got, at most once per progress_ms;
# the clock decides only what is printed
proc arbtrim::pool::watch {channel data} {
    variable running
    variable progress_ms
    set job [dict get $running $channel]
    if {![dict exists $job progress]} {
        return
    }
    set lines [split [dict get $job partial]$data \n]
    dict set job partial [lindex $lines end]
    foreach line [lrange $lines 0 end-1] {
        set text [{*}[dict get $job progress] $line]
        if {$text ne ""} {
            dict set job reached $text
        }
    }
    set now [clock milliseconds]
    if {[dict get $job reached] ne "" && $now - [dict get $job printed] >= $progress_ms} {
        arbtrim::say [format "%s %s: %s (%.1f s)" [dict get $job step] [dict get $job corner] \
            [dict get $job reached] [expr {($now - [dict get $job started]) / 1000.0}]]
        dict set job printed $now
        dict set job reached ""
    }
    dict set running $channel $job
}

# ngspice carries on after SIGINT in batch mode, so each run still going gets SIGTERM and is waited for
proc arbtrim::pool::stop {} {
    variable running
    dict for {channel job} $running {
        catch {exec kill -TERM {*}[dict get $job pids]}
        catch {fconfigure $channel -blocking 1}
        catch {close $channel}
    }
    set running [dict create]
}

proc arbtrim::pool::read_log {folder} {
    set path [file join $folder run.log]
    if {![file isfile $path]} {
        arbtrim::fail "$path is not a plain file"
    }
    if {[catch {
        set handle [open $path]
        try {
            read $handle
        } finally {
            close $handle
        }
    } text]} {
        arbtrim::fail "cannot read $path: $text"
    }
    return $text
}

# what went wrong with a run, or nothing
proc arbtrim::pool::judge {status log} {
    lassign $status kind value
    switch -- $kind {
        killed {
            return "ngspice was killed by $value"
        }
        broken {
            return "ngspice ended abnormally: $value"
        }
        unwritten {
            return "run.log could not be written: $value"
        }
    }
    set errors [regexp -all -inline -line {^\s*arbtrim error:.*$} $log]
    lappend errors {*}[regexp -all -inline -line {^\s*(?:[Ee]rror|ERROR|.*fatal error).*$} $log]
    if {$value != 0} {
        if {[llength $errors]} {
            return "ngspice exited with status $value: [string trim [lindex $errors 0]]"
        }
        return "ngspice exited with status $value"
    }
    if {[llength $errors]} {
        return "ngspice reported: [string trim [lindex $errors 0]]"
    }
    return ""
}
