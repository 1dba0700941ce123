set tolerance_pct 0.005
set tolerance_na 1

proc expect_agreement {signed_off tight} {
    expect {abs($signed_off - $tight) <= $::tolerance_pct} \
        "settling reads $signed_off % at reltol=1e-5 and $tight % at reltol=1e-6, more than $::tolerance_pct % apart"
}

proc expect_droop_agreement {signed_off tight} {
    expect {abs($signed_off - $tight) <= $::tolerance_na} \
        "droop reads $signed_off nA at reltol=1e-5 and $tight nA at reltol=1e-6, more than $::tolerance_na nA apart"
}

# the tight run must be the sign-off bench with nothing changed but the tolerance
proc expect_same_bench {} {
    set signed_off [read_text [project_file signoff/si_memory.toml]]
    set tight [read_text [project_file signoff/tolerance.toml]]
    expect {[regexp -line {^options = "reltol=1e-5"$} $signed_off]} "signoff/si_memory.toml does not set reltol=1e-5"
    expect {[regexp -line {^options = "reltol=1e-6"$} $tight]} "signoff/tolerance.toml does not set reltol=1e-6"
    foreach pattern {
        {^deck = "benches/cell_trim.sp"$}
        {^parasitics = "rc"$}
        {^include = "signoff/si_memory.limits.toml"$}
    } {
        expect {[regexp -line $pattern $tight]} "signoff/tolerance.toml has no line matching $pattern"
    }
}

# one tight run per corner, shared by the cases of the file
proc tight_figures {corner} {
    global tight_runs
    if {![info exists tight_runs]} {
        set tight_runs [dict create]
    }
    if {![dict exists $tight_runs $corner]} {
        if {[catch {
            set folder [run_folder]
            set out [signoff_sim $folder signoff/tolerance.toml cell_trim [list $corner]]
            set result [figures [bench_log $out cell_trim $corner] {settling_pct droop_na}]
        } message]} {
            set result [dict create error $message]
        }
        dict set tight_runs $corner $result
    }
    set result [dict get $tight_runs $corner]
    if {[dict exists $result error]} {
        fail "the tight run at $corner failed: [dict get $result error]"
    }
    return $result
}

proc signed_off_worst {row} {
    expect_same_bench
    set report [report_folder]
    expect_report_current $report {benches/cell_trim.sp cells/si_memory_cell.spice}
    greatest [row_values [read_values [file join $report spec values.csv]] $row]
}

case tolerance_worst_settling_corner {
    lassign [signed_off_worst cell_settling] corner signed_off
    set tight [dict get [tight_figures $corner] settling_pct]
    puts "      $corner: [format %.5f $signed_off] % at reltol=1e-5, [format %.5f $tight] % at reltol=1e-6"
    expect_agreement $signed_off $tight
}

case tolerance_worst_droop_corner {
    lassign [signed_off_worst cell_droop_all] corner signed_off
    set tight [dict get [tight_figures $corner] droop_na]
    puts "      $corner: [format %.3f $signed_off] nA at reltol=1e-5, [format %.3f $tight] nA at reltol=1e-6"
    expect_droop_agreement $signed_off $tight
}

case tolerance_agreement_limits {
    expect_agreement 0.0831 0.0880
    expect_agreement 0.0831 0.0782
    must_fail {expect_agreement 0.0831 0.0882} "more than 0.005 % apart"
    must_fail {expect_agreement 0.0831 0.0780} "more than 0.005 % apart"
    expect_droop_agreement 5.91 6.90
    expect_droop_agreement 5.91 4.92
    must_fail {expect_droop_agreement 5.91 6.92} "more than 1 nA apart"
    must_fail {expect_droop_agreement 5.91 4.90} "more than 1 nA apart"
}

case tolerance_worst_corner_pick {
    expect {[greatest {tt 0.02135 ff_hot 0.0831}] eq {ff_hot 0.0831}} "the later, greater value was not picked"
    expect {[greatest {ff_hot 0.0831 tt 0.02135}] eq {ff_hot 0.0831}} "the earlier, greater value was not picked"
    expect {[greatest {tt 0.05 ff_hot 0.05}] eq {tt 0.05}} "a tie did not go to the first corner"
    must_fail {greatest {}} "no values"
    set values [read_values [case_file report/two_corners.csv]]
    expect {[greatest [row_values $values cell_settling]] eq {ff_hot 0.0831}} "the pick from the table is not ff_hot"
    must_fail {row_values $values cell_droop} "no value of row cell_droop"
}

case tolerance_garbled_report {
    must_fail {read_values [file join [run_folder] values.csv]} "there is no"
    must_fail {read_values [case_file report/wrong_header.csv]} "not the header"
    must_fail {read_values [case_file report/short_line.csv]} "not 5"
    must_fail {read_values [case_file report/garbled_value.csv]} "no number"
    must_fail {expect_report_current [run_folder] {benches/cell_trim.sp}} "no sign-off report"
    must_fail {expect_report_current [file dirname [case_file report/no_json/report.json]] {benches/cell_trim.sp}} "no JSON"
    must_fail {expect_report_current [file dirname [case_file report/no_inputs/report.json]] {benches/cell_trim.sp}} "lists no inputs"
    must_fail {expect_report_current [file dirname [case_file report/stale/report.json]] {benches/cell_trim.sp}} "has changed"
    must_fail {expect_report_current [file dirname [case_file report/stale/report.json]] {cells/si_memory_cell.spice}} "does not list"
    must_fail {signoff_sim [run_folder] signoff/missing.toml cell_trim {tt}} "failed (exit 2)"
    must_fail {bench_log [run_folder] cell_trim tt} "left no log"
}
