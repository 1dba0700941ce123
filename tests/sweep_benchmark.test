load_arbtrim
source [project_file doc/reports/sweep_benchmark.tcl]

set models /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
set trace_files [dict create library $models/cornerMOSlv.lib model $models/sg13g2_moslv_mod.lib \
    ngspice /usr/local/bin/ngspice includes 6]

proc benchmark_folder {name} {
    file join $::root tests cases benchmark $name
}

proc fixture_pass {names} {
    dict create jobs [lmap name $names {dict create folder [benchmark_folder $name]}]
}

proc trace_case {name} {
    benchmark::trace_counts [fixture_pass [list trace/$name]] $::trace_files
}

# a variable of the generator set for one script
proc with_setting {name value script} {
    set saved [set benchmark::$name]
    set benchmark::$name $value
    try {
        uplevel 1 $script
    } finally {
        set benchmark::$name $saved
    }
}

case benchmark_options {
    set options [benchmark::options {-j 2 -j 2 -j 1 -corner tt}]
    expect {[dict get $options limits] eq {2 1}} "the limits read as [dict get $options limits]"
    expect {[dict get $options corners] eq {tt}} "the corners read as [dict get $options corners]"
    must_fail {benchmark::options {-j 0}} "-j takes a whole number"
    must_fail {benchmark::options {-j}} "has no value"
    must_fail {benchmark::options {-passes 5}} "no option '-passes'"
    must_fail {benchmark::options {-corner {}}} "-corner takes a corner name"
    set design [arbtrim::design::read [project_file designs/si_memory_cell.tcl]]
    set picked [benchmark::pick_corners $design {ff_hot tt}]
    expect {$picked eq {tt ff_hot}} "the corners are picked as $picked, not in the design file's order"
    expect {[benchmark::pick_corners $design {}] eq [dict keys [dict get $design corners]]} "no -corner does not give every corner"
    must_fail {benchmark::pick_corners $design {tt nocorner}} "no corner nocorner"
}

# least and greatest in every order of three unequal values
case benchmark_spread {
    foreach values {{1.5 2.5 4.0} {4.0 2.5 1.5} {2.5 4.0 1.5}} {
        set spread [benchmark::spread $values]
        expect {[dict get $spread least] == 1.5 && [dict get $spread median] == 2.5 && [dict get $spread greatest] == 4.0} \
            "the spread of $values reads $spread"
    }
    set spread [benchmark::spread {10 2 3 4}]
    expect {[dict get $spread median] == 3.5} "the median of four values reads [dict get $spread median]"
    must_fail {benchmark::spread {}} "no values"
    must_fail {benchmark::spread {1.5 fast 2.0}} "'fast' is no number"
}

case benchmark_cpu_time {
    set cpu [benchmark::cpu_time [fixture_pass {cpu/good cpu/good}]]
    expect {[dict get $cpu processes] == 2} "[dict get $cpu processes] processes, 2 were given"
    expect {abs([dict get $cpu cpu] - 22.94) < 1e-9} "the CPU time reads [dict get $cpu cpu] s, worked by hand 22.94 s"
    expect {abs([dict get $cpu elapsed] - 24.62) < 1e-9} "the elapsed time reads [dict get $cpu elapsed] s, worked by hand 24.62 s"
    must_fail {benchmark::cpu_time [fixture_pass {cpu/good cpu/garbled}]} "cpu_time.txt cannot be parsed"
    must_fail {benchmark::cpu_time [fixture_pass {cpu/exit_status}]} "cpu_time.txt cannot be parsed"
    must_fail {benchmark::cpu_time [fixture_pass {cpu/good trace/good}]} "is missing, so the timed wrapper did not run"
}

case benchmark_trace_counts {
    set counts [trace_case good]
    expect {$counts eq {processes 1 loads 1 opens 6}} "the good trace counts $counts"
    must_fail {trace_case extra_open} "7 opens of $::models/sg13g2_moslv_mod.lib for 1 loads of the library, 6 were expected"
    must_fail {trace_case short_open} "5 opens of"
    must_fail {trace_case two_starts} "2 starts of /usr/local/bin/ngspice, one was expected"
    must_fail {trace_case no_load} "no open of $::models/cornerMOSlv.lib"
    must_fail {trace_case unfinished} "line 10 cannot be parsed"
    must_fail {benchmark::trace_counts [fixture_pass {trace/good cpu/good}] $::trace_files} "is missing, so the traced wrapper did not run"
}

