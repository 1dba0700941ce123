package require Tcl 8.6

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] arbtrim]
package require arbtrim
source [file join [file dirname [file normalize [info script]]] reports.tcl]

namespace eval sizing {
    variable script doc/reports/sizing_report.tcl
    variable report doc/reports/si_memory_cell_sizing.md
    variable figures {sweep doc/reports/si_memory_cell_sweep.png codes doc/reports/si_memory_cell_codes.png}
    variable design_file designs/si_memory_cell.tcl
    variable extracted build/extracted/si_memory_cell.spice
    variable work_folder build/sizing
    variable codes_folder build/sizing/cell_codes_schematic
    variable load_file /proc/loadavg
    variable usage "usage: tclsh doc/reports/sizing_report.tcl \[-j N\]"

    variable sweep_header width_um,input_ua,error_na
    variable bank_columns {corner crossing_um full_slope_na_per_um rail_slope_na_per_um ratio code drawn_code step_na}
    variable check_columns {corner best_code offset_na mean_step_na largest_step_na largest_step_code bank_weight_steps bank_weight_bit lead_change_na return_change_na}
    variable png_signature "\x89PNG\r\n\x1a\n"

    # thirteen colours, one per corner, and a dash per model section
    variable colours {#1f77b4 #ff7f0e #2ca02c #d62728 #9467bd #8c564b #e377c2 #7f7f7f #bcbd22 #17becf #000080 #808000 #800000}
    variable dashes {mos_tt 1 mos_ss 2 mos_ff 4}

    # hand-written reasons for corners whose predicted crossing code lies more than one code
    # from the code sweep's, checked against the figures of each run
    variable reasons {}
}

proc sizing::options {arguments} {
    variable usage
    if {[llength $arguments] == 0} {
        return [arbtrim::core_count]
    }
    if {[llength $arguments] != 2 || [lindex $arguments 0] ne "-j"} {
        arbtrim::fail $usage
    }
    set value [lindex $arguments 1]
    if {![string is entier -strict $value] || $value < 1} {
        arbtrim::fail "-j takes a whole number of runs of 1 or more, got '$value'"
    }
    return $value
}

proc sizing::commit {} {
    variable report
    variable figures
    reports::commit [concat $report [dict values $figures]]
}

proc sizing::read_text {path} {
    reports::read_text $path
}

# a csv file with a header, as a dict from the first column to a dict of the others
proc sizing::read_csv {path columns} {
    set lines [split [string trim [read_text $path]] \n]
    set rows [dict create]
    set header ""
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {$header eq ""} {
            set header $line
            if {$header ne [join $columns ,]} {
                arbtrim::fail "$path: the header is not [join $columns ,]"
            }
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            arbtrim::fail "$path: line $number cannot be parsed: $line"
        }
        set key [lindex $fields 0]
        if {[dict exists $rows $key]} {
            arbtrim::fail "$path: line $number gives $key a second time"
        }
        set row [dict create]
        foreach column [lrange $columns 1 end] value [lrange $fields 1 end] {
            dict set row $column $value
        }
        dict set rows $key $row
    }
    if {$header eq ""} {
        arbtrim::fail "$path: the header is not [join $columns ,]"
    }
    return $rows
}

# one row of numbers for each corner named, in the order named
proc sizing::read_table {path columns corners} {
    set rows [read_csv $path $columns]
    dict for {corner row} $rows {
        if {$corner ni $corners} {
            arbtrim::fail "$path: a row for corner $corner, which is not among [join $corners {, }]"
        }
        dict for {column value} $row {
            if {![arbtrim::is_number $value]} {
                arbtrim::fail "$path: $column at $corner reads '$value', which is no number"
            }
        }
    }
    set ordered [dict create]
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            arbtrim::fail "$path: no row for corner $corner"
        }
        dict set ordered $corner [dict get $rows $corner]
    }
    return $ordered
}

