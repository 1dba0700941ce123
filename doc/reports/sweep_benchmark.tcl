package require Tcl 8.6

if {![file isfile arbtrim/pkgIndex.tcl] || ![file isfile designs/si_memory_cell.tcl]} {
    puts stderr "sweep_benchmark: run from the project root, as tclsh doc/reports/sweep_benchmark.tcl \[-j N\]..."
    exit 1
}
lappend auto_path [file join [pwd] arbtrim]
package require arbtrim

namespace eval benchmark {
    variable script doc/reports/sweep_benchmark.tcl
    variable report doc/reports/sweep_benchmark.md
    variable design_file designs/si_memory_cell.tcl
    variable modes {per_corner per_width}
    variable time_tool /usr/bin/time
    variable trace_tool /usr/bin/strace
    variable usage "usage: tclsh doc/reports/sweep_benchmark.tcl \[-j N\]..."
}

# each -j adds a pool limit, and nproc is the limit when none is given
proc benchmark::limits {arguments} {
    variable usage
    if {[llength $arguments] % 2} {
        arbtrim::fail "option [lindex $arguments end] has no value\n$usage"
    }
    set limits {}
    foreach {option value} $arguments {
        if {$option ne "-j"} {
            arbtrim::fail "no option '$option'\n$usage"
        }
        if {![string is entier -strict $value] || $value < 1} {
            arbtrim::fail "-j takes a whole number of runs of 1 or more, got '$value'"
        }
        if {$value ni $limits} {
            lappend limits $value
        }
    }
    if {![llength $limits]} {
        lappend limits [arbtrim::core_count]
    }
    return $limits
}

proc benchmark::commit {} {
    variable report
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        arbtrim::fail "git cannot name the commit: $commit"
    }
    if {[catch {exec git status --porcelain} status]} {
        arbtrim::fail "git cannot tell local changes: $status"
    }
    set changed {}
    foreach line [split $status \n] {
        set path [string range $line 3 end]
        if {$line ne "" && $path ne $report} {
            lappend changed $path
        }
    }
    if {[llength $changed]} {
        return "$commit with local changes to [join $changed {, }]"
    }
    return $commit
}

proc benchmark::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# the model file is the one file that every corner's section of cornerMOSlv.lib includes
proc benchmark::model_file {design} {
    set models [file join [arbtrim::pdk_root] [dict get $design process kit] libs.tech ngspice models]
    set library [file join $models cornerMOSlv.lib]
    set text [read_text $library]
    set sections [dict create]
    set section ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name]} {
            set section [string tolower $name]
            dict set sections $section {}
        } elseif {[regexp -nocase {^\s*\.endl\M} $line]} {
            set section ""
        } elseif {$section ne "" && [regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> name]} {
            dict lappend sections $section $name
        }
    }
    set files {}
    dict for {corner entry} [dict get $design corners] {
        set section [string tolower [dict get $entry models]]
        if {![dict exists $sections $section]} {
            arbtrim::fail "$library: no section $section for corner $corner"
        }
        set included [dict get $sections $section]
        if {[llength $included] != 1} {
            arbtrim::fail "$library: section $section includes [llength $included] files, one was expected"
        }
        lappend files [lindex $included 0]
    }
    set files [lsort -unique $files]
    if {[llength $files] != 1} {
        arbtrim::fail "$library: the corners' sections include different files: [join $files {, }]"
    }
    set model [lindex $files 0]
    set includes 0
    dict for {section included} $sections {
        incr includes [llength [lsearch -all -exact $included $model]]
    }
    dict create library [file normalize $library] model [file normalize [file join $models $model]] includes $includes
}

# wrappers
proc benchmark::wrapper {folder command} {
    file mkdir $folder
    set path [file join $folder ngspice]
    set handle [open $path w]
    puts $handle "#!/bin/sh"
    puts $handle "exec $command \"\$@\""
    close $handle
    file attributes $path -permissions 0755
    return [file normalize $folder]
}

