set printed_names {
    droop_plus_na droop_minus_na g_change_plus_uv g_change_minus_uv gm_plus_us gm_minus_us
    g_share_plus_na g_share_minus_na opening_plus_na opening_minus_na opening_tau_ns code
}

proc stub_parameters_gate {overrides} {
    set parameters [dict create v_mid 0.45 g_mid 0.45 g_span 0.1 gm 100e-6 \
        g_drift_plus 2e3 g_drift_minus -600 out_drift_plus -0.1 out_drift_minus 0.04 \
        open_plus 2e-6 open_minus -0.6e-6 open_tau 1.2e-9]
    dict for {name value} $overrides {
        if {![dict exists $parameters $name]} {
            fail "the stub has no parameter $name"
        }
        dict set parameters $name $value
    }
    return $parameters
}

# the stub's opening is a behavioural current whose curve the solver's step control does not
# follow, so the deck runs here at a tenth of its maximum step
proc hold_deck {stub parameters} {
    set lines [dict values [dict map {name value} $parameters {format ".param %s=%s" $name $value}]]
    set text [point_include [read_text [project_file benches/hold_drift.sp]] [case_file hold/$stub]]
    set text [replace_once $text "tran 0.1n 80n 0 0.5n" "tran 0.01n 80n 0 0.05n"]
    insert_after_include $text [join $lines \n]
}

proc run_hold {text} {
    set folder [run_folder]
    ngspice $folder [write_deck $folder bench.sp $text]
}

# the stub's phase starts at the half-supply crossing, 0.1 ns after the deck's phi2_rise, so
# the deck's points 5 and 6 ns and its first average centred 15 ns in lie 4.9, 5.9 and 14.9 ns
# into the stub's phase
proc stub_output {parameters sign time} {
    dict with parameters {}
    set slope [expr {-$gm * [set g_drift_$sign] + [set out_drift_$sign]}]
    expr {$slope * $time + [set open_$sign] * exp(-$time / $open_tau)}
}

proc stub_average {parameters sign centre} {
    dict with parameters {}
    set slope [expr {-$gm * [set g_drift_$sign] + [set out_drift_$sign]}]
    set from [expr {$centre - 1e-9}]
    set to [expr {$centre + 1e-9}]
    expr {$slope * $centre + [set open_$sign] * $open_tau * (exp(-$from / $open_tau) - exp(-$to / $open_tau)) / 2e-9}
}

# over the 50 ns between the centres of the two averages, and the slope from g is the stub's gm
proc worked_out {parameters} {
    dict with parameters {}
    set window 50e-9
    set figures [dict create code 4]
    set larger 0
    foreach sign {plus minus} {
        set g_drift [set g_drift_$sign]
        set out_drift [set out_drift_$sign]
        set g_change [expr {$g_drift * $window}]
        dict set figures droop_${sign}_na [expr {abs(-$gm * $g_change + $out_drift * $window) * 1e9}]
        dict set figures g_change_${sign}_uv [expr {$g_change * 1e6}]
        dict set figures gm_${sign}_us [expr {$gm * 1e6}]
        dict set figures g_share_${sign}_na [expr {abs($gm * $g_change) * 1e9}]

        set first [stub_average $parameters $sign 14.9e-9]
        set at5 [expr {[stub_output $parameters $sign 4.9e-9] - $first}]
        set at6 [expr {[stub_output $parameters $sign 5.9e-9] - $first}]
        dict set figures opening_${sign}_na [expr {abs($at5) * 1e9}]
        if {abs($at5) > $larger} {
            set larger [expr {abs($at5)}]
            dict set figures opening_tau_ns [expr {1 / log($at5 / $at6)}]
        }
    }
    return $figures
}

proc expect_hold_figures {log expected} {
    set printed [figures $log $::printed_names]
    foreach name $::printed_names {
        set want [dict get $expected $name]
        set got [dict get $printed $name]
        set allowed [expr {2e-3 * abs($want) + 1e-6}]
        if {[string match opening* $name]} {
            set allowed [expr {0.01 * abs($want)}]
        }
        expect {abs($got - $want) <= $allowed} \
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
    expect_hold {gm 80e-6 g_drift_plus 500 g_drift_minus -3e3 out_drift_plus 0.02 out_drift_minus -0.15 \
        open_plus -0.5e-6 open_minus 3e-6 open_tau 0.8e-9}
}

# the plus opening falls through zero between 5 and 6 ns, against the drift, and is the larger
case hold_drift_opening_turns {
    set parameters [stub_parameters_gate {open_plus -700e-9 open_minus 0 open_tau 1e-9}]
    set first [stub_average $parameters plus 14.9e-9]
    set at5 [expr {[stub_output $parameters plus 4.9e-9] - $first}]
    set at6 [expr {[stub_output $parameters plus 5.9e-9] - $first}]
    expect {$at5 * $at6 < 0} "the case's opening does not turn, [format %.3g $at5] and [format %.3g $at6] A"
    lassign [run_hold [hold_deck stub_cell_gate.spice $parameters]] status log
    expect {$status != 0} "ngspice exited 0 on an opening that turns"
    expect {[bench_errors $log] eq [list "bench error: the opening transient turns or grows between 5 and 6 ns"]} \
        "no opening error was printed:\n[log_tail $log]"
}

case hold_drift_limits {
    set expected [worked_out [stub_parameters_gate {}]]
    set lines [dict values [dict map {name value} $expected {format "%s = %.9e" $name $value}]]
    expect_hold_figures [join $lines \n] $expected
    set off [dict replace $expected g_share_plus_na [expr {[dict get $expected g_share_plus_na] * 1.003}]]
    set lines [dict values [dict map {name value} $off {format "%s = %.9e" $name $value}]]
    must_fail {expect_hold_figures [join $lines \n] $expected} "g_share_plus_na is printed as"
    set off [dict replace $expected opening_tau_ns [expr {[dict get $expected opening_tau_ns] * 1.015}]]
    set lines [dict values [dict map {name value} $off {format "%s = %.9e" $name $value}]]
    must_fail {expect_hold_figures [join $lines \n] $expected} "opening_tau_ns is printed as"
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
