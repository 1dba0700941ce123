load_arbtrim

proc cell_design {} {
    arbtrim::design::read [project_file designs/si_memory_cell.tcl]
}

# a case table behind the stamp line that corners writes for the committed design
proc stamped_table {name {stamp ""}} {
    set design [cell_design]
    if {$stamp eq ""} {
        set stamp "# si_memory_cell.tcl crc32 [arbtrim::corners::checksum $design]"
    }
    set folder [run_folder]
    set path [write_deck $folder crossings.csv "$stamp\n[read_text [case_file corners/$name]]"]
    list $design $path
}

proc read_case_table {name} {
    lassign [stamped_table $name] design path
    arbtrim::corners::read_table $design $path
}

# crossings and slopes by corner, in the order given
proc results {pairs} {
    set results [dict create]
    foreach {corner crossing slope} $pairs {
        dict set results $corner [dict create corner $corner crossing $crossing slope $slope below 0.9 above 1.05]
    }
    return $results
}

# corner table

case corners_table_reads {
    set table [read_case_table good.csv]
    expect {[dict keys $table] eq [dict keys [dict get [cell_design] corners]]} "the table reads corners [dict keys $table]"
    expect {[dict get $table ff_cold_high slope] == -1200.7} "the slope at ff_cold_high reads [dict get $table ff_cold_high slope]"
}

case corners_table_missing_line {
    must_fail {read_case_table missing_line.csv} "no line for corner ss_hot_low"
}

case corners_table_garbled_line {
    must_fail {read_case_table garbled_line.csv} "line 9 cannot be parsed"
}

case corners_table_nan {
    must_fail {read_case_table nan_slope.csv} "line 5 cannot be parsed"
}

case corners_table_other_design {
    lassign [stamped_table good.csv "# si_memory_cell.tcl crc32 00000000"] design path
    must_fail {arbtrim::corners::read_table $design $path} "made from another design file"
}

case corners_table_missing_file {
    set folder [run_folder]
    must_fail {arbtrim::corners::read_table [cell_design] [file join $folder crossings.csv]} "no corner table, run corners first"
}

case corners_table_subset {
    lassign [stamped_table missing_line.csv] design path
    set table [arbtrim::corners::read_table $design $path {ff_cold_high tt}]
    expect {[dict keys $table] eq {ff_cold_high tt}} "the subset reads corners [dict keys $table]"
}

# extremes, where a tie keeps the corner listed first

case corners_least_first {
    set picks [arbtrim::corners::extremes [results {a 0.90 -500 b 0.95 -600 c 0.99 -700}]]
    expect {[dict get $picks least] eq "a" && [dict get $picks greatest] eq "c"} "picks $picks"
}

case corners_least_last {
    set picks [arbtrim::corners::extremes [results {a 0.99 -700 b 0.95 -600 c 0.90 -500}]]
    expect {[dict get $picks least] eq "c" && [dict get $picks greatest] eq "a"} "picks $picks"
}

case corners_steepest_first {
    set picks [arbtrim::corners::extremes [results {a 0.90 -1200 b 0.95 -600 c 0.99 -700}]]
    expect {[dict get $picks steepest] eq "a"} "picks $picks"
}

case corners_steepest_last {
    set picks [arbtrim::corners::extremes [results {a 0.90 -700 b 0.95 -600 c 0.99 -1200}]]
    expect {[dict get $picks steepest] eq "c"} "picks $picks"
}

# the steepest slope is the greatest by magnitude, whatever its sign
case corners_steepest_rising {
    set picks [arbtrim::corners::extremes [results {a 0.90 -700 b 0.95 900 c 0.99 -800}]]
    expect {[dict get $picks steepest] eq "b"} "picks $picks"
}

case corners_ties_keep_first {
    set picks [arbtrim::corners::extremes [results {a 0.95 -700 b 0.90 -800 c 0.90 -800 d 0.99 -600 e 0.99 -600}]]
    expect {[dict get $picks least] eq "b" && [dict get $picks greatest] eq "d" && [dict get $picks steepest] eq "b"} "picks $picks"
}

# corners and bank run through a stand-in for ngspice that crosses at 0.93 um full swing with
# -800 nA/um and at 1.86 um on the rail with -400 nA/um, and finds no crossing at ss_cold

proc by_corner {folder step corners {design ""}} {
    if {$design eq ""} {
        set design [project_file designs/si_memory_cell.tcl]
    }
    set path "[file dirname [case_file stand_in/by_corner/ngspice]]:$::env(PATH)"
    run_arbtrim $folder [list $step $design -j 2 -corner [join $corners ,]] $path
}

case corners_and_bank_by_hand {
    set folder [run_folder]
    set result [by_corner $folder corners {tt ff_cold}]
    expect {[dict get $result status] == 0} "corners failed:\n[dict get $result stderr]"
    set result [by_corner $folder bank {tt ff_cold}]
    expect {[dict get $result status] == 0} "bank failed:\n[dict get $result stderr]"
    set output [dict get $result stdout]

    # fixed dummy floor(0.93 / 0.15) - 2 = 4 units, codes (0.93 - 0.6) / 0.15 * 2 = 4.4, step 0.15 * 400 = 60 nA
    expect {[regexp -line {^bank: fixed dummy 4 units, 0.6000 um, driven full swing$} $output]} "the fixed dummy line is missing:\n$output"
    expect {[regexp -line {^bank: unit 0.1500 um, step 60.0 nA at tt$} $output]} "the step line is missing:\n$output"
    expect {[regexp -line {^tt +0.9300 +-800.0 +-400.0 +2.000 +4.40 +8.40 +60.0$} $output]} "the row of tt is missing:\n$output"
}

case corners_no_crossing_fails {
    set folder [run_folder]
    set result [by_corner $folder corners {tt ss_cold}]
    expect {[dict get $result status] == 1} "corners ended with status [dict get $result status]"
    expect {[string match "*corners ss_cold in runs/si_memory_cell/corners/ss_cold.new: no sign change*" [dict get $result stderr]]} \
        "the message reads: [dict get $result stderr]"
    set table [read_text [file join $folder runs si_memory_cell corners crossings.csv]]
    expect {[regexp -line {^ss_cold,none,none,none,none$} $table]} "the table has no empty row for ss_cold:\n$table"
    expect {[file isdirectory [file join $folder runs si_memory_cell corners tt]]} "the run at tt was not moved into place"

    set result [by_corner $folder bank {tt ss_cold}]
    expect {[dict get $result status] == 1} "bank ended with status [dict get $result status]"
    expect {[string match "*corner ss_cold has no crossing*" [dict get $result stderr]]} "the message reads: [dict get $result stderr]"
}

case bank_refuses_a_table_of_another_design {
    set folder [run_folder]
    set design [design_variant $folder {{temp 27 vdd 1.2} {temp 27 vdd 1.2}}]
    set result [by_corner $folder corners {tt} $design]
    expect {[dict get $result status] == 0} "corners failed:\n[dict get $result stderr]"
    design_variant $folder {{temp 27 vdd 1.2} {temp 28 vdd 1.2}}
    set result [by_corner $folder bank {tt} $design]
    expect {[dict get $result status] == 1} "bank ended with status [dict get $result status]"
    expect {[string match "*made from another design file*run corners again*" [dict get $result stderr]]} "the message reads: [dict get $result stderr]"
}
