load_arbtrim

proc cell_design {} {
    arbtrim::design::read [project_file designs/si_memory_cell.tcl]
}

proc judged {offsets} {
    arbtrim::check::judge $offsets here
}

proc case_table {name} {
    read_table [case_file check/$name]
}

# offsets in nA from code 0 and the fifteen steps after it
proc from_steps {first steps} {
    set offsets [list $first]
    foreach step $steps {
        lappend offsets [expr {[lindex $offsets end] + $step}]
    }
    return $offsets
}

# a bank whose four bits move the offset by the given steps in nA, each the same at every code
proc bank_table {first steps} {
    set offsets {}
    for {set code 0} {$code < 16} {incr code} {
        set value $first
        for {set bit 0} {$bit < 4} {incr bit} {
            if {$code & (1 << $bit)} {
                set value [expr {$value + [lindex $steps $bit]}]
            }
        }
        lappend offsets $value
    }
    return $offsets
}

proc swapped {offsets first second} {
    set value [lindex $offsets $first]
    lset offsets $first [lindex $offsets $second]
    lset offsets $second $value
    return $offsets
}

proc expect_best {offsets best direction} {
    set judged [judged $offsets]
    expect {[dict get $judged best] == $best} "the best code reads [dict get $judged best], not $best, for $offsets"
    expect {[dict get $judged direction] == $direction} "the direction reads [dict get $judged direction], not $direction, for $offsets"
    expect {![llength [dict get $judged problems]]} "the table fails: [dict get $judged problems]"
}

proc expect_problem {offsets words} {
    set problems [dict get [judged $offsets] problems]
    expect {[string first $words $problems] >= 0} "expected a problem saying '$words', got: $problems"
}

# search direction

case check_falling_between_codes {
    expect_best [offsets_through 6.3 -80] 6 -1
}

case check_rising_between_codes {
    expect_best [offsets_through 9.6 70] 10 1
}

case check_falling_about_midpoint {
    expect_best [offsets_through 6.499 -80] 6 -1
    expect_best [offsets_through 6.501 -80] 7 -1
}

case check_rising_about_midpoint {
    expect_best [offsets_through 6.499 80] 6 1
    expect_best [offsets_through 6.501 80] 7 1
}

# monotone bank

case check_code_out_of_order {
    set problems [dict get [judged [swapped [offsets_through 7.3 -60] 9 10]] problems]
    expect {[llength $problems] == 1} "expected one problem, got: $problems"
    expect {[string match "here: the offset is not monotone in the code, -162.00 nA at code 9 and -102.00 nA at code 10" [lindex $problems 0]]} \
        "the problem reads: $problems"
}

case check_code_out_of_order_rising {
    expect_problem [swapped [offsets_through 7.3 60] 3 4] "-198.00 nA at code 3 and -258.00 nA at code 4"
}

case check_flat_pair {
    set offsets [offsets_through 7.3 -60]
    lset offsets 12 [lindex $offsets 11]
    expect_problem $offsets "-222.00 nA at code 11 and -222.00 nA at code 12"
}

case check_ends_equal {
    set offsets [offsets_through 7.3 -60]
    lset offsets 15 [lindex $offsets 0]
    must_fail {judged $offsets} "here: codes 0 and 15 both hold 438.00 nA, so the bank moves nothing"
}

case check_fifteen_offsets {
    must_fail {judged [lrange [offsets_through 7.3 -60] 0 end-1]} "15 offsets, expected 16"
}

case check_offset_nan {
    set offsets [offsets_through 7.3 -60]
    lset offsets 4 nan
    must_fail {judged $offsets} "offset 'nan' is not a number"
}

# best code clear of the ends

case check_best_at_0 {
    expect_problem [offsets_through 0.2 -80] "the best code is 0, and codes 0, 1, 14, 15 leave no room"
}

case check_best_at_1 {
    expect_problem [offsets_through 1.2 -80] "the best code is 1, and codes 0, 1, 14, 15 leave no room"
}

