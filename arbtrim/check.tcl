namespace eval arbtrim::check {
    variable codes 16
    variable forbidden {0 1 14 15}
    variable lead 3
    variable settle_na 2.0
    variable summary_header corner,best_code,offset_na,mean_step_na,largest_step_na,largest_step_code,bank_weight_steps,bank_weight_bit,lead_change_na,return_change_na
}

# code 0 for the lead periods, each further code for one period, then code 0 once more
proc arbtrim::check::sequence {} {
    variable codes
    variable lead
    set sequence [lrepeat $lead 0]
    for {set code 1} {$code < $codes} {incr code} {
        lappend sequence $code
    }
    lappend sequence 0
}

# the netlist as the first line of the tables names it, by a checksum of its text
proc arbtrim::check::source {design path} {
    if {$path eq ""} {
        return "typed out from [file tail [dict get $design file]] crc32 [arbtrim::corners::checksum $design]"
    }
    return "$path crc32 [arbtrim::deck::checksum $path]"
}

# the netlist and its subcircuit's ports in the order of its .subckt line
proc arbtrim::check::netlist {design path} {
    set name [dict get $design name]
    if {$path eq ""} {
        set text [arbtrim::netlist::cell $design full]
        return [dict create text $text ports [dict get $design ports] source [source $design ""]]
    }
    if {![file isfile $path]} {
        arbtrim::fail "$path: no such netlist"
    }
    set text [arbtrim::deck::read $path]
    set source [source $design $path]

    # ports may run on over continuation lines
    set lines [split [string map [list "\r\n" \n] $text] \n]
    set ports ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $lines $i]]
        if {![string equal -nocase [lindex $words 0] .subckt] || ![string equal -nocase [lindex $words 1] $name]} {
            continue
        }
        if {$ports ne ""} {
            arbtrim::fail "$path: subcircuit $name is defined twice"
        }
        set ports [lrange $words 2 end]
        while {$i + 1 < [llength $lines]} {
            set next [lindex $lines [expr {$i + 1}]]
            if {[regexp {^\s*\+(.*)$} $next -> more]} {
                lappend ports {*}[regexp -all -inline {\S+} $more]
            } elseif {![regexp {^\s*(\*.*)?$} $next]} {
                break
            }
            incr i
        }

        # parameters follow params: or stand as name=value
        set end [lsearch -nocase -exact $ports params:]
        if {$end >= 0} {
            set ports [lrange $ports 0 [expr {$end - 1}]]
        }
        set ports [lsearch -all -inline -not -glob $ports *=*]
        if {![llength $ports]} {
            arbtrim::fail "$path: subcircuit $name has no ports"
        }
    }
    if {$ports eq ""} {
        arbtrim::fail "$path: no subcircuit $name"
    }
    foreach port [dict get $design ports] {
        if {$port ni $ports} {
            arbtrim::fail "$path: subcircuit $name has no port $port"
        }
    }
    foreach port $ports {
        if {$port ni [dict get $design ports]} {
            arbtrim::fail "$path: subcircuit $name has port $port, which the design file does not list"
        }
    }
    dict create text $text ports $ports source $source
}

# a set bit is driven at the corner's supply, and each code is set halfway through phi1a's high time
proc arbtrim::check::trim_sources {design corner} {
    set clock [dict get $design clock]
    set period [dict get $clock period_ns]
    set edge [dict get $clock edge_ns]
    lassign [dict get $clock phi1a] rise fall
    set change [expr {($rise + $fall) / 2.0}]
    set high [dict get $design corners $corner vdd]
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set points [list 0 0]
        set level 0
        set number 0
        foreach code [sequence] {
            set wanted [expr {($code >> $bit) & 1 ? $high : 0}]
            if {$wanted != $level} {
                set at [expr {$number * $period + $change}]
                lappend points [arbtrim::deck::ns [expr {$at - $edge / 2.0}]] $level \
                    [arbtrim::deck::ns [expr {$at + $edge / 2.0}]] $wanted
                set level $wanted
            }
            incr number
        }
        lappend lines "vtrim$bit trim$bit 0 pwl([join $points])"
    }
    return $lines
}

