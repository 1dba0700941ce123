proc expect_code {printed} {
    expect {$printed == round($printed)} "code $printed is no whole number"
    set code [expr {round($printed)}]
    expect {$code >= 0 && $code <= 15} "code $code lies outside 0 to 15"
    return $code
}

proc expect_inverted {held} {
    expect {$held < 0 && abs($held + 10e-6) <= 1e-6} \
        "held output [format %.4g $held] A for plus 10 uA, expected about minus 10 uA"
}

proc run_stub {table_file} {
    set table [read_table [case_file search/$table_file]]
    set text [read_text [project_file benches/cell_trim.sp]]
    set text [point_include $text [case_file search/stub_cell.spice]]
    set parameters {}
    set code 0
    foreach value $table {
        lappend parameters ".param offset$code=$value"
        incr code
    }
    set text [insert_after_include $text [join $parameters \n]]
    set folder [run_folder]
    lassign [ngspice $folder [write_deck $folder bench.sp $text]] status log
    expect {$status == 0} "the bench failed on the stub (exit $status):\n[log_tail $log]"
    set values [figures $log {code offset_na}]
    set code [expect_code [dict get $values code]]
    set expected [nearest_code $table]
    expect {$code == $expected} "the bench chose code $code, the offset nearest zero is at code $expected"
    set offset [dict get $values offset_na]
    expect {abs($offset - [lindex $table $code]) < 1} \
        "the bench read $offset nA at code $code, the stub gives [lindex $table $code] nA"
}

case search_sloping_down {
    run_stub falling.tbl
}

case search_sloping_up {
    run_stub rising.tbl
}

case search_zero_below_midpoint {
    run_stub between_low.tbl
}

case search_zero_above_midpoint {
    run_stub between_high.tbl
}

case search_zero_past_last_code {
    run_stub falling_past_end.tbl
}

case search_zero_before_first_code {
    run_stub rising_before_start.tbl
}

case search_real_cell_inverts {
    set log [run_cell_deck cell_trim]
    expect_code [dict get [figures $log {code}] code]

    # the first step transient ends on plus 10 uA and the second on minus 10 uA
    set held [measures $log held]
    expect {[llength $held] == 2} "held is measured [llength $held] times, not twice"
    expect_inverted [lindex $held 0]
    expect_inverted [expr {-[lindex $held 1]}]
}

case search_limits {
    expect_inverted -9.01e-6
    expect_inverted -10.99e-6
    must_fail {expect_inverted -8.99e-6} "expected about minus 10 uA"
    must_fail {expect_inverted -11.01e-6} "expected about minus 10 uA"
    must_fail {expect_inverted 10e-6} "expected about minus 10 uA"
    expect_code 15
    must_fail {expect_code 16} "outside 0 to 15"
    must_fail {expect_code 6.5} "no whole number"
}

case search_garbled_table {
    must_fail {read_table [case_file search/garbled.tbl]} "which is no number"
    must_fail {read_table [case_file search/short.tbl]} "15 offsets, not 16"
    must_fail {nearest_code {50 -50 100 100 100 100 100 100 100 100 100 100 100 100 100 100}} "equally near zero"
}

case search_missing_code {
    must_fail {figures "offset_na = 12.5\n" {code offset_na}} "code is not printed"
    must_fail {figures "code = 7\ncode = 8\noffset_na = 1\n" {code offset_na}} "code is printed twice"
}
