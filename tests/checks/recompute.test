set corners {tt ff_hot}

# allowed difference per figure and corner, as an absolute part plus a share of the recomputed figure
#
# offset: the decks agree within 0.3 nA, and both corners read 11 nA or more, so a swapped sign
# (22 nA apart) or a factor of 2 (5.5 nA apart at ff_hot) falls outside
# gain error: they agree within 0.01 points, and halving moves tt by 0.05 and ff_hot by 0.28
# settling at ff_hot: they agree within 0.005 points, a factor of 2 on the rise moves it by 0.009
# and a swap of the directions by 0.06
# settling at tt: cell_trim steps in its second period after the operating point and the
# recompute in its sixth, and at tt their rise figures differ by a factor of 2 (0.0155 and
# 0.0078 %), so tt only bounds the figure and ff_hot carries the factor and direction checks
# droop: both corners read 1.1 to 1.6 nA, too little to resolve a factor of 2, which
# tests/bench_picks.test checks on a stub with a known drift
# input range: the lowest and highest voltage lie 0.19 V apart at tt and 0.25 V at ff_hot
set tolerances {
    offset_na         {tt {2 0.05} ff_hot {2 0.05}}
    gain_error_pct    {tt {0.02 0.05} ff_hot {0.02 0.05}}
    settling_pct      {tt {0.01 0} ff_hot {0.004 0.1}}
    settling_rise_pct {tt {0.01 0} ff_hot {0.004 0.1}}
    settling_fall_pct {tt {0.01 0} ff_hot {0.004 0.1}}
    droop_na          {tt {1 0} ff_hot {1 0}}
    supply_ua         {tt {0.5 0} ff_hot {0.5 0}}
    iin_min_v         {tt {0.005 0} ff_hot {0.005 0}}
    iin_max_v         {tt {0.005 0} ff_hot {0.005 0}}
    code              {tt {0 0} ff_hot {0 0}}
}

proc allowed {name corner recomputed} {
    if {![dict exists $::tolerances $name $corner]} {
        fail "no tolerance is set for $name at $corner"
    }
    lassign [dict get $::tolerances $name $corner] absolute share
    expr {$absolute + $share * abs($recomputed)}
}

proc compare {name corner signed_off recomputed} {
    set allowed [allowed $name $corner $recomputed]
    expect {abs($signed_off - $recomputed) <= $allowed} \
        "$name at $corner reads $signed_off in the sign-off run and $recomputed in the recompute deck, more than $allowed apart"
}

proc signed_off {corner} {
    signed_off_figures [report_folder] $corner [dict keys $::tolerances]
}

# one recompute run for every case of the file
proc recomputed {corner} {
    global recompute
    if {![info exists recompute]} {
        set recompute [dict create]
        if {[catch {
            expect_report_current [report_folder] {benches/cell_trim.sp cells/si_memory_cell.spice}
            set out [signoff_sim [run_folder] signoff/recompute.toml recompute_cell $::corners]
            foreach name $::corners {
                dict set recompute $name [figures [bench_log $out recompute_cell $name] [dict keys $::tolerances]]
            }
        } message]} {
            set recompute [dict create error $message]
        }
    }
    if {[dict exists $recompute error]} {
        fail "the recompute run failed: [dict get $recompute error]"
    }
    dict get $recompute $corner
}

proc compare_figures {names} {
    set misses {}
    foreach corner $::corners {
        set ours [signed_off $corner]
        set theirs [recomputed $corner]
        foreach name $names {
            puts "      $name at $corner: [dict get $ours $name] in the sign-off run, [dict get $theirs $name] recomputed"
            if {[catch {compare $name $corner [dict get $ours $name] [dict get $theirs $name]} message]} {
                lappend misses $message
            }
        }
    }
    expect {![llength $misses]} [join $misses \n]
}

case recompute_offset {
    compare_figures offset_na
}

case recompute_gain_error {
    compare_figures gain_error_pct
}

case recompute_settling {
    compare_figures {settling_pct settling_rise_pct settling_fall_pct}
}

case recompute_droop {
    compare_figures droop_na
}

case recompute_supply {
    compare_figures supply_ua
}

case recompute_input_range {
    compare_figures {iin_min_v iin_max_v}
}

case recompute_code {
    compare_figures code
}

case recompute_limits {
    compare offset_na tt -30.4 -34.0
    compare offset_na tt -37.6 -34.0
    must_fail {compare offset_na tt -30.2 -34.0} "more than"
    must_fail {compare offset_na tt -37.8 -34.0} "more than"
    must_fail {compare offset_na tt 34.0 -34.0} "more than"
    compare settling_rise_pct ff_hot 0.0259 0.0200
    compare settling_rise_pct ff_hot 0.0141 0.0200
    must_fail {compare settling_rise_pct ff_hot 0.0261 0.0200} "more than"
    must_fail {compare settling_rise_pct ff_hot 0.0139 0.0200} "more than"
    compare settling_fall_pct tt 0.0299 0.0200
    must_fail {compare settling_fall_pct tt 0.0301 0.0200} "more than"
    compare code tt 3 3
    must_fail {compare code ff_hot 2 3} "more than"
    must_fail {compare code ss_hot 3 3} "no tolerance"
}

case recompute_garbled_log {
    must_fail {figures [read_text [case_file report/recompute_without_code.out]] [dict keys $::tolerances]} \
        "code is not printed"
    must_fail {figures "code = 3\ndroop_na = 1.2x\n" {code droop_na}} "no number"
}
