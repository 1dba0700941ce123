load_arbtrim

proc line_value {text pattern what} {
    if {![regexp -line $pattern $text -> value]} {
        fail "all does not print $what:\n$text"
    }
    return $value
}

case arbtrim_all_at_tt {
    set folder [run_folder]
    set result [run_arbtrim $folder [list all [project_file designs/si_memory_cell.tcl] -j 2]]
    expect {[dict get $result status] == 0} "all failed:\n[dict get $result stderr]"
    set output [dict get $result stdout]
    foreach step {estimate sweep} {
        line_value $output "^($step tt: run 1 of 1) finished" "the progress line of $step"
    }
    set estimate [line_value $output {^estimate tt: dummy width ([0-9.]+) um} "the estimate"]
    set crossing [line_value $output {^sweep tt: crossing at ([0-9.]+) um} "the crossing"]
    set summary [line_value $output {^all tt: (estimate [0-9.]+ um, swept crossing [0-9.]+ um)$} "the summary"]
    expect {$summary eq "estimate $estimate um, swept crossing $crossing um"} "the summary reads '$summary'"
    foreach name {table.csv table.txt} {
        expect {[file isfile [file join $folder runs si_memory_cell sweep tt $name]]} "the sweep wrote no $name"
    }
    set lines [split [string trim [read_text [file join $folder runs si_memory_cell sweep tt table.csv]]] \n]
    expect {[lindex $lines 0] eq "width_um,input_ua,error_na" && [llength $lines] == 37} "table.csv holds [llength $lines] lines"
}
