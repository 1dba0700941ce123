set offset_names [lmap code [lsearch -all [lrepeat 16 x] x] {string cat offset_na_code $code}]
set figure_names {step_min_na step_max_na step_mean_na code0_steps bank_weight bank_weight_bit}

# printed figures are read to this part of the worked figure, with a floor near zero
set relative 1e-6
set floor 1e-9

# a later bit takes the pick only when its deviation lies this far above, as in the bench
set tie_margin 1e-9

# offsets in nA from code 0 down by the weight of each set bit, and a bump at some codes
# the bench echoes each offset with six significant digits, so a table may hold no more
proc bank_offsets {start weights {bumps {}}} {
    set offsets {}
    for {set code 0} {$code < 16} {incr code} {
        set value $start
        for {set bit 0} {$bit < 4} {incr bit} {
            if {$code >> $bit & 1} {
                set value [expr {$value - [lindex $weights $bit]}]
            }
        }
        if {[dict exists $bumps $code]} {
            set value [expr {$value + [dict get $bumps $code]}]
        }
        set written [format %.6g $value]
        if {abs($written - $value) > 1e-9 * max(1.0, abs($value))} {
            fail "the offset $value nA at code $code needs more than six significant digits"
        }
        lappend offsets $written
    }
    return $offsets
}

# figures worked out here, apart from the deck
proc worked_figures {offsets} {
    set figures [dict create]
    foreach name $::offset_names value $offsets {
        dict set figures $name $value
    }

    set steps {}
    foreach this [lrange $offsets 0 end-1] next [lrange $offsets 1 end] {
        lappend steps [expr {$this - $next}]
    }
    set unit [expr {([lindex $offsets 0] - [lindex $offsets 15]) / 15.0}]
    if {$unit == 0} {
        fail "codes 0 and 15 hold the same offset"
    }
    dict set figures step_min_na [tcl::mathfunc::min {*}$steps]
    dict set figures step_max_na [tcl::mathfunc::max {*}$steps]
    dict set figures step_mean_na $unit
    dict set figures code0_steps [expr {[lindex $offsets 0] / $unit}]

    # deviation of each bit, from the eight codes with the bit clear
    set greatest -1
    set greatest_bit -1
    for {set bit 0} {$bit < 4} {incr bit} {
        set weight [expr {1 << $bit}]
        set total 0.0
        for {set code 0} {$code < 16} {incr code} {
            if {!($code & $weight)} {
                set next [lindex $offsets [expr {$code + $weight}]]
                set total [expr {$total + [lindex $offsets $code] - $next}]
            }
        }
        set deviation [expr {abs($total / 8.0 / $unit - $weight)}]
        if {$deviation > $greatest + $::tie_margin} {
            set greatest $deviation
            set greatest_bit $bit
        }
    }
    dict set figures bank_weight $greatest
    dict set figures bank_weight_bit $greatest_bit
    return $figures
}

proc expect_printed {name printed expected} {
    if {$name eq "bank_weight_bit"} {
        expect {$printed == round($printed)} "bank_weight_bit $printed is no whole number"
        expect {$printed == $expected} "bank_weight_bit is printed as $printed, worked out as $expected"
        return
    }
    set allowed [expr {$::relative * abs($expected) + $::floor}]
    expect {abs($printed - $expected) <= $allowed} \
        "$name is printed as $printed, worked out as [format %.10g $expected]"
}

proc expect_run {status log expected} {
    set errors [bench_errors $log]
    expect {![llength $errors]} "the bench reported [join $errors {, }]"
    expect {$status == 0} "the bench failed on the stub (exit $status):\n[log_tail $log]"
    set names [concat $::offset_names $::figure_names]
    set printed [figures $log $names]
    foreach name $names {
        expect_printed $name [dict get $printed $name] [dict get $expected $name]
    }
}

# the deviation and bit that a case states, so that it covers what its name says
proc expect_statement {expected weight bit} {
    set worked [dict get $expected bank_weight]
    expect {abs($worked - $weight) <= $::floor} \
        "the case states a bank weight of $weight, and the table gives [format %.10g $worked]"
    set worked_bit [dict get $expected bank_weight_bit]
    expect {$worked_bit == $bit} "the case states bit $bit, and the table gives bit $worked_bit"
}

proc codes_deck {offsets} {
    stub_deck cell_codes stub_cell.spice [stub_parameters [list offsets $offsets]]
}

proc run_codes {text} {
    set folder [run_folder]
    ngspice $folder [write_deck $folder codes.sp $text]
}

