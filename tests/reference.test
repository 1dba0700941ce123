proc reference_measures {log} {
    set references [measures $log ref]
    set longs [measures $log long]
    if {[llength $references] != 2 || [llength $longs] != 2} {
        fail "expected two ref and two long measures, found [llength $references] and [llength $longs]"
    }
    list $references $longs
}

# the first transient starts at minus 10 uA and tracks plus 10 uA for 400 ns
proc reference_gaps {references longs} {
    lassign $references minus_reference plus_reference
    lassign $longs plus_long minus_long
    dict create reference_gap_plus_pct [expr {abs($plus_long - $plus_reference) / 20e-6 * 100}] \
        reference_gap_minus_pct [expr {abs($minus_long - $minus_reference) / 20e-6 * 100}]
}

case reference_gaps_at_tt {
    set log [run_cell_deck settling_reference]
    lassign [reference_measures $log] references longs
    expect {[lindex $references 0] > 0 && [lindex $references 1] < 0} \
        "the references are $references A, expected plus then minus 10 uA"
    set printed [figures $log {reference_gap_plus_pct reference_gap_minus_pct}]
    dict for {name value} [reference_gaps $references $longs] {
        set read [dict get $printed $name]
        expect {abs($read - $value) <= 0.0005 + 0.01 * $value} "$name is printed as $read, worked out as $value"
    }
}

case reference_missing_measure {
    must_fail {reference_measures [read_text [case_file reference/one_long.out]]} "found 2 and 1"
}