case check_best_at_2 {
    expect_best [offsets_through 2.2 -80] 2 -1
}

case check_best_at_13 {
    expect_best [offsets_through 12.8 -80] 13 -1
}

case check_best_at_14 {
    expect_problem [offsets_through 13.8 -80] "the best code is 14, and codes 0, 1, 14, 15 leave no room"
}

case check_best_at_15 {
    expect_problem [offsets_through 14.8 -80] "the best code is 15, and codes 0, 1, 14, 15 leave no room"
}

# residual against half the mean step of 80 nA

case check_half_step_inside {
    expect_best [case_table half_step_inside.tbl] 7 -1
}

case check_half_step_outside {
    set judged [judged [case_table half_step_outside.tbl]]
    expect {[dict get $judged best] == 7} "the best code reads [dict get $judged best]"
    expect {[dict get $judged problems] eq [list "here: the best code 7 leaves 40.08 nA, more than half the mean step of 80.00 nA"]} \
        "the problems read: [dict get $judged problems]"
}

# best code, the lower on a tie

case check_best_nearer_first {
    set offsets [offsets_through 6.5 -80]
    lset offsets 6 10.0
    lset offsets 7 -10.001
    expect_best $offsets 6 -1
}

case check_best_nearer_last {
    set offsets [offsets_through 6.5 -80]
    lset offsets 6 10.001
    lset offsets 7 -10.0
    expect_best $offsets 7 -1
}

case check_best_tie_keeps_lower {
    set offsets [offsets_through 6.5 -80]
    lset offsets 6 10.0
    lset offsets 7 -10.0
    expect_best $offsets 6 -1
}

# largest step, the lower code on a tie

proc expect_largest {steps code size} {
    set judged [judged [from_steps 620 $steps]]
    expect {[dict get $judged largest_code] == $code && [dict get $judged largest_step] == $size} \
        "the largest step reads [dict get $judged largest_step] nA at code [dict get $judged largest_code], not $size nA at code $code"
}

case check_largest_step_first {
    expect_largest {-80 -80 -80 -101 -80 -80 -80 -80 -80 -80 -100 -80 -80 -80 -80} 3 101
}

case check_largest_step_last {
    expect_largest {-80 -80 -80 -100 -80 -80 -80 -80 -80 -80 -101 -80 -80 -80 -80} 10 101
}

case check_largest_step_tie {
    expect_largest {-80 -80 -80 -101 -80 -80 -80 -80 -80 -80 -101 -80 -80 -80 -80} 3 101
}

case check_largest_step_backwards {
    expect_largest {80 80 80 80 80 80 80 80 80 80 80 80 80 -120 80} 13 120
}

# bank weight, the lower bit unless a later one is more than 1e-9 heavier

proc expect_weight {steps bit deviation} {
    set judged [judged [bank_table -750 $steps]]
    expect {[dict get $judged bank_weight_bit] == $bit && abs([dict get $judged bank_weight] - $deviation) < 1e-9} \
        "the bank weight reads [dict get $judged bank_weight] steps at bit [dict get $judged bank_weight_bit], not $deviation at bit $bit"
}

case check_bank_weight_first {
    expect_weight {120 195 395 790} 0 0.2
}

case check_bank_weight_last {
    expect_weight {90 195 395 820} 3 0.2
}

case check_bank_weight_tie {
    expect_weight {110 190 390 810} 0 0.1
}

case check_bank_weight_by_hand {
    set judged [judged [case_table bank_bit3_heavy.tbl]]
    set weight [dict get $judged bank_weight]
    set bit [dict get $judged bank_weight_bit]
    expect {$bit == 3 && abs($weight - 0.5) < 1e-9} \
        "the bank weight reads $weight steps at bit $bit, by hand the eight pairs of bit 3 move from -588 to -602 nA and -4760 / 8 = -595 nA on average, the mean step is -1050 / 15 = -70 nA, and -595 / -70 - 8 = 0.5 at bit 3"
    expect {![llength [dict get $judged problems]]} "the table fails: [dict get $judged problems]"
}

