package require Tcl 8.6

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] arbtrim]
package require arbtrim
source [file join [file dirname [file normalize [info script]]] reports.tcl]

namespace eval benchmark {
    variable script doc/reports/sweep_benchmark.tcl
    variable report doc/reports/sweep_benchmark.md
    variable design_file designs/si_memory_cell.tcl
    variable arbtrim_command bin/arbtrim
    variable modes {per_corner per_width}
    variable passes 3
    variable time_tool /usr/bin/time
    variable trace_tool /usr/bin/strace
    variable load_file /proc/loadavg
    variable usage "usage: tclsh doc/reports/sweep_benchmark.tcl \[-j N\]... \[-corner NAME\]..."
}

# each -j adds a pool limit, and nproc is the limit when none is given;
# each -corner limits both modes to the corners named, for a short trial run
proc benchmark::options {arguments} {
    variable usage
    if {[llength $arguments] % 2} {
        arbtrim::fail "option [lindex $arguments end] has no value\n$usage"
    }
    set limits {}
    set corners {}
    foreach {option value} $arguments {
        switch -- $option {
            -j {
                if {![string is entier -strict $value] || $value < 1} {
                    arbtrim::fail "-j takes a whole number of runs of 1 or more, got '$value'"
                }
                if {$value ni $limits} {
                    lappend limits $value
                }
            }
            -corner {
                if {$value eq ""} {
                    arbtrim::fail "-corner takes a corner name"
                }
                if {$value ni $corners} {
                    lappend corners $value
                }
            }
            default {
                arbtrim::fail "no option '$option'\n$usage"
            }
        }
    }
    if {![llength $limits]} {
        lappend limits [arbtrim::core_count]
    }
    dict create limits $limits corners $corners
}

# the corners named, in the design file's order, or all of them
proc benchmark::pick_corners {design names} {
    set all [dict keys [dict get $design corners]]
    if {![llength $names]} {
        return $all
    }
    foreach name $names {
        if {$name ni $all} {
            arbtrim::fail "[dict get $design file]: no corner $name in corners"
        }
    }
    lmap name $all {expr {$name in $names ? $name : [continue]}}
}

proc benchmark::commit {} {
    variable report
    reports::commit $report
}

proc benchmark::read_text {path} {
    reports::read_text $path
}

# the 1-minute load average, since other work on the machine moves every figure
proc benchmark::load_average {} {
    variable load_file
    reports::load_average $load_file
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
proc benchmark::jobs {design corners mode folder} {
    set widths [arbtrim::design::widths $design]
    set cell [arbtrim::netlist::cell $design swept]
    set jobs {}
    foreach corner $corners {
        if {$mode eq "per_corner"} {
            set runs [list [list [file join $folder $corner] $corner $widths]]
        } else {
            set runs [lmap width $widths {list [file join $folder $corner $width] "$corner $width um" [list $width]}]
        }
        foreach run $runs {
            lassign $run path label run_widths
            set fresh [arbtrim::deck::prepare $design $path]
            arbtrim::deck::write $fresh cell.spice $cell
            arbtrim::deck::write $fresh sweep.sp [arbtrim::sweep::deck $design $corner $run_widths]
            lappend jobs [dict create step $mode corner $label folder $fresh final $path deck sweep.sp at $corner widths $run_widths]
        }
    }
    return $jobs
}

proc benchmark::pass {design corners mode folder wrapper limit} {
    global env
    set jobs [jobs $design $corners $mode $folder]
    set path $env(PATH)
    set env(PATH) $wrapper:$path
    set started [clock milliseconds]
    set code [catch {arbtrim::pool::run $design $jobs $limit} logs options]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set env(PATH) $path
    if {$code} {
        return -options $options $logs
    }

    # runs move into place as arbtrim's do
    set placed {}
    set placed_logs [dict create]
    foreach job $jobs {
        arbtrim::deck::replace [dict get $job folder] [dict get $job final]
        dict set placed_logs [dict get $job final] [dict get $logs [dict get $job folder]]
        dict set job folder [dict get $job final]
        lappend placed $job
    }
    dict create jobs $placed logs $placed_logs wall $wall
}

# bin/arbtrim sweep as a child process, started in a folder of its own so that its runs/ lands there
proc benchmark::arbtrim_pass {design folder wrapper limit} {
    global env
    variable arbtrim_command
    file mkdir $folder
    set command [list [file normalize $arbtrim_command] sweep [file normalize [dict get $design file]] -j $limit]
    set path $env(PATH)
    set here [pwd]
    set env(PATH) $wrapper:$path
    cd $folder
    set started [clock milliseconds]
    set code [catch {exec {*}$command > arbtrim.out 2> arbtrim.err} message options]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    cd $here
    set env(PATH) $path

    set where "bin/arbtrim sweep at -j $limit in $folder"
    if {$code} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            set said [string trim [read_text [file join $folder arbtrim.err]]]
            arbtrim::fail "$where exited with status [lindex $errorcode 2]: $said"
        }
        arbtrim::fail "$where did not finish: $message"
    }
    set run [file join $folder [arbtrim::deck::folder $design sweep [dict get $design sweep corner]]]
    if {![file isdirectory $run]} {
        arbtrim::fail "$where ended well but left no run folder $run"
    }
    dict create jobs [list [dict create folder $run]] wall $wall
}

