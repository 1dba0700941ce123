set printed_names {
    offset_na gain_error_pct settling_pct settling_rise_pct settling_fall_pct
    droop_na droop_plus_na droop_minus_na opening_na supply_ua code iin_min_v iin_max_v
}

# relative to the worked-out figure, or in its own unit
# ngspice's avg reads the stub's 2 ns windows up to 0.2 ns off their centres, the same at both
# ends of the droop window, so only the opening, a point against an average 10 ns later, needs
# the margin
# the search echoes each offset with six significant digits, so the cases keep offsets under
# 1000 nA, where the rounding stays below 0.001 nA
set tolerances {
    offset_na {absolute 0.01}
    offset_at_code {absolute 0.01}
    gain_error_pct {relative 0.01}
    settling_pct {relative 0.01}
    settling_rise_pct {relative 0.01}
    settling_fall_pct {relative 0.01}
    droop_na {relative 0.001}
    droop_plus_na {relative 0.001}
    droop_minus_na {relative 0.001}
    opening_na {relative 0.03}
    supply_ua {relative 0.001}
    code {absolute 0}
    iin_min_v {absolute 0.001}
    iin_max_v {absolute 0.001}
}

# a case names the run that holds the lowest or highest input only when every other run
# stays this far from it, so that a pick that leaves the run out misses by five tolerances
set source_margin 0.005

# clock of recompute_cell.sp
# times are taken at the half-supply crossing of each edge, where the stub starts or ends a phase
# a reference run's output phase lasts stretched from crossing to crossing
proc recompute_clock {{stretched 70e-9}} {
    set edge 0.2e-9
    set period 100e-9
    set first_fall 40e-9
    set normal_high 49.8e-9
    set long_high [expr {$stretched - $edge}]
    set reference_fall [expr {20e-9 + 400e-9}]

    # phi1a is high for the first 40 ns of each period, and in a reference run from the
    # operating point to 420 ns with the step at 20 ns
    set track $first_fall
    set long_track [expr {$reference_fall - 20e-9}]

    # phi2 rises 4.9 ns after a fall of phi1a, and the ramp of the stub peaks where the top
    # of phi2 ends, half an edge after the full top
    dict create period $period track $track long_track $long_track \
        read_time [expr {(20e-9 + 45e-9) / 2}] droop_window [expr {65e-9 - 15e-9}] \
        opening_window [expr {15e-9 - 5e-9}] \
        phase_peak [expr {$normal_high + $edge / 2}] \
        long_phase_peak [expr {$long_high + $edge / 2}] \
        first_phase_start [expr {$first_fall + 4.9e-9 + $edge / 2}] \
        long_phase_start [expr {$reference_fall + 4.9e-9 + $edge / 2}] \
        code_phases 5 step_phases 6
}

# codes in the order the search reads them
# after both ends it reads the rounded linear crossing and steps up while the offset keeps the
# sign of code 0, or down otherwise, until the next code has been read already
proc search_walk {offsets} {
    set first [lindex $offsets 0]
    set last [lindex $offsets 15]
    set walk {0 15}
    if {$first * $last >= 0} {
        return $walk
    }
    set code [expr {max(1, min(14, int(floor(15.0 * $first / ($first - $last) + 0.5))))}]
    while {$code ni $walk} {
        lappend walk $code
        if {[lindex $offsets $code] * $first > 0} {
            incr code
        } else {
            incr code -1
        }
    }
    return $walk
}

# nearer code of the pair that the walk ends on, or the nearer end when there is no crossing
proc trim_code {offsets walk} {
    if {[llength $walk] == 2} {
        set pair {0 15}
    } else {
        set last [lindex $walk end]
        if {[lindex $offsets $last] * [lindex $offsets 0] > 0} {
            set pair [list $last [expr {$last + 1}]]
        } else {
            set pair [list [expr {$last - 1}] $last]
        }
    }
    lassign $pair low high
    set low_offset [expr {abs([lindex $offsets $low])}]
    set high_offset [expr {abs([lindex $offsets $high])}]
    if {$low_offset == $high_offset} {
        fail "codes $low and $high lie equally near zero"
    }
    expr {$low_offset < $high_offset ? $low : $high}
}