proc sizing::read_bank {path corners} {
    variable bank_columns
    if {![regexp -line {^# fixed_units (\d+)$} [read_text $path] -> fixed]} {
        arbtrim::fail "$path does not give the fixed dummy's units"
    }
    set rows [read_table $path $bank_columns $corners]
    dict for {corner row} $rows {
        if {[dict get $row ratio] <= 0} {
            arbtrim::fail "$path: the ratio at $corner is [dict get $row ratio], and a bank needs it above zero"
        }
    }
    dict create fixed_units [scan $fixed %d] rows $rows
}

# the netlist that a table of check names on its first line
proc sizing::netlist_line {path} {
    set first [lindex [split [read_text $path] \n] 0]
    if {![regexp {^# netlist (\S.*)$} $first -> source]} {
        arbtrim::fail "$path: the first line does not name the netlist"
    }
    return $source
}

proc sizing::read_check {path corners} {
    variable check_columns
    set source [netlist_line $path]
    set rows [read_table $path $check_columns $corners]
    set last [expr {$arbtrim::check::codes - 1}]
    dict for {corner row} $rows {
        foreach {column most} [list best_code $last largest_step_code [expr {$last - 1}] bank_weight_bit 3] {
            set value [dict get $row $column]
            if {![string is digit -strict $value] || $value > $most} {
                arbtrim::fail "$path: $column at $corner reads $value, not a whole number from 0 to $most"
            }
        }
    }
    dict create source $source rows $rows
}

# offsets.csv as a dict from corner to its offsets in code order
proc sizing::read_offsets {path corners} {
    set source [netlist_line $path]
    set lines [split [string trim [read_text $path]] \n]
    set header [split [lindex $lines 1] ,]
    if {[lindex $header 0] ne "code"} {
        arbtrim::fail "$path: line 2 is not a header that starts with code"
    }
    set columns [lrange $header 1 end]
    foreach column $columns {
        if {$column ni $corners} {
            arbtrim::fail "$path: a column for corner $column, which is not among [join $corners {, }]"
        }
        if {[llength [lsearch -all -exact $columns $column]] > 1} {
            arbtrim::fail "$path: corner $column has two columns"
        }
    }
    foreach corner $corners {
        if {$corner ni $columns} {
            arbtrim::fail "$path: no column for corner $corner"
        }
    }

    set codes $arbtrim::check::codes
    set rows [lrange $lines 2 end]
    if {[llength $rows] != $codes} {
        arbtrim::fail "$path: [llength $rows] rows of codes, expected $codes"
    }
    set values [dict create]
    set number 2
    foreach line $rows {
        incr number
        set fields [split $line ,]
        set code [expr {$number - 3}]
        if {[llength $fields] != [llength $header] || [lindex $fields 0] ne $code} {
            arbtrim::fail "$path: line $number cannot be parsed as code $code: $line"
        }
        foreach column $columns value [lrange $fields 1 end] {
            if {![arbtrim::is_number $value]} {
                arbtrim::fail "$path: line $number cannot be parsed as code $code: $line"
            }
            dict lappend values $column $value
        }
    }
    set offsets [dict create]
    foreach corner $corners {
        dict set offsets $corner [dict get $values $corner]
    }
    dict create source $source offsets $offsets
}

# each corner's swept error at zero input as width and error pairs in order of width
proc sizing::read_sweeps {folder corners} {
    variable sweep_header
    set sweeps [dict create]
    foreach corner $corners {
        set corner_folder [file join $folder $corner]
        if {![file isdirectory $corner_folder]} {
            arbtrim::fail "$folder: no sweep of corner $corner"
        }
        set path [file join $corner_folder table.csv]
        set lines [split [string trim [read_text $path]] \n]
        if {[lindex $lines 0] ne $sweep_header} {
            arbtrim::fail "$path: the header is not $sweep_header"
        }
        set points {}
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            set fields [split $line ,]
            if {[llength $fields] != 3} {
                arbtrim::fail "$path: line $number cannot be parsed: $line"
            }
            foreach value $fields {
                if {![arbtrim::is_number $value]} {
                    arbtrim::fail "$path: line $number cannot be parsed: $line"
                }
            }
            lassign $fields width input error
            if {$input == 0} {
                lappend points [list $width $error]
            }
        }
        if {[llength $points] < 2} {
            arbtrim::fail "$path: [llength $points] widths at zero input, at least 2 are needed"
        }
        set points [lsort -real -index 0 $points]
        for {set i 1} {$i < [llength $points]} {incr i} {
            if {[lindex $points $i 0] == [lindex $points [expr {$i - 1}] 0]} {
                arbtrim::fail "$path: width [lindex $points $i 0] um appears twice at zero input"
            }
        }
        dict set sweeps $corner $points
    }
    return $sweeps
}

# the error at a width, linear between the swept widths around it
proc sizing::interpolate {points width where} {
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$width < $first - 1e-9 || $width > $last + 1e-9} {
        arbtrim::fail [format "%s stands for %.4f um, outside the swept widths from %.4f to %.4f um" $where $width $first $last]
    }
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] left_width left
        lassign [lindex $points $i] right_width right
        if {$width <= $right_width + 1e-9 || $i == [llength $points] - 1} {
            return [expr {$left + ($width - $left_width) * ($right - $left) / ($right_width - $left_width)}]
        }
    }
}