# extremes over corners, the corner listed first on a tie

proc corner_results {entries} {
    set results [dict create]
    foreach {corner best step weight} $entries {
        dict set results $corner [dict create best $best largest_step $step bank_weight $weight]
    }
    return $results
}

proc expect_picks {entries wanted} {
    set picks [arbtrim::check::extremes [corner_results $entries]]
    expect {$picks eq [dict create {*}$wanted]} "picks $picks, not $wanted"
}

case check_extremes_first {
    expect_picks {a 5 90 0.2 b 7 60 0.05 c 9 70 0.1} {least a greatest c steepest a heaviest a}
}

case check_extremes_last {
    expect_picks {a 9 70 0.1 b 7 60 0.05 c 5 90 0.2} {least c greatest a steepest c heaviest c}
}

case check_extremes_ties_keep_first {
    expect_picks {a 7 60 0.05 b 5 90 0.2 c 5 90 0.2 d 9 70 0.1 e 9 70 0.1} {least b greatest d steepest b heaviest b}
}

# rows of the log

# rows for every period, code 0 at the lead values and at the returned value
proc rows_with {offsets leads returned} {
    set sequence [arbtrim::check::sequence]
    set rows {}
    set number 0
    foreach code $sequence {
        if {$number < [llength $leads]} {
            set value [lindex $leads $number]
        } elseif {$number == [llength $sequence] - 1} {
            set value $returned
        } else {
            set value [lindex $offsets $code]
        }
        lappend rows [list $number $code $value]
        incr number
    }
    return $rows
}

proc good_rows {} {
    rows_with [offsets_through 7.3 -60] {438 438 438} 438
}

# the row of period N is on line N + 3
proc row_log {rows} {
    set lines {"Circuit: * check of every trim code, si_memory_cell at tt" "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"}
    foreach row $rows {
        lappend lines "check_row [join $row]"
    }
    lappend lines "" "No. of Data Rows : 38012"
    join $lines \n
}

proc read_log {rows} {
    arbtrim::check::read_rows [row_log $rows] "check tt in here"
}

case check_rows_good {
    set rows [read_log [good_rows]]
    expect {$rows eq [good_rows]} "the rows read as $rows"
}

case check_rows_missing_period {
    must_fail {read_log [lreplace [good_rows] 7 7]} "check tt in here: a row for period 8 at code 6, expected period 7 at code 5"
}

case check_rows_missing_last_period {
    must_fail {read_log [lrange [good_rows] 0 end-1]} "check tt in here: 18 periods read, expected 19, none for period 18"
}

case check_rows_repeated_period {
    set rows [good_rows]
    must_fail {read_log [linsert $rows 9 [lindex $rows 8]]} "a row for period 8 at code 6, expected period 9 at code 7"
}

case check_rows_past_last_period {
    must_fail {read_log [concat [good_rows] [list {19 0 438}]]} "a row for period 19 at code 0 after the last period 18"
}

case check_rows_garbled_offset {
    set rows [good_rows]
    lset rows 5 2 --12
    must_fail {read_log $rows} "check tt in here: line 8 cannot be parsed: check_row 5 3 --12"
}

case check_rows_nan {
    set rows [good_rows]
    lset rows 6 2 nan
    must_fail {read_log $rows} "check tt in here: line 9 cannot be parsed: check_row 6 4 nan"
}

case check_rows_short_line {
    set rows [good_rows]
    lset rows 10 {10 7}
    must_fail {read_log $rows} "check tt in here: line 13 cannot be parsed: check_row 10 7"
}

case check_rows_out_of_order {
    must_fail {read_log [swapped [good_rows] 4 5]} "check tt in here: a row for period 5 at code 3, expected period 4 at code 2"
}

case check_rows_wrong_code {
    set rows [good_rows]
    lset rows 6 1 9
    must_fail {read_log $rows} "check tt in here: a row for period 6 at code 9, expected period 6 at code 4"
}

case check_rows_none {
    must_fail {read_log {}} "check tt in here: 0 periods read, expected 19"
}