# input over v_mid at the extremes of one held phase
# the ramp of the stub gives the time into the phase, and the creep of stub_cell_creep.spice
# adds to the wander with the time into the run, so that a phase may also turn inside
proc phase_levels {wander creep start peak} {
    set end [expr {$start + $peak}]
    set levels [list [expr {$peak * ($wander + $creep * $end)}]]
    if {$creep != 0} {
        set turn [expr {($creep * $start - $wander) / (2.0 * $creep)}]
        if {$turn > $start && $turn < $end} {
            lappend levels [expr {($turn - $start) * ($wander + $creep * $turn)}]
        }
    }
    return $levels
}

# input over v_mid at each extreme a run reaches, by run
# the search runs share one set, since the input level does not depend on the code
proc input_levels {parameters {stretched 70e-9}} {
    dict with parameters {}
    set clock [recompute_clock $stretched]
    set wander [dict create plus $wander_plus minus $wander_minus zero $wander_zero]
    set tracked [expr {$r_in * 10e-6}]
    set period [dict get $clock period]
    set peak [dict get $clock phase_peak]
    set first [dict get $clock first_phase_start]

    set levels [dict create code 0]
    for {set phase 0} {$phase < [dict get $clock code_phases]} {incr phase} {
        dict lappend levels code {*}[phase_levels $wander_zero $creep \
            [expr {$first + $phase * $period}] $peak]
    }

    # step run 0 holds minus 10 uA before the step and plus 10 uA after it, run 1 the other way
    foreach run {step_0 step_1} start {minus plus} end {plus minus} {
        dict set levels $run [list 0 $tracked [expr {-$tracked}]]
        for {set phase 0} {$phase < [dict get $clock step_phases]} {incr phase} {
            set sign [expr {$phase < [dict get $clock step_phases] - 1 ? $start : $end}]
            dict lappend levels $run {*}[phase_levels [dict get $wander $sign] $creep \
                [expr {$first + $phase * $period}] $peak]
        }
    }

    foreach run {reference_0 reference_1} sign {plus minus} {
        dict set levels $run [list 0 $tracked [expr {-$tracked}] \
            {*}[phase_levels [dict get $wander $sign] $creep [dict get $clock long_phase_start] \
                [dict get $clock long_phase_peak]]]
    }
    return $levels
}

# the run holding the lowest or highest input, by its margin over every other run
proc input_source {levels extreme} {
    set best {}
    dict for {run values} $levels {
        set value [tcl::mathfunc::$extreme {*}$values]
        lappend best [list $run $value]
    }
    set order [lsort -real -index 1 [expr {$extreme eq "min" ? "-increasing" : "-decreasing"}] $best]
    lassign [lindex $order 0] run value
    set margin [expr {abs($value - [lindex $order 1 1])}]
    if {$margin < $::source_margin} {
        fail "no run holds the [dict get {min lowest max highest} $extreme] input alone, $run leads by [format %.4f $margin] V"
    }
    return $run
}

