set cell_trim_names {
    offset_na gain_error_pct settling_pct settling_rise_pct settling_fall_pct
    droop_na opening_na supply_ua code iin_min_v iin_max_v
}

# every corner's log prints an offset of -40 nA, and the table lists cell_offset 0.039 nA
# either side of it at tt and tt_cold, 0.041 nA either side at tt_hot and ff_hot, and +40 nA
# at ff_cold
proc tie_report {corners {log tie/cell_trim.out} {table tie/values.csv}} {
    set report [file join [run_folder] report]
    file mkdir [file join $report spec]
    if {$table ne ""} {
        file copy [case_file report/$table] [file join $report spec values.csv]
    }
    foreach corner $corners {
        set folder [file join $report spec cell_trim $corner]
        file mkdir $folder
        file copy [case_file report/$log] [file join $folder run.log]
    }
    return $report
}

case report_tie_inside {
    set report [tie_report {tt tt_cold}]
    foreach corner {tt tt_cold} {
        set figures [signed_off_figures $report $corner $::cell_trim_names]
        expect {[dict get $figures offset_na] == -40.0} \
            "the tie at $corner returns an offset of [dict get $figures offset_na] nA, not the logged -40 nA"
    }
}

case report_tie_past {
    set report [tie_report {tt_hot ff_hot ff_cold}]
    must_fail {signed_off_figures $report tt_hot $::cell_trim_names} \
        "the report lists -39.959 nA at tt_hot, and its cell_trim log printed -4.000000e+01 nA"
    must_fail {signed_off_figures $report ff_hot $::cell_trim_names} \
        "the report lists -40.041 nA at ff_hot, and its cell_trim log printed -4.000000e+01 nA"
    must_fail {signed_off_figures $report ff_cold $::cell_trim_names} \
        "the report lists 40 nA at ff_cold, and its cell_trim log printed -4.000000e+01 nA"
}

case report_tie_missing_or_garbled {
    set report [tie_report {ss_hot}]
    must_fail {signed_off_figures $report ss_hot $::cell_trim_names} "the report's table has no cell_offset at ss_hot"
    must_fail {signed_off_figures $report tt $::cell_trim_names} "cell_trim left no log at tt"

    set report [tie_report {tt} tie/cell_trim_garbled.out]
    must_fail {signed_off_figures $report tt $::cell_trim_names} "offset_na is printed as '-4.0O0000e+01'"

    set report [tie_report {tt} tie/cell_trim.out ""]
    must_fail {signed_off_figures $report tt $::cell_trim_names} "there is no"

    set report [tie_report {tt} tie/cell_trim.out short_line.csv]
    must_fail {signed_off_figures $report tt $::cell_trim_names} "has 4 fields, not 5"
}
