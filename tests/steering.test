proc remove_steering {text} {
    set lines {}
    set removed 0
    set rewired 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {"src" ni [lrange $words 1 2] || $kind ni {i s c}} {
            lappend lines $line
            continue
        }
        if {$kind eq "i"} {
            set at [expr {[lsearch -exact [lrange $words 1 2] src] + 1}]
            lappend lines [join [lreplace $words $at $at iin]]
            incr rewired
        } else {
            incr removed
        }
    }
    if {$rewired != 1 || $removed < 1} {
        fail "expected one input source and its steering switches on node src, found $rewired and $removed"
    }
    join $lines \n
}

proc m1_size {} {
    set netlist [read_text [project_file cells/si_memory_cell.spice]]
    if {![regexp -nocase -line {^XM1\s.*\sw=(\S+)\s+l=(\S+)} $netlist -> width length]} {
        fail "cells/si_memory_cell.spice has no XM1 with w and l"
    }
    list $width $length
}

proc replace_param {text name value} {
    set pattern "^\\.param\\s+$name\\s*=\\s*\\S+\\s*$"
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines $pattern]
    if {[llength $found] != 1} {
        fail "expected one .param $name, found [llength $found]"
    }
    join [lreplace $lines $found $found ".param $name=$value"] \n
}

proc expect_held {held_ua} {
    set tolerance [expr {0.1 + 0.015 * 10}]
    expect {abs($held_ua - 10) <= $tolerance} \
        "held output [format %.4f $held_ua] uA, expected 10 uA within $tolerance uA"
}

proc expect_input_range {low high} {
    expect {$low >= 0 && $high <= 1.2} "iin went from $low to $high V, outside 0 to 1.2 V"
}

case steering_removed {
    set text [read_text [project_file benches/cell_trim.sp]]
    set text [point_include $text [project_file cells/si_memory_cell.spice]]
    set folder [run_folder]
    lassign [ngspice $folder [write_deck $folder bench.sp [remove_steering $text]]] status log
    expect {$status == 0} "the bench failed without its steering (exit $status):\n[log_tail $log]"

    # the bench prints the range, and the rows cell_iin_min and cell_iin_max judge it
    set values [figures $log {iin_min_v iin_max_v}]
    must_fail {expect_input_range [dict get $values iin_min_v] [dict get $values iin_max_v]} "outside 0 to 1.2 V"
}

case steering_hold_minus_10ua {
    set text [read_text [case_file steering/hold.sp]]
    set text [point_include $text [project_file cells/si_memory_cell.spice]]
    lassign [m1_size] width length
    set text [replace_param [replace_param $text load_w $width] load_l $length]
    set folder [run_folder]
    lassign [ngspice $folder [write_deck $folder hold.sp $text]] status log
    expect {$status == 0} "the hold deck failed (exit $status):\n[log_tail $log]"
    set values [figures $log {code held_ua iin_min_v iin_max_v}]
    expect_held [dict get $values held_ua]
    expect_input_range [dict get $values iin_min_v] [dict get $values iin_max_v]
}

case steering_held_limits {
    expect_held 10.249
    expect_held 9.751
    must_fail {expect_held 10.2501} "held output 10.2501 uA"
    must_fail {expect_held 9.7499} "held output 9.7499 uA"
    must_fail {expect_held 0.02} "held output 0.0200 uA"
}

case steering_input_range_limits {
    expect_input_range 0 1.2
    must_fail {expect_input_range -0.001 0.6} "outside 0 to 1.2 V"
    must_fail {expect_input_range 0.3 1.201} "outside 0 to 1.2 V"
}

case steering_hold_log_garbled {
    must_fail {figures "code = 3\nheld_ua = nan\n" {code held_ua}} "held_ua is printed as 'nan'"
    must_fail {figures "code = 3\n" {code held_ua}} "held_ua is not printed"
}

case steering_bench_without_switches {
    must_fail {
        remove_steering [read_text [case_file droop/no_window.sp]]
    } "found 0 and 0"
}
