load_arbtrim

# a folder whose ngspice is a shell script standing in for the real one
proc stand_in {name} {
    file dirname [case_file stand_in/$name/ngspice]
}

proc sweep_folder {folder} {
    file join $folder runs si_memory_cell sweep tt
}

# an arbtrim failure: status 1, one message that names the run folder
proc expect_run_failure {result folder words} {
    expect {[dict get $result status] == 1} "arbtrim exits with [dict get $result status]:\n[dict get $result stderr]"
    set message [dict get $result stderr]
    expect {[string first $folder $message] >= 0} "the message does not name $folder: $message"
    expect {[string first $words $message] >= 0} "the message does not say '$words': $message"
}

# an estimate run by ngspice and a sweep by the stand-in, with every file that they left
proc earlier_runs {folder} {
    set design [project_file designs/si_memory_cell.tcl]
    set result [run_arbtrim $folder [list estimate $design -j 1 -corner tt]]
    expect {[dict get $result status] == 0} "the earlier estimate failed:\n[dict get $result stderr]"
    set result [run_arbtrim $folder [list sweep $design -j 1] "[stand_in sweeping]:$::env(PATH)"]
    expect {[dict get $result status] == 0} "the earlier sweep failed:\n[dict get $result stderr]"
    foreach name {run.log table.csv table.txt} {
        expect {[file isfile [file join [sweep_folder $folder] $name]]} "the earlier sweep left no $name"
    }
    folder_state [file join $folder runs]
}

proc expect_runs_unchanged {folder before what} {
    expect {[folder_state [file join $folder runs]] eq $before} "$what changed the earlier runs"
}

