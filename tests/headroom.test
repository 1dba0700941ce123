proc expect_m1_off {gate_v} {
    expect {abs($gate_v) <= 0.01} "the gate of M1 sits at $gate_v V, so M1 is not off"
}

proc expect_j_still {j_move_na} {
    expect {abs($j_move_na) < 20} \
        "J moves [format %.1f $j_move_na] nA between an output at 0.3 and at 0.6 V, the limit is 20 nA"
}

proc run_headroom {corner} {
    set text [read_text [project_file benches/headroom.sp]]
    set text [point_include $text [project_file cells/si_memory_cell.spice]]
    set folder [run_folder]
    lassign [ngspice $folder [write_deck $folder headroom.sp [corner_deck $text $corner]]] status log
    expect {$status == 0} "the headroom deck failed at $corner (exit $status):\n[log_tail $log]"
    set values [figures $log {g_v j_low_ua j_high_ua j_move_na}]
    expect_m1_off [dict get $values g_v]
    foreach name {j_low_ua j_high_ua} {
        set j [dict get $values $name]
        expect {$j > 10 && $j < 40} "$name is $j uA at $corner, so the current source is not running"
    }
    expect_j_still [dict get $values j_move_na]
}

case headroom_ff_hot {
    run_headroom ff_hot
}

case headroom_ss_hot {
    run_headroom ss_hot
}

case headroom_limits {
    expect_j_still 19.99
    expect_j_still -19.99
    must_fail {expect_j_still 20} "J moves 20.0 nA"
    must_fail {expect_j_still -20} "J moves -20.0 nA"
    expect_m1_off 0.01
    must_fail {expect_m1_off 0.0101} "M1 is not off"
}

case headroom_garbled_input {
    set deck [read_text [project_file benches/headroom.sp]]
    must_fail {corner_deck $deck nocorner} "no corner is called 'nocorner'"
    must_fail {corner_deck [read_text [case_file droop/no_window.sp]] ff_hot} "found 0 and 0"
    must_fail {figures "g_v = 0\nj_low_ua = 19.8\nj_high_ua = 19.7\n" {g_v j_low_ua j_high_ua j_move_na}} \
        "j_move_na is not printed"
}
