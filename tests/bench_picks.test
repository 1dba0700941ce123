set printed_names {
    offset_na gain_error_pct settling_pct settling_rise_pct settling_fall_pct
    droop_na opening_na supply_ua code iin_min_v iin_max_v
}

# relative to the worked-out figure, or in its own unit
# ngspice's avg reads the stub's 2 ns windows up to 0.2 ns off their centres, the same at both
# ends of the droop window, so only the opening, a point against an average 10 ns later, needs
# the margin
set tolerances {
    offset_na {absolute 0.01}
    gain_error_pct {relative 0.01}
    settling_pct {relative 0.01}
    settling_rise_pct {relative 0.01}
    settling_fall_pct {relative 0.01}
    droop_na {relative 0.001}
    opening_na {relative 0.03}
    supply_ua {relative 0.001}
    code {absolute 0}
    iin_min_v {absolute 0.001}
    iin_max_v {absolute 0.001}
}

# clock of cell_trim.sp
# times are taken at the half-supply crossing of each edge, where the stub starts or ends a phase
proc bench_clock {} {
    set edge 0.2e-9
    set phi2_rise 6.9e-9
    set output_long 70e-9
    set opening_length [expr {15e-9 - 5e-9}]
    set droop_length 50e-9
    set read_from 38e-9
    set read_length 10e-9
    set phi1_rise [expr {$phi2_rise + $output_long + 5e-9}]
    set period [expr {$phi1_rise + 42e-9 - 3.9e-9}]
    set phase_start [expr {$phi2_rise + $edge / 2}]
    set stop [expr {$period + $phi2_rise + $read_from + $read_length}]

    # phi1a rises with phi1 and falls 1.9 ns into the next period
    set track [expr {$period + 1.9e-9 - $phi1_rise}]

    # phi2 stays high for output_long - 0.2 ns, or 49.8 ns in a search run, and the stop
    # ends the second phase early
    dict create track $track droop_window $droop_length opening_window $opening_length \
        read_time [expr {$phi2_rise + $read_from + $read_length / 2 - $phase_start}] \
        first_phase_peak [expr {$output_long - $edge + $edge / 2}] \
        second_phase_end [expr {$stop - $period - $phase_start}] \
        search_phase_peak [expr {49.8e-9 + $edge / 2}]
}

# figures from the stub parameters
# direction 0 holds minus 10 uA in the first output phase and has tracked plus 10 uA for the
# second, direction 1 the other way, and the drift and the input wander follow the held sign
proc worked_out {parameters} {
    dict with parameters {}
    set clock [bench_clock]
    set step 20e-6
    set code [nearest_code $offsets]

    # residue after the track, as a part of the step
    set rise [expr {exp(-[dict get $clock track] / $tau_rise)}]
    set fall [expr {exp(-[dict get $clock track] / $tau_fall)}]

    # both read windows sit at the same time into their output phase
    set drift_gap [expr {($drift_plus - $drift_minus) * [dict get $clock read_time]}]
    set gain_error [expr {abs(1 - $gain * (1 - $rise - $fall) + $drift_gap / $step) * 100}]

    set settling_rise [expr {100 * $gain * $rise}]
    set settling_fall [expr {100 * $gain * $fall}]
    set droop [expr {max(abs($drift_plus), abs($drift_minus)) * [dict get $clock droop_window] * 1e9}]
    set opening [expr {max(abs($drift_plus), abs($drift_minus)) * [dict get $clock opening_window] * 1e9}]

    # input at each peak, in the search and in both output phases of each direction
    set first [dict get $clock first_phase_peak]
    set second [dict get $clock second_phase_end]
    set input [list [expr {$r_in * 10e-6}] [expr {-$r_in * 10e-6}] \
        [expr {$wander_zero * [dict get $clock search_phase_peak]}] \
        [expr {$wander_minus * $first}] [expr {$wander_plus * $second}] \
        [expr {$wander_plus * $first}] [expr {$wander_minus * $second}]]

    dict create offset_na [lindex $offsets $code] gain_error_pct $gain_error \
        settling_pct [expr {max($settling_rise, $settling_fall)}] \
        settling_rise_pct $settling_rise settling_fall_pct $settling_fall droop_na $droop opening_na $opening \
        supply_ua [expr {($supply_base + $supply_step * $code + 5e-6) * 1e6}] code $code \
        iin_min_v [expr {$v_mid + [tcl::mathfunc::min {*}$input]}] \
        iin_max_v [expr {$v_mid + [tcl::mathfunc::max {*}$input]}]
}