# code 0 in the lead and on return

proc settled {leads returned} {
    arbtrim::check::offsets [rows_with [offsets_through 1.7 -60] $leads $returned] here
}

case check_lead_just_under {
    set settled [settled {150 98.01 100} 100]
    expect {![llength [dict get $settled problems]]} "a lead change of 1.99 nA fails: [dict get $settled problems]"
    set offsets [dict get $settled offsets]
    expect {[llength $offsets] == 16 && [lindex $offsets 0] == 100 && [lrange $offsets 1 end] eq [lrange [offsets_through 1.7 -60] 1 end]} \
        "the offsets read $offsets, code 0 not from period 2"
    expect {abs([dict get $settled lead_change] - 1.99) < 1e-9} "the lead change reads [dict get $settled lead_change]"
}

case check_lead_just_over {
    set problems [dict get [settled {100 97.99 100} 100] problems]
    expect {$problems eq [list "here: code 0 moved 2.01 nA from period 1 to 2 after the operating point, more than 2.0 nA, so it has not settled"]} \
        "a lead change of 2.01 nA gives: $problems"
}

case check_return_just_under {
    set settled [settled {100 100 100} 101.99]
    expect {![llength [dict get $settled problems]]} "a return change of 1.99 nA fails: [dict get $settled problems]"
    expect {abs([dict get $settled return_change] - 1.99) < 1e-9} "the return change reads [dict get $settled return_change]"
}

case check_return_just_over {
    set problems [dict get [settled {100 100 100} 97.99] problems]
    expect {$problems eq [list "here: code 0 read 97.99 nA after code 15 against 100.00 nA before, more than 2.0 nA apart, so a code has not settled in its period"]} \
        "a return change of -2.01 nA gives: $problems"
}

# netlist

case check_netlist_typed_out {
    set design [cell_design]
    set cell [arbtrim::check::netlist $design ""]
    expect {[dict get $cell ports] eq [dict get $design ports]} "the ports read [dict get $cell ports]"
    set source "typed out from si_memory_cell.tcl crc32 [arbtrim::corners::checksum $design]"
    expect {[dict get $cell source] eq $source} "the source reads [dict get $cell source]"
    expect {[regexp -line {^\.subckt si_memory_cell vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias$} [dict get $cell text]]} \
        "the typed-out cell has no full subcircuit line"
}

case check_netlist_ports_in_another_order {
    set design [cell_design]
    set path [case_file check/reordered.spice]
    set cell [arbtrim::check::netlist $design $path]
    set ports {iin iout vdd vss trim3 trim2 trim1 trim0 phi1 phi1a phi2 ibias}
    expect {[dict get $cell ports] eq $ports} "the ports read [dict get $cell ports]"
    expect {[dict get $cell text] eq [read_text $path]} "the text is not the file's"
    set crc [format %08x [zlib crc32 [fileutil::cat -translation binary $path]]]
    expect {[dict get $cell source] eq "$path crc32 $crc"} "the source reads [dict get $cell source]"
    set deck [arbtrim::check::deck $design tt [dict get $cell ports]]
    expect {[regexp -line "^xdut [join $ports] si_memory_cell\$" $deck]} "the deck does not connect the ports in the netlist's order"
}

case check_netlist_continued {
    set cell [arbtrim::check::netlist [cell_design] [case_file check/continued.spice]]
    expect {[dict get $cell ports] eq {vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias}} "the ports read [dict get $cell ports]"
}

case check_netlist_parameters_comments_and_case {
    set cell [arbtrim::check::netlist [cell_design] [case_file check/parameters.spice]]
    expect {[dict get $cell ports] eq {vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias}} "the ports read [dict get $cell ports]"
}

case check_netlist_other_name {
    set path [case_file check/other_name.spice]
    must_fail {arbtrim::check::netlist [cell_design] $path} "$path: no subcircuit si_memory_cell"
}

