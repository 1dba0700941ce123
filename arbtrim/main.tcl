namespace eval arbtrim {
    variable steps {estimate sweep corners bank check all}
    variable usage "usage: arbtrim STEP DESIGN \[-j N\] \[-corner NAME\[,NAME...\]\] \[-netlist FILE\]\nsteps: estimate sweep corners bank check all"
    variable help [join {
        "usage: arbtrim STEP DESIGN \[-j N\] \[-corner NAME\[,NAME...\]\] \[-netlist FILE\]"
        ""
        "steps:"
        "  estimate      the dummy width from the switch's channel charge, its share on the"
        "                storage node and the overlap charge, at every corner"
        "  sweep         the held output error over the dummy widths of sweep, and its zero crossing"
        "  corners       the sweep at every corner, with the least and greatest crossing"
        "  bank          the fixed dummy and the 4-bit bank from the corner table and a second"
        "                sweep of a dummy driven from the bank's rail"
        "  check         the offset at every trim code and corner, with the best code, the largest"
        "                step and the bank weight"
        "  all           estimate, corners, bank and check"
        ""
        "options:"
        "  -j N          at most N ngspice runs at once, by default the core count from nproc"
        "  -corner LIST  corners of the design file, comma separated; sweep takes one and by"
        "                default sweep.corner, the other steps by default every corner"
        "  -netlist FILE the cell netlist that check simulates, such as the one that signoff extract"
        "                writes; by default check types the cell out from the design file"
        "  -h, --help    this text"
        ""
        "Runs go to runs/DESIGN/STEP/CORNER in the current folder, where DESIGN is the design"
        "file's name without its extension. A run is written into CORNER.new, which takes the"
        "place of CORNER only when the step ends well. SIGINT stops the runs, removes CORNER.new"
        "and ends arbtrim with status 130."
    } \n]
    variable holding 0
    variable interrupted 0
}

proc arbtrim::fail {message} {
    return -code error -errorcode ARBTRIM $message
}

# a finite decimal number; Tcl's own test lets nan and inf through
proc arbtrim::is_number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

proc arbtrim::pdk_root {} {
    global env
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        return $env(PDK_ROOT)
    }
    return /opt/pdk
}

proc arbtrim::say {line} {
    puts stdout $line
    flush stdout
}

proc arbtrim::core_count {} {
    if {[catch {exec nproc} count] || ![string is entier -strict $count] || $count < 1} {
        fail "cannot tell the number of cores (nproc gave '$count'), give -j N"
    }
    return $count
}

proc arbtrim::parse_arguments {arguments} {
    variable steps
    variable usage
    if {[llength $arguments] < 2} {
        fail $usage
    }
    lassign $arguments step design
    if {$step ni $steps} {
        fail "no step '$step'\n$usage"
    }
    if {[llength $arguments] % 2} {
        fail "option [lindex $arguments end] has no value\n$usage"
    }
    set options [dict create step $step design $design jobs "" corner "" netlist ""]
    foreach {option value} [lrange $arguments 2 end] {
        switch -- $option {
            -j {
                if {![string is entier -strict $value] || $value < 1} {
                    fail "-j takes a whole number of runs of 1 or more, got '$value'"
                }
                dict set options jobs $value
            }
            -corner {
                if {$value eq ""} {
                    fail "-corner takes a corner name"
                }
                dict set options corner $value
            }
            -netlist {
                if {$step ne "check"} {
                    fail "-netlist is an option of check only"
                }
                if {$value eq ""} {
                    fail "-netlist takes a file name"
                }
                dict set options netlist $value
            }
            default {
                fail "no option '$option'\n$usage"
            }
        }
    }
    return $options
}

proc arbtrim::run {arguments} {
    variable help
    if {"-h" in $arguments || "--help" in $arguments} {
        say $help
        return
    }
    set options [parse_arguments $arguments]
    set step [dict get $options step]
    set design [design::read [dict get $options design]]
    set corners [split [dict get $options corner] ,]
    foreach corner $corners {
        if {![dict exists $design corners $corner]} {
            fail "[dict get $options design]: no corner $corner in corners"
        }
    }
    if {$step eq "sweep"} {
        if {[llength $corners] > 1} {
            fail "sweep takes one corner, got [join $corners {, }]"
        }
        if {![llength $corners]} {
            set corners [list [dict get $design sweep corner]]
        }
    } elseif {![llength $corners]} {
        set corners [dict keys [dict get $design corners]]
    }
    set jobs [dict get $options jobs]
    if {$jobs eq ""} {
        set jobs [core_count]
    }
    set plan [dict get {estimate estimate sweep sweep corners corners bank bank check check all {estimate corners bank check}} $step]
    set folders {}
    foreach part $plan {
        foreach corner $corners {
            lappend folders [deck::folder $design $part $corner]
        }
    }
    pool::check_tools $folders
    set context [dict create design $design corners $corners jobs $jobs netlist [dict get $options netlist]]

    switch -- $step {
        estimate {
            estimate::report [estimate::run $context]
        }
        sweep {
            dict set context corner [lindex $corners 0]
            sweep::report [sweep::run $context]
        }
        corners {
            corners::report [corners::run $context]
        }
        bank {
            bank::report [bank::run $context]
        }
        check {
            check::report [check::run $context]
        }
        all {
            set estimates [estimate::run $context]
            estimate::report $estimates
            set crossings [corners::run $context]
            corners::report $crossings
            corners::beside $estimates $crossings
            dict set context estimates $estimates
            bank::report [bank::run $context]
            say "emit is not written yet, so check runs on the netlist typed out from the design file"
            check::report [check::run $context]
        }
    }
}

# an interrupt that arrives inside the script takes effect when the script ends
proc arbtrim::hold {script} {
    variable holding
    incr holding
    catch {uplevel 1 $script} result options
    incr holding -1
    variable interrupted
    if {$interrupted && !$holding} {
        stop
    }
    return -options $options $result
}

proc arbtrim::interrupt {} {
    variable interrupted 1
    variable holding
    if {!$holding} {
        stop
    }
}

proc arbtrim::stop {} {
    variable holding
    incr holding
    set folders $deck::pending
    pool::stop
    deck::clear
    if {![llength $folders]} {
        puts stderr "arbtrim: interrupted, no run was going"
    } else {
        set runs [lmap folder $folders {join [lrange [file split $folder] end-1 end]}]
        set verb [expr {[llength $folders] == 1 ? "is" : "are"}]
        puts stderr "arbtrim: interrupted, stopped [join $runs { and }], and [join $folders { and }] $verb as before"
    }
    exit 130
}

proc arbtrim::trap_interrupt {} {
    if {[catch {package require Tclx}]} {
        fail "TclX is not installed (Debian package tclx8.4), and arbtrim needs it to stop its runs on an interrupt"
    }
    signal trap SIGINT arbtrim::interrupt
}

proc arbtrim::main {arguments} {
    set code [catch {
        trap_interrupt
        run $arguments
    } message options]
    variable interrupted
    if {$interrupted} {
        stop
    }
    if {$code} {
        if {[dict get $options -errorcode] eq "ARBTRIM"} {
            puts stderr "arbtrim: $message"
            exit 1
        }
        puts stderr "arbtrim: internal error: [dict get $options -errorinfo]"
        exit 2
    }
    exit 0
}
