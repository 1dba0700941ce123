load_arbtrim
source [project_file doc/reports/sizing_report.tcl]

case sizing_csv_reads {
    set rows [sizing::read_csv [case_file sizing/good.csv] {corner a b}]
    expect {[dict keys $rows] eq {tt ff} && [dict get $rows ff b] == 4.0} "the rows read as $rows"
}

case sizing_csv_short_line {
    must_fail {sizing::read_csv [case_file sizing/short_line.csv] {corner a b}} "line 3 cannot be parsed"
}

case sizing_csv_other_header {
    must_fail {sizing::read_csv [case_file sizing/other_header.csv] {corner a b}} "the header is not corner,a,b"
}

case sizing_csv_missing {
    must_fail {sizing::read_csv [file join [run_folder] none.csv] {corner a b}} "cannot read"
}

proc sizing_case {path} {
    file join $::root tests cases sizing $path
}

# the drawn bank of the design file, 2 fixed units of 0.15 um
set drawn_design {bank {unit_w 0.15 fixed_units 2} corners {tt {models mos_tt} ff {models mos_ff}}}

# sweep tables

case sizing_sweeps_read {
    set sweeps [sizing::read_sweeps [sizing_case sweeps/good] {tt ff}]
    expect {[dict keys $sweeps] eq {tt ff}} "the corners read as [dict keys $sweeps]"
    set points [dict get $sweeps ff]
    expect {[llength $points] == 6 && [lindex $points 0] eq {0.30 816.0} && [lindex $points end] eq {1.80 -984.0}} \
        "the zero-input points at ff read as $points"
}

case sizing_sweeps_missing_file {
    must_fail {sizing::read_sweeps [sizing_case sweeps/missing_file] {tt ff}} "cannot read"
}

case sizing_sweeps_garbled_line {
    must_fail {sizing::read_sweeps [sizing_case sweeps/garbled] {tt ff}} "line 9 cannot be parsed: 0.90,0.0,-96.x"
}

case sizing_sweeps_missing_corner {
    must_fail {sizing::read_sweeps [sizing_case sweeps/missing_corner] {tt ff}} "no sweep of corner ff"
}

case sizing_sweeps_one_width {
    must_fail {sizing::read_sweeps [sizing_case sweeps/one_width] {tt}} "1 widths at zero input"
}

# bank.csv

case sizing_bank_read {
    set bank [sizing::read_bank [sizing_case bank/good.csv] {tt ff}]
    expect {[dict get $bank fixed_units] == 4} "the fixed units read as [dict get $bank fixed_units]"
    expect {[dict keys [dict get $bank rows]] eq {tt ff} && [dict get $bank rows ff ratio] == 1.6} "the rows read as [dict get $bank rows]"
}

case sizing_bank_missing_file {
    must_fail {sizing::read_bank [sizing_case bank/none.csv] {tt ff}} "cannot read"
}

case sizing_bank_garbled_line {
    must_fail {sizing::read_bank [sizing_case bank/garbled.csv] {tt ff}} "ratio at ff reads '1.6o000', which is no number"
}

case sizing_bank_missing_corner {
    must_fail {sizing::read_bank [sizing_case bank/missing_corner.csv] {tt ff}} "no row for corner ff"
}

case sizing_bank_no_fixed_units {
    must_fail {sizing::read_bank [sizing_case bank/no_fixed_units.csv] {tt ff}} "does not give the fixed dummy's units"
}

# offsets.csv

case sizing_offsets_read {
    set offsets [sizing::read_offsets [sizing_case offsets/good.csv] {tt ff}]
    expect {[dict get $offsets source] eq "build/extracted/si_memory_cell.spice crc32 0badcafe"} "the netlist reads as [dict get $offsets source]"
    set ff [dict get $offsets offsets ff]
    expect {[llength $ff] == 16 && [lindex $ff 0] == 540.0 && [lindex $ff 15] == -960.0} "the offsets at ff read as $ff"
}

case sizing_offsets_missing_file {
    must_fail {sizing::read_offsets [sizing_case offsets/none.csv] {tt ff}} "cannot read"
}