case check_netlist_twice {
    set path [case_file check/twice.spice]
    must_fail {arbtrim::check::netlist [cell_design] $path} "$path: subcircuit si_memory_cell is defined twice"
}

case check_netlist_missing_port {
    set path [case_file check/missing_port.spice]
    must_fail {arbtrim::check::netlist [cell_design] $path} "$path: subcircuit si_memory_cell has no port trim3"
}

case check_netlist_extra_port {
    set path [case_file check/extra_port.spice]
    must_fail {arbtrim::check::netlist [cell_design] $path} "$path: subcircuit si_memory_cell has port vrail, which the design file does not list"
}

case check_netlist_missing_file {
    set path [file join [run_folder] absent.spice]
    must_fail {arbtrim::check::netlist [cell_design] $path} "$path: no such netlist"
}

# deck

# times and levels of a pwl source, in seconds and volts
proc pwl_points {line bit} {
    if {![regexp "^vtrim$bit trim$bit 0 pwl\\((.*)\\)\$" $line -> text]} {
        fail "'$line' is not the pwl source of trim$bit"
    }
    set points {}
    set last -1
    foreach {at level} [regexp -all -inline {\S+} $text] {
        set at [spice_number $at]
        if {$at < $last} {
            fail "the pwl of trim$bit goes back in time at $at s"
        }
        set last $at
        lappend points [list $at [spice_number $level]]
    }
    return $points
}

proc pwl_at {points time} {
    lassign [lindex $points 0] at level
    foreach point [lrange $points 1 end] {
        lassign $point next next_level
        if {$time < $next} {
            return [expr {$level + ($next_level - $level) * ($time - $at) / ($next - $at)}]
        }
        lassign $point at level
    }
    return $level
}

case check_trim_sequence {
    set sequence [arbtrim::check::sequence]
    expect {$sequence eq {0 0 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0}} "the sequence reads $sequence"
}

case check_trim_levels {
    set design [cell_design]
    set vdd [dict get $design corners ff_cold_high vdd]
    expect {$vdd == 1.32} "ff_cold_high has vdd $vdd, and the case wants a supply other than the nominal"
    set clock [dict get $design clock]
    set period [dict get $clock period_ns]
    lassign [dict get $clock phi1a] rise fall
    lassign [dict get $clock read_ns] read_from read_to
    set middle [expr {($read_from + $read_to) / 2.0}]
    set lines [arbtrim::check::trim_sources $design ff_cold_high]
    expect {[llength $lines] == 4} "[llength $lines] trim sources"
    foreach line $lines bit {0 1 2 3} {
        set points [pwl_points $line $bit]
        set number 0
        foreach code [arbtrim::check::sequence] {
            set wanted [expr {($code >> $bit) & 1 ? $vdd : 0.0}]
            foreach at [list $fall $middle] {
                set time [expr {($number * $period + $at) * 1e-9}]
                set level [pwl_at $points $time]
                expect {abs($level - $wanted) < 1e-9} \
                    "trim$bit is at $level V at [expr {$number * $period + $at}] ns, in period $number at code $code, not $wanted V"
            }
            incr number
        }

        # every change inside phi1a's high time
        foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
            if {[lindex $first 1] == [lindex $second 1]} {
                continue
            }
            set from [expr {[lindex $first 0] * 1e9}]
            set to [expr {[lindex $second 0] * 1e9}]
            set number [expr {int(floor($from / $period))}]
            expect {$from >= $number * $period + $rise && $to <= $number * $period + $fall} \
                "trim$bit changes from $from to $to ns, outside phi1a's high time in period $number"
        }
    }
}

