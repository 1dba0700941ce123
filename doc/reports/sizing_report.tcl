package require Tcl 8.6

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] arbtrim]
package require arbtrim

namespace eval sizing {
    variable script doc/reports/sizing_report.tcl
    variable report doc/reports/si_memory_cell_sizing.md
    variable design_file designs/si_memory_cell.tcl
    variable codes_folder build/sizing/cell_codes_schematic
    variable usage "usage: tclsh doc/reports/sizing_report.tcl \[-j N\]"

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
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        arbtrim::fail "git cannot name the commit: $commit"
    }
    if {[catch {exec git status --porcelain --untracked-files=no} status]} {
        arbtrim::fail "git cannot tell local changes: $status"
    }
    set changed {}
    foreach line [split $status \n] {
        set path [string range $line 3 end]
        if {$line ne "" && $path ne $report} {
            lappend changed $path
        }
    }
    if {[llength $changed]} {
        return "$commit with local changes to [join $changed {, }]"
    }
    return $commit
}

proc sizing::read_text {path} {
    if {![file isfile $path]} {
        arbtrim::fail "$path: no such file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# a csv file with a header, as a dict from the first column to a dict of the others
proc sizing::read_csv {path columns} {
    set lines [split [string trim [read_text $path]] \n]
    set lines [lsearch -all -inline -not -glob $lines #*]
    if {[lindex $lines 0] ne [join $columns ,]} {
        arbtrim::fail "$path: the header is not [join $columns ,]"
    }
    set rows [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            arbtrim::fail "$path: line $number cannot be parsed: $line"
        }
        set row [dict create]
        foreach column [lrange $columns 1 end] value [lrange $fields 1 end] {
            dict set row $column $value
        }
        dict set rows [lindex $fields 0] $row
    }
    return $rows
}

proc sizing::arbtrim_step {step jobs} {
    variable design_file
    set start [clock milliseconds]
    if {[catch {exec [info nameofexecutable] bin/arbtrim $step $design_file -j $jobs 2>@1} output]} {
        arbtrim::fail "bin/arbtrim $step failed:\n$output"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    arbtrim::say "$step took [format %.1f $seconds] s"
    return $seconds
}

proc sizing::code_sweep {jobs} {
    variable codes_folder
    set command [list signoff sim signoff/characterise.toml cell_codes --schematic --samples 0 -j $jobs --out $codes_folder]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] > 1} {
            arbtrim::fail "[join $command] failed:\n$output"
        }
    }
    return [join $command]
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

proc sizing::row {cells} {
    return "| [join $cells { | }] |"
}

proc sizing::rule {count} {
    return "|[string repeat ---| $count]"
}

proc sizing::write_report {design command commit cores jobs times codes_command} {
    variable report
    variable reasons
    variable design_file
    set name [dict get $design name]
    set estimates [read_csv runs/$name/estimate/estimates.csv {corner switching regime share cap_g_ff cap_d_ff width_um rail_ratio}]
    set crossings [arbtrim::corners::read_table $design runs/$name/corners/crossings.csv]
    set bank [read_csv runs/$name/bank/bank.csv {corner crossing_um full_slope_na_per_um rail_slope_na_per_um ratio code drawn_code step_na}]
    set extremes [arbtrim::corners::extremes $crossings]
    set sizing [arbtrim::bank::bounds [dict map {corner entry} $bank {dict create code [dict get $entry code] step_na [dict get $entry step_na]}]]
    if {![regexp -line {^# fixed_units (\d+)$} [read_text runs/$name/bank/bank.csv] -> fixed]} {
        arbtrim::fail "runs/$name/bank/bank.csv does not give the fixed dummy's units"
    }

    set lines [list "Generated by $::sizing::script, run as `$command` at commit $commit on a machine with $cores cores." ""]
    lappend lines "# Sizing of $name" ""
    lappend lines "`bin/arbtrim estimate`, `corners` and `bank` ran on `$design_file` at its [dict size $crossings] corners, each in turn with the job pool at $jobs runs. The code sweep `benches/cell_codes.sp` then ran on the cell's schematic netlist at the same corners, as `$codes_command`. Every figure below comes from those runs." ""

    lappend lines "## Crossings" ""
    lappend lines "The swept crossing is the dummy width, driven full swing, at which the held output error at zero input crosses zero. The slope is the error's change with the width between the two swept widths around the crossing. The estimate works out the dummy width from the switch's channel charge, the share of it that reaches the storage node, and the overlap charge, at each corner's operating point. No bar is set on its agreement with the swept crossing." ""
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
    lappend lines "The bank's units are driven through NOR2 gates from the cell's rail, so `bank` sweeps a dummy driven that way at every corner and takes the rail slope between the same two widths. A corner needs its distance from the fixed dummy, in full-swing width, times the ratio of the full-swing slope to the rail slope, in units. The predicted code counts units from the fixed dummy that the design file draws ([dict get $design bank fixed_units] units), so that it can stand beside the code sweep, whose crossing code is the offset at code 0 over the mean step. The rail step is the unit times the rail slope. The estimated rail ratio is the estimate's charge of a unit driven from the rail over that of a unit driven full swing, beside the same ratio of the swept slopes." ""
    lappend lines [row {Corner "Full swing (nA/um)" "Rail (nA/um)" "Rail over full swing" "Estimated rail ratio" "Units from the sized fixed dummy" "Predicted code" "Code sweep" "Apart (codes)" "Rail step (nA)" "Code sweep mean step (nA)" "Apart (%)"}]
    lappend lines [rule 12]
    set apart_corners {}
    dict for {corner entry} $bank {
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
        $fixed [dict get $bank [dict get $sizing least] code] [dict get $sizing least] \
        [dict get $bank [dict get $sizing greatest] code] [dict get $sizing greatest] [dict get $sizing step_na] [dict get $sizing steepest]] ""

    lappend lines "## Cost" ""
    lappend lines [row {Step "Wall time (s)"}] [rule 2]
    foreach step {estimate corners bank} {
        lappend lines [row [list "`bin/arbtrim $step`" [format %.1f [dict get $times $step]]]]
    }
    lappend lines ""

    set handle [open $report w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

proc sizing::main {arguments} {
    variable design_file
    variable script
    variable report
    set jobs [options $arguments]
    set commit [commit]
    set design [arbtrim::design::read $design_file]
    set times [dict create]
    foreach step {estimate corners bank} {
        dict set times $step [arbtrim_step $step $jobs]
    }
    set codes_command [code_sweep $jobs]
    set command [join [concat tclsh $script $arguments]]
    write_report $design $command $commit [arbtrim::core_count] $jobs $times $codes_command
    arbtrim::say "wrote $report"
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
