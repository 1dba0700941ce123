proc expect_m1_off {gate_v} {
    expect {abs($gate_v) <= 0.01} "the gate of M1 sits at $gate_v V, so M1 is not off"
}

proc expect_j_still {j_move_na} {
    expect {abs($j_move_na) < 20} \
        "J moves [format %.1f $j_move_na] nA between an output at 0.3 and at 0.6 V, the limit is 20 nA"
}

proc expect_headroom {values where} {
    expect_m1_off [dict get $values g_v]
    foreach name {j_low_ua j_high_ua} {
        set j [dict get $values $name]
        expect {$j > 10 && $j < 40} "$name is $j uA at $where, so the current source is not running"
    }
    expect_j_still [dict get $values j_move_na]
}

proc run_headroom_deck {text where} {
    set folder [run_folder]
    lassign [ngspice $folder [write_deck $folder headroom.sp $text]] status log
    expect {$status == 0} "the headroom deck failed at $where (exit $status):\n[log_tail $log]"
    figures $log {g_v d_low_v d_high_v j_low_ua j_high_ua j_move_na}
}

proc run_headroom {corner} {
    set text [read_text [project_file benches/headroom.sp]]
    set text [point_include $text [project_file cells/si_memory_cell.spice]]
    expect_headroom [run_headroom_deck [corner_deck $text $corner] $corner] $corner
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

# behavioural stub of tests/cases/headroom

# J and the gate of M1 at each of the two forced output voltages, the drain a fixed drop below
# the output
proc headroom_stub_parameters {overrides} {
    set parameters [dict create j_low 20e-6 j_high 20.0199e-6 g_low 0.002 g_high 0.007 d_drop 0.05]
    dict for {name value} $overrides {
        if {![dict exists $parameters $name]} {
            fail "the stub has no parameter $name"
        }
        dict set parameters $name $value
    }
    return $parameters
}

# the output voltages come from the deck, so that the stub's J and gate change along with them
proc forced_outputs {text} {
    if {![regexp -line {^vforce\s+iout\s+0\s+(\S+)\s*$} $text -> low]
        || ![regexp -line {^\s*alter\s+vforce\s+(\S+)\s*$} $text -> high]} {
        fail "the headroom deck forces no output voltage through vforce"
    }
    list [spice_number $low] [spice_number $high]
}

proc headroom_stub_deck {parameters} {
    set text [read_text [project_file benches/headroom.sp]]
    lassign [forced_outputs $text] v_low v_high
    set lines [list ".param v_low=$v_low" ".param v_high=$v_high"]
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    set text [point_include $text [case_file headroom/stub_cell.spice]]
    insert_after_include $text [join $lines \n]
}

proc headroom_worked_out {parameters} {
    dict with parameters {}
    lassign [forced_outputs [read_text [project_file benches/headroom.sp]]] v_low v_high
    dict create g_v [expr {max($g_low, $g_high)}] \
        d_low_v [expr {$v_low - $d_drop}] d_high_v [expr {$v_high - $d_drop}] \
        j_low_ua [expr {$j_low * 1e6}] j_high_ua [expr {$j_high * 1e6}] \
        j_move_na [expr {($j_high - $j_low) * 1e9}]
}

# absolute, in each figure's own unit
set headroom_tolerances {
    g_v 1e-6 d_low_v 1e-6 d_high_v 1e-6 j_low_ua 1e-4 j_high_ua 1e-4 j_move_na 0.001
}

proc expect_headroom_figures {values expected} {
    set misses {}
    dict for {name want} $expected {
        set got [dict get $values $name]
        if {abs($got - $want) > [dict get $::headroom_tolerances $name]} {
            lappend misses "$name is printed as $got, worked out as [format %.6g $want]"
        }
    }
    expect {![llength $misses]} [join $misses \n]
}

proc run_headroom_stub {overrides} {
    set parameters [headroom_stub_parameters $overrides]
    set values [run_headroom_deck [headroom_stub_deck $parameters] stub]
    expect_headroom_figures $values [headroom_worked_out $parameters]
    return $values
}

# J rises 19.9 nA, and g reads higher with the output at 0.6 V
case headroom_stub_rise_inside {
    expect_headroom [run_headroom_stub {}] stub
}

# J falls 19.9 nA, and g reads higher with the output at 0.3 V
case headroom_stub_fall_inside {
    expect_headroom [run_headroom_stub {j_high 19.9801e-6 g_low 0.006 g_high 0.001}] stub
}

case headroom_stub_rise_past {
    set values [run_headroom_stub {j_high 20.0201e-6 g_low 0.001 g_high 0.004}]
    must_fail {expect_headroom $values stub} "J moves 20.1 nA"
}

case headroom_stub_fall_past {
    set values [run_headroom_stub {j_high 19.9799e-6 g_low 0.008 g_high 0.003}]
    must_fail {expect_headroom $values stub} "J moves -20.1 nA"
}

case headroom_stub_figure_limits {
    set expected [headroom_worked_out [headroom_stub_parameters {}]]
    expect_headroom_figures $expected $expected
    dict for {name want} $expected {
        set amount [dict get $::headroom_tolerances $name]
        foreach sign {1 -1} {
            expect_headroom_figures [dict replace $expected $name [expr {$want + $sign * 0.99 * $amount}]] $expected
            must_fail {expect_headroom_figures [dict replace $expected $name [expr {$want + $sign * 1.01 * $amount}]] \
                $expected} "$name is printed as"
        }
    }
    must_fail {headroom_stub_parameters {j_mid 20e-6}} "the stub has no parameter j_mid"
    must_fail {forced_outputs "vforce iout 0 0.3\n"} "forces no output voltage"
}

case headroom_stub_without_gate_node {
    set text [string map {"v(xdut.g)" "v(xdut.gate)"} [headroom_stub_deck [headroom_stub_parameters {}]]]
    must_fail {run_headroom_deck $text stub} "g_v is not printed"
}
