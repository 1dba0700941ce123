namespace eval arbtrim::bank {
    variable units 15
    variable spare 2
    variable target_step_na 120
}

proc arbtrim::bank::run {context} {
    dict with context {}
    if {![dict exists $design bank]} {
        return [dict create design $design none 1]
    }
    set table [arbtrim::corners::table_path $design]
    set crossings [arbtrim::corners::read_table $design $table $corners]
    set fixed [fixed_units $design $crossings]

    # a bank on the supply is driven full swing, and its slope is the corner table's
    set rail [dict get $design bank rail]
    set full_swing [expr {$rail eq "vdd"}]
    set sweeps [dict create]
    if {$full_swing} {
        dict for {corner crossing} $crossings {
            dict set crossings $corner rail_slope [dict get $crossing slope]
        }
    } else {
        set sweeps [arbtrim::sweep::run_corners $context bank rail]
        dict for {corner sweep} $sweeps {
            set where "bank $corner in [dict get $sweep fresh]"
            dict set crossings $corner rail_slope [rail_slope [dict get $sweep rows] [dict get $crossings $corner] $where]
        }
    }

    set sizing [size $design $crossings $fixed]
    dict for {corner sweep} $sweeps {
        arbtrim::deck::replace [dict get $sweep fresh] [dict get $sweep folder]
    }
    set table [write_table $design $sizing]
    dict set sizing design $design
    dict set sizing table $table
    dict set sizing full_swing $full_swing

    set problems [problems $sizing]
    if {[llength $problems]} {
        report $sizing
        arbtrim::fail [join [concat $problems [remedies $context $sizing]] \n]
    }
    return $sizing
}

# two units below the least crossing, rounded down to whole units
proc arbtrim::bank::fixed_units {design crossings} {
    variable spare
    set unit [dict get $design bank unit_w]
    dict for {corner crossing} $crossings {
        set width [dict get $crossing crossing]
        if {$width eq "none"} {
            arbtrim::fail "bank: corner $corner has no crossing in the sweep, and a bank that only adds charge cannot reach it"
        }
        if {$width <= 0} {
            arbtrim::fail "bank: corner $corner crosses at [format %.4f $width] um, and a bank that only adds charge cannot reach a crossing at zero width"
        }
    }
    set least [dict get [arbtrim::corners::extremes $crossings] least]
    set width [dict get $crossings $least crossing]
    set fixed [expr {int(floor($width / $unit + 1e-9)) - $spare}]
    if {$fixed < 0} {
        arbtrim::fail [format "bank: the least crossing, %.4f um at %s, leaves no room for %d spare units below the fixed dummy" \
            $width $least $spare]
    }
    return $fixed
}

# the rail sweep's slope between the two widths around the corner's full-swing crossing
proc arbtrim::bank::rail_slope {rows crossing where} {
    set below [dict get $crossing below]
    set above [dict get $crossing above]
    set left ""
    set right ""
    foreach row $rows {
        lassign $row width input error
        if {$input != 0} {
            continue
        }
        if {abs($width - $below) <= 1e-6} {
            set left $error
        }
        if {abs($width - $above) <= 1e-6} {
            set right $error
        }
    }
    if {$left eq "" || $right eq ""} {
        arbtrim::fail [format "%s: no rows at %.4f and %.4f um, the widths around the full-swing crossing" $where $below $above]
    }
    expr {($right - $left) / ($above - $below)}
}

# units a corner needs are its distance from the fixed dummy in full-swing width, scaled by
# the ratio of the full-swing slope to the rail slope
proc arbtrim::bank::size {design crossings fixed} {
    set unit [dict get $design bank unit_w]
    set fixed_width [expr {$fixed * $unit}]
    set corners [dict create]
    dict for {corner crossing} $crossings {
        set full [dict get $crossing slope]
        set rail [dict get $crossing rail_slope]
        if {$full == 0} {
            arbtrim::fail "bank: the full-swing slope at $corner is zero"
        }
        if {$rail == 0} {
            arbtrim::fail "bank: the rail slope at $corner is zero, so no number of units reaches its crossing"
        }
        if {($rail < 0) != ($full < 0)} {
            arbtrim::fail [format "bank: the rail slope at %s is %.1f nA/um against %.1f nA/um full swing, of the wrong sign" $corner $rail $full]
        }
        set ratio [expr {$full / $rail}]
        set code [expr {([dict get $crossing crossing] - $fixed_width) / $unit * $ratio}]
        set drawn [expr {([dict get $crossing crossing] - [dict get $design bank fixed_units] * $unit) / $unit * $ratio}]
        dict set corners $corner [dict create crossing [dict get $crossing crossing] full_slope $full rail_slope $rail \
            ratio $ratio code $code drawn_code $drawn step_na [expr {$unit * abs($rail)}]]
    }
    set sizing [dict create unit $unit fixed_units $fixed fixed_width $fixed_width corners $corners]
    dict merge $sizing [bounds $corners]
}

