load_arbtrim

set bank_tolerance 0.10

# arbtrim's bank and the code sweep on the schematic, once for the cases of the file
proc bank_and_codes {} {
    global bank_runs
    if {![info exists bank_runs]} {
        if {[catch {
            set folder [run_folder]
            set corners {tt ff_cold_high}
            foreach step {corners bank} {
                set result [run_arbtrim $folder [list $step [project_file designs/si_memory_cell.tcl] -j 2 -corner [join $corners ,]]]
                if {[dict get $result status] != 0} {
                    error "arbtrim $step failed:\n[dict get $result stderr]"
                }
            }
            set bank [dict create]
            set lines [split [string trim [read_text [file join $folder runs si_memory_cell bank bank.csv]]] \n]
            foreach line [lrange $lines 2 end] {
                set fields [split $line ,]
                dict set bank [lindex $fields 0] [dict create drawn_code [lindex $fields 6] step_na [lindex $fields 7]]
            }
            set out [signoff_sim $folder signoff/characterise.toml cell_codes $corners --schematic]
            set codes [dict create]
            foreach corner $corners {
                dict set codes $corner [figures [bench_log $out cell_codes $corner] {step_mean_na code0_steps}]
            }
            set bank_runs [dict create bank $bank codes $codes]
        } message]} {
            set bank_runs [dict create error $message]
        }
    }
    if {[dict exists $bank_runs error]} {
        fail [dict get $bank_runs error]
    }
    return $bank_runs
}

proc expect_step_agreement {corner} {
    set runs [bank_and_codes]
    set step [dict get $runs bank $corner step_na]
    set mean [dict get $runs codes $corner step_mean_na]
    expect {abs($step - $mean) <= $::bank_tolerance * $mean} \
        "bank steps $step nA at $corner, the code sweep on the schematic [format %.1f $mean] nA, more than [expr {$::bank_tolerance * 100}]% apart"
}

case bank_step_against_codes_tt {
    expect_step_agreement tt
}

case bank_step_against_codes_ff_cold_high {
    expect_step_agreement ff_cold_high
}
