load_arbtrim

proc line_value {text pattern what} {
    if {![regexp -line $pattern $text -> value]} {
        fail "all does not print $what:\n$text"
    }
    return $value
}

# two corners keep the case short, and ff_cold_high has the steepest rail slope of the thirteen
case arbtrim_all_at_two_corners {
    set folder [run_folder]
    set result [run_arbtrim $folder [list all [project_file designs/si_memory_cell.tcl] -j 2 -corner tt,ff_cold_high]]
    expect {[dict get $result status] == 0} "all failed:\n[dict get $result stderr]"
    set output [dict get $result stdout]
    foreach step {estimate corners bank} {
        foreach corner {tt ff_cold_high} {
            line_value $output "^($step $corner: run \\d of 2) finished" "the progress line of $step at $corner"
        }
    }
    foreach corner {tt ff_cold_high} {
        set crossing [line_value $output "^$corner +mos_\\S+ +cap_\\S+ +\\S+ +\\S+ +(\[0-9.\]+) +-?\[0-9.\]+\$" "the crossing at $corner"]
        expect {$crossing > 0.5 && $crossing < 1.5} "the crossing at $corner reads $crossing um"
        foreach name {table.csv table.txt sweep.sp cell.spice} {
            expect {[file isfile [file join $folder runs si_memory_cell corners $corner $name]]} "corners wrote no $name at $corner"
            expect {[file isfile [file join $folder runs si_memory_cell bank $corner $name]]} "bank wrote no $name at $corner"
        }
    }
    set least [line_value $output {^corners: least crossing ([0-9.]+) um at (?:tt|ff_cold_high)$} "the least crossing"]
    set step [line_value $output {^bank: unit 0.1500 um, step ([0-9.]+) nA at ff_cold_high$} "the step"]
    set crossings [split [string trim [read_text [file join $folder runs si_memory_cell corners crossings.csv]]] \n]
    expect {[llength $crossings] == 4} "crossings.csv holds [llength $crossings] lines"
    set bank [split [string trim [read_text [file join $folder runs si_memory_cell bank bank.csv]]] \n]
    expect {[llength $bank] == 4} "bank.csv holds [llength $bank] lines"
    foreach corner {tt ff_cold_high} {
        line_value $output "^(check $corner: run \\d of 2) finished" "the progress line of check at $corner"
        set best [line_value $output "^$corner +(\\d+) +-?\[0-9.\]+ +\[0-9.\]+ +\[0-9.\]+ +\\d+-\\d+ +\[0-9.\]+ +\\d\$" "the best code at $corner"]
        expect {$best >= 2 && $best <= 13} "the best code at $corner is $best"
        foreach name {check.sp cell.spice run.log} {
            expect {[file isfile [file join $folder runs si_memory_cell check $corner $name]]} "check wrote no $name at $corner"
        }
    }
    set offsets [split [string trim [read_text [file join $folder runs si_memory_cell check offsets.csv]]] \n]
    expect {[llength $offsets] == 18} "offsets.csv holds [llength $offsets] lines"
    line_value $output {^(check: monotone, best code within half a step and clear of the ends at every corner)$} "that check passed"
    line_value $output {^(emit is not written yet), so check runs on the netlist typed out from the design file$} "that emit is not written"
    set last [lindex [split [string trim $output] \n] end]
    expect {[string match "check: *" $last]} "all ends with '$last' rather than the check"
}