proc arbtrim::check::deck {design corner ports} {
    set clock [dict get $design clock]
    set period [dict get $clock period_ns]
    lassign [dict get $clock read_ns] read_from read_to
    set sequence [sequence]
    set stop [expr {[llength $sequence] * $period}]

    set lines [list "* check of every trim code, [dict get $design name] at $corner" ""]
    lappend lines {*}[arbtrim::deck::models $design $corner]

    # offsets are compared to a nanoampere, and reltol=1e-4 moved them by up to 8 nA from period to period
    lappend lines [arbtrim::deck::options 1e-5] ""
    lappend lines {*}[arbtrim::deck::cell_instance $design $ports [dict get $design name]] ""
    lappend lines "* clocks, starting in the track phase" {*}[arbtrim::deck::clocks $design] ""
    lappend lines "* trim code, stepped in the track phase" {*}[trim_sources $design $corner] ""
    lappend lines "* zero input, switched to the track voltage while phi1 is low" {*}[arbtrim::deck::steering "pwl(0 0)"] ""
    lappend lines "* load, a diode of the memory transistor's size fed by J" {*}[arbtrim::deck::load $design] ""

    lappend lines ".control" "set num_threads=1" "set rndseed=1" "save i(vout) v(iin)"
    lappend lines "tran 0.1n [arbtrim::deck::ns $stop] 0 0.5n"
    set last_to [arbtrim::deck::ns [expr {([llength $sequence] - 1) * $period + $read_to}]]

    # ngspice averages a window past the end of the run as zero and reports no failure
    lappend lines "let run_end = time\[length(time) - 1\]"
    lappend lines "if run_end < $last_to" "  echo \"arbtrim error: the last read window ends after the transient\"" "  quit 1" "end"
    lappend lines "let vin_min = 1e99" "let vin_max = 1e99"
    lappend lines "meas tran vin_min min v(iin)" "meas tran vin_max max v(iin)"
    lappend lines "if vin_min > 1e98 | vin_max > 1e98" "  echo \"arbtrim error: the measure of iin failed\"" "  quit 1" "end"
    lappend lines "if vin_min < 0 | vin_max > vsup" "  echo \"arbtrim error: iin left 0 to vdd\"" "  quit 1" "end"
    set number 0
    foreach code $sequence {
        set from [arbtrim::deck::ns [expr {$number * $period + $read_from}]]
        set to [arbtrim::deck::ns [expr {$number * $period + $read_to}]]
        lappend lines "let held$number = 1e99" "meas tran held$number avg i(vout) from=$from to=$to"
        lappend lines "if held$number > 1e98" "  echo \"arbtrim error: the measure failed in period $number\"" "  quit 1" "end"
        lappend lines "let offset = held$number * 1e9" "echo \"check_row $number $code \$&offset\""
        incr number
    }
    lappend lines ".endc" ".end" ""
    join $lines \n
}