case check_deck_read_windows {
    set design [cell_design]
    set deck [arbtrim::check::deck $design tt [dict get $design ports]]
    set sequence [arbtrim::check::sequence]
    set windows [regexp -all -inline -line {^meas tran held(\d+) avg i\(vout\) from=(\S+) to=(\S+)$} $deck]
    expect {[llength $windows] == 4 * [llength $sequence]} "the deck measures [expr {[llength $windows] / 4}] windows"
    set number 0
    foreach {-> held from to} $windows {
        set from [spice_number $from]
        set to [spice_number $to]
        expect {$held == $number && abs($from - ($number * 100 + 85) * 1e-9) < 1e-15 && abs($to - ($number * 100 + 95) * 1e-9) < 1e-15} \
            "window held$held reads $from to $to s in place of period $number at [expr {$number * 100 + 85}] to [expr {$number * 100 + 95}] ns"
        incr number
    }
    set echoes [regexp -all -inline -line {^echo "check_row (\d+) (\d+) \$&offset"$} $deck]
    set wanted {}
    set number 0
    foreach code $sequence {
        lappend wanted "echo \"check_row $number $code \$&offset\"" $number $code
        incr number
    }
    expect {$echoes eq $wanted} "the deck echoes $echoes"
    expect {[regexp -line {^tran 0.1n (\S+) 0 0.5n$} $deck -> stop] && [spice_number $stop] >= 1895e-9} "the transient does not reach the last window"
}

case check_deck_reltol {
    set design [cell_design]
    set deck [arbtrim::check::deck $design tt [dict get $design ports]]
    set options [regexp -all -inline -line {^\.options\M.*$} $deck]
    expect {[llength $options] == 1} "the deck has [llength $options] .options lines"
    expect {[regexp {(^|\s)reltol=1e-5(\s|$)} [lindex $options 0]]} "the options read [lindex $options 0]"
}

# bin/arbtrim check with a stand-in for ngspice that prints the rows of a case table per corner

proc checking {folder tables arguments} {
    set ::env(ARBTRIM_CHECK_TABLES) [file dirname [case_file check/tables/$tables/tt.tbl]]
    try {
        run_arbtrim $folder $arguments "[file dirname [case_file stand_in/checking/ngspice]]:$::env(PATH)"
    } finally {
        unset ::env(ARBTRIM_CHECK_TABLES)
    }
}

proc check_two_corners {folder tables args} {
    checking $folder $tables [list check [project_file designs/si_memory_cell.tcl] -corner tt,ff_cold_high -j 2 {*}$args]
}

proc summary_lines {folder name} {
    set path [file join $folder runs si_memory_cell check $name]
    if {![file isfile $path]} {
        fail "check wrote no $name"
    }
    split [string trimright [read_text $path] \n] \n
}

proc stamp {} {
    return "# netlist typed out from si_memory_cell.tcl crc32 [arbtrim::corners::checksum [cell_design]]"
}

proc offset_lines {tables corners} {
    set columns [lmap corner $corners {case_table tables/$tables/$corner.tbl}]
    set lines [list [stamp] [join [concat code $corners] ,]]
    for {set code 0} {$code < 16} {incr code} {
        set fields [list $code]
        foreach column $columns {
            lappend fields [format %.3f [lindex $column $code]]
        }
        lappend lines [join $fields ,]
    }
    return $lines
}

case check_run_passes {
    set folder [run_folder]
    set result [check_two_corners $folder pass]
    expect {[dict get $result status] == 0} "check failed:\n[dict get $result stderr]"
    set output [dict get $result stdout]
    foreach line {
        "check: best code from 6 at ff_cold_high to 7 at tt"
        "check: largest step 78.0 nA at ff_cold_high, bank weight 0.037 steps at ff_cold_high"
        "check: monotone, best code within half a step and clear of the ends at every corner"
    } {
        expect {[lsearch -exact [split $output \n] $line] >= 0} "check did not print '$line':\n$output"
    }
    set lines [summary_lines $folder offsets.csv]
    expect {$lines eq [offset_lines pass {tt ff_cold_high}]} "offsets.csv reads:\n[join $lines \n]"
    set lines [summary_lines $folder check.csv]
    set wanted [list [stamp] $arbtrim::check::summary_header \
        tt,7,18.000,60.000,60.000,0,0.0000,0,0.000,0.000 \
        ff_cold_high,6,-6.000,74.800,78.000,1,0.0374,0,0.000,0.000]
    expect {$lines eq $wanted} "check.csv reads:\n[join $lines \n]"
    foreach corner {tt ff_cold_high} {
        set run [file join $folder runs si_memory_cell check $corner]
        foreach name {check.sp cell.spice run.log} {
            expect {[file isfile [file join $run $name]]} "the run at $corner has no $name"
        }
        expect {![file exists $run.new]} "$corner.new is still there"
    }
}