proc benchmark::wrappers {top} {
    variable time_tool
    variable trace_tool
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        arbtrim::fail "ngspice is not on PATH"
    }
    set ngspice [file normalize [lindex $ngspice 0]]
    if {[string first [file normalize runs] $ngspice] == 0} {
        arbtrim::fail "the ngspice on PATH is a wrapper under runs/ ($ngspice), start from a clean PATH"
    }
    foreach tool [list $ngspice $time_tool $trace_tool] {
        if {![file executable $tool]} {
            arbtrim::fail "$tool is missing or not executable"
        }
        if {![regexp {^[A-Za-z0-9_./+-]+$} $tool]} {
            arbtrim::fail "$tool: the path needs quoting in a wrapper"
        }
    }
    set timed [wrapper [file join $top bin timed] "$time_tool -f '%e %U %S' -o cpu_time.txt $ngspice"]
    set traced [wrapper [file join $top bin traced] "$trace_tool -f --seccomp-bpf -e trace=openat,execve -o openat.trace $ngspice"]
    dict create ngspice $ngspice timed $timed traced $traced
}

# jobs
proc benchmark::jobs {design mode folder} {
    set widths [arbtrim::design::widths $design]
    set cell [arbtrim::netlist::cell $design swept]
    set jobs {}
    foreach corner [dict keys [dict get $design corners]] {
        if {$mode eq "per_corner"} {
            set runs [list [list [file join $folder $corner] $corner $widths]]
        } else {
            set runs [lmap width $widths {list [file join $folder $corner $width] "$corner $width um" [list $width]}]
        }
        foreach run $runs {
            lassign $run path label run_widths
            arbtrim::deck::prepare $design $path
            arbtrim::deck::write $path cell.spice $cell
            arbtrim::deck::write $path sweep.sp [arbtrim::sweep::deck $design $corner $run_widths]
            lappend jobs [dict create step $mode corner $label folder $path deck sweep.sp at $corner widths $run_widths]
        }
    }
    return $jobs
}

proc benchmark::pass {design mode folder wrapper limit} {
    global env
    set jobs [jobs $design $mode $folder]
    set path $env(PATH)
    set env(PATH) $wrapper:$path
    set started [clock milliseconds]
    set code [catch {arbtrim::pool::run $design $jobs $limit} logs options]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set env(PATH) $path
    if {$code} {
        return -options $options $logs
    }
    dict create jobs $jobs logs $logs wall $wall
}

# cpu time
proc benchmark::cpu_time {pass} {
    set total 0.0
    set count 0
    foreach job [dict get $pass jobs] {
        set path [file join [dict get $job folder] cpu_time.txt]
        if {![file isfile $path]} {
            arbtrim::fail "$path is missing, so the timed wrapper did not run"
        }
        set text [string trim [read_text $path]]
        if {![regexp {^(\S+) (\S+) (\S+)$} $text -> elapsed user system]
            || ![string is double -strict $elapsed] || ![string is double -strict $user] || ![string is double -strict $system]} {
            arbtrim::fail "$path cannot be parsed: $text"
        }
        set total [expr {$total + $user + $system}]
        incr count
    }
    dict create processes $count cpu $total
}

