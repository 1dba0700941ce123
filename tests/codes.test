proc printed_offsets {log} {
    set names [lmap code [lsearch -all [lrepeat 16 x] x] {string cat offset_na_code $code}]
    set values [figures $log $names]
    lmap name $names {dict get $values $name}
}

# steps worked out here, apart from the deck
proc step_figures {offsets} {
    set steps {}
    foreach this [lrange $offsets 0 end-1] next [lrange $offsets 1 end] {
        lappend steps [expr {$this - $next}]
    }
    set sorted [lsort -real $steps]
    set largest [tcl::mathfunc::max {*}[lmap step $steps {expr {abs($step)}}]]
    set mean [expr {([lindex $offsets 0] - [lindex $offsets end]) / 15.0}]
    dict create step_min_na [lindex $sorted 0] step_max_na [lindex $sorted end] \
        step_largest_na $largest step_mean_na $mean code0_steps [expr {[lindex $offsets 0] / $mean}]
}

proc printed_steps {log} {
    figures $log {step_min_na step_max_na step_largest_na step_mean_na code0_steps}
}

proc run_codes_stub {table_file} {
    set table [read_table [case_file codes/$table_file]]
    set text [read_text [project_file benches/cell_codes.sp]]
    set text [point_include $text [case_file search/stub_cell.spice]]
    set parameters {}
    foreach value $table code [lsearch -all $table *] {
        lappend parameters ".param offset$code=$value"
    }
    set text [insert_after_include $text [join $parameters \n]]
    set folder [run_folder]
    lassign [ngspice $folder [write_deck $folder codes.sp $text]] status log
    expect {$status == 0} "the sweep failed on the stub (exit $status):\n[log_tail $log]"

    foreach read [printed_offsets $log] value $table code [lsearch -all $table *] {
        expect {abs($read - $value) < 0.01} "the sweep read $read nA at code $code, the stub gives $value nA"
    }
    set printed [printed_steps $log]
    dict for {name value} [step_figures $table] {
        set read [dict get $printed $name]
        expect {abs($read - $value) <= 0.001 * max(1.0, abs($value))} "$name is printed as $read, worked out as $value"
    }
}

case codes_falling_least_step_first {
    run_codes_stub falling_unequal.tbl
}

case codes_falling_least_step_last {
    run_codes_stub falling_swapped.tbl
}

case codes_rising {
    run_codes_stub rising_unequal.tbl
}

# largest step by magnitude

case codes_largest_step_first {
    run_codes_stub falling_largest_first.tbl
}

case codes_largest_step_last {
    run_codes_stub falling_largest_last.tbl
}

case codes_rising_largest_step_negative {
    run_codes_stub rising_largest_negative.tbl
}

case codes_two_equal_largest_steps {
    run_codes_stub falling_equal_largest.tbl
}

case codes_largest_step_not_printed {
    must_fail {printed_steps [read_text [case_file codes/largest_step_missing.out]]} "step_largest_na is not printed"
}

case codes_short_table {
    must_fail {read_table [case_file codes/short.tbl]} "15 offsets, not 16"
}

case codes_missing_code {
    must_fail {printed_offsets [read_text [case_file codes/missing_code.out]]} "offset_na_code7 is not printed"
}

case codes_garbled_log {
    must_fail {printed_offsets [read_text [case_file codes/garbled.out]]} "which is no number"
}
