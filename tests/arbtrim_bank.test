load_arbtrim

proc cell_design {} {
    arbtrim::design::read [project_file designs/si_memory_cell.tcl]
}

# crossing, full-swing slope and rail slope by corner, in the order given
proc crossings {triples} {
    set crossings [dict create]
    foreach {corner crossing slope rail} $triples {
        dict set crossings $corner [dict create corner $corner crossing $crossing slope $slope rail_slope $rail below 0.9 above 1.05]
    }
    return $crossings
}

proc sizing {triples} {
    set design [cell_design]
    set crossings [crossings $triples]
    arbtrim::bank::size $design $crossings [arbtrim::bank::fixed_units $design $crossings]
}

# fixed dummy

case bank_fixed_two_units_below_least {
    set design [cell_design]
    set fixed [arbtrim::bank::fixed_units $design [crossings {a 0.9500 -800 -450 b 0.9014 -790 -400 c 0.99 -700 -400}]]
    expect {$fixed == 4} "the fixed dummy is $fixed units, 0.9014 um over 0.15 um rounds down to 6 and two below is 4"
}

case bank_fixed_at_whole_units {
    set design [cell_design]
    set fixed [arbtrim::bank::fixed_units $design [crossings {a 0.6000 -800 -450 b 0.75 -790 -400}]]
    expect {$fixed == 2} "the fixed dummy is $fixed units for a least crossing of exactly four units"
}

case bank_no_crossing {
    set design [cell_design]
    set crossings [crossings {a 0.95 -800 -450 b 0.99 -700 -400}]
    dict set crossings b crossing none
    must_fail {arbtrim::bank::fixed_units $design $crossings} "corner b has no crossing"
}

case bank_crossing_at_zero_width {
    set design [cell_design]
    must_fail {arbtrim::bank::fixed_units $design [crossings {a 0.95 -800 -450 b 0 -700 -400}]} "corner b crosses at 0.0000 um"
}

case bank_no_room_below {
    set design [cell_design]
    must_fail {arbtrim::bank::fixed_units $design [crossings {a 0.95 -800 -450 b 0.29 -700 -400}]} "leaves no room for 2 spare units"
}

# rail slope

case bank_rail_slope_zero {
    must_fail {sizing {a 0.95 -800 -450 b 0.99 -700 0}} "the rail slope at b is zero"
}

case bank_rail_slope_wrong_sign {
    must_fail {sizing {a 0.95 -800 450 b 0.99 -700 -400}} "the rail slope at a is 450.0 nA/um against -800.0 nA/um full swing, of the wrong sign"
}

# codes and step worked by hand: with the least crossing at 0.6 um the fixed dummy is 0.3 um,
# so a corner at 2.2485 um with equal slopes crosses at (2.2485 - 0.3) / 0.15 = 12.99 units

case bank_codes_by_hand {
    set sizing [sizing {a 0.9 -800 -400 b 0.6 -700 -350}]
    expect {[dict get $sizing fixed_units] == 2} "the fixed dummy is [dict get $sizing fixed_units] units"
    set code [dict get $sizing corners a code]
    expect {abs($code - 8.0) < 1e-9} "corner a crosses at code $code, by hand (0.9 - 0.3) / 0.15 * 800 / 400 = 8"
    set step [dict get $sizing corners a step_na]
    expect {abs($step - 60.0) < 1e-9} "corner a steps $step nA, by hand 0.15 * 400 = 60"
    set drawn [dict get $sizing corners b drawn_code]
    expect {abs($drawn - 4.0) < 1e-9} "corner b crosses the drawn bank at code $drawn, by hand (0.6 - 0.3) / 0.15 * 2 = 4"
}

case bank_spread_just_inside {
    set sizing [sizing {a 0.6 -800 -800 b 2.2485 -800 -800}]
    expect {![llength [arbtrim::bank::problems $sizing]]} "a greatest code of 12.99 fails: [arbtrim::bank::problems $sizing]"
}

case bank_spread_just_past {
    set sizing [sizing {a 0.6 -800 -800 b 2.2515 -800 -800}]
    set problems [arbtrim::bank::problems $sizing]
    expect {[string match "*codes run from 2.00 at a to 13.01 at b*" $problems]} "a greatest code of 13.01 gives: $problems"
    set remedies [arbtrim::bank::remedies [dict create design [cell_design]] $sizing]
    expect {[string match "*switch S1 of about 1.80 um*" $remedies]} "the remedy reads: $remedies"
}

case bank_spread_remedy_by_hand {
    set sizing [sizing {a 0.6 -800 -800 b 2.55 -800 -800}]
    set remedies [arbtrim::bank::remedies [dict create design [cell_design]] $sizing]
    expect {[string match "*switch S1 of about 1.52 um instead of 1.8 um would bring the spread of 13.00 codes within 11*" $remedies]} \
        "by hand 1.8 um * 11 / 13 = 1.52 um, the remedy reads: $remedies"
}