# the largest gap in both orders, and any gap at all fails
case benchmark_tables_compared {
    set first [dict create {tt 0.1500 0} 10.0 {tt 0.1500 -10} 20.0 {tt 0.3000 0} 30.0]
    expect {[benchmark::expect_same $first $first same] == 3} "equal tables do not give 3 entries"
    set second [dict replace $first {tt 0.1500 0} 10.001 {tt 0.3000 0} 30.002]
    must_fail {benchmark::expect_same $first $second one} "differ by 0.002 nA at tt, 0.3000 um, 0 uA"
    set second [dict replace $first {tt 0.1500 0} 10.002 {tt 0.3000 0} 30.001]
    must_fail {benchmark::expect_same $first $second other} "differ by 0.002 nA at tt, 0.1500 um, 0 uA"
    must_fail {benchmark::expect_same $first [dict remove $first {tt 0.3000 0}] short} "do not hold the same corners"
    must_fail {benchmark::expect_same {} {} empty} "hold no entries"
}

case benchmark_load_average {
    with_setting load_file [benchmark_folder load/good] {
        set load [benchmark::load_average]
    }
    expect {$load == 0.52} "the load average reads $load"
    with_setting load_file [benchmark_folder load/garbled] {
        must_fail {benchmark::load_average} "cannot be parsed: high load"
    }
    with_setting load_file [benchmark_folder load/none] {
        must_fail {benchmark::load_average} "is missing"
    }
}

case benchmark_tools_missing {
    set folder [run_folder]
    with_setting trace_tool [file join $folder nostrace] {
        must_fail {benchmark::wrappers $folder} "nostrace is missing or not executable"
    }
    with_setting time_tool [file join $folder notime] {
        must_fail {benchmark::wrappers $folder} "notime is missing or not executable"
    }

    # auto_execok keeps what it found for each PATH lookup, so the cache is cleared on both sides
    set saved $::env(PATH)
    set ::env(PATH) [file join $folder empty]
    unset -nocomplain ::auto_execs
    try {
        must_fail {benchmark::wrappers $folder} "ngspice is not on PATH"
    } finally {
        set ::env(PATH) $saved
        unset -nocomplain ::auto_execs
    }
}

# bin/arbtrim sweep with a stand-in in place of each wrapper, so neither wrapper's file appears
case benchmark_arbtrim_row {
    set folder [run_folder]
    set design [arbtrim::design::read [project_file designs/si_memory_cell.tcl]]
    set own [file join $::root runs si_memory_cell sweep]
    set before [expr {[file exists $own] ? [folder_state $own] : "none"}]

    set sweeping [file dirname [case_file stand_in/sweeping/ngspice]]
    set pass [benchmark::arbtrim_pass $design [file join $folder good] $sweeping 2]
    set run [file join $folder good runs si_memory_cell sweep tt]
    expect {[dict get $pass jobs] eq [list [dict create folder $run]]} "the pass points at [dict get $pass jobs], not $run"
    expect {[file isfile [file join $run table.csv]]} "arbtrim left no table.csv in $run"
    must_fail {benchmark::cpu_time $pass} "is missing, so the timed wrapper did not run"
    must_fail {benchmark::trace_counts $pass $::trace_files} "is missing, so the traced wrapper did not run"

    set failing [file dirname [case_file stand_in/failing/ngspice]]
    must_fail {benchmark::arbtrim_pass $design [file join $folder failed] $failing 2} "exited with status 1: arbtrim: sweep tt failed"

    set after [expr {[file exists $own] ? [folder_state $own] : "none"}]
    expect {$after eq $before} "the benchmark's arbtrim runs changed $own"
}

# both modes at one corner with the stand-in, whose table does not depend on how the widths are split
case benchmark_modes_with_stand_in {
    set folder [run_folder]
    set design [arbtrim::design::read [project_file designs/si_memory_cell.tcl]]
    set sweeping [file dirname [case_file stand_in/sweeping/ngspice]]
    set tables {}
    foreach mode {per_corner per_width} count {1 12} {
        set pass [benchmark::pass $design {tt} $mode [file join $folder $mode] $sweeping 2]
        expect {[llength [dict get $pass jobs]] == $count} "$mode made [llength [dict get $pass jobs]] runs, not $count"
        foreach job [dict get $pass jobs] {
            set run [dict get $job folder]
            expect {[file isfile [file join $run run.log]] && ![file exists $run.new]} "$mode left its run in $run.new"
        }
        lappend tables [benchmark::table $design $pass]
    }
    set entries [benchmark::expect_same {*}$tables stand-in]
    expect {$entries == 36} "$entries entries were compared, not 36"
}