# each code of the drawn bank as the full-swing width it stands for and the swept error there
proc sizing::code_marks {design sweeps bank} {
    set unit [dict get $design bank unit_w]
    set fixed [dict get $design bank fixed_units]
    set marks [dict create]
    dict for {corner points} $sweeps {
        if {![dict exists $bank rows $corner]} {
            arbtrim::fail "the bank table has no row for corner $corner"
        }
        set ratio [dict get $bank rows $corner ratio]
        set rows {}
        for {set code 0} {$code < $arbtrim::check::codes} {incr code} {
            set width [expr {$fixed * $unit + $code * $unit / $ratio}]
            lappend rows [list $code $width [interpolate $points $width "code $code at $corner"]]
        }
        dict set marks $corner $rows
    }
    return $marks
}

# plots

proc sizing::styles {design corners} {
    variable colours
    variable dashes
    set styles [dict create]
    set index 0
    foreach corner $corners {
        set models [dict get $design corners $corner models]
        set dash [expr {[dict exists $dashes $models] ? [dict get $dashes $models] : 1}]
        dict set styles $corner [dict create colour [lindex $colours [expr {$index % [llength $colours]}]] dash $dash]
        incr index
    }
    return $styles
}

proc sizing::gnuplot_path {} {
    set folders {}
    if {[info exists ::env(PATH)]} {
        set folders [split $::env(PATH) :]
    }
    foreach folder $folders {
        if {$folder eq ""} {
            continue
        }
        set path [file join $folder gnuplot]
        if {[file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    arbtrim::fail "gnuplot is not on PATH, and the report's figures need it (Debian package gnuplot-nox)"
}

proc sizing::run_gnuplot {script png} {
    variable png_signature
    set gnuplot [gnuplot_path]
    file delete -force $png
    if {[catch {exec $gnuplot $script 2>@1} output]} {
        arbtrim::fail "gnuplot failed on $script:\n$output"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        arbtrim::fail "gnuplot ran $script and wrote no $png"
    }
    set handle [open $png rb]
    set head [read $handle [string length $png_signature]]
    close $handle
    if {$head ne $png_signature} {
        arbtrim::fail "$png, written by gnuplot from $script, does not start with the PNG signature"
    }
    return $png
}

proc sizing::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc sizing::plot_head {png title xlabel ylabel} {
    list "set terminal pngcairo size 900,600 noenhanced font \"sans,10\"" \
        "set output \"[file normalize $png]\"" \
        "set title \"$title\"" "set xlabel \"$xlabel\"" "set ylabel \"$ylabel\"" \
        "set key outside right top" "set grid" "set xzeroaxis lt -1 lw 1"
}

proc sizing::plot_sweep {folder sweeps marks styles title png} {
    file mkdir $folder
    set blocks {}
    set mark_blocks {}
    dict for {corner points} $sweeps {
        lappend blocks [join [concat [list "# $corner"] [lmap point $points {join $point " "}]] \n]
        lappend mark_blocks [join [concat [list "# $corner, code width error"] \
            [lmap row [dict get $marks $corner] {format "%d %.6f %.4f" {*}$row}]] \n]
    }
    set data [write_file [file join $folder sweep.dat] [join $blocks \n\n\n]\n]
    set mark_data [write_file [file join $folder marks.dat] [join $mark_blocks \n\n\n]\n]

    set lines [plot_head $png $title "Dummy width, driven full swing (um)" "Held error at zero input (nA)"]
    lappend lines "set autoscale xfix"
    set clauses {}
    set index 0
    dict for {corner points} $sweeps {
        set colour [dict get $styles $corner colour]
        set dash [dict get $styles $corner dash]
        lappend clauses "\"[file normalize $data]\" index $index using 1:2 with lines lw 1.5 lc rgb \"$colour\" dt $dash title \"$corner\""
        lappend clauses "\"[file normalize $mark_data]\" index $index using 2:3 with points pt 7 ps 0.6 lc rgb \"$colour\" notitle"
        incr index
    }
    lappend clauses "NaN with points pt 7 ps 0.6 lc rgb \"black\" title \"codes 0 to [expr {$arbtrim::check::codes - 1}]\""
    lappend lines "plot [join $clauses ", \\\n    "]"
    set script [write_file [file join $folder sweep.gp] [join $lines \n]\n]
    run_gnuplot $script $png
}

proc sizing::plot_codes {folder offsets styles title png} {
    file mkdir $folder
    set corners [dict keys $offsets]
    set lines [list "# code [join $corners]"]
    for {set code 0} {$code < $arbtrim::check::codes} {incr code} {
        lappend lines [join [concat $code [lmap corner $corners {lindex [dict get $offsets $corner] $code}]]]
    }
    set data [write_file [file join $folder codes.dat] [join $lines \n]\n]

    set lines [plot_head $png $title "Trim code" "Offset at zero input (nA)"]
    lappend lines "set xrange \[-0.5:[expr {$arbtrim::check::codes - 0.5}]\]" "set xtics 1"
    set clauses {}
    set column 2
    foreach corner $corners {
        set colour [dict get $styles $corner colour]
        set dash [dict get $styles $corner dash]
        lappend clauses "\"[file normalize $data]\" using 1:$column with linespoints lw 1.5 pt 7 ps 0.6 lc rgb \"$colour\" dt $dash title \"$corner\""
        incr column
    }
    lappend lines "plot [join $clauses ", \\\n    "]"
    set script [write_file [file join $folder codes.gp] [join $lines \n]\n]
    run_gnuplot $script $png
}

# runs

# the 1-minute load average, since other work on the machine moves every wall time
proc sizing::load_average {} {
    variable load_file
    reports::load_average $load_file
}

# a command with its output in a log; signoff sim ends with status 1 for a missed row, which
# is no fault of the run, so a caller may allow it
proc sizing::timed {command shown log {allowed 0}} {
    set load [load_average]
    set start [clock milliseconds]
    if {[catch {exec {*}$command >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] > $allowed} {
            set tail [join [lrange [split [string trimright [read_text $log]] \n] end-19 end] \n]
            arbtrim::fail "$shown failed, its output is in $log:\n$tail"
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    arbtrim::say [format "%s took %.1f s" $shown $seconds]
    dict create command $shown seconds $seconds load $load log $log
}

proc sizing::arbtrim_run {arguments log} {
    timed [list [info nameofexecutable] bin/arbtrim {*}$arguments] "bin/arbtrim [join $arguments]" $log
}

# the summary tables of a run of all, for comparing two runs
proc sizing::tables {design} {
    set texts [dict create]
    foreach {step name} {estimate estimates.csv corners crossings.csv bank bank.csv check check.csv check offsets.csv} {
        set path [arbtrim::deck::summary_path $design $step $name]
        dict set texts $path [read_text $path]
    }
    return $texts
}

# both tables of check, which must name the netlist that the run was given
proc sizing::read_check_run {design corners source} {
    set summary [read_check [arbtrim::deck::summary_path $design check check.csv] $corners]
    set offsets [read_offsets [arbtrim::deck::summary_path $design check offsets.csv] $corners]
    foreach table [list $summary $offsets] {
        if {[dict get $table source] ne $source} {
            arbtrim::fail "the tables of check name the netlist '[dict get $table source]', and the run was on '$source'"
        }
    }
    dict create source $source rows [dict get $summary rows] offsets [dict get $offsets offsets]
}

proc sizing::code_figures {corner} {
    variable codes_folder
    set log [read_text [file join $codes_folder spec cell_codes $corner run.log]]
    set figures [dict create]
    foreach name {step_mean_na code0_steps} {
        set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $log]
        if {[llength $values] != 2 || ![arbtrim::is_number [lindex $values 1]]} {
            arbtrim::fail "the code sweep at $corner prints $name [expr {[llength $values] / 2}] times or not as a number"
        }
        dict set figures $name [lindex $values 1]
    }
    return $figures
}

# report

proc sizing::row {cells} {
    return "| [join $cells { | }] |"
}

proc sizing::rule {count} {
    return "|[string repeat ---| $count]"
}

proc sizing::check_table {check} {
    set lines [list [row {Corner "Best code" "Offset at best code (nA)" "Mean step (nA)" "Largest step (nA)" "Codes of largest step" "Bank weight (steps)" "Bit"}] [rule 8]]
    dict for {corner entry} [dict get $check rows] {
        set from [dict get $entry largest_step_code]
        lappend lines [row [list $corner [dict get $entry best_code] [format %.1f [dict get $entry offset_na]] \
            [format %.1f [dict get $entry mean_step_na]] [format %.1f [dict get $entry largest_step_na]] \
            "$from to [expr {$from + 1}]" [format %.3f [dict get $entry bank_weight_steps]] [dict get $entry bank_weight_bit]]]
    }
    return $lines
}

# the best codes as a sentence, with the code that most corners share last
proc sizing::best_codes {check} {
    set groups [dict create]
    dict for {corner entry} [dict get $check rows] {
        dict lappend groups [dict get $entry best_code] $corner
    }
    if {[dict size $groups] == 1} {
        return "The best code is [lindex [dict keys $groups] 0] at every corner."
    }
    set common [lindex [lsort -integer -decreasing -index 1 [lmap {code corners} $groups {list $code [llength $corners]}]] 0 0]
    set parts {}
    foreach code [lsort -integer [dict keys $groups]] {
        if {$code == $common} {
            continue
        }
        set corners [dict get $groups $code]
        if {[llength $corners] > 1} {
            set corners "[join [lrange $corners 0 end-1] {, }] and [lindex $corners end]"
        }
        lappend parts "$code at $corners"
    }
    set others [llength [dict get $groups $common]]
    lappend parts "$common at the other $others corner[expr {$others == 1 ? {} : {s}}]"
    return "The best code is [join [lrange $parts 0 end-1] {, }] and [lindex $parts end]."
}

proc sizing::check_summary {check} {
    set rows [dict get $check rows]
    set results [dict map {corner entry} $rows {
        dict create best [dict get $entry best_code] largest_step [dict get $entry largest_step_na] bank_weight [dict get $entry bank_weight_steps]
    }]
    set picks [arbtrim::check::extremes $results]
    set steepest [dict get $picks steepest]
    set heaviest [dict get $picks heaviest]
    set from [dict get $rows $steepest largest_step_code]
    format "%s The largest step is %.1f nA between codes %d and %d at %s, and the bank weight lies furthest from binary at %s, %.3f mean steps on bit %d." \
        [best_codes $check] [dict get $rows $steepest largest_step_na] $from [expr {$from + 1}] $steepest \
        $heaviest [dict get $rows $heaviest bank_weight_steps] [dict get $rows $heaviest bank_weight_bit]
}

# the move of the best code from one check to another as a sentence
proc sizing::code_shift {from to} {
    set moves [dict values [dict map {corner entry} [dict get $to rows] {
        expr {[dict get $entry best_code] - [dict get $from rows $corner best_code]}
    }]]
    set moves [lsort -integer $moves]
    set least [lindex $moves 0]
    set greatest [lindex $moves end]
    if {$least == 0 && $greatest == 0} {
        return "The best code is the same as on the typed-out netlist below at every corner."
    }
    if {$least == $greatest} {
        return [format "Against the check of the typed-out netlist below, the best code moves by %+d code%s at every corner." \
            $least [expr {abs($least) == 1 ? {} : {s}}]]
    }
    format "Against the check of the typed-out netlist below, the best code moves by %+d to %+d codes." $least $greatest
}

proc sizing::write_report {design facts} {
    variable report
    variable reasons
    variable design_file
    variable extracted
    dict with facts {}
    set name [dict get $design name]
    set estimates [read_csv [arbtrim::deck::summary_path $design estimate estimates.csv] {corner switching regime share cap_g_ff cap_d_ff width_um rail_ratio}]
    set crossings [arbtrim::corners::read_table $design [arbtrim::corners::table_path $design]]
    set rows [dict get $bank rows]
    set extremes [arbtrim::corners::extremes $crossings]
    set sizing [arbtrim::bank::bounds [dict map {corner entry} $rows {dict create code [dict get $entry code] step_na [dict get $entry step_na]}]]
    set all_run "`bin/arbtrim all $design_file -j $jobs`"
    set check_run "`bin/arbtrim check $design_file -netlist $extracted -j $jobs`"
    set unit [dict get $design bank unit_w]
    set drawn [dict get $design bank fixed_units]

    set lines [list "Generated by $::sizing::script, run as `$command` at commit $commit on a machine with $cores cores." ""]
    lappend lines "# Sizing of $name" ""
    lappend lines "The generator ran `bin/arbtrim all $design_file` twice, with the job pool first at 1 run and then at $jobs runs. Each run went through `estimate`, `corners`, `bank` and `check` at the design file's [dict size $crossings] corners, with `check` on the netlist that arbtrim types out from the design file. The tables of the first two sections and the sweep figure come from the second run, $all_run. The code sweep `benches/cell_codes.sp` then ran on the cell's schematic netlist at the same corners, as `$codes_command`. Last, `make build` and `signoff extract signoff/si_memory.toml $name` wrote the extracted netlist `$extracted`, and $check_run ran on it." ""

    lappend lines "## Crossings" ""
    lappend lines "The values in this section come from the tables of `estimate` and `corners` in $all_run. The swept crossing is the dummy width, driven full swing, at which the held output error at zero input crosses zero. The slope is the error's change with the width between the two swept widths around the crossing. The estimate works out the dummy width from the switch's channel charge, the share of it that reaches the storage node, and the overlap charge, at each corner's operating point. No bar is set on its agreement with the swept crossing." ""
    lappend lines [row {Corner Models Capacitor "Temperature (C)" "Supply (V)" "Crossing (um)" "Slope (nA/um)" "Estimate (um)" "Share" "Switching parameter" "Regime"}]
    lappend lines [rule 11]
    dict for {corner crossing} $crossings {
        set entry [dict get $design corners $corner]
        set estimate [dict get $estimates $corner]
        lappend lines [row [list $corner [dict get $entry models] [dict get $entry capacitor] [dict get $entry temp] [dict get $entry vdd] \
            [format %.4f [dict get $crossing crossing]] [format %.1f [dict get $crossing slope]] \
            [format %.4f [dict get $estimate width_um]] [format %.3f [dict get $estimate share]] \
            [format %.2f [dict get $estimate switching]] [dict get $estimate regime]]]
    }
    dict with extremes {}
    lappend lines "" [format "The least crossing is %.4f um at %s and the greatest %.4f um at %s. The steepest slope is %.1f nA/um at %s." \
        [dict get $crossings $least crossing] $least [dict get $crossings $greatest crossing] $greatest \
        [dict get $crossings $steepest slope] $steepest] ""

    lappend lines "## Bank" ""
    lappend lines "The values in this section come from the table of `bank` in $all_run and from the logs of the code sweep. The bank's units are driven through NOR2 gates from the cell's rail, so `bank` sweeps a dummy driven that way at every corner and takes the rail slope between the same two widths. A corner needs its distance from the fixed dummy, in full-swing width, times the ratio of the full-swing slope to the rail slope, in units. The predicted code counts units from the fixed dummy that the design file draws ($drawn units), so that it can stand beside the code sweep, whose crossing code is the offset at code 0 over the mean step. The rail step is the unit times the rail slope. The estimated rail ratio is the estimate's charge of a unit driven from the rail over that of a unit driven full swing, beside the same ratio of the swept slopes." ""
    lappend lines [row {Corner "Full swing (nA/um)" "Rail (nA/um)" "Rail over full swing" "Estimated rail ratio" "Units from the sized fixed dummy" "Predicted code" "Code sweep" "Apart (codes)" "Rail step (nA)" "Code sweep mean step (nA)" "Apart (%)"}]
    lappend lines [rule 12]
    set apart_corners {}
    dict for {corner entry} $rows {
        set codes [code_figures $corner]
        set apart [expr {[dict get $entry drawn_code] - [dict get $codes code0_steps]}]
        set step_apart [expr {100.0 * ([dict get $entry step_na] - [dict get $codes step_mean_na]) / [dict get $codes step_mean_na]}]
        if {abs($apart) > 1} {
            lappend apart_corners $corner
        }
        lappend lines [row [list $corner [format %.1f [dict get $entry full_slope_na_per_um]] [format %.1f [dict get $entry rail_slope_na_per_um]] \
            [format %.3f [expr {1.0 / [dict get $entry ratio]}]] [format %.3f [dict get $estimates $corner rail_ratio]] \
            [format %.2f [dict get $entry code]] [format %.2f [dict get $entry drawn_code]] \
            [format %.2f [dict get $codes code0_steps]] [format %+.2f $apart] [format %.1f [dict get $entry step_na]] \
            [format %.1f [dict get $codes step_mean_na]] [format %+.1f $step_apart]]]
    }
    lappend lines ""
    foreach corner $apart_corners {
        if {![dict exists $reasons $corner]} {
            arbtrim::fail "the predicted code at $corner lies more than one code from the code sweep's, and the generator holds no reason for it"
        }
        lappend lines "At $corner the codes lie more than one code apart. [dict get $reasons $corner]" ""
    }
    if {![llength $apart_corners]} {
        lappend lines "The predicted code lies within one code of the code sweep's at every corner." ""
    }
    lappend lines [format "Sized from the least crossing, the fixed dummy is %d units and the crossing codes run from %.2f at %s to %.2f at %s. The step is %.1f nA at %s." \
        [dict get $bank fixed_units] [dict get $rows [dict get $sizing least] code] [dict get $sizing least] \
        [dict get $rows [dict get $sizing greatest] code] [dict get $sizing greatest] [dict get $sizing step_na] [dict get $sizing steepest]] ""
    lappend lines {![Held error at zero input against the full-swing dummy width at every corner, with the codes of the drawn bank marked](si_memory_cell_sweep.png)} ""
    lappend lines [format "The figure draws the held error at zero input against the width of a dummy driven full swing at every corner, from the tables of `corners` in %s. The points on each curve mark codes 0 to %d of the drawn bank from left to right, each at the full-swing width that it stands for, %.2f um for the %d fixed units plus the code times %.2f um over the corner's ratio of full-swing to rail slope from `bank.csv`, and at the error interpolated between the swept widths. The colour tells the corner and the dash the model section, solid for mos_tt, dashed for mos_ss and dash-dotted for mos_ff." \
        $all_run [expr {$arbtrim::check::codes - 1}] [expr {$drawn * $unit}] $drawn $unit] ""

    lappend lines "## Check on the extracted netlist" ""
    set last [expr {$arbtrim::check::codes - 1}]
    set forbidden $arbtrim::check::forbidden
    lappend lines "`check` runs one transient per corner on a netlist of the cell, with zero input and the load of the sweeps. The trim code stays at 0 for $arbtrim::check::lead periods, steps through codes 1 to $last one period each, and returns to 0 for a last period. Each code is set halfway through the high time of phi1a, with a set bit driven at the corner's supply. The offset at a code is the held output averaged over the read window of its period, and code 0 takes the last of its lead periods. The best code is the one whose offset lies nearest zero. The mean step is the change of the offset from the first to the last code over the number of steps, and the largest step is the largest change between neighbouring codes. A bit's step is averaged over the codes in which it is clear, and the bank weight is the distance of that step, in mean steps, from the bit's binary weight, for the bit that lies furthest. `check` fails when the offset is not monotone in the code, when the best code is [join [lrange $forbidden 0 end-1] {, }] or [lindex $forbidden end] or leaves more than half a mean step, or when code 0 moves more than [format %g $arbtrim::check::settle_na] nA between its last two lead periods or on its return." ""
    lappend lines "On the extracted netlist `check` takes the ports from the netlist's `.subckt` line and refuses one whose ports differ from the design file's. The netlist that `signoff extract` writes from the layout carries the resistance and capacitance of the wiring, so this table shows the codes that the drawn cell reaches with its parasitics. [format "The table comes from %s, which took %.1f s of wall time." $check_run [dict get $timings check seconds]] Both tables of that run begin with the line `# netlist [dict get $extracted_check source]`, and the generator checked that the CRC-32 there is that of the file it extracted." ""
    lappend lines {*}[check_table $extracted_check] ""
    lappend lines "[check_summary $extracted_check] [code_shift $typed_check $extracted_check]" ""
    lappend lines {![Offset against trim code at every corner on the extracted netlist](si_memory_cell_codes.png)} ""
    lappend lines "The figure draws the offset at zero input against the trim code at every corner from the table `offsets.csv` of $check_run, in the colours and dashes of the sweep figure." ""

    lappend lines "### Check on the typed-out netlist" ""
    lappend lines "This table comes from the `check` of $all_run, whose tables name the netlist as `# netlist [dict get $typed_check source]`." ""
    lappend lines {*}[check_table $typed_check] ""
    lappend lines [check_summary $typed_check] ""

    lappend lines "## Cost" ""
    lappend lines [format "On commit %s, with %d cores on the machine, `all` took %.1f s with the job pool at 1 run and %.1f s at %d runs. Other work on the machine moves these times, so the table gives the load average over one minute as each command started." \
        $commit $cores [dict get $timings all_serial seconds] [dict get $timings all_parallel seconds] $jobs] ""
    lappend lines [row {Command "Wall time (s)" "Load average at start"}] [rule 3]
    foreach key {all_serial all_parallel code_sweep build extract check} {
        set timing [dict get $timings $key]
        lappend lines [row [list "`[dict get $timing command]`" [format %.1f [dict get $timing seconds]] [dict get $timing load]]]
    }
    lappend lines ""
    if {![llength $differing]} {
        lappend lines "The tables of estimate, corners, bank and check from the two runs of `all` were the same byte for byte." ""
    } else {
        lappend lines "The two runs of `all` wrote different [join $differing {, }]. The figures above are those of the run at $jobs runs." ""
    }

    write_file $report [join $lines \n]
}

proc sizing::main {arguments} {
    variable design_file
    variable script
    variable report
    variable figures
    variable extracted
    variable work_folder
    variable codes_folder
    global env
    set jobs [options $arguments]
    set commit [commit]
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) [arbtrim::pdk_root]
    }
    set env(PDK) ihp-sg13g2
    set design [arbtrim::design::read $design_file]
    set corners [dict keys [dict get $design corners]]
    set name [dict get $design name]
    file mkdir $work_folder
    set timings [dict create]

    dict set timings all_serial [arbtrim_run [list all $design_file -j 1] [file join $work_folder all_serial.log]]
    set serial_tables [tables $design]
    dict set timings all_parallel [arbtrim_run [list all $design_file -j $jobs] [file join $work_folder all_parallel.log]]
    set differing {}
    dict for {path text} [tables $design] {
        if {[dict get $serial_tables $path] ne $text} {
            lappend differing $path
        }
    }

    # check on the extracted netlist writes over the tables of this one
    set typed_check [read_check_run $design $corners [arbtrim::check::source $design ""]]
    set sweeps [read_sweeps [file dirname [arbtrim::deck::folder $design corners x]] $corners]
    set bank [read_bank [arbtrim::deck::summary_path $design bank bank.csv] $corners]
    set marks [code_marks $design $sweeps $bank]

    set codes_command [list signoff sim signoff/characterise.toml cell_codes --schematic --samples 0 -j $jobs --out $codes_folder]
    dict set timings code_sweep [timed $codes_command [join $codes_command] [file join $work_folder code_sweep.log] 1]
    dict set timings build [timed {make build} "make build" [file join $work_folder build.log]]
    set command [list signoff extract signoff/si_memory.toml $name]
    dict set timings extract [timed $command [join $command] [file join $work_folder extract.log]]
    if {![file isfile $extracted]} {
        arbtrim::fail "[join $command] wrote no $extracted"
    }
    set source [arbtrim::check::source $design $extracted]
    dict set timings check [arbtrim_run [list check $design_file -netlist $extracted -j $jobs] [file join $work_folder check_extracted.log]]
    set extracted_check [read_check_run $design $corners $source]

    set styles [styles $design $corners]
    set sweep_png [plot_sweep $work_folder $sweeps $marks $styles \
        "$name, bin/arbtrim all -j $jobs, tables of corners and bank" [file join $work_folder [file tail [dict get $figures sweep]]]]
    set codes_png [plot_codes $work_folder [dict get $extracted_check offsets] $styles \
        "$name, bin/arbtrim check -netlist $extracted -j $jobs" [file join $work_folder [file tail [dict get $figures codes]]]]

    set facts [dict create command [join [concat tclsh $script $arguments]] commit $commit cores [arbtrim::core_count] \
        jobs $jobs timings $timings differing $differing codes_command [join $codes_command] bank $bank \
        typed_check $typed_check extracted_check $extracted_check]
    write_report $design $facts
    file copy -force $sweep_png [dict get $figures sweep]
    file copy -force $codes_png [dict get $figures codes]
    arbtrim::say "wrote $report, [dict get $figures sweep] and [dict get $figures codes]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![file isfile arbtrim/pkgIndex.tcl] || ![file isfile designs/si_memory_cell.tcl]} {
        puts stderr "sizing_report: run from the project root, as tclsh doc/reports/sizing_report.tcl \[-j N\]"
        exit 1
    }
    if {[catch {sizing::main $argv} message options]} {
        if {[dict get $options -errorcode] eq "ARBTRIM"} {
            puts stderr "sizing_report: $message"
            exit 1
        }
        puts stderr "sizing_report: internal error: [dict get $options -errorinfo]"
        exit 2
    }
}