# rows of period, code and offset in nA, each period once and in order
proc arbtrim::check::read_rows {log where} {
    set sequence [sequence]
    set rows {}
    set number 0
    foreach line [split $log \n] {
        incr number
        if {![regexp {^\s*check_row\M} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            arbtrim::fail "$where: line $number cannot be parsed: $line"
        }
        lassign $words -> period code offset
        if {![string is digit -strict $period] || ![string is digit -strict $code] || ![arbtrim::is_number $offset]} {
            arbtrim::fail "$where: line $number cannot be parsed: $line"
        }
        lappend rows [list [scan $period %d] [scan $code %d] $offset]
    }

    # rows are matched in order before they are counted, so that a missing period is named
    set last [expr {[llength $sequence] - 1}]
    set number 0
    foreach row $rows {
        lassign $row period read
        if {$number > $last} {
            arbtrim::fail "$where: a row for period $period at code $read after the last period $last"
        }
        set code [lindex $sequence $number]
        if {$period != $number || $read != $code} {
            arbtrim::fail "$where: a row for period $period at code $read, expected period $number at code $code"
        }
        incr number
    }
    if {$number <= $last} {
        arbtrim::fail "$where: $number periods read, expected [llength $sequence], none for period $number"
    }
    return $rows
}

# the offset at each code from the last lead period and the one period of every other code
proc arbtrim::check::offsets {rows where} {
    variable lead
    variable codes
    variable settle_na
    set lead_last [lindex $rows [expr {$lead - 1}] 2]
    set lead_before [lindex $rows [expr {$lead - 2}] 2]
    set returned [lindex $rows end 2]
    set offsets [list $lead_last]
    foreach row [lrange $rows $lead end-1] {
        lappend offsets [lindex $row 2]
    }
    set lead_change [expr {$lead_last - $lead_before}]
    set return_change [expr {$returned - $lead_last}]
    set problems {}
    if {abs($lead_change) > $settle_na} {
        lappend problems [format "%s: code 0 moved %.2f nA from period %d to %d after the operating point, more than %.1f nA, so it has not settled" \
            $where $lead_change [expr {$lead - 2}] [expr {$lead - 1}] $settle_na]
    }
    if {abs($return_change) > $settle_na} {
        lappend problems [format "%s: code 0 read %.2f nA after code %d against %.2f nA before, more than %.1f nA apart, so a code has not settled in its period" \
            $where $returned [expr {$codes - 1}] $lead_last $settle_na]
    }
    dict create offsets $offsets lead_change $lead_change return_change $return_change problems $problems
}

# the offsets of one corner judged; a pick keeps the lower code or bit on a tie
proc arbtrim::check::judge {offsets where} {
    variable codes
    variable forbidden
    if {[llength $offsets] != $codes} {
        arbtrim::fail "$where: [llength $offsets] offsets, expected $codes"
    }
    foreach value $offsets {
        if {![arbtrim::is_number $value]} {
            arbtrim::fail "$where: offset '$value' is not a number"
        }
    }
    set first [lindex $offsets 0]
    set last [lindex $offsets end]
    if {$first == $last} {
        arbtrim::fail [format "%s: codes 0 and %d both hold %.2f nA, so the bank moves nothing" $where [expr {$codes - 1}] $first]
    }
    set mean [expr {($last - $first) / double($codes - 1)}]
    set direction [expr {$mean > 0 ? 1 : -1}]
    set problems {}

    set largest 0.0
    set largest_code 0
    for {set code 0} {$code < $codes - 1} {incr code} {
        set left [lindex $offsets $code]
        set right [lindex $offsets [expr {$code + 1}]]
        set step [expr {$right - $left}]
        if {$step * $direction <= 0} {
            lappend problems [format "%s: the offset is not monotone in the code, %.2f nA at code %d and %.2f nA at code %d" \
                $where $left $code $right [expr {$code + 1}]]
        }
        if {abs($step) > $largest} {
            set largest [expr {abs($step)}]
            set largest_code $code
        }
    }

    set best 0
    for {set code 1} {$code < $codes} {incr code} {
        if {abs([lindex $offsets $code]) < abs([lindex $offsets $best])} {
            set best $code
        }
    }
    set residual [lindex $offsets $best]
    if {$best in $forbidden} {
        lappend problems [format "%s: the best code is %d, and codes %s leave no room for the wiring's capacitance to move it" \
            $where $best [join $forbidden {, }]]
    }
    if {abs($residual) > abs($mean) / 2.0} {
        lappend problems [format "%s: the best code %d leaves %.2f nA, more than half the mean step of %.2f nA" \
            $where $best $residual [expr {abs($mean)}]]
    }

    # each bit's step averaged over the codes where it is clear, against its binary weight in mean steps
    set weight_deviation -1.0
    set weight_bit -1
    for {set bit 0} {$bit < 4} {incr bit} {
        set weight [expr {1 << $bit}]
        set sum 0.0
        set count 0
        for {set code 0} {$code < $codes} {incr code} {
            if {!($code & $weight)} {
                set sum [expr {$sum + [lindex $offsets [expr {$code + $weight}]] - [lindex $offsets $code]}]
                incr count
            }
        }
        set deviation [expr {abs($sum / $count / $mean - $weight)}]
        if {$deviation > $weight_deviation + 1e-9} {
            set weight_deviation $deviation
            set weight_bit $bit
        }
    }

    dict create offsets $offsets best $best offset $residual mean_step [expr {abs($mean)}] direction $direction \
        largest_step $largest largest_code $largest_code bank_weight $weight_deviation bank_weight_bit $weight_bit \
        problems $problems
}

proc arbtrim::check::run {context} {
    dict with context {}
    if {![dict exists $design bank]} {
        return [dict create design $design none 1]
    }
    set cell [netlist $design $netlist]

    set runs [dict create]
    set queue {}
    foreach corner $corners {
        set folder [arbtrim::deck::folder $design check $corner]
        set fresh [arbtrim::deck::prepare $design $folder]
        arbtrim::deck::write $fresh cell.spice [dict get $cell text]
        arbtrim::deck::write $fresh check.sp [deck $design $corner [dict get $cell ports]]
        dict set runs $corner [dict create folder $folder fresh $fresh]
        lappend queue [dict create step check corner $corner folder $fresh deck check.sp]
    }
    set logs [arbtrim::pool::run $design $queue $jobs]

    set results [dict create]
    set problems {}
    dict for {corner run} $runs {
        set fresh [dict get $run fresh]
        set where "check $corner in $fresh"
        set rows [read_rows [dict get $logs $fresh] $where]
        set settled [offsets $rows $where]
        set judged [judge [dict get $settled offsets] "check $corner"]
        lappend problems {*}[dict get $settled problems] {*}[dict get $judged problems]
        dict set results $corner [dict merge $judged $settled [dict create folder [dict get $run folder]]]
    }
    dict for {corner run} $runs {
        arbtrim::deck::replace [dict get $run fresh] [dict get $run folder]
    }
    set tables [write_tables $design [dict get $cell source] $results]
    set result [dict create design $design source [dict get $cell source] results $results tables $tables \
        extremes [extremes $results] problems $problems]
    if {[llength $problems]} {
        report $result
        arbtrim::fail [join $problems \n]
    }
    return $result
}

# least and greatest best code, largest step and bank weight over the corners, the corner listed first on a tie
proc arbtrim::check::extremes {results} {
    set picks [dict create]
    dict for {corner result} $results {
        foreach {name key sense} {least best -1 greatest best 1 steepest largest_step 1 heaviest bank_weight 1} {
            if {![dict exists $picks $name] ||
                    $sense * [dict get $result $key] > $sense * [dict get $results [dict get $picks $name] $key]} {
                dict set picks $name $corner
            }
        }
    }
    return $picks
}

proc arbtrim::check::write_tables {design source results} {
    variable codes
    variable summary_header
    set stamp "# netlist $source"
    set lines [list $stamp [join [concat code [dict keys $results]] ,]]
    for {set code 0} {$code < $codes} {incr code} {
        set fields [list $code]
        dict for {corner result} $results {
            lappend fields [format %.3f [lindex [dict get $result offsets] $code]]
        }
        lappend lines [join $fields ,]
    }
    set offsets [arbtrim::deck::write_summary $design check offsets.csv [join $lines \n]\n]

    set lines [list $stamp $summary_header]
    dict for {corner result} $results {
        set fields [list $corner [dict get $result best]]
        foreach {key digits} {offset 3 mean_step 3 largest_step 3} {
            lappend fields [format %.${digits}f [dict get $result $key]]
        }
        lappend fields [dict get $result largest_code] [format %.4f [dict get $result bank_weight]] [dict get $result bank_weight_bit]
        lappend fields [format %.3f [dict get $result lead_change]] [format %.3f [dict get $result return_change]]
        lappend lines [join $fields ,]
    }
    set summary [arbtrim::deck::write_summary $design check check.csv [join $lines \n]\n]
    list $offsets $summary
}

proc arbtrim::check::report {result} {
    if {[dict exists $result none]} {
        arbtrim::say "check: [dict get $result design name] has no bank to check"
        return
    }
    variable codes
    dict with result {}
    arbtrim::say "check: netlist $source"

    set header [format "%-16s" corner]
    for {set code 0} {$code < $codes} {incr code} {
        append header [format "%8d" $code]
    }
    set lines [list "offset in nA at each code" $header]
    dict for {corner entry} $results {
        set line [format "%-16s" $corner]
        foreach value [dict get $entry offsets] {
            append line [format "%8.1f" $value]
        }
        lappend lines $line
    }
    arbtrim::say [join $lines \n]

    set lines [list [format "%-16s %5s %10s %10s %10s %6s %8s %4s" corner best "offset nA" "mean nA" "step nA" codes weight bit]]
    dict for {corner entry} $results {
        set from [dict get $entry largest_code]
        lappend lines [format "%-16s %5d %10.1f %10.1f %10.1f %6s %8.3f %4d" $corner [dict get $entry best] \
            [dict get $entry offset] [dict get $entry mean_step] [dict get $entry largest_step] \
            $from-[expr {$from + 1}] [dict get $entry bank_weight] [dict get $entry bank_weight_bit]]
    }
    arbtrim::say [join $lines \n]

    dict with extremes {}
    set low [dict get $results $least best]
    set high [dict get $results $greatest best]
    if {$low == $high} {
        arbtrim::say "check: best code $low at every corner"
    } else {
        arbtrim::say "check: best code from $low at $least to $high at $greatest"
    }
    arbtrim::say [format "check: largest step %.1f nA at %s, bank weight %.3f steps at %s" \
        [dict get $results $steepest largest_step] $steepest [dict get $results $heaviest bank_weight] $heaviest]
    lassign $tables offsets summary
    arbtrim::say "check: tables in $offsets and $summary"
    if {![llength $problems]} {
        arbtrim::say "check: monotone, best code within half a step and clear of the ends at every corner"
    }
}