case sizing_offsets_garbled_line {
    must_fail {sizing::read_offsets [sizing_case offsets/garbled.csv] {tt ff}} "line 10 cannot be parsed as code 7"
}

case sizing_offsets_missing_corner {
    must_fail {sizing::read_offsets [sizing_case offsets/missing_corner.csv] {tt ff}} "no column for corner ff"
}

case sizing_offsets_missing_code {
    must_fail {sizing::read_offsets [sizing_case offsets/missing_code.csv] {tt ff}} "15 rows of codes, expected 16"
}

case sizing_offsets_no_netlist {
    must_fail {sizing::read_offsets [sizing_case offsets/no_netlist.csv] {tt ff}} "does not name the netlist"
}

# check.csv

case sizing_check_read {
    set check [sizing::read_check [sizing_case check/good.csv] {tt ff}]
    expect {[dict get $check rows ff largest_step_na] == 125.5 && [dict get $check rows tt best_code] == 6} "the rows read as [dict get $check rows]"
}

case sizing_check_garbled_line {
    must_fail {sizing::read_check [sizing_case check/garbled.csv] {tt ff}} "line 4 cannot be parsed"
}

case sizing_check_missing_corner {
    must_fail {sizing::read_check [sizing_case check/missing_corner.csv] {tt ff}} "no row for corner tt"
}

case sizing_check_code_past_the_bank {
    must_fail {sizing::read_check [sizing_case check/bad_code.csv] {tt ff}} "best_code at tt reads 16"
}

# the best codes named by the code that fewer corners share, in either order of the corners
case sizing_check_summary {
    set rows [dict create]
    foreach {corner best step weight} {a 5 60.0 0.05 b 4 125.5 0.02 c 5 70.0 0.09 d 5 50.0 0.01} {
        dict set rows $corner [dict create best_code $best largest_step_na $step largest_step_code 7 bank_weight_steps $weight bank_weight_bit 3]
    }
    set text [sizing::check_summary [dict create rows $rows]]
    expect {[string match "The best code is 4 at b and 5 at the other 3 corners. The largest step is 125.5 nA between codes 7 and 8 at b, *at c, 0.090 mean steps on bit 3." $text]} $text
    set reversed [dict create]
    foreach corner [lreverse [dict keys $rows]] {
        dict set reversed $corner [dict get $rows $corner]
    }
    set text [sizing::check_summary [dict create rows $reversed]]
    expect {[string match "The best code is 4 at b and 5 at the other 3 corners. The largest step is 125.5 nA * at b, *at c,*" $text]} $text
    dict set rows b best_code 5
    set text [sizing::check_summary [dict create rows $rows]]
    expect {[string match "The best code is 5 at every corner.*" $text]} $text
}

# code marks, worked by hand: code 6 at a ratio of 2 stands for 0.30 + 6 * 0.15 / 2 = 0.75 um,
# halfway between 0.6 and 0.9 um, where tt reads 272 and 32 nA
case sizing_code_marks {
    set sweeps [sizing::read_sweeps [sizing_case sweeps/good] {tt ff}]
    set bank [sizing::read_bank [sizing_case bank/good.csv] {tt ff}]
    set marks [sizing::code_marks $::drawn_design $sweeps $bank]
    lassign [lindex [dict get $marks tt] 6] code width error
    expect {$code == 6 && abs($width - 0.75) < 1e-9 && abs($error - 152.0) < 1e-6} "code 6 at tt reads $width um and $error nA"
    lassign [lindex [dict get $marks tt] 0] code width error
    expect {abs($width - 0.3) < 1e-9 && abs($error - 512.0) < 1e-6} "code 0 at tt reads $width um and $error nA"
    expect {[llength [dict get $marks ff]] == 16} "ff has [llength [dict get $marks ff]] marks"
}