# least and greatest code and the largest step, as plain picks where a tie keeps the corner listed first
proc arbtrim::bank::bounds {corners} {
    set least ""
    set greatest ""
    set steepest ""
    dict for {corner entry} $corners {
        if {$least eq "" || [dict get $entry code] < [dict get $corners $least code]} {
            set least $corner
        }
        if {$greatest eq "" || [dict get $entry code] > [dict get $corners $greatest code]} {
            set greatest $corner
        }
        if {$steepest eq "" || [dict get $entry step_na] > [dict get $corners $steepest step_na]} {
            set steepest $corner
        }
    }
    dict create least $least greatest $greatest steepest $steepest step_na [dict get $corners $steepest step_na]
}

proc arbtrim::bank::problems {sizing} {
    variable units
    variable spare
    variable target_step_na
    dict with sizing {}
    set problems {}
    set low [dict get $corners $least code]
    set high [dict get $corners $greatest code]
    if {$low < $spare || $high > $units - $spare} {
        lappend problems [format "bank: the codes run from %.2f at %s to %.2f at %s, past the %d to %d that %d units with %d spare at each end allow" \
            $low $least $high $greatest $spare [expr {$units - $spare}] $units $spare]
    }
    if {$step_na > $target_step_na} {
        lappend problems [format "bank: the step is %.1f nA at %s, over the %d nA target" $step_na $steepest $target_step_na]
    }
    return $problems
}

# a spread of codes scales with the switch width, and a step with one over the capacitance on the storage node
proc arbtrim::bank::remedies {context sizing} {
    variable units
    variable spare
    variable target_step_na
    set design [dict get $context design]
    dict with sizing {}
    set lines {}
    set switch [dict get $design storage switch]
    set spread [expr {[dict get $corners $greatest code] - [dict get $corners $least code]}]
    set room [expr {$units - 2 * $spare}]
    if {[dict get $corners $greatest code] > $units - $spare && $spread > 0} {
        set width [expr {[dict get $design devices $switch w] * $room / $spread}]
        lappend lines [format "bank: a switch %s of about %.2f um instead of %g um would bring the spread of %.2f codes within %d" \
            $switch $width [dict get $design devices $switch w] $spread $room]
    }
    if {$step_na > $target_step_na} {
        if {[dict exists $context estimates $steepest]} {
            set estimate [dict get $context estimates $steepest]
        } else {
            dict set context corners [list $steepest]
            set estimate [dict get [arbtrim::estimate::run $context] $steepest]
        }
        set total [dict get $estimate cap_g]
        set storage [dict get $estimate cap_storage]
        set wanted [expr {$total * $step_na / $target_step_na}]
        lappend lines [format "bank: a storage capacitance of about %.0f fF instead of %.0f fF, %.0f fF on the storage node in all, would bring the step at %s to %d nA" \
            [expr {($storage + $wanted - $total) * 1e15}] [expr {$storage * 1e15}] [expr {$wanted * 1e15}] $steepest $target_step_na]
    }
    return $lines
}

proc arbtrim::bank::write_table {design sizing} {
    set lines [list "# fixed_units [dict get $sizing fixed_units]" corner,crossing_um,full_slope_na_per_um,rail_slope_na_per_um,ratio,code,drawn_code,step_na]
    dict for {corner entry} [dict get $sizing corners] {
        set fields [list $corner]
        foreach {key digits} {crossing 6 full_slope 4 rail_slope 4 ratio 5 code 4 drawn_code 4 step_na 3} {
            lappend fields [format %.${digits}f [dict get $entry $key]]
        }
        lappend lines [join $fields ,]
    }
    arbtrim::deck::write_summary $design bank bank.csv [join $lines \n]\n
}

proc arbtrim::bank::report {sizing} {
    set design [dict get $sizing design]
    if {[dict exists $sizing none]} {
        arbtrim::say "bank: [dict get $design name] has no bank to size"
        return
    }
    dict with sizing {}
    set lines [list [format "%-16s %12s %14s %14s %8s %8s %8s %8s" corner "crossing um" "full nA/um" "rail nA/um" ratio units drawn "step nA"]]
    dict for {corner entry} $corners {
        set values [lmap key {crossing full_slope rail_slope ratio code drawn_code step_na} {dict get $entry $key}]
        lappend lines [format "%-16s %12.4f %14.1f %14.1f %8.3f %8.2f %8.2f %8.1f" $corner {*}$values]
    }
    arbtrim::say [join $lines \n]
    arbtrim::say [format "bank: fixed dummy %d units, %.4f um, driven full swing" $fixed_units $fixed_width]
    if {$fixed_units != [dict get $design bank fixed_units]} {
        arbtrim::say "bank: the design file draws [dict get $design bank fixed_units] fixed units, and the drawn column counts codes from them"
    }
    arbtrim::say [format "bank: unit %.4f um, step %.1f nA at %s" $unit $step_na $steepest]
    arbtrim::say [format "bank: crossing codes from %.2f at %s to %.2f at %s" \
        [dict get $corners $least code] $least [dict get $corners $greatest code] $greatest]
    arbtrim::say "bank: table in $table"
}
