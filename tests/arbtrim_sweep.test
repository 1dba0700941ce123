load_arbtrim

set table_widths {0.15 0.3 0.45}
set table_inputs {0 -10 10}

proc table_case {name {widths ""}} {
    if {$widths eq ""} {
        set widths $::table_widths
    }
    set log [read_text [case_file sweep_table/$name.out]]
    arbtrim::sweep::read_rows $log $name $widths $::table_inputs
}

case arbtrim_crossing_falling {
    set result [arbtrim::sweep::crossing [table_case falling] falling]
    set crossing [dict get $result crossing]
    expect {abs($crossing - 0.40) < 1e-9} "the crossing reads $crossing um, worked by hand 0.40 um"
    set slope [dict get $result slope]
    expect {abs($slope + 400.0) < 1e-6} "the slope reads $slope nA/um, worked by hand -400 nA/um"
}

# a step of 1 nA in the table's own direction is no reversal
case arbtrim_crossing_rising {
    set result [arbtrim::sweep::crossing [table_case rising] rising]
    set crossing [dict get $result crossing]
    expect {abs($crossing - 0.2625) < 1e-9} "the crossing reads $crossing um, worked by hand 0.2625 um"
    set slope [dict get $result slope]
    expect {abs($slope - 266.6667) < 1e-3} "the slope reads $slope nA/um, worked by hand 266.67 nA/um"
}

case arbtrim_table_just_past_monotone {
    set rows [table_case just_past_monotone {0.15 0.3 0.45 0.6}]
    must_fail {arbtrim::sweep::crossing $rows just_past_monotone} "a reversal at zero input, 40.0 nA at 0.3000 um and 41.0 nA at 0.4500 um"
}

# two equal neighbours at zero input give no width for the crossing to move by
case arbtrim_table_flat_step_falling {
    set rows [table_case flat_step_falling {0.15 0.3 0.45 0.6}]
    must_fail {arbtrim::sweep::crossing $rows flat_step_falling} "a reversal at zero input, 40.0 nA at 0.3000 um and 40.0 nA at 0.4500 um"
}

case arbtrim_table_flat_step_rising {
    set rows [table_case flat_step_rising {0.15 0.3 0.45 0.6}]
    must_fail {arbtrim::sweep::crossing $rows flat_step_rising} "a reversal at zero input, -5.0 nA at 0.3000 um and -5.0 nA at 0.4500 um"
}

case arbtrim_table_two_sign_changes {
    must_fail {arbtrim::sweep::crossing [table_case two_sign_changes] two} "more than one sign change"
}

case arbtrim_table_no_sign_change {
    must_fail {arbtrim::sweep::crossing [table_case no_sign_change] none} "no sign change"
}

case arbtrim_table_missing_row {
    must_fail {table_case missing_row} "8 rows, expected 9"
}

case arbtrim_table_garbled_line {
    must_fail {table_case garbled} "line 4 cannot be parsed"
}

case arbtrim_table_not_a_number {
    must_fail {table_case nan} "line 4 cannot be parsed"
}

case arbtrim_table_wrong_width {
    must_fail {table_case falling {0.15 0.3 0.5}} "expected width 0.5000 um"
}

# the deck loads its corner once, runs one thread with a fixed seed, and loops over the widths
case arbtrim_sweep_deck {
    set design [arbtrim::design::read [project_file designs/si_memory_cell.tcl]]
    set widths [arbtrim::design::widths $design]
    set deck [arbtrim::sweep::deck $design ss_hot $widths]
    set libraries [regexp -all -inline -line {^\.lib\s.*$} $deck]
    expect {$libraries eq [list ".lib cornerMOSlv.lib mos_ss" ".lib cornerCAP.lib cap_typ"]} "the deck loads $libraries"
    expect {[regexp -line {^\.temp 125$} $deck]} "the deck is not at 125 C"
    foreach line {{set num_threads=1} {set rndseed=1} {  alterparam wd = $width} {  reset}} {
        expect {[lsearch -exact [split $deck \n] $line] >= 0} "the deck has no line '$line'"
    }
    expect {[regexp -line {^foreach width (.*)$} $deck -> listed]} "the deck has no loop over the widths"
    set listed [lmap width $listed {expr {$width * 1e6}}]
    expect {[llength $listed] == [llength $widths]} "the deck sweeps [llength $listed] widths, the design gives [llength $widths]"
    foreach have $listed want $widths {
        expect {abs($have - $want) < 1e-9} "the deck sweeps $have um where the design gives $want um"
    }
    expect {[regexp -all -line {^\s*tran\s} $deck] == 1} "the deck has more than one tran line"
}

# clocks, input steering and load as in the trim bench
case arbtrim_sweep_deck_as_trim_bench {
    set design [arbtrim::design::read [project_file designs/si_memory_cell.tcl]]
    set deck [split [arbtrim::sweep::deck $design tt {0.9}] \n]
    set bench [read_text [project_file benches/cell_trim.sp]]
    set lines [regexp -all -inline -line {^(?:vphi1|vphi1a|vphi2|csrc|sin|sdump|vdump|\.model steer_\w+|vout|iload|vload|xload)\s.*$} $bench]
    expect {[llength $lines] == 13} "found [llength $lines] of 13 lines in the trim bench"
    foreach line $lines {
        expect {[lsearch -exact $deck $line] >= 0} "the sweep deck lacks the trim bench's line '$line'"
    }
}
