proc bench_text {} {
    set text [read_text [project_file benches/cell_trim.sp]]
    point_include $text [project_file cells/si_memory_cell.spice]
}

proc last_window_start {text} {
    expr {[let_value $text output_long] - [let_value $text droop_length]}
}

proc stop_after_guard {text} {
    set lines [split $text \n]
    set guard [lsearch -regexp $lines {bench error:.*droop}]
    if {$guard < 0} {
        fail "the bench has no droop window guard"
    }
    set end [lsearch -start $guard -regexp $lines {^\s*end\s*$}]
    if {$end < 0} {
        fail "the droop window guard has no end"
    }
    set first_transient [lsearch -regexp $lines {^\s*tran\s}]
    if {$first_transient >= 0 && $first_transient < $end} {
        fail "a transient runs before the droop window guard"
    }
    join [linsert $lines [expr {$end + 1}] {echo "guard passed"} {quit 0}] \n
}

proc expect_refused {text} {
    set folder [run_folder]
    lassign [ngspice $folder [write_deck $folder bench.sp $text]] status log
    expect {$status != 0} "ngspice exited 0 on a droop window past the output phase"
    set errors [bench_errors $log]
    expect {[llength $errors] == 1 && [string match -nocase "*droop*" [lindex $errors 0]]} \
        "no droop window error was printed:\n[log_tail $log]"
    expect {[string first "Initial Transient Solution" $log] < 0} "a transient ran before the guard"
}

proc expect_accepted {text} {
    set folder [run_folder]
    lassign [ngspice $folder [write_deck $folder bench.sp [stop_after_guard $text]]] status log
    expect {![llength [bench_errors $log]]} "the guard refused the window: [bench_errors $log]"
    expect {$status == 0 && [string first "guard passed" $log] >= 0} \
        "ngspice did not reach the end of the guard (exit $status):\n[log_tail $log]"
}

case droop_window_past_output_phase {
    set text [bench_text]
    set start [expr {[last_window_start $text] + 1e-9}]
    expect_refused [replace_let $text droop_from [format %.4gn [expr {$start * 1e9}]]]
}

case droop_window_just_inside_output_phase {
    set text [bench_text]
    set start [expr {[last_window_start $text] - 0.1e-9}]
    expect_accepted [replace_let $text droop_from [format %.4gn [expr {$start * 1e9}]]]
}

case droop_window_as_written {
    expect_accepted [bench_text]
}

case droop_window_bench_without_window {
    must_fail {
        last_window_start [read_text [case_file droop/no_window.sp]]
    } "expected one 'let droop_length' with a plain value"
}

case droop_window_bench_without_guard {
    must_fail {
        stop_after_guard [read_text [case_file droop/no_window.sp]]
    } "the bench has no droop window guard"
}