# code 15 at a ratio of 2 stands for 1.425 um and code 0 for 0.3 um
case sizing_code_marks_sweep_ends {
    set bank [dict create rows {tt {ratio 2.0}}]
    sizing::code_marks $::drawn_design {tt {{0.3 300.0} {1.4251 -400.0}}} $bank
    must_fail {sizing::code_marks $::drawn_design {tt {{0.3 300.0} {1.4249 -400.0}}} $bank} "code 15 at tt stands for 1.4250 um, outside"
    must_fail {sizing::code_marks $::drawn_design {tt {{0.3001 300.0} {1.5 -400.0}}} $bank} "code 0 at tt stands for 0.3000 um, outside"
    must_fail {sizing::code_marks $::drawn_design {tt {{0.3 300.0} {1.5 -400.0}}} [dict create rows {ff {ratio 2.0}}]} "no row for corner tt"
}

# plots

proc png_head {path} {
    set handle [open $path rb]
    set head [read $handle 8]
    close $handle
    return $head
}

case sizing_plot_codes {
    set folder [run_folder]
    set offsets [sizing::read_offsets [sizing_case offsets/good.csv] {tt ff}]
    set styles [sizing::styles $::drawn_design {tt ff}]
    set png [sizing::plot_codes $folder [dict get $offsets offsets] $styles "case data" [file join $folder codes.png]]
    expect {[png_head $png] eq "\x89PNG\r\n\x1a\n"} "$png does not start with the PNG signature"
    expect {[file isfile [file join $folder codes.gp]] && [file isfile [file join $folder codes.dat]]} "the script or its data is missing"
}

case sizing_plot_sweep {
    set folder [run_folder]
    set sweeps [sizing::read_sweeps [sizing_case sweeps/good] {tt ff}]
    set bank [sizing::read_bank [sizing_case bank/good.csv] {tt ff}]
    set marks [sizing::code_marks $::drawn_design $sweeps $bank]
    set png [sizing::plot_sweep $folder $sweeps $marks [sizing::styles $::drawn_design {tt ff}] "case data" [file join $folder sweep.png]]
    expect {[png_head $png] eq "\x89PNG\r\n\x1a\n"} "$png does not start with the PNG signature"
}

case sizing_plot_without_gnuplot {
    set folder [run_folder]
    set offsets [sizing::read_offsets [sizing_case offsets/good.csv] {tt ff}]
    set styles [sizing::styles $::drawn_design {tt ff}]
    set saved $::env(PATH)
    set ::env(PATH) $folder
    try {
        must_fail {sizing::plot_codes $folder [dict get $offsets offsets] $styles "case data" [file join $folder codes.png]} "gnuplot is not on PATH"
    } finally {
        set ::env(PATH) $saved
    }
    expect {![file exists [file join $folder codes.png]]} "a PNG was written without gnuplot"
}

case sizing_gnuplot_fails {
    set folder [run_folder]
    set script [write_deck $folder bad.gp "set terminal pngcairo\nset output \"[file join $folder bad.png]\"\nplot nosuchthing\n"]
    must_fail {sizing::run_gnuplot $script [file join $folder bad.png]} "gnuplot failed on"
    set script [write_deck $folder quiet.gp "print 1\n"]
    must_fail {sizing::run_gnuplot $script [file join $folder quiet.png]} "wrote no"
    set script [write_deck $folder dumb.gp "set terminal dumb\nset output \"[file join $folder dumb.png]\"\nplot x\n"]
    must_fail {sizing::run_gnuplot $script [file join $folder dumb.png]} "does not start with the PNG signature"
}

case sizing_code_shift {
    set typed {rows {a {best_code 8} b {best_code 8}}}
    set text [sizing::code_shift $typed {rows {a {best_code 5} b {best_code 6}}}]
    expect {[string match "*moves by -3 to -2 codes." $text]} $text
    set text [sizing::code_shift $typed {rows {a {best_code 6} b {best_code 5}}}]
    expect {[string match "*moves by -3 to -2 codes." $text]} $text
    set text [sizing::code_shift $typed {rows {a {best_code 5} b {best_code 5}}}]
    expect {[string match "*moves by -3 codes at every corner." $text]} $text
    set text [sizing::code_shift $typed {rows {a {best_code 7} b {best_code 7}}}]
    expect {[string match "*moves by -1 code at every corner." $text]} $text
    set text [sizing::code_shift $typed $typed]
    expect {[string match "The best code is the same *" $text]} $text
}