case bank_step_just_under {
    set sizing [sizing {a 0.9 -800 -799.3 b 0.95 -800 -700}]
    expect {![llength [arbtrim::bank::problems $sizing]]} "a step of 119.9 nA fails: [arbtrim::bank::problems $sizing]"
}

case bank_step_just_over {
    set sizing [sizing {a 0.9 -800 -700 b 0.95 -900 -800.7}]
    set problems [arbtrim::bank::problems $sizing]
    expect {[string match "*step is 120.1 nA at b*" $problems]} "a step of 120.1 nA gives: $problems"
}

# the estimate stands in with 400 fF on the storage node, 300 fF of it in the capacitor, so a step
# of 150 nA wants 400 * 150 / 120 = 500 fF on the node and 400 fF in the capacitor
case bank_step_remedy_by_hand {
    set sizing [sizing {a 0.9 -800 -700 b 0.95 -1200 -1000}]
    rename arbtrim::estimate::run real_estimate_run
    proc arbtrim::estimate::run {context} {
        set corner [lindex [dict get $context corners] 0]
        dict create $corner [dict create cap_g 400e-15 cap_storage 300e-15]
    }
    try {
        set remedies [arbtrim::bank::remedies [dict create design [cell_design] corners {a b} jobs 1] $sizing]
    } finally {
        rename arbtrim::estimate::run ""
        rename real_estimate_run arbtrim::estimate::run
    }
    expect {[string match "*storage capacitance of about 400 fF instead of 300 fF, 500 fF on the storage node in all, would bring the step at b to 120 nA*" $remedies]} \
        "the remedy reads: $remedies"
}

# least and greatest code and the steepest step, in both orders and with ties

case bank_bounds_first {
    set bounds [arbtrim::bank::bounds [dict create \
        a {code 3.0 step_na 90} b {code 4.0 step_na 60} c {code 5.0 step_na 70}]]
    expect {[dict get $bounds least] eq "a" && [dict get $bounds greatest] eq "c" && [dict get $bounds steepest] eq "a"} "bounds $bounds"
}

case bank_bounds_last {
    set bounds [arbtrim::bank::bounds [dict create \
        a {code 5.0 step_na 70} b {code 4.0 step_na 60} c {code 3.0 step_na 90}]]
    expect {[dict get $bounds least] eq "c" && [dict get $bounds greatest] eq "a" && [dict get $bounds steepest] eq "c"} "bounds $bounds"
}

case bank_bounds_ties_keep_first {
    set bounds [arbtrim::bank::bounds [dict create \
        a {code 4.0 step_na 60} b {code 3.0 step_na 90} c {code 3.0 step_na 90} d {code 5.0 step_na 70} e {code 5.0 step_na 70}]]
    expect {[dict get $bounds least] eq "b" && [dict get $bounds greatest] eq "d" && [dict get $bounds steepest] eq "b"} "bounds $bounds"
}

# the rail sweep's slope between the widths around the full-swing crossing

case bank_rail_slope_from_rows {
    set rows {{0.75 0 100.0} {0.9 0 40.0} {1.05 0 -20.0} {1.2 0 -80.0} {0.9 10 300.0}}
    set slope [arbtrim::bank::rail_slope $rows [dict create below 0.9 above 1.05] here]
    expect {abs($slope + 400.0) < 1e-9} "the rail slope reads $slope nA/um, by hand -60 / 0.15 = -400"
}

case bank_rail_slope_missing_width {
    set rows {{0.75 0 100.0} {0.9 0 40.0} {1.2 0 -80.0}}
    must_fail {arbtrim::bank::rail_slope $rows [dict create below 0.9 above 1.05] here} "no rows at 0.9000 and 1.0500 um"
}

# all hands its estimates to bank, which then runs none of its own
case bank_step_remedy_from_given_estimates {
    set sizing [sizing {a 0.9 -800 -700 b 0.95 -1200 -1000}]
    rename arbtrim::estimate::run real_estimate_run
    proc arbtrim::estimate::run {context} {
        error "the estimate ran again"
    }
    try {
        set estimates [dict create b [dict create cap_g 400e-15 cap_storage 300e-15]]
        set remedies [arbtrim::bank::remedies [dict create design [cell_design] corners {a b} jobs 1 estimates $estimates] $sizing]
    } finally {
        rename arbtrim::estimate::run ""
        rename real_estimate_run arbtrim::estimate::run
    }
    expect {[string match "*about 400 fF instead of 300 fF*" $remedies]} "the remedy reads: $remedies"
}