# cpu time
proc benchmark::cpu_time {pass} {
    set total 0.0
    set elapsed_total 0.0
    set count 0
    foreach job [dict get $pass jobs] {
        set path [file join [dict get $job folder] cpu_time.txt]
        if {![file isfile $path]} {
            arbtrim::fail "$path is missing, so the timed wrapper did not run"
        }
        set text [string trim [read_text $path]]
        if {![regexp {^(\S+) (\S+) (\S+)$} $text -> elapsed user system]
            || ![arbtrim::is_number $elapsed] || ![arbtrim::is_number $user] || ![arbtrim::is_number $system]} {
            arbtrim::fail "$path cannot be parsed: $text"
        }
        set total [expr {$total + $user + $system}]
        set elapsed_total [expr {$elapsed_total + $elapsed}]
        incr count
    }
    dict create processes $count cpu $total elapsed $elapsed_total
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
    if {![dict size $first]} {
        arbtrim::fail "$where: the tables hold no entries"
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

# any difference fails, naming the largest
proc benchmark::expect_same {first second where} {
    set difference [difference $first $second $where]
    set largest [dict get $difference largest]
    if {$largest != 0} {
        lassign [dict get $difference at] corner width input
        arbtrim::fail "$where: the tables differ by [nanoamps $largest] nA at $corner, $width um, $input uA"
    }
    dict get $difference entries
}

# least, median and greatest
proc benchmark::spread {values} {
    if {![llength $values]} {
        arbtrim::fail "no values to take the spread of"
    }
    foreach value $values {
        if {![arbtrim::is_number $value]} {
            arbtrim::fail "'$value' is no number, so the spread cannot be taken"
        }
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        set median [lindex $sorted $middle]
    } else {
        set median [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
    }
    dict create least [lindex $sorted 0] median $median greatest [lindex $sorted end]
}

# one limit: the traced passes, then the timed ones with the modes and arbtrim in turn,
# so that a change in the machine's load falls on every row alike
proc benchmark::measure {design corners files wrappers top limit} {
    variable modes
    variable passes
    set folder [file join $top j$limit]
    set traced_wrapper [dict get $wrappers traced]
    set timed_wrapper [dict get $wrappers timed]
    set result [dict create]

    # traced passes
    foreach mode $modes {
        set traced [pass $design $corners $mode [file join $folder traced $mode] $traced_wrapper $limit]
        dict set result $mode [trace_counts $traced $files]
        dict set result $mode traced_wall [dict get $traced wall]
        dict set result $mode corners [llength $corners]
    }
    set traced [arbtrim_pass $design [file join $folder arbtrim traced] $traced_wrapper $limit]
    dict set result arbtrim [trace_counts $traced $files]
    dict set result arbtrim traced_wall [dict get $traced wall]
    dict set result arbtrim corners 1

    # timed passes
    set timings [dict create]
    set tables {}
    for {set number 1} {$number <= $passes} {incr number} {
        foreach mode $modes {
            set timed [pass $design $corners $mode [file join $folder $mode $number] $timed_wrapper $limit]
            set cpu [timed_cpu $timed $result $mode "$mode pass $number at -j $limit"]
            dict lappend timings $mode,wall [dict get $timed wall]
            dict lappend timings $mode,cpu [dict get $cpu cpu]
            lappend tables [list "[string map {_ -} $mode] pass $number" [table $design $timed]]
        }
        set timed [arbtrim_pass $design [file join $folder arbtrim $number] $timed_wrapper $limit]
        set cpu [timed_cpu $timed $result arbtrim "arbtrim sweep pass $number at -j $limit"]
        dict lappend timings arbtrim,wall [dict get $timed wall]
        dict lappend timings arbtrim,cpu [dict get $cpu cpu]
        dict lappend timings arbtrim,outside [expr {[dict get $timed wall] - [dict get $cpu elapsed]}]
    }
    foreach row [concat $modes arbtrim] {
        foreach key {wall cpu} {
            dict set result $row $key [dict get $timings $row,$key]
        }
    }
    dict set result arbtrim outside [dict get $timings arbtrim,outside]

    # every timed table against the first per-corner one
    lassign [lindex $tables 0] first_name first_table
    foreach entry [lrange $tables 1 end] {
        lassign $entry name table
        set entries [expect_same $first_table $table "-j $limit, $first_name against $name"]
    }
    dict set result entries $entries
    dict set result compared [llength $tables]
    dict set result folder $folder
    return $result
}

proc benchmark::timed_cpu {timed result row where} {
    set cpu [cpu_time $timed]
    set traced [dict get $result $row processes]
    if {[dict get $cpu processes] != $traced} {
        arbtrim::fail "$where: [dict get $cpu processes] timed processes, $traced traced"
    }
    return $cpu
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

# small counts in words, as prose has them
proc benchmark::words {count} {
    set names {zero one two three four five six seven eight nine ten eleven twelve}
    if {$count >= 0 && $count < [llength $names]} {
        return [lindex $names $count]
    }
    return $count
}

proc benchmark::label {row} {
    if {$row eq "arbtrim"} {
        return "`arbtrim sweep`"
    }
    string map {_ -} $row
}

proc benchmark::time_table {results rows key} {
    variable passes
    set header "| Limit | Run |"
    set rule "|---|---|"
    for {set number 1} {$number <= $passes} {incr number} {
        append header " Pass $number |"
        append rule "---|"
    }
    append header " Least | Median | Greatest |"
    append rule "---|---|---|"
    set lines [list $header $rule]
    dict for {limit result} $results {
        foreach row $rows {
            set values [dict get $result $row $key]
            set spread [spread $values]
            set cells [lmap value $values {seconds $value}]
            foreach end {least median greatest} {
                lappend cells [seconds [dict get $spread $end]]
            }
            lappend lines "| $limit | [label $row] | [join $cells { | }] |"
        }
    }
    return $lines
}

proc benchmark::write_report {design corners files top command commit cores loads results} {
    variable report
    variable modes
    variable passes
    set rows [concat $modes arbtrim]
    set widths [arbtrim::design::widths $design]
    set all [dict keys [dict get $design corners]]
    set sweep_corner [dict get $design sweep corner]
    set library [file tail [dict get $files library]]
    set model [file tail [dict get $files model]]
    set stop [expr {([llength $arbtrim::sweep::inputs] + 1) * [dict get $design clock period_ns]}]
    set name [file rootname [file tail [dict get $design file]]]
    lassign $loads load_start load_end
    set outside [concat {*}[lmap {limit result} $results {dict get $result arbtrim outside}]]
    set outside [spread $outside]

    set count [llength $corners]
    if {$count == 1} {
        set slots "With one corner the per-corner mode has one process, so it fills one pool slot."
    } else {
        set slots "The per-corner mode has only $count processes, so it fills at most $count pool slots, and at a limit that does not divide $count its last corners run with slots left empty."
    }

    set lines {}
    lappend lines "Generated by doc/reports/sweep_benchmark.tcl, run as `$command` at commit $commit on a machine with $cores cores." ""
    lappend lines "# Sweep benchmark" ""
    if {[llength $corners] == [llength $all]} {
        set covered "all [words [llength $all]] corners of the design file"
    } else {
        set covered "[words [llength $corners]] of the design file's [words [llength $all]] corners, [join $corners {, }], as `-corner` asked"
    }
    lappend lines "The reference sweep of `[dict get $design name]` runs here at $covered, with [words [llength $widths]] dummy widths from [lindex $widths 0] to [lindex $widths end] um and one [format %g $stop] ns transient per width. It runs in two modes through `arbtrim::pool::run` with the same pool limit. In the per-corner mode one ngspice process loads the corner's section of `$library` once and steps through every width with `alterparam` and `reset`. In the per-width mode each width has a process of its own, which loads the models again. Beside them, `bin/arbtrim sweep [dict get $design file] -j N` runs as the project runs it." ""

    lappend lines "## Measurement" ""
    lappend lines "Each mode runs once traced and then [words $passes] times timed at each limit. The traced pass goes first and puts `ngspice` on PATH as a wrapper that runs the real one under `strace -f --seccomp-bpf -e trace=openat,execve`. Processes are the successful starts of ngspice in its traces, and model loads are the successful opens of `$library`. The timed passes follow with a wrapper that runs ngspice under `/usr/bin/time -f '%e %U %S'`, so every timed pass finds the kit's files in the page cache. Each round of timed passes runs the per-corner mode, the per-width mode and `arbtrim sweep` in turn, so that a change in the load of the machine falls on all three rows alike. Wall time is the time that the pool takes for the whole mode, and ngspice CPU time is the sum of user and system time over the pass's ngspice processes. Every timed pass must start as many processes as its traced pass. $slots" ""
    lappend lines "ngspice reads every section of a library when it loads one, so each load of `$library` opens `$model` [dict get $files includes] times, once for each section that includes it. The script checks that ratio in every trace and fails if it does not hold." ""
    lappend lines "The 1-minute load average of the machine was $load_start when the benchmark started and $load_end when it ended." ""

    lappend lines "## arbtrim sweep" ""
    lappend lines "The command `bin/arbtrim sweep [dict get $design file] -j N` runs as a child process, once traced and [words $passes] times timed, with the same wrapper on PATH ahead of the real ngspice. Each run starts in a fresh folder `$top/jN/arbtrim/PASS/`, with the design file given by its full path, so arbtrim writes its run into `runs/$name/sweep/$sweep_corner` below that folder, and the project's own `runs/` is not touched. Its wall time is that of the whole command, from the start of `tclsh` to its exit, and includes reading the design file, writing the deck and the table and moving the run into place." ""
    lappend lines "arbtrim's sweep runs one corner, its default `sweep.corner`, which is $sweep_corner, in one ngspice process. Its row therefore covers one corner, against [words [llength $corners]] for the two modes, and its limit changes nothing, since arbtrim has one run to start. Outside ngspice, as the command's wall time less the elapsed time that `/usr/bin/time` gives for its ngspice process, arbtrim took from [format %.2f [dict get $outside least]] to [format %.2f [dict get $outside greatest]] s in its timed passes." ""

    lappend lines "## Results" ""
    lappend lines "Processes and model loads come from the traced pass." ""
    lappend lines "| Limit | Run | Corners | Processes | Model loads | Opens of `$model` | Traced wall time (s) |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {limit result} $results {
        foreach row $rows {
            set entry [dict get $result $row]
            lappend lines "| $limit | [label $row] | [dict get $entry corners] | [dict get $entry processes] | [dict get $entry loads] | [dict get $entry opens] | [seconds [dict get $entry traced_wall]] |"
        }
    }
    lappend lines ""
    lappend lines "Wall time of each timed pass, in seconds." ""
    lappend lines {*}[time_table $results $rows wall] ""
    lappend lines "ngspice CPU time of each timed pass, in seconds." ""
    lappend lines {*}[time_table $results $rows cpu] ""
    lappend lines "The runs of limit N are in `$top/jN/`, the timed ones of the modes under `per_corner/PASS/CORNER/` and `per_width/PASS/CORNER/WIDTH/`, the traced ones under `traced/`, and those of `arbtrim sweep` under `arbtrim/`." ""

    lappend lines "## State left by reset" ""
    lappend lines "The table of every timed pass of both modes, the output minus the ideal output at every corner, width and input, is compared entry by entry with that of the first per-corner pass. ngspice prints each entry to six significant figures, and the script fails on any difference, so this report is written only when every entry is equal." ""
    lappend lines "| Limit | Tables | Entries in each |"
    lappend lines "|---|---|---|"
    dict for {limit result} $results {
        lappend lines "| $limit | [dict get $result compared] | [dict get $result entries] |"
    }
    lappend lines ""
    lappend lines "Both modes give the same table to the printed precision in every pass, so `reset` carries nothing from one width to the next that reaches the table." ""

    lappend lines "## Not covered" ""
    lappend lines "Each figure rests on [words $passes] timed passes, which show the spread on this machine at the time of the run but are too few for a confidence interval. The machine is shared and its other load is not controlled, and only the load average at the start and end is recorded." ""
    lappend lines "Every timed pass finds the kit's files in the page cache, so a start with a cold cache is not measured. Memory use is not measured." ""
    lappend lines "The row of `arbtrim sweep` covers its one corner, $sweep_corner, so arbtrim across several corners is not measured. Its table is not compared with those of the modes, and its run counts as good when arbtrim exits with status 0. `arbtrim estimate` and `arbtrim all` are not run." ""
    if {[llength $corners] != [llength $all]} {
        set left [lmap name $all {expr {$name ni $corners ? $name : [continue]}}]
        lappend lines "The modes ran at [join $corners {, }] only, so the corners [join $left {, }] are not measured." ""
    }

    set temporary $report.new
    set handle [open $temporary w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    file rename -force $temporary $report
}

proc benchmark::main {arguments} {
    variable design_file
    variable script
    variable report
    set options [options $arguments]
    set cores [arbtrim::core_count]
    set commit [commit]
    set design [arbtrim::design::read $design_file]
    set corners [pick_corners $design [dict get $options corners]]
    set files [model_file $design]
    set load_start [load_average]
    set top [file join runs [file rootname [file tail $design_file]] benchmark]
    file delete -force $top
    set wrappers [wrappers $top]
    dict set files ngspice [dict get $wrappers ngspice]

    set results [dict create]
    foreach limit [dict get $options limits] {
        dict set results $limit [measure $design $corners $files $wrappers $top $limit]
    }
    set load_end [load_average]

    set command [join [concat tclsh $script $arguments]]
    write_report $design $corners $files $top $command $commit $cores [list $load_start $load_end] $results
    arbtrim::say "wrote $report"
    arbtrim::say [read_text $report]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![file isfile arbtrim/pkgIndex.tcl] || ![file isfile designs/si_memory_cell.tcl]} {
        puts stderr "sweep_benchmark: run from the project root, as tclsh doc/reports/sweep_benchmark.tcl \[-j N\]... \[-corner NAME\]..."
        exit 1
    }
    if {[catch {benchmark::main $argv} message options]} {
        if {[dict get $options -errorcode] eq "ARBTRIM"} {
            puts stderr "sweep_benchmark: $message"
            exit 1
        }
        puts stderr "sweep_benchmark: internal error: [dict get $options -errorinfo]"
        exit 2
    }
}
