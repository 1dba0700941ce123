load_arbtrim

proc printed {text pattern what} {
    if {![regexp -line $pattern $text -> value]} {
        fail "the estimate does not print $what"
    }
    return $value
}

# the formula worked again here from the operating point that ngspice printed
case arbtrim_estimate_by_hand {
    set folder [run_folder]
    set result [run_arbtrim $folder [list estimate [project_file designs/si_memory_cell.tcl] -j 1]]
    expect {[dict get $result status] == 0} "estimate failed:\n[dict get $result stderr]"
    set output [dict get $result stdout]
    set log [read_text [file join $folder runs si_memory_cell estimate tt run.log]]
    set point [figures $log {node_v vth channel_on overlap_on overlap_off weff leff}]
    dict with point {}

    set design [read_text [project_file designs/si_memory_cell.tcl]]
    set clock_high [dict get $design process vdd]
    set switch_w [expr {[dict get $design devices S1 w] * 1e-6}]
    expect {[dict get $design devices S1 l] == [dict get $design bank l]} "the test assumes the dummy has the switch's length"

    set cox [expr {$channel_on / ($weff * $leff)}]
    set cov [expr {0.5 * ($overlap_on + $overlap_off) / $weff}]
    set overdrive [expr {$clock_high - $node_v - $vth}]
    set switch_charge [expr {$weff * (0.5 * $leff * $cox * $overdrive + $cov * $clock_high)}]
    set dummy_charge [expr {$leff * $cox * $overdrive + 2 * $cov * $clock_high}]
    set width [expr {($switch_charge / $dummy_charge - ($weff - $switch_w)) * 1e6}]

    set printed_width [printed $output {^estimate tt: dummy width ([0-9.]+) um} "the dummy width"]
    expect {abs($printed_width - $width) <= 0.02 * $width} "the estimate prints $printed_width um, worked by hand $width um"
    set printed_cox [printed $output {Cox\s+([0-9.]+) fF/um2} "Cox"]
    expect {abs($printed_cox - $cox * 1e3) <= 0.01 * $cox * 1e3} "Cox is printed as $printed_cox fF/um2, worked by hand [expr {$cox * 1e3}]"
    set printed_cov [printed $output {Cov\s+([0-9.]+) fF/um} "Cov"]
    expect {abs($printed_cov - $cov * 1e9) <= 0.01 * $cov * 1e9} "Cov is printed as $printed_cov fF/um, worked by hand [expr {$cov * 1e9}]"
}

case arbtrim_estimate_missing_value {
    must_fail {arbtrim::estimate::read_point [read_text [case_file estimate/no_leff.out]] no_leff} "leff is not printed"
}

case arbtrim_estimate_garbled_value {
    must_fail {arbtrim::estimate::read_point [read_text [case_file estimate/garbled.out]] garbled} "overlap_off is printed as '-nan'"
}