proc run_weight {offsets weight bit} {
    set expected [worked_figures $offsets]
    expect_statement $expected $weight $bit
    lassign [run_codes [codes_deck $offsets]] status log
    expect_run $status $log $expected
}

proc deck_edit {text from to} {
    replace_once $text $from $to "the bench"
}

proc expect_stopped {status log error} {
    expect {$status == 1} "the bench ended with exit $status, not 1:\n[log_tail $log]"
    set errors [bench_errors $log]
    expect {$errors eq [list "bench error: $error"]} "the bench reported '[join $errors {, }]', not '$error'"
    foreach name $::figure_names {
        expect {![regexp -line "^\\s*$name\\s*=" $log]} "$name is printed after the bench stopped"
    }
}

set held_measure "meas tran held_0 avg i(vout) from=84.9n to=94.9n"

# greatest pick, falling tables
# weights 130, 190, 405 and 775 nA give 0.3, -0.1, 0.05 and -0.25 steps, and the bump at code 6
# moves bits 0 and 3 up and bits 1 and 2 down by 0.005
case bank_weight_first_bit_greatest {
    run_weight [bank_offsets 750 {130 190 405 775} {6 4}] 0.305 0
}

# weights 125, 195, 410 and 770 nA give 0.25, -0.05, 0.1 and -0.3 steps, and the bump at code 9
# moves bits 0 and 3 up and bits 1 and 2 down by 0.005
case bank_weight_last_bit_greatest {
    run_weight [bank_offsets 750 {125 195 410 770} {9 -4}] 0.295 3
}

# ties
# bits 1 and 2 both lie 0.25 steps off, one above and one below their weight
case bank_weight_tie_middle_bits {
    run_weight [bank_offsets 750 {110 225 375 790}] 0.25 1
}

# bits 0 and 3 both lie 0.39 steps off, the first below and the last above
# the bench reads bit 3 about 4e-16 steps above bit 0 here, from the rounding of the offsets,
# and the tie margin keeps bit 0
case bank_weight_tie_outer_bits {
    run_weight [bank_offsets 730 {61 212 388 839}] 0.39 0
}

# bit 2 lies 1e-5 steps past bit 1, far above the tie margin, and takes the pick
case bank_weight_just_past_tie {
    run_weight [bank_offsets 750 {110 225 374.999 790.001}] 0.25001 2
}

# either side of the 0.5 of row cell_bank_weight
case bank_weight_below_half {
    run_weight [bank_offsets 750 {149 180 390 781}] 0.49 0
}

case bank_weight_above_half {
    run_weight [bank_offsets 750 {110 220 349 821}] 0.51 2
}

# rising table
# weights of minus 55, 145, 232.5 and 505 nA give a mean step of minus 62.5 nA and deviations of
# -0.12, 0.32, -0.28 and 0.08, and the bumps at codes 5 and 10 move bits 0 and 2 up and bits 1
# and 3 down by 0.016
case bank_weight_rising {
    run_weight [bank_offsets -400 {-55 -145 -232.5 -505} {5 5 10 -3}] 0.304 1
}

# weights of minus 8, 23, 41 and 78.001 nA give a mean step of minus 150.001 / 15 nA, which
# print would give to six digits only, and bit 1 lies 23 / (150.001 / 15) - 2 steps off
case bank_weight_rising_fine_step {
    run_weight [bank_offsets -75 {-8 -23 -41 -78.001}] 0.299984667 1
}

# failed measures and a flat table
case bank_weight_measure_failed_first_code {
    set text [deck_edit [codes_deck [bank_offsets 750 {130 190 405 775}]] $::held_measure \
        [string map {i(vout) i(vnone)} $::held_measure]]
    lassign [run_codes $text] status log
    expect_stopped $status $log "a measure failed at code 0"
    expect {![regexp -line {^\s*offset_na_code\d+\s*=} $log]} "an offset is printed although code 0 failed"
}

case bank_weight_measure_failed_late_code {
    set offsets [bank_offsets 750 {130 190 405 775}]
    set failing [string map {i(vout) i(vnone)} $::held_measure]
    set text [deck_edit [codes_deck $offsets] $::held_measure \
        "if code = 9\n    $failing\n  else\n    $::held_measure\n  end"]
    lassign [run_codes $text] status log
    expect_stopped $status $log "a measure failed at code 9"
    set read [lrange $::offset_names 0 8]
    set printed [figures $log $read]
    foreach name $read value [lrange $offsets 0 8] {
        expect_printed $name [dict get $printed $name] $value
    }
    must_fail {figures $log offset_na_code9} "offset_na_code9 is not printed"
}

