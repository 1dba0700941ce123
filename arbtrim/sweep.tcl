namespace eval arbtrim::sweep {
    variable inputs {0 -1 1}
}

# a lead-in period at zero input, then one period each at zero, minus and plus full scale
proc arbtrim::sweep::deck {design corner widths {form swept}} {
    set clock [dict get $design clock]
    set period [dict get $clock period_ns]
    set full [dict get $design bias input_ua]
    lassign [dict get $clock phi1] phi1_rise
    lassign [dict get $clock read_ns] read_from read_to
    variable inputs

    set source "pwl(0 0"
    set previous 0
    set number 0
    foreach scale $inputs {
        incr number
        set at [expr {$number * $period + $phi1_rise - 3}]
        set value [expr {$scale * $full}]
        append source " [arbtrim::deck::ns [expr {$at - 0.1}]] ${previous}u [arbtrim::deck::ns [expr {$at + 0.1}]] ${value}u"
        set previous $value
    }
    append source ")"
    set stop [expr {([llength $inputs] + 1) * $period}]

    set lines [list "* sweep of the dummy width, [dict get $design name] at $corner" ""]
    lappend lines {*}[arbtrim::deck::models $design $corner] [arbtrim::deck::options] ""
    lappend lines {*}[arbtrim::deck::cell_instance $design [arbtrim::netlist::ports $design $form] [dict get $design name]_$form] ""
    lappend lines "* clocks, starting in the track phase" {*}[arbtrim::deck::clocks $design] ""
    lappend lines "* input, switched to the track voltage while phi1 is low" {*}[arbtrim::deck::steering $source] ""
    lappend lines "* load, a diode of the memory transistor's size fed by J" {*}[arbtrim::deck::load $design] ""

    lappend lines ".control" "set num_threads=1" "set rndseed=1"
    lappend lines "foreach width [join [lmap width $widths {format %se-6 $width}]]"
    lappend lines "  alterparam wd = \$width" "  reset"
    lappend lines "  tran 0.1n [arbtrim::deck::ns $stop] 0 0.5n"
    set names {}
    set ends {}
    for {set number 1} {$number <= [llength $inputs]} {incr number} {
        set name held$number
        lappend names $name
        lappend ends "run_end < \$to$number"
        set from [arbtrim::deck::ns [expr {$number * $period + $read_from}]]
        set to [arbtrim::deck::ns [expr {$number * $period + $read_to}]]
        lappend lines "  set from$number = $from" "  set to$number = $to"
        lappend lines "  let $name = 1e99" "  meas tran $name avg i(vout) from=\$from$number to=\$to$number"
    }
    lappend lines "  let vin_min = 1e99" "  let vin_max = 1e99"
    lappend lines "  meas tran vin_min min v(iin)" "  meas tran vin_max max v(iin)"
    set tests [lmap name [concat $names vin_min vin_max] {format "%s > 1e98" $name}]
    lappend lines "  if [join $tests { | }]"
    lappend lines "    echo \"arbtrim error: a measure failed at width \$width\"" "    quit 1" "  end"

    # ngspice averages a window past the end of the run as zero and reports no failure
    lappend lines "  let run_end = time\[length(time) - 1\]"
    lappend lines "  if [join $ends { | }]"
    lappend lines "    echo \"arbtrim error: a read window ends after the transient at width \$width\"" "    quit 1" "  end"
    lappend lines "  if vin_min < 0 | vin_max > vsup"
    lappend lines "    echo \"arbtrim error: iin left 0 to vdd at width \$width\"" "    quit 1" "  end"
    foreach scale $inputs name $names {
        set input [expr {$scale * $full}]
        lappend lines "  let error = ($name + ${input}u) * 1e9"
        lappend lines "  echo \"sweep_row \$width $input \$&error\""
    }
    lappend lines "  destroy \$curplot" "end" ".endc" ".end" ""
    join $lines \n
}

proc arbtrim::sweep::run {context} {
    set corner [dict get $context corner]
    dict set context corners [list $corner]
    set sweep [dict get [run_corners $context sweep swept] $corner]
    set fresh [dict get $sweep fresh]
    set result [crossing [dict get $sweep rows] "sweep $corner in $fresh"]
    arbtrim::deck::replace $fresh [dict get $sweep folder]
    dict merge $result [dict create corner $corner folder [dict get $sweep folder] \
        rows [dict get $sweep rows] inputs [dict get $sweep inputs]]
}

# one process per corner, all through the pool; the fresh folders are left for the caller to
# move into place once it has judged them
proc arbtrim::sweep::run_corners {context step form} {
    dict with context {}
    set widths [arbtrim::design::widths $design]
    set inputs [lmap scale $arbtrim::sweep::inputs {expr {$scale * [dict get $design bias input_ua]}}]
    set runs [dict create]
    set queue {}
    foreach corner $corners {
        set folder [arbtrim::deck::folder $design $step $corner]
        set fresh [arbtrim::deck::prepare $design $folder]
        arbtrim::deck::write $fresh cell.spice [arbtrim::netlist::cell $design $form]
        arbtrim::deck::write $fresh sweep.sp [deck $design $corner $widths $form]
        dict set runs $corner [dict create folder $folder fresh $fresh]
        lappend queue [dict create step $step corner $corner folder $fresh deck sweep.sp \
            progress [list arbtrim::sweep::reached $widths]]
    }
    set logs [arbtrim::pool::run $design $queue $jobs]

    set results [dict create]
    dict for {corner run} $runs {
        set fresh [dict get $run fresh]
        set rows [read_rows [dict get $logs $fresh] "$step $corner in $fresh" $widths $inputs]
        set rows [lsort -real -index 0 [lsort -real -index 1 $rows]]
        write_table $fresh $rows [lsort -real $inputs]
        dict set results $corner [dict merge $run [dict create rows $rows inputs [lsort -real $inputs]]]
    }
    return $results
}

