set held_names [lmap period {1 2 3 4 5 6 7 8 9 10 11 12} {format held_na_period%d $period}]
set printed_names [list {*}$held_names reference_na settle_periods code]

# held outputs and the reference in nA, while the counts must match exactly
# ngspice averages between the time points around each window, which moves the drift term by
# up to 0.02 nA, while a window 1 ns out of place moves it by 0.2 nA
set tolerance 0.05

# stub figures worked by hand
# the stub's offset at code 8 is -80 x (8 - 6.1) = -152 nA, and at code 5 it is
# -80 x (5 - 6.1) = 88 nA
# the read window runs 37.9 to 47.9 ns after phi2 crosses half the supply, so a drift of
# 0.2 nA per ns at zero input adds 0.2 x 42.9 = 8.58 nA to every held output
set drift_zero 0.2
set references {8 -143.42 5 96.58}

# period 1 of the deck begins when the supply ramp ends at 1 us
proc power_up_deck {startup {code 8}} {
    if {[llength $startup] != 12} {
        fail "the stub takes 12 start-up errors, not [llength $startup]"
    }
    set text [stub_deck power_up stub_cell_power.spice [stub_parameters {}]]
    set lines [list ".param startup_from=1u" ".param drift_zero=$::drift_zero"]
    set period 0
    foreach value $startup {
        lappend lines ".param startup[incr period]=$value"
    }
    set text [insert_after_include $text [join $lines \n]]
    if {$code != 8} {
        set text [replace_once $text ".param code=8\n" ".param code=$code\n" "the deck"]
    }
    return $text
}

proc run_deck {text} {
    set folder [run_folder]
    ngspice $folder [write_deck $folder bench.sp $text]
}

proc expect_figure {name printed expected} {
    if {$name in {settle_periods code}} {
        set amount 0
        expect {$printed == round($printed)} "$name $printed is no whole number"
    } else {
        set amount $::tolerance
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

# each held output is the reference plus that period's start-up error
proc worked_out {startup settle code} {
    set reference [dict get $::references $code]
    set expected [dict create reference_na $reference settle_periods $settle code $code]
    foreach name $::held_names value $startup {
        dict set expected $name [expr {$reference + $value}]
    }
    return $expected
}

proc run_power_up {startup settle {code 8}} {
    lassign [run_deck [power_up_deck $startup $code]] status log
    expect {![llength [bench_errors $log]]} "the deck reported [bench_errors $log]"
    expect {$status == 0} "the deck failed on the stub (exit $status):\n[log_tail $log]"
    expect_figures $log [worked_out $startup $settle $code]
}

proc expect_stopped {text message} {
    lassign [run_deck $text] status log
    expect {$status != 0} "ngspice exited 0 after a failed measure"
    set errors [bench_errors $log]
    expect {$errors eq [list "bench error: $message"]} "expected 'bench error: $message', got:\n[log_tail $log]"
    foreach name $::printed_names {
        expect {![regexp -line "^\\s*$name\\s*=" $log]} "$name was printed after the failed measure"
    }
}

# period 5 lies 25 nA off, period 6 12 nA
case power_up_enters_band {
    run_power_up {-300 -180 -90 -45 -25 -12 -6 -3 -1.5 -0.8 -0.4 -0.2} 6
}

# the last value outside the band is 20.2 nA above the reference in period 4
case power_up_band_edge_above {
    run_power_up {150 -80 -20.2 20.2 19.8 -19.8 10 -5 3 -2 1 0} 5
}

# the last value outside the band is 20.2 nA below the reference in period 4
case power_up_band_edge_below {
    run_power_up {150 -80 20.2 -20.2 -19.8 19.8 -10 5 -3 2 -1 0} 5
}

# inside from period 3, out at 5 and at 7, and inside for good from 8
case power_up_leaves_band {
    run_power_up {-300 -100 -15 -8 -25 -10 30 12 -5 3 1 0.5} 8
}

case power_up_never_settles {
    run_power_up {500 -300 200 -120 80 -60 45 -35 28 -24 22 -21} 13
}

case power_up_settles_in_last_period {
    run_power_up {90 70 50 40 35 30 28 26 24 22 21 -5} 12
}

case power_up_settled_from_first_period {
    run_power_up {19 -15 10 -8 6 -5 4 -3 2 -1 0.5 0} 1
}

# code 5 sets trim0 and trim2, and a pin left low would read as code 1 or 4
case power_up_other_code {
    run_power_up {-60 -30 -15 -8 -4 -2 -1 0 0 0 0 0} 3 5
}

case power_up_failed_held_measure {
    set text [power_up_deck [lrepeat 12 0]]
    expect_stopped [replace_once $text "save i(vout) v(iin)" "save v(iin)" "the deck"] \
        "the held output of period 1 failed"
}

# the run stops before the window of period 12, and then 5 ns into it
case power_up_held_window_past_run {
    set text [power_up_deck [lrepeat 12 0]]
    expect_stopped [replace_let $text stop 2.15u] "the held output of period 12 failed"
    expect_stopped [replace_let $text stop 2.1899u] "the held output of period 12 failed"
}

# the reference run stops 5.1 ns into its window
case power_up_failed_reference_measure {
    set text [power_up_deck [lrepeat 12 0]]
    expect_stopped [replace_once $text "tran 0.1n 100n 0 0.5n" "tran 0.1n 90n 0 0.5n" "the deck"] \
        "the reference output failed"
}

case power_up_limits {
    foreach sign {1 -1} {
        expect_figure held_na_period3 [expr {-143.42 + $sign * 0.99 * $::tolerance}] -143.42
        must_fail {expect_figure held_na_period3 [expr {-143.42 + $sign * 1.01 * $::tolerance}] -143.42} \
            "held_na_period3 is printed as"
        expect_figure reference_na [expr {96.58 + $sign * 0.99 * $::tolerance}] 96.58
        must_fail {expect_figure reference_na [expr {96.58 + $sign * 1.01 * $::tolerance}] 96.58} \
            "reference_na is printed as"
    }
    expect_figure settle_periods 6.0 6
    must_fail {expect_figure settle_periods 7 6} "settle_periods is printed as 7"
    must_fail {expect_figure settle_periods 5 6} "settle_periods is printed as 5"
    must_fail {expect_figure settle_periods 6.5 6} "no whole number"
    must_fail {expect_figure code 9 8} "code is printed as 9"
    must_fail {power_up_deck [lrepeat 11 0]} "12 start-up errors, not 11"
}

case power_up_missing_or_garbled_figure {
    set expected [worked_out [lrepeat 12 0] 1 8]
    set lines [dict map {name value} $expected {format "%s = %.6e" $name $value}]
    set log [join [dict values $lines] \n]
    expect_figures $log $expected

    set short [join [lsearch -all -inline -not [dict values $lines] held_na_period7*] \n]
    must_fail {expect_figures $short $expected} "held_na_period7 is not printed"
    must_fail {expect_figures [string map {"reference_na = " "reference_na = x"} $log] $expected} \
        "which is no number"
    must_fail {expect_figures "$log\nsettle_periods = 1" $expected} "settle_periods is printed twice"
}
