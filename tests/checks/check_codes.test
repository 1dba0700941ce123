load_arbtrim
source [project_file doc/reports/sizing_report.tcl]

set check_corners {tt ff_cold_high}
set all_codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

# the two decks agreed within 1.3 nA at every code on commit f63a265, and a swapped sign or a
# factor of 2 moves the offsets at the ends by 150 nA or more
set offset_tolerance_na 2.0

# cell_codes through signoff sim on the extracted cell, then check on the netlist that signoff sim used
proc check_and_codes {} {
    global check_runs
    if {![info exists check_runs]} {
        if {[catch {
            set folder [run_folder]
            set out [signoff_sim $folder signoff/characterise.toml cell_codes $::check_corners]
            set netlist [file join $out netlists si_memory_cell.spice]
            if {![file isfile $netlist]} {
                error "signoff sim left no netlist at $netlist"
            }
            set result [run_arbtrim $folder [list check [project_file designs/si_memory_cell.tcl] -netlist $netlist \
                -j [llength $::check_corners] -corner [join $::check_corners ,]]]
            set codes [dict create]
            set names [lmap code $::all_codes {format offset_na_code%d $code}]
            lappend names step_largest_na step_mean_na bank_weight
            foreach corner $::check_corners {
                dict set codes $corner [figures [bench_log $out cell_codes $corner] $names]
            }
            set check_runs [dict create result $result codes $codes folder $folder]
        } message]} {
            set check_runs [dict create error $message]
        }
    }
    if {[dict exists $check_runs error]} {
        fail [dict get $check_runs error]
    }
    return $check_runs
}

proc check_table {} {
    set runs [check_and_codes]
    set result [dict get $runs result]
    if {[dict get $result status] != 0} {
        fail "check on the extracted netlist failed (exit [dict get $result status]):\n[dict get $result stderr]"
    }
    set folder [file join [dict get $runs folder] runs si_memory_cell check]
    set offsets [sizing::read_offsets [file join $folder offsets.csv] $::check_corners]
    set summary [sizing::read_check [file join $folder check.csv] $::check_corners]
    list [dict get $offsets offsets] [dict get $summary rows]
}

proc expect_offsets_agree {corner} {
    lassign [check_table] offsets summary
    set codes [dict get [check_and_codes] codes $corner]
    set misses {}
    set largest 0.0
    foreach code $::all_codes {
        set ours [lindex [dict get $offsets $corner] $code]
        set theirs [dict get $codes offset_na_code$code]
        set largest [expr {max($largest, abs($ours - $theirs))}]
        if {abs($ours - $theirs) > $::offset_tolerance_na} {
            lappend misses "code $code at $corner: check $ours nA, cell_codes $theirs nA"
        }
    }
    puts [format "      largest difference at %s: %.3f nA" $corner $largest]
    expect {![llength $misses]} "more than $::offset_tolerance_na nA apart:\n[join $misses \n]"
}

# the step and weight are worked from offsets 2 nA apart at most, so they may differ by the
# difference of two offsets, and the weight by that over the mean step
proc expect_figures_agree {corner} {
    lassign [check_table] offsets summary
    set codes [dict get [check_and_codes] codes $corner]
    set row [dict get $summary $corner]
    set step_allowed [expr {2 * $::offset_tolerance_na}]
    set weight_allowed [expr {$step_allowed / [dict get $codes step_mean_na]}]
    expect {abs([dict get $row largest_step_na] - [dict get $codes step_largest_na]) <= $step_allowed} \
        "the largest step at $corner reads [dict get $row largest_step_na] nA in check and [dict get $codes step_largest_na] nA in cell_codes"
    expect {abs([dict get $row mean_step_na] - [dict get $codes step_mean_na]) <= $step_allowed / 15.0} \
        "the mean step at $corner reads [dict get $row mean_step_na] nA in check and [dict get $codes step_mean_na] nA in cell_codes"
    expect {abs([dict get $row bank_weight_steps] - [dict get $codes bank_weight]) <= $weight_allowed} \
        "the bank weight at $corner reads [dict get $row bank_weight_steps] steps in check and [dict get $codes bank_weight] in cell_codes"
}

case check_extracted_tt {
    lassign [check_table] offsets summary
    set best [dict get $summary tt best_code]
    set codes [dict get [check_and_codes] codes tt]
    set nearest [nearest_code [lmap code $::all_codes {dict get $codes offset_na_code$code}]]
    expect {$best == $nearest} "check picks code $best at tt on the extracted cell, cell_codes lies nearest zero at code $nearest"
    expect {$best >= 2 && $best <= 13} "the best code at tt is $best"
}

case check_against_codes_tt {
    expect_offsets_agree tt
}

case check_against_codes_ff_cold_high {
    expect_offsets_agree ff_cold_high
}

case check_figures_against_codes_tt {
    expect_figures_agree tt
}

case check_figures_against_codes_ff_cold_high {
    expect_figures_agree ff_cold_high
}