# ngspice off PATH and a kit that is not there, found before the earlier runs are touched
case arbtrim_tools_checked_first {
    set folder [run_folder]
    set design [project_file designs/si_memory_cell.tcl]
    set before [earlier_runs $folder]
    set empty [file join $folder empty]
    file mkdir $empty
    foreach step {estimate sweep all} {
        set result [run_arbtrim $folder [list $step $design -j 1 -corner tt] $empty]
        set named [expr {$step eq "sweep" ? "sweep" : "estimate"}]
        expect_run_failure $result runs/si_memory_cell/$named/tt "ngspice is not on PATH"
        expect_runs_unchanged $folder $before "$step without ngspice"
    }
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $empty
    try {
        foreach step {estimate sweep all} {
            set result [run_arbtrim $folder [list $step $design -j 1 -corner tt]]
            expect {[dict get $result status] == 1} "$step without a kit exits with [dict get $result status]"
            set words "no kit 'ihp-sg13g2' under $empty"
            expect {[string first $words [dict get $result stderr]] >= 0} "$step without a kit says: [dict get $result stderr]"
            expect_runs_unchanged $folder $before "$step without a kit"
        }
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

proc sweep_with {folder stand_in} {
    run_arbtrim $folder [list sweep [project_file designs/si_memory_cell.tcl] -j 1] "[stand_in $stand_in]:$::env(PATH)"
}

# the failed run stays in tt.new for its log, and the next good run takes its place
case arbtrim_failed_run_keeps_earlier {
    set folder [run_folder]
    set before [earlier_runs $folder]
    set run [sweep_folder $folder]
    set earlier [folder_state $run]
    set result [sweep_with $folder failing]
    expect_run_failure $result runs/si_memory_cell/sweep/tt.new "ngspice exited with status 3"
    expect {[folder_state $run] eq $earlier} "the failed sweep changed the earlier one"
    expect {[file isfile [file join $run.new run.log]]} "the failed sweep left no run.log in tt.new"

    set result [sweep_with $folder sweeping]
    expect {[dict get $result status] == 0} "the sweep after the failed one failed:\n[dict get $result stderr]"
    expect {![file exists $run.new]} "the good sweep left tt.new behind"
    expect {[file isfile [file join $run table.csv]]} "the good sweep left no table.csv"

    set result [run_arbtrim $folder [list estimate [project_file designs/si_memory_cell.tcl] -j 1 -corner tt] "[stand_in failing]:$::env(PATH)"]
    expect_run_failure $result runs/si_memory_cell/estimate/tt.new "ngspice exited with status 3"
    set estimate [file join $folder runs si_memory_cell estimate tt]
    expect {[folder_state $estimate] eq [dict filter $before script {path contents} {string match $estimate/* $path}]} \
        "the failed estimate changed the earlier one"
}

# a kill between the two renames of a replacement leaves the earlier run in tt.old and tt missing
case arbtrim_leftover_folders {
    set folder [run_folder]
    earlier_runs $folder
    set run [sweep_folder $folder]
    set earlier [folder_state $run]
    file rename $run $run.old
    file mkdir $run.new
    write_deck $run.new stale.txt "from a run that was killed"
    set result [sweep_with $folder failing]
    expect_run_failure $result runs/si_memory_cell/sweep/tt.new "ngspice exited with status 3"
    expect {![file exists $run.old]} "tt.old is still there"
    expect {[folder_state $run] eq $earlier} "the earlier run did not come back whole from tt.old"
    expect {![file exists [file join $run.new stale.txt]]} "the stale file in tt.new is still there"

    # a kill after the fresh folder took its place leaves a spare tt.old
    file copy $run $run.old
    set result [sweep_with $folder sweeping]
    expect {[dict get $result status] == 0} "the sweep after the leftovers failed:\n[dict get $result stderr]"
    foreach name {tt.old tt.new} {
        expect {![file exists [file join [file dirname $run] $name]]} "$name is still there"
    }
}

proc process_id {path} {
    if {![file isfile $path]} {
        return ""
    }
    set text [string trim [read_text $path]]
    expr {[string is entier -strict $text] ? $text : ""}
}

proc sleeping {id} {
    expr {![catch {read_text /proc/$id/cmdline} command] && [string match *sleep* $command]}
}

# SIGINT to bin/arbtrim by its process id while the stand-in sleeps in tt.new; the 50 ms
# waits only give the stand-in time to start, and 400 of them bound the test
case arbtrim_interrupted {
    set folder [run_folder]
    earlier_runs $folder
    set run [sweep_folder $folder]
    set earlier [folder_state $run]
    set arguments [list sweep [project_file designs/si_memory_cell.tcl] -j 1]
    set errors [file join $folder arbtrim.err]

    set saved $::env(PATH)
    set ::env(PATH) "[stand_in sleeping]:$saved"
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list [info nameofexecutable] [file join $::root bin arbtrim] {*}$arguments 2> $errors] r]
    } finally {
        cd $here
        set ::env(PATH) $saved
    }
    set arbtrim [pid $channel]
    set ngspice ""
    try {
        for {set tries 0} {$tries < 400 && $ngspice eq ""} {incr tries} {
            after 50
            set ngspice [process_id [file join $run.new ngspice.pid]]
        }
        expect {$ngspice ne ""} "the stand-in did not start in tt.new"
        exec kill -INT $arbtrim
        fconfigure $channel -blocking 1
        read $channel
        set status 0
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            expect {[lindex $code 0] eq "CHILDSTATUS"} "bin/arbtrim did not end normally: $message"
            set status [lindex $code 2]
        }
        unset channel
    } finally {
        if {[info exists channel]} {
            catch {exec kill -KILL $arbtrim}
            catch {close $channel}
        }
        if {$ngspice ne "" && [sleeping $ngspice]} {
            catch {exec kill -KILL $ngspice}
        }
    }

    expect {$status == 130} "bin/arbtrim exits with $status after SIGINT"
    set message [string trimright [read_text $errors] \n]
    expect {[llength [split $message \n]] == 1} "bin/arbtrim printed more than one line: $message"
    set want "arbtrim: interrupted, stopped sweep tt, and runs/si_memory_cell/sweep/tt is as before"
    expect {$message eq $want} "bin/arbtrim printed '$message'"
    expect {![sleeping $ngspice]} "the stand-in ngspice $ngspice is still running"
    expect {[folder_state $run] eq $earlier} "the interrupted sweep changed the earlier one"
    expect {![file exists $run.new]} "the interrupted sweep left tt.new behind"

    set result [run_arbtrim $folder $arguments "[stand_in sweeping]:$::env(PATH)"]
    expect {[dict get $result status] == 0} "the sweep after the interrupt failed:\n[dict get $result stderr]"
}

proc expect_folder_refused {result folder} {
    expect {[dict get $result status] == 1} "arbtrim exits with [dict get $result status]:\n[dict get $result stderr]"
    set message [string trimright [dict get $result stderr] \n]
    expect {[llength [split $message \n]] == 1} "arbtrim printed more than one line: $message"
    set want "arbtrim: cannot make the run folder $folder.new: "
    expect {[string first $want $message] == 0} "arbtrim printed '$message'"
}

case arbtrim_runs_is_a_file {
    set folder [run_folder]
    write_deck $folder runs "not a folder\n"
    foreach step {estimate sweep all} {
        set result [run_arbtrim $folder [list $step [project_file designs/si_memory_cell.tcl] -j 1 -corner tt] "[stand_in sweeping]:$::env(PATH)"]
        set named [expr {$step eq "sweep" ? "sweep" : "estimate"}]
        expect_folder_refused $result runs/si_memory_cell/$named/tt
    }
    expect {[read_text [file join $folder runs]] eq "not a folder\n"} "runs was changed"
}

# root writes whatever the permission bits say, so as root the sweep folder becomes a plain
# file with the earlier estimate beside it, and the run folder would lie under that file
case arbtrim_run_folder_not_writable {
    set folder [run_folder]
    earlier_runs $folder
    set sweep [file dirname [sweep_folder $folder]]
    set root [expr {[exec id -u] == 0}]
    if {$root} {
        file delete -force $sweep
        write_deck [file dirname $sweep] sweep "not a folder\n"
    } else {
        file attributes $sweep -permissions 0555
    }
    try {
        set before [folder_state [file join $folder runs]]
        set result [sweep_with $folder sweeping]
    } finally {
        if {!$root} {
            file attributes $sweep -permissions 0755
        }
    }
    expect_folder_refused $result runs/si_memory_cell/sweep/tt
    expect_runs_unchanged $folder $before "the refused sweep"
}

case arbtrim_ngspice_missing {
    set folder [run_folder]
    set empty [file join $folder empty]
    file mkdir $empty
    set result [run_arbtrim $folder [list sweep [project_file designs/si_memory_cell.tcl] -j 1] $empty]
    expect_run_failure $result runs/si_memory_cell/sweep/tt "ngspice is not on PATH"
}

case arbtrim_run_killed {
    set folder [run_folder]
    set path "[stand_in killed]:$::env(PATH)"
    set result [run_arbtrim $folder [list sweep [project_file designs/si_memory_cell.tcl] -j 1] $path]
    expect_run_failure $result runs/si_memory_cell/sweep/tt "ngspice was killed by SIGKILL"
}

case arbtrim_run_exit_status {
    set folder [run_folder]
    set path "[stand_in failing]:$::env(PATH)"
    set result [run_arbtrim $folder [list estimate [project_file designs/si_memory_cell.tcl] -j 1 -corner tt] $path]
    expect_run_failure $result runs/si_memory_cell/estimate/tt "ngspice exited with status 3"
}

proc broken_sweep {folder from to words} {
    set design [arbtrim::design::read [project_file designs/si_memory_cell.tcl]]
    set run [arbtrim::deck::prepare $design [file join $folder sweep tt]]
    arbtrim::deck::write $run cell.spice [arbtrim::netlist::cell $design swept]
    set deck [arbtrim::sweep::deck $design tt {0.9}]
    expect {[string first $from $deck] >= 0} "the deck has no '$from'"
    arbtrim::deck::write $run sweep.sp [string map [list $from $to] $deck]
    set job [dict create step sweep corner tt folder $run deck sweep.sp]
    must_fail {arbtrim::pool::run $design [list $job] 1} "sweep tt failed in $run: ngspice exited with status 1: $words"
}

case arbtrim_measure_fails {
    broken_sweep [run_folder] {held3 avg i(vout)} {held3 avg i(vnone)} "arbtrim error: a measure failed"
}

# ngspice itself reads such a window as zero without complaint
case arbtrim_read_window_past_end {
    broken_sweep [run_folder] {set to3 = 395n} {set to3 = 495n} "arbtrim error: a read window ends after the transient"
}

case arbtrim_pool_limit {
    set folder [run_folder]
    set design [arbtrim::design::read [project_file designs/si_memory_cell.tcl]]
    set tally [file join $folder tally]
    file mkdir $tally
    set jobs {}
    for {set i 0} {$i < 5} {incr i} {
        set run [arbtrim::deck::prepare $design [file join $folder job$i]]
        arbtrim::deck::write $run deck.sp "* stand-in\n"
        lappend jobs [dict create step pool corner job$i folder $run deck deck.sp]
    }
    set saved $::env(PATH)
    set ::env(PATH) "[stand_in tally]:$saved"
    set ::env(ARBTRIM_TALLY) $tally
    try {
        set logs [arbtrim::pool::run $design $jobs 2]
    } finally {
        set ::env(PATH) $saved
        unset ::env(ARBTRIM_TALLY)
    }
    expect {[dict size $logs] == 5} "[dict size $logs] of 5 runs came back"
    set counts [split [string trim [read_text [file join $tally counts]]] \n]
    expect {[llength $counts] == 5} "[llength $counts] of 5 runs started"
    foreach count $counts {
        expect {$count <= 2} "$count runs were going at once with a limit of 2"
    }
}

case arbtrim_bad_arguments {
    set folder [run_folder]
    set design [project_file designs/si_memory_cell.tcl]
    foreach {arguments words} [list \
        [list polish $design] "no step 'polish'" \
        [list sweep $design -j 0] "-j takes a whole number" \
        [list sweep $design -corner nocorner] "no corner nocorner" \
        [list sweep $design -j] "has no value" \
        [list sweep] "usage: arbtrim STEP DESIGN" \
        [list sweep [file join $folder absent.tcl]] "no such design file"] {
        set result [run_arbtrim $folder $arguments]
        expect {[dict get $result status] == 1} "'$arguments' exits with [dict get $result status]"
        expect {[string first $words [dict get $result stderr]] >= 0} "'$arguments' says: [dict get $result stderr]"
    }
}

# the input source wired straight to iin, as if the deck did not steer it
case arbtrim_steering_removed {
    broken_sweep [run_folder] "sin src iin phi1 0 steer_in\nsdump src dump phi1 0 steer_dump" \
        "rsteer src iin 10" "arbtrim error: iin left 0 to vdd"
}

# the lines that arbtrim prints while the script runs
proc said {script} {
    rename arbtrim::say arbtrim::say_saved
    proc arbtrim::say {line} {
        lappend ::said $line
    }
    set ::said {}
    try {
        uplevel 1 $script
    } finally {
        rename arbtrim::say {}
        rename arbtrim::say_saved arbtrim::say
    }
    return $::said
}

proc stand_in_jobs {folder count} {
    set design [arbtrim::design::read [project_file designs/si_memory_cell.tcl]]
    set jobs {}
    for {set i 1} {$i <= $count} {incr i} {
        set run [arbtrim::deck::prepare $design [file join $folder job$i]]
        arbtrim::deck::write $run deck.sp "foreach width 0.1500e-6\n"
        lappend jobs [dict create step pool corner job$i folder $run deck deck.sp]
    }
    list $design $jobs
}

case arbtrim_progress_count {
    set folder [run_folder]
    lassign [stand_in_jobs $folder 3] design jobs
    set saved $::env(PATH)
    set ::env(PATH) "[stand_in sweeping]:$saved"
    try {
        set lines [said {arbtrim::pool::run $design $jobs 2}]
    } finally {
        set ::env(PATH) $saved
    }
    expect {[llength $lines] == 3} "the pool printed [llength $lines] lines for 3 runs:\n[join $lines \n]"
    set corners {}
    set count 0
    foreach line $lines {
        incr count
        expect {[regexp {^pool (job\d): run (\d+) of 3 finished \(\d+\.\d s\)$} $line -> corner number]} "a progress line reads '$line'"
        expect {$number == $count} "line $count counts run $number"
        lappend corners $corner
    }
    expect {[lsort $corners] eq {job1 job2 job3}} "the progress lines name $corners"

    set result [sweep_with $folder sweeping]
    expect {[dict get $result status] == 0} "the sweep failed:\n[dict get $result stderr]"
    set line [lindex [split [dict get $result stdout] \n] 0]
    expect {[regexp {^sweep tt: run 1 of 1 finished \(\d+\.\d s\)$} $line]} "bin/arbtrim begins with '$line'"
}

# with no interval every batch of rows prints the last width it reached
case arbtrim_progress_width {
    set folder [run_folder]
    set design [arbtrim::design::read [project_file designs/si_memory_cell.tcl]]
    set widths [arbtrim::design::widths $design]
    set run [arbtrim::deck::prepare $design [file join $folder sweep tt]]
    arbtrim::deck::write $run sweep.sp [arbtrim::sweep::deck $design tt $widths]
    set job [dict create step sweep corner tt folder $run deck sweep.sp progress [list arbtrim::sweep::reached $widths]]
    set saved $::env(PATH)
    set ::env(PATH) "[stand_in sweeping]:$saved"
    set interval $arbtrim::pool::progress_ms
    try {
        set arbtrim::pool::progress_ms 0
        set lines [said {arbtrim::pool::run $design [list $job] 1}]
        set arbtrim::pool::progress_ms $interval
        set quiet [said {arbtrim::pool::run $design [list $job] 1}]
    } finally {
        set ::env(PATH) $saved
        set arbtrim::pool::progress_ms $interval
    }
    set widths_printed [lrange $lines 0 end-1]
    expect {[llength $widths_printed] >= 1} "no width was printed:\n[join $lines \n]"
    set last 0
    foreach line $widths_printed {
        expect {[regexp {^sweep tt: width (\d+\.\d{4}) um, (\d+) of 12 \(\d+\.\d s\)$} $line -> width number]} "a width line reads '$line'"
        expect {$number > $last} "the width count goes from $last to $number"
        expect {abs($width - [lindex $widths $number-1]) < 1e-9} "width $number reads $width um"
        set last $number
    }
    expect {$last == 12} "the last width printed is number $last of 12"
    expect {[regexp {^sweep tt: run 1 of 1 finished} [lindex $lines end]]} "the last line reads '[lindex $lines end]'"
    expect {[llength $quiet] == 1} "a short run printed widths:\n[join $quiet \n]"

    foreach {line text} [list "sweep_row 1.5e-07 0 2.5" "width 0.1500 um, 1 of 12" "sweep_row 1.8000e-6 10 -3" "width 1.8000 um, 12 of 12" \
        "sweep_row 2.0e-6 0 1" "" "sweep_row nan 0 1" "" "Note: no sweep_row" ""] {
        set got [arbtrim::sweep::reached $widths $line]
        expect {$got eq $text} "'$line' reads as '$got'"
    }
}

case arbtrim_help {
    set folder [run_folder]
    foreach option {-h --help} {
        set result [run_arbtrim $folder [list $option]]
        expect {[dict get $result status] == 0} "$option exits with [dict get $result status]"
        expect {[dict get $result stderr] eq ""} "$option prints on standard error: [dict get $result stderr]"
        set text [dict get $result stdout]
        foreach words {"usage: arbtrim STEP DESIGN" "-j N" "-corner NAME" "-h, --help" "  estimate " "  sweep " "  all " \
            "runs/DESIGN/STEP/CORNER in the current folder" "CORNER.new" "status 130"} {
            expect {[string first $words $text] >= 0} "$option does not print '$words':\n$text"
        }
    }
    expect {![file exists [file join $folder runs]]} "-h made a runs folder"
}

# /dev/full refuses every write, even from root
case arbtrim_log_not_writable {
    set folder [run_folder]
    set design [arbtrim::design::read [project_file designs/si_memory_cell.tcl]]
    set run [arbtrim::deck::prepare $design [file join $folder sweep tt]]
    arbtrim::deck::write $run deck.sp "foreach width 0.1500e-6\n"
    file link -symbolic [file join $run run.log] /dev/full
    set job [dict create step sweep corner tt folder $run deck deck.sp]
    set saved $::env(PATH)
    set ::env(PATH) "[stand_in sweeping]:$saved"
    try {
        must_fail {arbtrim::pool::run $design [list $job] 1} "sweep tt failed in $run: run.log could not be written: "
    } finally {
        set ::env(PATH) $saved
    }
    must_fail {arbtrim::pool::read_log $run} "[file join $run run.log] is not a plain file"
}
