set charge_names {node_v switch_channel_ff switch_overdrive switch_overlap_ff unit_channel_ff
    unit_overdrive unit_overlap_ff q_switch_fc q_unit_fc dummy_units storage_ff m1_gm_us step_na
    rail_v rail_channel_ff rail_overdrive unit_rail_charge_fc crossing_code rail_step_na}

proc design_value {path} {
    set design [read_text [project_file designs/si_memory_cell.tcl]]
    dict get $design {*}$path
}

# the charge formulas worked out here, apart from the deck
proc hand_charge {values fixed_units} {
    dict with values {
        set switch [expr {0.5 * $switch_channel_ff * $switch_overdrive + $switch_overlap_ff * 1.2}]
        set unit [expr {$unit_channel_ff * $unit_overdrive + 2 * $unit_overlap_ff * 1.2}]
        set rail [expr {$rail_channel_ff * max(0.0, $rail_overdrive) + 2 * $unit_overlap_ff * $rail_v}]
        set gain [expr {1e-15 * $m1_gm_us * 1e-6 / ($storage_ff * 1e-15) * 1e9}]
    }
    dict create q_switch_fc $switch q_unit_fc $unit dummy_units [expr {$switch / $unit}] \
        step_na [expr {$unit * $gain}] unit_rail_charge_fc $rail \
        crossing_code [expr {($switch - $fixed_units * $unit) / $rail}] rail_step_na [expr {$rail * $gain}]
}

# the crossing within one unit of the code sweep, and the step within 20%
proc estimate_misses {estimate sweep} {
    set misses {}
    set code [dict get $estimate crossing_code]
    set swept [dict get $sweep code0_steps]
    if {!(abs($code - $swept) <= 1.0)} {
        lappend misses "the estimate crosses zero at code $code, the sweep at code $swept"
    }
    set step [dict get $estimate rail_step_na]
    set measured [dict get $sweep step_mean_na]
    if {!(abs($step - $measured) <= 0.2 * $measured)} {
        lappend misses "the estimated step is $step nA, the sweep gives $measured nA"
    }
    return $misses
}

proc instance_size {text instance} {
    set pattern [string map [list NAME $instance] {^NAME\s.*\sw=([0-9.]+)u\s+l=([0-9.]+)u}]
    if {![regexp -line $pattern $text -> width length]} {
        fail "$instance has no w and l"
    }
    list $width $length
}

# the deck at tt with each edit made exactly once
proc run_charge_edited {edits} {
    set text [read_text [project_file benches/switch_charge.sp]]
    foreach {from to} $edits {
        set text [replace_once $text $from $to "the deck"]
    }
    set text [point_include $text [project_file cells/si_memory_cell.spice]]
    set folder [run_folder]
    ngspice $folder [write_deck $folder switch_charge.sp $text]
}

case charge_sizes_follow_the_cell {
    set text [read_text [project_file benches/switch_charge.sp]]
    foreach instance {xswitch_on xswitch_off} {
        lassign [instance_size $text $instance] width length
        expect {$width == [design_value {devices S1 w}] && $length == [design_value {devices S1 l}]} \
            "$instance is $width/$length, S1 is [design_value {devices S1 w}]/[design_value {devices S1 l}]"
    }
    foreach instance {xunit_on xunit_off xunit_rail} {
        lassign [instance_size $text $instance] width length
        expect {$width == [design_value {bank unit_w}] && $length == [design_value {bank l}]} \
            "$instance is $width/$length, the unit is [design_value {bank unit_w}]/[design_value {bank l}]"
    }
    set fixed [let_value $text fixed_units]
    expect {$fixed == [design_value {bank fixed_units}]} \
        "the deck counts $fixed fixed units, the design [design_value {bank fixed_units}]"
}

case charge_formulas_at_tt {
    set values [figures [run_cell_deck switch_charge] $::charge_names]
    dict for {name value} [hand_charge $values [design_value {bank fixed_units}]] {
        set read [dict get $values $name]
        expect {abs($read - $value) <= 0.001 * abs($value)} "$name is printed as $read, worked out as $value"
    }
}