case check_run_non_monotone {
    set folder [run_folder]
    set result [check_two_corners $folder non_monotone]
    expect {[dict get $result status] == 1} "check exits with [dict get $result status]:\n[dict get $result stderr]"
    set message [dict get $result stderr]
    expect {[string first "check ff_cold_high: the offset is not monotone in the code, -306.00 nA at code 9 and -228.00 nA at code 10" $message] >= 0} \
        "the message reads: $message"
    expect {[string first "check tt" $message] < 0} "the message names tt: $message"
    set lines [summary_lines $folder offsets.csv]
    expect {$lines eq [offset_lines non_monotone {tt ff_cold_high}]} "offsets.csv reads:\n[join $lines \n]"
    set lines [summary_lines $folder check.csv]
    expect {[llength $lines] == 4 && [string match ff_cold_high,6,* [lindex $lines 3]]} "check.csv reads:\n[join $lines \n]"
    expect {[string first "monotone, best code within" [dict get $result stdout]] < 0} "check printed that it passed:\n[dict get $result stdout]"
}

case check_run_garbled_row {
    set folder [run_folder]
    set result [check_two_corners $folder garbled]
    expect {[dict get $result status] == 1} "check exits with [dict get $result status]:\n[dict get $result stderr]"
    set words "check ff_cold_high in runs/si_memory_cell/check/ff_cold_high.new: line 7 cannot be parsed: check_row 6 4 nan"
    expect {[string first $words [dict get $result stderr]] >= 0} "the message reads: [dict get $result stderr]"
}

case check_run_given_netlist {
    set folder [run_folder]
    set path [case_file check/reordered.spice]
    set result [check_two_corners $folder pass -netlist $path]
    expect {[dict get $result status] == 0} "check failed:\n[dict get $result stderr]"
    set crc [format %08x [zlib crc32 [fileutil::cat -translation binary $path]]]
    set lines [summary_lines $folder check.csv]
    expect {[lindex $lines 0] eq "# netlist $path crc32 $crc"} "check.csv begins with [lindex $lines 0]"
    set run [file join $folder runs si_memory_cell check tt]
    expect {[read_text [file join $run cell.spice]] eq [read_text $path]} "cell.spice is not the given netlist"
    expect {[regexp -line {^xdut iin iout vdd vss trim3 trim2 trim1 trim0 phi1 phi1a phi2 ibias si_memory_cell$} [read_text [file join $run check.sp]]]} \
        "check.sp does not connect the netlist's ports in its order"
}

case check_netlist_option_of_check_only {
    set folder [run_folder]
    set path [case_file check/reordered.spice]
    foreach step {estimate sweep corners bank all} {
        set result [checking $folder pass [list $step [project_file designs/si_memory_cell.tcl] -netlist $path -j 1]]
        expect {[dict get $result status] == 1} "$step with -netlist exits with [dict get $result status]"
        expect {[string first "-netlist is an option of check only" [dict get $result stderr]] >= 0} \
            "$step with -netlist says: [dict get $result stderr]"
    }
    expect {![file exists [file join $folder runs]]} "a step with -netlist made a run folder"
}

case check_plain_cell_has_none {
    set folder [run_folder]
    set result [checking $folder pass [list check [case_file plain/plain_cell.tcl] -j 1]]
    expect {[dict get $result status] == 0} "check exits with [dict get $result status]:\n[dict get $result stderr]"
    expect {[string trim [dict get $result stdout]] eq "check: plain_cell has no bank to check"} "check printed:\n[dict get $result stdout]"
    expect {![file exists [file join $folder runs]]} "check made a run folder"
}
