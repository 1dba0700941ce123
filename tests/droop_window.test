set printed_names {
    offset_na gain_error_pct settling_pct settling_rise_pct settling_fall_pct
    droop_na opening_na supply_ua code iin_min_v iin_max_v
}

set window_error "bench error: the droop window does not lie inside the output phase"

proc stub_bench {} {
    stub_deck cell_trim stub_cell.spice [stub_parameters {}]
}

proc run_bench {text} {
    set folder [run_folder]
    ngspice $folder [write_deck $folder bench.sp $text]
}

# the window's reads reach half an average past each end of the window
proc half_average {text} {
    expr {[let_value $text droop_average] / 2}
}

proc window_start {text} {
    expr {[let_value $text phi2_rise] + [let_value $text droop_from] - [half_average $text]}
}

proc window_ending {text end} {
    set length [expr {$end - [half_average $text] - [let_value $text phi2_rise] - [let_value $text droop_from]}]
    replace_let $text droop_length [format %.6gn [expr {$length * 1e9}]]
}

proc window_end {text} {
    expr {[let_value $text phi2_rise] + [let_value $text droop_from] + [let_value $text droop_length] + [half_average $text]}
}

# the deck with its output phase ending a given time past the droop window
proc phase_cut {text end past} {
    if {![regexp -line {^\s*let\s+w2\s*=\s*(\S.*?)\s*$} $text -> width]} {
        fail "the bench has no 'let w2'"
    }
    set cut [expr {$end - [window_end $text] - $past}]
    replace_let $text w2 [format "%s - %.6gn" $width [expr {$cut * 1e9}]]
}

proc window_starting {text start} {
    set from [expr {$start + [half_average $text] - [let_value $text phi2_rise]}]
    replace_let $text droop_from [format %.6gn [expr {$from * 1e9}]]
}

proc opening_at {text at} {
    set from [expr {$at - [let_value $text phi2_rise]}]
    replace_let $text opening_at [format %.6gn [expr {$from * 1e9}]]
}

# both step transients must report the same phase edge
proc measured_phase {log name} {
    set times [measures $log $name]
    expect {[llength $times] == 2} "$name is measured [llength $times] times, not twice"
    lassign $times first second
    expect {abs($first - $second) < 1e-12} "the two step transients measure $name at $first and $second s"
    return $first
}

proc measured_phase_end {log} {
    measured_phase $log phase_end
}

proc expect_accepted {text} {
    lassign [run_bench $text] status log
    expect {![llength [bench_errors $log]]} "the bench refused the window: [bench_errors $log]"
    expect {$status == 0} "the bench failed (exit $status):\n[log_tail $log]"
    figures $log $::printed_names
    return $log
}

proc expect_refused {text} {
    lassign [run_bench $text] status log
    expect {$status != 0} "ngspice exited 0 on a droop window past the output phase"
    set errors [bench_errors $log]
    expect {$errors eq [list $::window_error]} "no droop window error was printed:\n[log_tail $log]"
    expect {[string first "droop_na =" $log] < 0} "the bench printed its figures after refusing the window"
    return $log
}

case droop_window_as_written {
    set text [stub_bench]
    set end [measured_phase_end [expect_accepted $text]]
    expect {$end >= [window_end $text]} "the output phase ends at $end s, inside the droop window"
}

case droop_window_past_phase_end {
    set text [stub_bench]
    set end [measured_phase_end [expect_accepted $text]]
    expect_refused [window_ending $text [expr {$end + 1e-9}]]
}

case droop_window_just_inside_phase_end {
    set text [stub_bench]
    set end [measured_phase_end [expect_accepted $text]]
    expect_accepted [window_ending $text [expr {$end - 0.1e-9}]]
}

# the lets still fit the window to output_long, so only the measured phase can refuse it
case droop_window_short_output_phase {
    set text [stub_bench]
    set end [measured_phase_end [expect_accepted $text]]
    set reach [expr {[let_value $text droop_from] + [let_value $text droop_length]}]
    expect {$reach <= [let_value $text output_long]} "the window already overruns output_long as written"

    set log [expect_refused [phase_cut $text $end -1e-9]]
    set cut_end [lindex [measures $log phase_end] 0]
    expect {abs($cut_end - ([window_end $text] - 1e-9)) < 1e-12} \
        "the shortened output phase ends at $cut_end s, not 1 ns before the window ends"
}

case droop_window_short_output_phase_still_covering {
    set text [stub_bench]
    set end [measured_phase_end [expect_accepted $text]]
    set end [measured_phase_end [expect_accepted [phase_cut $text $end 0.1e-9]]]
    expect {abs($end - ([window_end $text] + 0.1e-9)) < 1e-12} \
        "the shortened output phase ends at $end s, not 0.1 ns after the window ends"
}

case droop_window_before_phase_start {
    set text [stub_bench]
    set start [measured_phase [expect_accepted $text] phase_start]
    expect_refused [window_starting $text [expr {$start - 1e-9}]]
}

case droop_window_just_after_phase_start {
    set text [stub_bench]
    set start [measured_phase [expect_accepted $text] phase_start]
    expect_accepted [window_starting $text [expr {$start + 0.1e-9}]]
}

case droop_opening_before_phase_start {
    set text [stub_bench]
    set start [measured_phase [expect_accepted $text] phase_start]
    expect_refused [opening_at $text [expr {$start - 1e-9}]]
}

case droop_opening_just_after_phase_start {
    set text [stub_bench]
    set start [measured_phase [expect_accepted $text] phase_start]
    expect_accepted [opening_at $text [expr {$start + 0.1e-9}]]
}

case droop_window_bench_without_window {
    set text [read_text [case_file droop/no_window.sp]]
    must_fail {window_start $text} "expected one 'let droop_from' with a plain value"
    must_fail {window_ending $text 60e-9} "expected one 'let droop_average' with a plain value"
    must_fail {window_starting $text 7e-9} "expected one 'let droop_average' with a plain value"
    must_fail {opening_at $text 12e-9} "expected one 'let opening_at', found 0"
    must_fail {phase_cut $text 67e-9 1e-9} "expected one 'let droop_from' with a plain value"
}
