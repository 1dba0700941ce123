set printed_names {
    droop_plus_na droop_minus_na g_change_plus_uv g_change_minus_uv gm_plus_us gm_minus_us
    g_share_plus_na g_share_minus_na code
}

proc stub_parameters_gate {overrides} {
    set parameters [dict create v_mid 0.45 g_mid 0.45 g_span 0.1 gm 100e-6 \
        g_drift_plus 2e3 g_drift_minus -600 out_drift_plus -0.1 out_drift_minus 0.04]
    dict for {name value} $overrides {
        if {![dict exists $parameters $name]} {
            fail "the stub has no parameter $name"
        }
        dict set parameters $name $value
    }
    return $parameters
}

proc hold_deck {stub parameters} {
    set lines [dict values [dict map {name value} $parameters {format ".param %s=%s" $name $value}]]
    set text [point_include [read_text [project_file benches/hold_drift.sp]] [case_file hold/$stub]]
    insert_after_include $text [join $lines \n]
}

proc run_hold {text} {
    set folder [run_folder]
    ngspice $folder [write_deck $folder bench.sp $text]
}

# over the 50 ns between the centres of the two averages, and the slope from g is the stub's gm
proc worked_out {parameters} {
    dict with parameters {}
    set window 50e-9
    set figures [dict create code 4]
    foreach sign {plus minus} {
        set g_drift [set g_drift_$sign]
        set out_drift [set out_drift_$sign]
        set g_change [expr {$g_drift * $window}]
        dict set figures droop_${sign}_na [expr {abs(-$gm * $g_change + $out_drift * $window) * 1e9}]
        dict set figures g_change_${sign}_uv [expr {$g_change * 1e6}]
        dict set figures gm_${sign}_us [expr {$gm * 1e6}]
        dict set figures g_share_${sign}_na [expr {abs($gm * $g_change) * 1e9}]
    }
    return $figures
}

proc expect_hold_figures {log expected} {
    set printed [figures $log $::printed_names]
    foreach name $::printed_names {
        set want [dict get $expected $name]
        set got [dict get $printed $name]
        expect {abs($got - $want) <= 1e-3 * abs($want) + 1e-6} \
            "$name is printed as $got, worked out as [format %.6g $want]"
    }
}

proc expect_hold {overrides} {
    set parameters [stub_parameters_gate $overrides]
    lassign [run_hold [hold_deck stub_cell_gate.spice $parameters]] status log
    expect {$status == 0} "the deck failed on the stub (exit $status):\n[log_tail $log]"
    expect_hold_figures $log [worked_out $parameters]
}

# g drifts faster while plus 10 uA is held, and the output's own drift adds to g's
case hold_drift_plus_larger {
    expect_hold {}
}

# g drifts faster while minus 10 uA is held, and the output's own drift works against g's
case hold_drift_minus_larger {
    expect_hold {gm 80e-6 g_drift_plus 500 g_drift_minus -3e3 out_drift_plus 0.02 out_drift_minus -0.15}
}

case hold_drift_limits {
    set expected [worked_out [stub_parameters_gate {}]]
    set lines [dict values [dict map {name value} $expected {format "%s = %.9e" $name $value}]]
    expect_hold_figures [join $lines \n] $expected
    set off [dict replace $expected g_share_plus_na [expr {[dict get $expected g_share_plus_na] * 1.002}]]
    set lines [dict values [dict map {name value} $off {format "%s = %.9e" $name $value}]]
    must_fail {expect_hold_figures [join $lines \n] $expected} "g_share_plus_na is printed as"
    set short [lsearch -all -inline -not $lines gm_minus_us*]
    must_fail {expect_hold_figures [join $short \n] $expected} "gm_minus_us is not printed"
}

case hold_drift_without_gate_node {
    set text [string map {"v(xdut.g)" "v(xdut.gate)"} [hold_deck stub_cell_gate.spice [stub_parameters_gate {}]]]
    lassign [run_hold $text] status log
    expect {$status != 0} "ngspice exited 0 without the gate node"
    expect {[string first "droop_plus_na =" $log] < 0} "the deck printed its figures without the gate node"
}

case hold_drift_short_output_phase {
    set text [hold_deck stub_cell_gate.spice [stub_parameters_gate {}]]
    set from "6.9n 0.2n 0.2n 69.8n"
    expect {[string first $from $text] >= 0} "the deck has no phi2 pulse '$from'"
    set text [string map [list $from "6.9n 0.2n 0.2n 58.8n"] $text]
    lassign [run_hold $text] status log
    expect {$status != 0} "ngspice exited 0 on an output phase that ends inside the window"
    expect {[bench_errors $log] eq [list "bench error: the output phase ends inside the window"]} \
        "no window error was printed:\n[log_tail $log]"
}