# the width of a row that the sweep has printed, for its progress line
proc arbtrim::sweep::reached {widths line} {
    if {![regexp {^\s*sweep_row\s+(\S+)} $line -> value] || ![arbtrim::is_number $value]} {
        return ""
    }
    set number 0
    foreach width $widths {
        incr number
        if {abs($value * 1e6 - $width) <= 1e-6} {
            return [format "width %.4f um, %d of %d" $width $number [llength $widths]]
        }
    }
    return ""
}

# rows are width in um, input in uA and output minus ideal output in nA
proc arbtrim::sweep::read_rows {log where widths inputs} {
    set rows {}
    set number 0
    foreach line [split $log \n] {
        incr number
        if {![regexp {^\s*sweep_row\M} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            arbtrim::fail "$where: line $number cannot be parsed: $line"
        }
        lassign $words -> width input error
        foreach value [list $width $input $error] {
            if {![arbtrim::is_number $value]} {
                arbtrim::fail "$where: line $number cannot be parsed: $line"
            }
        }
        lappend rows [list [expr {$width * 1e6}] $input $error]
    }

    # every width with every input, once, in order
    set expected {}
    foreach width $widths {
        foreach input $inputs {
            lappend expected [list $width $input]
        }
    }
    if {[llength $rows] != [llength $expected]} {
        arbtrim::fail "$where: [llength $rows] rows, expected [llength $expected] ([llength $widths] widths at [llength $inputs] inputs)"
    }
    foreach row $rows want $expected {
        lassign $row width input
        lassign $want want_width want_input
        if {abs($width - $want_width) > 1e-6 || abs($input - $want_input) > 1e-9} {
            arbtrim::fail [format "%s: a row for width %.4f um at %g uA, expected width %.4f um at %g uA" \
                $where $width $input $want_width $want_input]
        }
    }
    return $rows
}

# the zero-input column must be monotone with exactly one sign change
proc arbtrim::sweep::crossing {rows where} {
    set points {}
    foreach row $rows {
        lassign $row width input error
        if {$input == 0} {
            lappend points [list $width $error]
        }
    }
    if {[llength $points] < 2} {
        arbtrim::fail "$where: [llength $points] widths at zero input, at least 2 are needed"
    }
    set changes {}
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] left_width left
        lassign [lindex $points $i] right_width right
        if {($left < 0) != ($right < 0)} {
            lappend changes [expr {$i - 1}]
        }
    }
    if {![llength $changes]} {
        lassign [lindex $points 0] first_width first
        lassign [lindex $points end] last_width last
        arbtrim::fail [format "%s: no sign change at zero input (%.1f nA at %.4f um, %.1f nA at %.4f um), widen the sweep" \
            $where $first $first_width $last $last_width]
    }
    if {[llength $changes] > 1} {
        arbtrim::fail "$where: more than one sign change at zero input ([llength $changes] of them)"
    }
    set direction [expr {[lindex $points end 1] > [lindex $points 0 1] ? 1 : -1}]
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] left_width left
        lassign [lindex $points $i] right_width right
        if {($right - $left) * $direction <= 0} {
            arbtrim::fail [format "%s: a reversal at zero input, %.1f nA at %.4f um and %.1f nA at %.4f um" \
                $where $left $left_width $right $right_width]
        }
    }
    set at [lindex $changes 0]
    lassign [lindex $points $at] left_width left
    lassign [lindex $points [expr {$at + 1}]] right_width right
    set width [expr {$left_width + (0.0 - $left) * ($right_width - $left_width) / ($right - $left)}]
    set slope [expr {($right - $left) / ($right_width - $left_width)}]
    dict create crossing $width slope $slope below $left_width above $right_width
}

proc arbtrim::sweep::write_table {folder rows inputs} {
    set lines [list width_um,input_ua,error_na]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    arbtrim::deck::write $folder table.csv [join $lines \n]\n
    arbtrim::deck::write $folder table.txt [text_table $rows $inputs]\n
}

proc arbtrim::sweep::text_table {rows inputs} {
    set header [format "%10s" "width um"]
    foreach input $inputs {
        append header [format "%14s" "[format %g $input] uA"]
    }
    set lines [list $header]
    set line ""
    foreach row $rows {
        lassign $row width input error
        if {$input == [lindex $inputs 0]} {
            set line [format "%10.4f" $width]
        }
        append line [format "%14.1f" $error]
        if {$input == [lindex $inputs end]} {
            lappend lines $line
        }
    }
    join $lines \n
}

proc arbtrim::sweep::report {result} {
    dict with result {}
    arbtrim::say "output minus ideal output in nA, table.csv and table.txt in $folder"
    arbtrim::say [text_table $rows $inputs]
    arbtrim::say [format "sweep %s: slope %.1f nA/um between %.4f and %.4f um" $corner $slope $below $above]
    arbtrim::say [format "sweep %s: crossing at %.4f um" $corner $crossing]
}