# figures from the stub parameters
proc worked_out {parameters {stretched 70e-9}} {
    dict with parameters {}
    set clock [recompute_clock $stretched]
    set step 20e-6
    set walk [search_walk $offsets]
    set code [trim_code $offsets $walk]

    # residue after the normal and after the reference track, as a part of the step
    set rise [expr {exp(-[dict get $clock track] / $tau_rise)}]
    set fall [expr {exp(-[dict get $clock track] / $tau_fall)}]
    set rise_long [expr {exp(-[dict get $clock long_track] / $tau_rise)}]
    set fall_long [expr {exp(-[dict get $clock long_track] / $tau_fall)}]

    # the stub holds no sign for a sample within 0.1 V of zero
    set held_plus [expr {1 - 2 * $rise}]
    set held_minus [expr {-1 + 2 * $fall}]
    if {$held_plus <= 0.1 || $held_minus >= -0.1} {
        fail "a step run ends within 0.1 V of zero, where the stub holds no sign"
    }

    # all read windows sit 20 to 45 ns into their output phase, so the drift cancels in the
    # settling and leaves its gap between the held signs in the gain
    set drift_gap [expr {($drift_plus - $drift_minus) * [dict get $clock read_time]}]
    set gain_error [expr {abs(1 - $gain * (1 - $rise - $fall) + $drift_gap / $step) * 100}]
    set settling_rise [expr {100 * $gain * ($rise - $rise_long)}]
    set settling_fall [expr {100 * $gain * ($fall - $fall_long)}]
    set droop_plus [expr {abs($drift_plus) * [dict get $clock droop_window] * 1e9}]
    set droop_minus [expr {abs($drift_minus) * [dict get $clock droop_window] * 1e9}]
    set opening [expr {max(abs($drift_plus), abs($drift_minus)) * [dict get $clock opening_window] * 1e9}]

    # the stub's bias port draws the 5 uA of ibias from vdd
    set supply [expr {($supply_base + $supply_step * $code + 5e-6) * 1e6}]

    set inputs [concat {*}[dict values [input_levels $parameters $stretched]]]

    dict create offset_na [lindex $offsets $code] gain_error_pct $gain_error \
        settling_pct [expr {max($settling_rise, $settling_fall)}] \
        settling_rise_pct $settling_rise settling_fall_pct $settling_fall \
        droop_na [expr {max($droop_plus, $droop_minus)}] \
        droop_plus_na $droop_plus droop_minus_na $droop_minus opening_na $opening \
        supply_ua $supply code $code \
        iin_min_v [expr {$v_mid + [tcl::mathfunc::min {*}$inputs]}] \
        iin_max_v [expr {$v_mid + [tcl::mathfunc::max {*}$inputs]}] walk $walk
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

# codes and offsets in the order the search echoed them
proc searched {log} {
    set walk {}
    foreach line [split $log \n] {
        if {![regexp {^\s*offset_at_code} $line]} {
            continue
        }
        if {![regexp {^\s*offset_at_code(\d+)\s*=\s*(\S+)\s*$} $line -> code value] || $code > 15} {
            fail "the search line '$line' names no code and offset"
        }
        if {![is_number $value]} {
            fail "the offset at code $code is printed as '$value', which is no number"
        }
        lappend walk $code $value
    }
    return $walk
}

proc expect_search {log offsets walk} {
    set printed [searched $log]
    set codes [dict keys $printed]
    if {[llength $codes] != [llength $printed] / 2} {
        fail "the search reads a code twice: [join $printed]"
    }
    expect {$codes eq $walk} "the search reads codes [join $codes], worked out as [join $walk]"
    foreach code $codes {
        expect_figure offset_at_code [dict get $printed $code] [lindex $offsets $code]
    }
}

# every miss is listed, not only the first
proc expect_figures {log parameters expected} {
    set misses {}
    set printed [figures $log $::printed_names]
    foreach name $::printed_names {
        if {[catch {expect_figure $name [dict get $printed $name] [dict get $expected $name]} message]} {
            lappend misses $message
        }
    }
    if {[catch {expect_search $log [dict get $parameters offsets] [dict get $expected walk]} message]} {
        lappend misses $message
    }
    expect {![llength $misses]} [join $misses \n]
}

proc expect_run {status log parameters expected} {
    set errors [bench_errors $log]
    expect {![llength $errors]} "the recompute deck reported [join $errors {, }]"
    expect {$status == 0} "the recompute deck failed on the stub (exit $status):\n[log_tail $log]"
    expect_figures $log $parameters $expected
}

# the statements of a case, checked before the run, so that a case covers what its name says
proc expect_case {parameters statements} {
    dict for {name value} $statements {
        switch -- $name {
            walk {
                set rule [search_walk [dict get $parameters offsets]]
                expect {$rule eq $value} "the case expects the walk $value, and the search gives $rule"
            }
            lowest - highest {
                set extreme [dict get {lowest min highest max} $name]
                set run [input_source [input_levels $parameters] $extreme]
                expect {$run eq $value} "the case expects the $name input in $value, and it is in $run"
            }
            default {
                fail "a case states no '$name'"
            }
        }
    }
}

proc recompute_deck {stub parameters} {
    if {[dict get $parameters creep] != 0 && [string first "{creep}" [read_text [case_file picks/$stub]]] < 0} {
        fail "$stub has no creep"
    }
    stub_deck recompute_cell $stub $parameters
}

proc run_recompute {stub overrides statements} {
    set parameters [stub_parameters $overrides]
    expect_case $parameters $statements
    set expected [worked_out $parameters]
    set text [recompute_deck $stub $parameters]
    set folder [run_folder]
    lassign [ngspice $folder [write_deck $folder recompute.sp $text]] status log
    expect_run $status $log $parameters $expected
}

# rise slower, droop larger at plus 10 uA, lowest input in reference run 0, highest in run 1
# offsets fall through zero at 6.1, the guess lands on 6 and the walk steps up once to 7
case recompute_picks_rise_slower {
    run_recompute stub_cell.spice {} {walk {0 15 6 7} lowest reference_0 highest reference_1}
}

# fall slower, droop larger at minus 10 uA, highest input in reference run 0, lowest in run 1
# offsets rise through zero at 6.8, the guess lands on 7 and the walk steps down once to 6
case recompute_picks_fall_slower {
    run_recompute stub_cell.spice [list tau_rise 10e-9 tau_fall 16e-9 drift_plus 0.08 \
        drift_minus -0.2 wander_plus 4e6 wander_minus -6e6 offsets [offsets_through 6.8 80]] \
        {walk {0 15 7 6} lowest reference_1 highest reference_0}
}

# offsets rise through zero at 10.67 on a bent curve, the guess lands on 8 and the walk
# steps up three codes to take 11
# lowest input in the search, highest in reference run 0, both drifts rising
case recompute_picks_walk_up {
    run_recompute stub_cell.spice [list gain 0.9 tau_rise 12e-9 tau_fall 9e-9 drift_plus 0.15 \
        drift_minus 0.1 wander_plus 3e6 wander_minus -2e6 wander_zero -8e6 supply_step -1.5e-6 \
        offsets {-100 -96 -92 -88 -84 -78 -70 -60 -48 -34 -18 9 30 55 80 100}] \
        {walk {0 15 8 9 10 11} lowest code highest reference_0}
}

# offsets fall through zero at 5.3 on a bent curve, the guess lands on 10 and the walk steps
# down five codes to take 5
# highest input in the search, lowest in reference run 1, both drifts falling, and a gain
# above 1 makes the output step larger than the input step
case recompute_picks_walk_down {
    run_recompute stub_cell.spice [list gain 1.15 tau_rise 9e-9 tau_fall 13e-9 drift_plus -0.05 \
        drift_minus -0.12 wander_plus 2e6 wander_minus -3e6 wander_zero 8e6 \
        offsets {120 100 75 50 30 6 -14 -22 -28 -33 -38 -42 -46 -50 -55 -60}] \
        {walk {0 15 10 9 8 7 6 5} lowest reference_1 highest code}
}

# all offsets positive and rising, so code 0 lies nearest
# the drifts are strong enough that a read window 10 ns early moves the gain error by 8 %
case recompute_picks_no_crossing_low_end {
    run_recompute stub_cell.spice [list tau_rise 14e-9 tau_fall 11e-9 drift_plus -6 \
        drift_minus 8 wander_plus 5e6 wander_minus -4e6 offsets [offsets_through -2.5 40]] \
        {walk {0 15} lowest reference_1 highest reference_0}
}

# all offsets negative and rising, so code 15 lies nearest
case recompute_picks_no_crossing_high_end {
    run_recompute stub_cell.spice [list tau_rise 11e-9 tau_fall 15e-9 drift_plus 0.12 \
        drift_minus -0.03 wander_plus -5e6 wander_minus 3e6 supply_step 3e-6 \
        offsets [offsets_through 18.2 30]] \
        {walk {0 15} lowest reference_0 highest reference_1}
}

# a rise slow enough that the reference track leaves 1.4e-4 of the step, and a track of half
# the length would leave 1.2e-2
# offsets rise through zero at 3.4, the guess lands on 3 and the walk steps up once to 4
case recompute_picks_slow_rise {
    run_recompute stub_cell.spice [list tau_rise 45e-9 tau_fall 11e-9 drift_plus 0.3 \
        drift_minus -0.25 wander_plus 2e6 wander_minus -5e6 offsets [offsets_through 3.4 25]] \
        {walk {0 15 3 4} lowest reference_1 highest reference_0}
}

# on stub_cell.spice a reference run holds each sign for longer than a step run and tracks the
# same inputs, so no step run can hold an extreme alone
# these two cases use the copy whose wander grows with the time into the run, so that the last
# phase of a step run, the latest in any run, reaches furthest
# highest input in step run 0 and lowest in the search, and a guess of 0 is held at 1
case recompute_picks_step_run_highest {
    run_recompute stub_cell_creep.spice [list tau_rise 13e-9 tau_fall 12e-9 drift_plus 0.1 \
        drift_minus -0.14 wander_plus -5e6 wander_minus -5.5e6 wander_zero -6e6 creep 1.5e13 \
        offsets [offsets_through 0.3 -60]] \
        {walk {0 15 1} lowest code highest step_0}
}

# lowest input in step run 1 and highest in the search, and a guess of 15 is held at 14
case recompute_picks_step_run_lowest {
    run_recompute stub_cell_creep.spice [list tau_rise 10e-9 tau_fall 14e-9 drift_plus -0.06 \
        drift_minus 0.18 wander_plus 5.5e6 wander_minus 5e6 wander_zero 6e6 creep -1.5e13 \
        offsets [offsets_through 14.7 50]] \
        {walk {0 15 14} lowest step_1 highest code}
}

# the default stub with the reference runs' output phase cut to phase_ns, against the
# deck's limit of 69.5 ns
proc run_stretched {phase_ns} {
    set parameters [stub_parameters {}]
    set text [recompute_deck stub_cell.spice $parameters]
    set text [replace_once $text "let a = stretched - 0.2n" "let a = ${phase_ns}n - 0.2n" "the recompute deck"]
    set folder [run_folder]
    lassign [ngspice $folder [write_deck $folder recompute.sp $text]] status log
    list $parameters $status $log
}

case recompute_picks_stretched_phase_short {
    lassign [run_stretched 69.4] parameters status log
    expect {$status != 0} "the recompute deck exited 0 on a 69.4 ns stretched phase"
    expect {[bench_errors $log] eq [list "bench error: the stretched output phase is shorter than 70 ns"]} \
        "no stretched phase error was printed:\n[log_tail $log]"
}

# the input extremes lie in the reference runs, so the figures follow the shorter phase
case recompute_picks_stretched_phase_long_enough {
    lassign [run_stretched 69.6] parameters status log
    expect_run $status $log $parameters [worked_out $parameters 69.6e-9]
}

case recompute_picks_limits {
    foreach name [linsert $::printed_names end offset_at_code] {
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

    # nearer code and ties
    set offsets [offsets_through 6.5 -80]
    must_fail {trim_code $offsets [search_walk $offsets]} "equally near zero"
    must_fail {trim_code [lrepeat 16 40] {0 15}} "equally near zero"
    expect {[trim_code [offsets_through 6.49 -80] {0 15 6 7}] == 6} "6.49 does not take code 6"
    expect {[trim_code [offsets_through 6.51 -80] {0 15 7 6}] == 7} "6.51 does not take code 7"

    # margin of the run holding an extreme
    set levels [dict create code {0 0.2} step_0 [list 0 [expr {0.2 + 1.01 * $::source_margin}]]]
    expect {[input_source $levels max] eq "step_0"} "step_0 does not hold the highest input"
    dict set levels step_0 [list 0 [expr {0.2 + 0.99 * $::source_margin}]]
    must_fail {input_source $levels max} "no run holds the highest input alone"
    set levels [dict create code {0 -0.2} reference_1 [list 0 [expr {-0.2 - 1.01 * $::source_margin}]]]
    expect {[input_source $levels min] eq "reference_1"} "reference_1 does not hold the lowest input"
    dict set levels reference_1 [list 0 [expr {-0.2 - 0.99 * $::source_margin}]]
    must_fail {input_source $levels min} "no run holds the lowest input alone"
}

case recompute_picks_missing_or_garbled_figure {
    set parameters [stub_parameters {}]
    set expected [worked_out $parameters]
    set offsets [dict get $parameters offsets]
    set search [lmap code {0 15 6 7} {format "offset_at_code%d = %g" $code [lindex $offsets $code]}]
    set lines [lmap name $::printed_names {format "%s = %.6e" $name [dict get $expected $name]}]
    set log [join [concat $search $lines] \n]
    expect_run 0 $log $parameters $expected

    # printed figures
    set short [join [concat $search [lsearch -all -inline -not $lines droop_minus_na*]] \n]
    must_fail {expect_run 0 $short $parameters $expected} "droop_minus_na is not printed"
    must_fail {expect_run 0 [string map {"supply_ua = " "supply_ua = x"} $log] $parameters $expected} \
        "which is no number"
    must_fail {expect_run 0 "$log\ncode = 6" $parameters $expected} "code is printed twice"

    # search lines
    set short [join [concat [lrange $search 0 2] $lines] \n]
    must_fail {expect_run 0 $short $parameters $expected} "reads codes 0 15 6, worked out as 0 15 6 7"
    must_fail {expect_run 0 [string map {"offset_at_code7 = " "offset_at_code7 = -7x"} $log] \
        $parameters $expected} "the offset at code 7 is printed as '-7x"
    must_fail {expect_run 0 [string map {"offset_at_code6 = " "offset_at_code6 == "} $log] \
        $parameters $expected} "names no code and offset"
    must_fail {expect_run 0 "$log\noffset_at_code6 = 8" $parameters $expected} "reads a code twice"

    # failed runs
    must_fail {expect_run 1 $log $parameters $expected} "failed on the stub (exit 1)"
    must_fail {expect_run 0 "bench error: a measure failed at code 6\n$log" $parameters $expected} \
        "reported bench error: a measure failed"

    # case statements and parameters
    must_fail {run_recompute stub_cell.spice {gain_ratio 1} {}} "the stub has no parameter gain_ratio"
    must_fail {stub_parameters {offsets {1 2 3}}} "16 offsets, not 3"
    must_fail {run_recompute stub_cell.spice {} {walk {0 15 6}}} "the search gives 0 15 6 7"
    must_fail {run_recompute stub_cell.spice {} {lowest code}} "it is in reference_0"
    must_fail {run_recompute stub_cell.spice {} {settling rise}} "states no 'settling'"
    must_fail {recompute_deck stub_cell.spice [stub_parameters {creep 1e13}]} "has no creep"
    must_fail {worked_out [stub_parameters {tau_rise 60e-9}]} "holds no sign"
}