proc expect_figure {name printed expected} {
    if {![dict exists $::tolerances $name]} {
        fail "no tolerance is set for $name"
    }
    lassign [dict get $::tolerances $name] kind amount
    if {$kind eq "relative"} {
        set amount [expr {$amount * abs($expected)}]
    }
    if {$name eq "code"} {
        expect {$printed == round($printed)} "code $printed is no whole number"
    }
    expect {abs($printed - $expected) <= $amount} \
        "$name is printed as $printed, worked out as [format %.6g $expected]"
}

proc expect_figures {log expected} {
    set printed [figures $log $::printed_names]
    foreach name $::printed_names {
        expect_figure $name [dict get $printed $name] [dict get $expected $name]
    }
}

proc run_picks {overrides} {
    set parameters [stub_parameters $overrides]
    set text [stub_deck cell_trim stub_cell.spice $parameters]
    set folder [run_folder]
    lassign [ngspice $folder [write_deck $folder bench.sp $text]] status log
    expect {$status == 0} "the bench failed on the stub (exit $status):\n[log_tail $log]"
    expect_figures $log [worked_out $parameters]
}

# droop larger at plus 10 uA, highest input in direction 0 and lowest in direction 1
# a search one halving short ends between codes 5 and 7 here and takes 7
case bench_picks_rise_slower {
    run_picks {}
}

# droop larger at minus 10 uA, highest input in direction 1 and lowest in direction 0
# the search ends on code 6, and the bench must step back to code 7
case bench_picks_fall_slower {
    run_picks [list tau_rise 10e-9 tau_fall 16e-9 drift_plus 0.08 drift_minus -0.2 \
        wander_plus 4e6 wander_minus -6e6 offsets [offsets_through 6.9 -80]]
}

# both drifts rising, larger at plus 10 uA, lowest input in direction 0
# a gain above 1 makes the output step larger than the input step
case bench_picks_search_highest {
    run_picks [list gain 1.1 tau_rise 12e-9 tau_fall 9e-9 drift_plus 0.15 drift_minus 0.1 \
        wander_plus 3e6 wander_minus -2e6 wander_zero 8e6 supply_step -1.5e-6 \
        offsets [offsets_through 8.6 80]]
}

# both drifts falling, larger at minus 10 uA, highest input in direction 1
case bench_picks_search_lowest {
    run_picks [list gain 0.9 tau_rise 9e-9 tau_fall 13e-9 drift_plus -0.05 drift_minus -0.12 \
        wander_plus 2e6 wander_minus -3e6 wander_zero -8e6 offsets [offsets_through 6.75 80]]
}

case bench_picks_limits {
    foreach name $::printed_names {
        if {$name eq "code"} {
            continue
        }
        lassign [dict get $::tolerances $name] kind amount
        set expected 0.75
        if {$kind eq "relative"} {
            set amount [expr {$amount * $expected}]
        }
        foreach sign {1 -1} {
            expect_figure $name [expr {$expected + $sign * 0.99 * $amount}] $expected
            must_fail {expect_figure $name [expr {$expected + $sign * 1.01 * $amount}] $expected} \
                "$name is printed as"
        }
    }
    expect_figure code 6.0 6
    must_fail {expect_figure code 7 6} "code is printed as 7"
    must_fail {expect_figure code 5 6} "code is printed as 5"
    must_fail {expect_figure code 6.5 6} "no whole number"
    must_fail {expect_figure iin_mid_v 0.45 0.45} "no tolerance is set"
    must_fail {nearest_code [lreplace [lrepeat 16 100] 0 1 50 -50]} "equally near zero"
}

case bench_picks_missing_or_garbled_figure {
    set expected [worked_out [stub_parameters {}]]
    set lines [dict map {name value} $expected {format "%s = %.6e" $name $value}]
    set log [join [dict values $lines] \n]
    expect_figures $log $expected

    set short [join [lsearch -all -inline -not [dict values $lines] droop_na*] \n]
    must_fail {expect_figures $short $expected} "droop_na is not printed"
    must_fail {expect_figures [string map {"supply_ua = " "supply_ua = x"} $log] $expected} \
        "which is no number"
    must_fail {expect_figures "$log\ncode = 6" $expected} "code is printed twice"
    must_fail {run_picks {gain_ratio 1}} "the stub has no parameter gain_ratio"
}
