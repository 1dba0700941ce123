namespace eval arbtrim::corners {
    variable header corner,crossing_um,slope_na_per_um,below_um,above_um
}

proc arbtrim::corners::run {context} {
    dict with context {}
    set sweeps [arbtrim::sweep::run_corners $context corners swept]

    # every corner is judged before the step fails, so that one message names them all and the
    # table shows which corners have no crossing
    set results [dict create]
    set problems {}
    dict for {corner sweep} $sweeps {
        set where "corners $corner in [dict get $sweep fresh]"
        if {[catch {arbtrim::sweep::crossing [dict get $sweep rows] $where} crossing options]} {
            if {[dict get $options -errorcode] ne "ARBTRIM"} {
                return -options $options $crossing
            }
            lappend problems $crossing
            set crossing [dict create crossing none slope none below none above none]
        } else {
            arbtrim::deck::replace [dict get $sweep fresh] [dict get $sweep folder]
        }
        dict set results $corner [dict merge $crossing [dict create corner $corner folder [dict get $sweep folder]]]
    }
    set path [write_table $design $results]
    if {[llength $problems]} {
        arbtrim::fail [join $problems \n]
    }
    dict create design $design results $results table $path extremes [extremes $results]
}

proc arbtrim::corners::table_path {design} {
    arbtrim::deck::summary_path $design corners crossings.csv
}

# the table names the design file by a checksum of its text, so that bank refuses a table
# that another version of the design made
proc arbtrim::corners::checksum {design} {
    arbtrim::deck::checksum [dict get $design file]
}

proc arbtrim::corners::write_table {design results} {
    variable header
    set lines [list "# [file tail [dict get $design file]] crc32 [checksum $design]" $header]
    dict for {corner result} $results {
        set fields [list $corner]
        foreach {key digits} {crossing 6 slope 4 below 4 above 4} {
            set value [dict get $result $key]
            if {$value ne "none"} {
                set value [format %.${digits}f $value]
            }
            lappend fields $value
        }
        lappend lines [join $fields ,]
    }
    arbtrim::deck::write_summary $design corners crossings.csv [join $lines \n]\n
}

# the corners asked for, each once, with a crossing and a slope or none where the sweep found no crossing
proc arbtrim::corners::read_table {design path {corners {}}} {
    if {![file isfile $path]} {
        arbtrim::fail "$path: no corner table, run corners first"
    }
    set lines [split [string trimright [arbtrim::deck::read $path] \n] \n]
    set stamp "# [file tail [dict get $design file]] crc32 [checksum $design]"
    if {[lindex $lines 0] ne $stamp} {
        arbtrim::fail "$path: made from another design file than [dict get $design file], run corners again"
    }
    variable header
    if {[lindex $lines 1] ne $header} {
        arbtrim::fail "$path: line 2 is not the header $header"
    }
    set results [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            arbtrim::fail "$path: line $number cannot be parsed: $line"
        }
        lassign $fields corner crossing slope below above
        if {![dict exists $design corners $corner]} {
            arbtrim::fail "$path: line $number names corner '$corner', which the design file does not have"
        }
        if {[dict exists $results $corner]} {
            arbtrim::fail "$path: line $number gives corner $corner a second time"
        }
        set values [list $crossing $slope $below $above]
        if {$values ne {none none none none}} {
            foreach value $values {
                if {![arbtrim::is_number $value]} {
                    arbtrim::fail "$path: line $number cannot be parsed: $line"
                }
            }
        }
        dict set results $corner [dict create corner $corner crossing $crossing slope $slope below $below above $above]
    }
    if {![llength $corners]} {
        set corners [dict keys [dict get $design corners]]
    }
    set wanted [dict create]
    foreach corner $corners {
        if {![dict exists $results $corner]} {
            arbtrim::fail "$path: no line for corner $corner"
        }
        dict set wanted $corner [dict get $results $corner]
    }
    return $wanted
}

# plain minimum and maximum in the order of the table, where a tie keeps the corner listed first
proc arbtrim::corners::extremes {results} {
    set least ""
    set greatest ""
    set steepest ""
    dict for {corner result} $results {
        set crossing [dict get $result crossing]
        set slope [expr {abs([dict get $result slope])}]
        if {$least eq "" || $crossing < [dict get $results $least crossing]} {
            set least $corner
        }
        if {$greatest eq "" || $crossing > [dict get $results $greatest crossing]} {
            set greatest $corner
        }
        if {$steepest eq "" || $slope > abs([dict get $results $steepest slope])} {
            set steepest $corner
        }
    }
    if {$least eq ""} {
        arbtrim::fail "no corners to compare"
    }
    dict create least $least greatest $greatest steepest $steepest
}

proc arbtrim::corners::report {run} {
    dict with run {}
    set lines [list [format "%-16s %-7s %-9s %6s %6s %12s %14s" corner models capacitor temp vdd "crossing um" "slope nA/um"]]
    dict for {corner result} $results {
        set entry [dict get $design corners $corner]
        lappend lines [format "%-16s %-7s %-9s %6s %6s %12.4f %14.1f" $corner \
            [dict get $entry models] [dict get $entry capacitor] [dict get $entry temp] [dict get $entry vdd] \
            [dict get $result crossing] [dict get $result slope]]
    }
    arbtrim::say [join $lines \n]
    dict with extremes {}
    arbtrim::say [format "corners: least crossing %.4f um at %s" [dict get $results $least crossing] $least]
    arbtrim::say [format "corners: greatest crossing %.4f um at %s" [dict get $results $greatest crossing] $greatest]
    arbtrim::say [format "corners: steepest slope %.1f nA/um at %s" [dict get $results $steepest slope] $steepest]
    arbtrim::say "corners: table in $table, sweeps in [file dirname $table]/CORNER"
}

# the estimate beside each swept crossing, with no bar on their agreement
proc arbtrim::corners::beside {estimates run} {
    set results [dict get $run results]
    set lines [list [format "%-16s %12s %12s %10s" corner "estimate um" "crossing um" "ratio"]]
    dict for {corner result} $results {
        if {![dict exists $estimates $corner]} {
            arbtrim::fail "no estimate at corner $corner to print beside its crossing"
        }
        set estimate [dict get $estimates $corner width]
        set crossing [dict get $result crossing]
        lappend lines [format "%-16s %12.4f %12.4f %10.3f" $corner $estimate $crossing [expr {$estimate / $crossing}]]
    }
    arbtrim::say [join $lines \n]
}