# a run cut short before or inside the read window must stop the bench, since ngspice
# averages what the run reached without an error
case bank_weight_run_ends_before_window {
    set run "tran 0.1n 100n 0 0.5n"
    set text [deck_edit [codes_deck [bank_offsets 750 {130 190 405 775}]] $run \
        "if code = 9\n    tran 0.1n 80n 0 0.5n\n  else\n    $run\n  end"]
    lassign [run_codes $text] status log
    expect_stopped $status $log "the run at code 9 ended before its read window closed"
    must_fail {figures $log offset_na_code9} "offset_na_code9 is not printed"
}

case bank_weight_run_ends_inside_window {
    set run "tran 0.1n 100n 0 0.5n"
    set text [deck_edit [codes_deck [bank_offsets 750 {130 190 405 775}]] $run \
        "if code = 9\n    tran 0.1n 90n 0 0.5n\n  else\n    $run\n  end"]
    lassign [run_codes $text] status log
    expect_stopped $status $log "the run at code 9 ended before its read window closed"
    must_fail {figures $log offset_na_code9} "offset_na_code9 is not printed"
}

case bank_weight_flat_table {
    set offsets [bank_offsets 300 {130 190 -405 85}]
    must_fail {worked_figures $offsets} "codes 0 and 15 hold the same offset"
    lassign [run_codes [codes_deck $offsets]] status log
    expect_stopped $status $log "codes 0 and 15 hold the same offset"
}

case bank_weight_limits {
    set expected 0.49
    set allowed [expr {$::relative * $expected + $::floor}]
    foreach sign {1 -1} {
        expect_printed bank_weight [expr {$expected + $sign * 0.9 * $allowed}] $expected
        must_fail {expect_printed bank_weight [expr {$expected + $sign * 1.1 * $allowed}] $expected} \
            "bank_weight is printed as"
    }
    expect_printed bank_weight_bit 2.0 2
    must_fail {expect_printed bank_weight_bit 3 2} "printed as 3"
    must_fail {expect_printed bank_weight_bit 1 2} "printed as 1"
    must_fail {expect_printed bank_weight_bit 2.5 2} "no whole number"

    # tables and statements
    must_fail {bank_offsets 750 {110 225 374.9995 790.0005}} "more than six significant digits"
    set worked [worked_figures [bank_offsets 750 {149 180 390 781}]]
    must_fail {expect_statement $worked 0.51 0} "the table gives 0.49"
    must_fail {expect_statement $worked 0.49 1} "the table gives bit 0"
}

case bank_weight_missing_or_garbled_figure {
    set offsets [bank_offsets 750 {130 190 405 775} {6 4}]
    set expected [worked_figures $offsets]
    set lines [lmap name [concat $::offset_names $::figure_names] {
        format "%s = %.10e" $name [dict get $expected $name]
    }]
    set log [join $lines \n]
    expect_run 0 $log $expected

    set short [join [lsearch -all -inline -not $lines {bank_weight *}] \n]
    must_fail {expect_run 0 $short $expected} "bank_weight is not printed"
    set short [join [lsearch -all -inline -not $lines offset_na_code11*] \n]
    must_fail {expect_run 0 $short $expected} "offset_na_code11 is not printed"
    must_fail {expect_run 0 [string map {"bank_weight_bit = " "bank_weight_bit = x"} $log] $expected} \
        "which is no number"
    must_fail {expect_run 0 "$log\nbank_weight = 0.305" $expected} "bank_weight is printed twice"
    expect {[regsub -line {^bank_weight = .*$} $log {bank_weight = 0.306} wrong] == 1} \
        "the log holds no bank_weight line to change"
    must_fail {expect_run 0 $wrong $expected} "bank_weight is printed as 0.306"
    must_fail {expect_run 1 $log $expected} "failed on the stub (exit 1)"
    must_fail {expect_run 0 "bench error: a measure failed at code 4\n$log" $expected} \
        "reported bench error: a measure failed at code 4"
    must_fail {expect_stopped 0 "bench error: a measure failed at code 4" "a measure failed at code 4"} \
        "exit 0, not 1"
    must_fail {expect_stopped 1 "bench error: a measure failed at code 4\n$log" "a measure failed at code 4"} \
        "printed after the bench stopped"
    must_fail {deck_edit [codes_deck $offsets] "meas tran held_1" "meas tran held_2"} "exactly once"
}