# a rail at the supply gives the unit its full channel, so it must match the full-swing unit
case charge_rail_at_supply {
    lassign [run_charge_edited {v(xdut.vrail) vsup}] status log
    expect {$status == 0} "the deck failed with its rail at the supply (exit $status):\n[log_tail $log]"
    set values [figures $log $::charge_names]
    dict with values {}
    expect {$rail_overdrive > 0} "the overdrive at the supply is $rail_overdrive V"
    expect {abs($unit_rail_charge_fc - $q_unit_fc) <= 0.001 * $q_unit_fc} \
        "the unit at the supply moves $unit_rail_charge_fc fC, the full-swing unit $q_unit_fc fC"
    set fixed [design_value {bank fixed_units}]
    expect {abs($crossing_code - ($dummy_units - $fixed)) <= 0.001 * $dummy_units} \
        "the crossing at the supply is code $crossing_code, $dummy_units units less $fixed fixed"
}

# a factor of 2 in either charge moves the crossing by about three units
case charge_estimate_against_code_sweep {
    set estimate [figures [run_cell_deck switch_charge] $::charge_names]
    set sweep [figures [run_cell_deck cell_codes] {step_mean_na code0_steps}]
    set misses [estimate_misses $estimate $sweep]
    expect {![llength $misses]} [join $misses \n]
}

# the fast hot corner on the schematic, where the estimate lies furthest below the sweep
case charge_estimate_against_code_sweep_ff_hot {
    set folder [run_folder]
    set logs {}
    foreach bench {switch_charge cell_codes} {
        set place [file join $folder $bench]
        file mkdir $place
        set out [signoff_sim $place signoff/characterise.toml $bench ff_hot --schematic]
        dict set logs $bench [bench_log $out $bench ff_hot]
    }
    set estimate [figures [dict get $logs switch_charge] $::charge_names]
    set sweep [figures [dict get $logs cell_codes] {step_mean_na code0_steps}]
    set misses [estimate_misses $estimate $sweep]
    expect {![llength $misses]} [join $misses \n]
}

case charge_comparison_limits {
    set sweep {code0_steps 7.0 step_mean_na 100.0}
    foreach {code step count} {
        7.99 100.0 0   6.01 100.0 0   8.01 100.0 1   5.99 100.0 1
        7.0 119.9 0    7.0 80.1 0     7.0 120.1 1    7.0 79.9 1
        8.01 79.9 2    5.99 120.1 2
    } {
        set misses [estimate_misses [dict create crossing_code $code rail_step_na $step] $sweep]
        expect {[llength $misses] == $count} "code $code and step $step nA give [llength $misses] misses, not $count"
    }
}

case charge_missing_figure {
    must_fail {figures [read_text [case_file charge/no_unit_charge.out]] $::charge_names} "q_unit_fc is not printed"
}

case charge_missing_rail_figure {
    must_fail {figures [read_text [case_file charge/no_rail_charge.out]] $::charge_names} \
        "unit_rail_charge_fc is not printed"
}

case charge_garbled_rail_figure {
    must_fail {figures [read_text [case_file charge/garbled_rail.out]] $::charge_names} "which is no number"
}

case charge_missing_rail_net {
    lassign [run_charge_edited {v(xdut.vrail) v(xdut.no_rail)}] status log
    expect {$status != 0} "the deck ended with exit 0 on a missing rail"
    expect {[llength [bench_errors $log]]} "the deck gave no bench error on a missing rail:\n[log_tail $log]"
}

case charge_missing_storage_net {
    lassign [run_charge_edited {v(xdut.g) v(xdut.no_g)}] status log
    expect {$status != 0} "the deck ended with exit 0 on a missing storage node"
    expect {[llength [bench_errors $log]]} "the deck gave no bench error on a missing storage node:\n[log_tail $log]"
}