# process starts and model loads
proc benchmark::trace_counts {pass files} {
    set names [list [file tail [dict get $files library]] [file tail [dict get $files model]] [file tail [dict get $files ngspice]]]
    set totals [dict create processes 0 loads 0 opens 0]
    foreach job [dict get $pass jobs] {
        set folder [dict get $job folder]
        set path [file join $folder openat.trace]
        if {![file isfile $path]} {
            arbtrim::fail "$path is missing, so the traced wrapper did not run"
        }
        set counts [dict create processes 0 loads 0 opens 0]
        set number 0
        foreach line [split [read_text $path] \n] {
            incr number
            set named 0
            foreach name $names {
                if {[string first /$name\" $line] >= 0 || [string first \"$name\" $line] >= 0} {
                    set named 1
                }
            }
            if {!$named} {
                continue
            }
            if {[regexp {^\d+\s+openat\(AT_FDCWD, "([^"]*)", [^)]*\) = (-?\d+)} $line -> opened result]} {
                if {$result < 0} {
                    continue
                }
                set opened [file normalize [file join $folder $opened]]
                if {$opened eq [dict get $files library]} {
                    dict incr counts loads
                } elseif {$opened eq [dict get $files model]} {
                    dict incr counts opens
                }
            } elseif {[regexp {^\d+\s+execve\("([^"]*)", .*\) = (-?\d+)} $line -> program result]} {
                if {$result == 0 && [file normalize $program] eq [dict get $files ngspice]} {
                    dict incr counts processes
                }
            } else {
                arbtrim::fail "$path: line $number cannot be parsed: $line"
            }
        }
        if {[dict get $counts processes] != 1} {
            arbtrim::fail "$path: [dict get $counts processes] starts of [dict get $files ngspice], one was expected"
        }
        if {[dict get $counts loads] < 1} {
            arbtrim::fail "$path: no open of [dict get $files library]"
        }
        set expected [expr {[dict get $counts loads] * [dict get $files includes]}]
        if {[dict get $counts opens] != $expected} {
            arbtrim::fail "$path: [dict get $counts opens] opens of [dict get $files model] for [dict get $counts loads] loads of the library, $expected were expected"
        }
        foreach key {processes loads opens} {
            dict incr totals $key [dict get $counts $key]
        }
    }
    return $totals
}

# output minus ideal output by corner, width and input
proc benchmark::table {design pass} {
    set inputs [lmap scale $arbtrim::sweep::inputs {expr {$scale * [dict get $design bias input_ua]}}]
    set table [dict create]
    foreach job [dict get $pass jobs] {
        set folder [dict get $job folder]
        set rows [arbtrim::sweep::read_rows [dict get $pass logs $folder] $folder [dict get $job widths] $inputs]
        foreach row $rows {
            lassign $row width input error
            dict set table [list [dict get $job at] [format %.4f $width] [format %g $input]] $error
        }
    }
    return $table
}

proc benchmark::difference {first second where} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        arbtrim::fail "$where: the two tables do not hold the same corners, widths and inputs"
    }
    set largest -1.0
    set at {}
    dict for {key value} $first {
        set gap [expr {abs($value - [dict get $second $key])}]
        if {$gap > $largest} {
            set largest $gap
            set at $key
        }
    }
    dict create largest $largest at $at entries [dict size $first]
}

# one limit, traced passes first
proc benchmark::measure {design files wrappers top limit} {
    variable modes
    set folder [file join $top j$limit]
    set result [dict create]
    foreach mode $modes {
        set traced [pass $design $mode [file join $folder traced $mode] [dict get $wrappers traced] $limit]
        dict set result $mode [trace_counts $traced $files]
        dict set result $mode traced_wall [dict get $traced wall]
    }
    set tables {}
    foreach mode $modes {
        set timed [pass $design $mode [file join $folder $mode] [dict get $wrappers timed] $limit]
        set cpu [cpu_time $timed]
        if {[dict get $cpu processes] != [dict get $result $mode processes]} {
            arbtrim::fail "$mode at -j $limit: [dict get $cpu processes] timed processes, [dict get $result $mode processes] traced"
        }
        dict set result $mode cpu [dict get $cpu cpu]
        dict set result $mode wall [dict get $timed wall]
        lappend tables [table $design $timed]
    }
    dict set result difference [difference {*}$tables "-j $limit"]
    dict set result folder $folder
    return $result
}

# report
proc benchmark::seconds {value} {
    format %.1f $value
}

proc benchmark::nanoamps {value} {
    if {$value == 0} {
        return 0
    }
    format %.3g $value
}

proc benchmark::write_report {design files top command commit cores results} {
    variable report
    variable modes
    set widths [arbtrim::design::widths $design]
    set corners [dict keys [dict get $design corners]]
    set library [file tail [dict get $files library]]
    set model [file tail [dict get $files model]]
    set stop [expr {([llength $arbtrim::sweep::inputs] + 1) * [dict get $design clock period_ns]}]

    set lines {}
    lappend lines "Generated by doc/reports/sweep_benchmark.tcl, run as `$command` at commit $commit on a machine with $cores cores." ""
    lappend lines "# Sweep benchmark" ""
    lappend lines "The reference sweep of `[dict get $design name]` covers [llength $corners] corners and [llength $widths] dummy widths from [lindex $widths 0] to [lindex $widths end] um, with one [format %g $stop] ns transient per width. It runs here in two modes through `arbtrim::pool::run` with the same pool limit. In the per-corner mode one ngspice process loads the corner's section of `$library` once and steps through every width with `alterparam` and `reset`. In the per-width mode each width has a process of its own, which loads the models again." ""
    lappend lines "## Measurement" ""
    lappend lines "Each mode runs twice at each limit. The traced pass goes first and puts `ngspice` on PATH as a wrapper that runs the real one under `strace -f --seccomp-bpf -e trace=openat,execve`. Processes are the successful starts of ngspice in its traces, and model loads are the successful opens of `$library`. The timed pass follows with a wrapper that runs ngspice under `/usr/bin/time -f '%e %U %S'`, so both timed modes find the kit's files in the page cache. Wall time is the time that the pool takes for the whole mode in the timed pass, and CPU time is the sum of user and system time over its ngspice processes. The traced wall time is shown beside it as the cost of tracing. The per-corner mode has only [llength $corners] processes, so it fills at most [llength $corners] pool slots, and at a limit that does not divide [llength $corners] its last corners run with slots left empty." ""
    lappend lines "ngspice reads every section of a library when it loads one, so each load of `$library` opens `$model` [dict get $files includes] times, once for each section that includes it. The script checks that ratio in every trace and fails if it does not hold." ""
    lappend lines "## Results" ""
    lappend lines "| Limit | Mode | Processes | Model loads | Opens of `$model` | Wall time (s) | Traced wall time (s) | ngspice CPU time (s) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    dict for {limit result} $results {
        foreach mode $modes {
            set row [dict get $result $mode]
            lappend lines "| $limit | [string map {_ -} $mode] | [dict get $row processes] | [dict get $row loads] | [dict get $row opens] | [seconds [dict get $row wall]] | [seconds [dict get $row traced_wall]] | [seconds [dict get $row cpu]] |"
        }
    }
    lappend lines ""
    lappend lines "The runs of limit N are in `$top/jN/`, the timed ones under `per_corner/CORNER/` and `per_width/CORNER/WIDTH/` and the traced ones under `traced/`." ""
    lappend lines "## State left by reset" ""
    lappend lines "The timed tables of the two modes are compared entry by entry, the output minus the ideal output at every corner, width and input. ngspice prints each entry to six significant figures." ""
    lappend lines "| Limit | Entries | Largest difference (nA) | Where |"
    lappend lines "|---|---|---|---|"
    set same 1
    dict for {limit result} $results {
        set difference [dict get $result difference]
        set largest [dict get $difference largest]
        if {$largest == 0} {
            set where "every entry equal"
        } else {
            set same 0
            lassign [dict get $difference at] corner width input
            set where "$corner, $width um, $input uA"
        }
        lappend lines "| $limit | [dict get $difference entries] | [nanoamps $largest] | $where |"
    }
    lappend lines ""
    if {$same} {
        lappend lines "Both modes give the same table to the printed precision, so `reset` carries nothing from one width to the next that reaches the table." ""
    } else {
        lappend lines "The per-corner tables differ from the per-width ones, so the width a run reaches after `reset` does not reproduce a fresh process exactly." ""
    }
    lappend lines "## Not covered" ""
    lappend lines "Each figure comes from a single pass, so the spread between repeated passes is not measured. The benchmark runs its own decks, and `bin/arbtrim sweep` itself is not run." ""

    set temporary $report.new
    set handle [open $temporary w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    file rename -force $temporary $report
}

proc benchmark::main {arguments} {
    variable design_file
    variable script
    set limits [limits $arguments]
    set cores [arbtrim::core_count]
    set commit [commit]
    set design [arbtrim::design::read $design_file]
    set files [model_file $design]
    set top [file join runs [file rootname [file tail $design_file]] benchmark]
    file delete -force $top
    set wrappers [wrappers $top]
    dict set files ngspice [dict get $wrappers ngspice]

    set results [dict create]
    foreach limit $limits {
        dict set results $limit [measure $design $files $wrappers $top $limit]
    }

    set command [join [concat tclsh $script $arguments]]
    write_report $design $files $top $command $commit $cores $results
    variable report
    arbtrim::say "wrote $report"
    arbtrim::say [read_text $report]
}

if {[catch {benchmark::main $argv} message options]} {
    if {[dict get $options -errorcode] eq "ARBTRIM"} {
        puts stderr "sweep_benchmark: $message"
        exit 1
    }
    puts stderr "sweep_benchmark: internal error: [dict get $options -errorinfo]"
    exit 2
}
