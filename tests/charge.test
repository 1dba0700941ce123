set charge_names {node_v switch_channel_ff switch_overdrive switch_overlap_ff unit_channel_ff
    unit_overdrive unit_overlap_ff q_switch_fc q_unit_fc dummy_units storage_ff m1_gm_us step_na}

proc design_value {path} {
    set design [read_text [project_file designs/si_memory_cell.tcl]]
    dict get $design {*}$path
}

# the charge formulas worked out here, apart from the deck
proc hand_charge {values} {
    dict with values {
        set switch [expr {0.5 * $switch_channel_ff * $switch_overdrive + $switch_overlap_ff * 1.2}]
        set unit [expr {$unit_channel_ff * $unit_overdrive + 2 * $unit_overlap_ff * 1.2}]
        set step [expr {$unit * 1e-15 * $m1_gm_us * 1e-6 / ($storage_ff * 1e-15) * 1e9}]
    }
    dict create q_switch_fc $switch q_unit_fc $unit dummy_units [expr {$switch / $unit}] step_na $step
}

proc instance_size {text instance} {
    set pattern [string map [list NAME $instance] {^NAME\s.*\sw=([0-9.]+)u\s+l=([0-9.]+)u}]
    if {![regexp -line $pattern $text -> width length]} {
        fail "$instance has no w and l"
    }
    list $width $length
}

case charge_sizes_follow_the_cell {
    set text [read_text [project_file benches/switch_charge.sp]]
    foreach instance {xswitch_on xswitch_off} {
        lassign [instance_size $text $instance] width length
        expect {$width == [design_value {devices S1 w}] && $length == [design_value {devices S1 l}]} \
            "$instance is $width/$length, S1 is [design_value {devices S1 w}]/[design_value {devices S1 l}]"
    }
    foreach instance {xunit_on xunit_off} {
        lassign [instance_size $text $instance] width length
        expect {$width == [design_value {bank unit_w}] && $length == [design_value {bank l}]} \
            "$instance is $width/$length, the unit is [design_value {bank unit_w}]/[design_value {bank l}]"
    }
}

case charge_formulas_at_tt {
    set values [figures [run_cell_deck switch_charge] $::charge_names]
    dict for {name value} [hand_charge $values] {
        set read [dict get $values $name]
        expect {abs($read - $value) <= 0.001 * abs($value)} "$name is printed as $read, worked out as $value"
    }
}

# a factor of 2 in either charge moves the crossing by about three units
case charge_estimate_against_code_sweep {
    set estimate [figures [run_cell_deck switch_charge] $::charge_names]
    set sweep [figures [run_cell_deck cell_codes] {step_mean_na code0_steps}]
    set crossing [expr {[design_value {bank fixed_units}] + [dict get $sweep code0_steps]}]
    set units [dict get $estimate dummy_units]
    expect {abs($units - $crossing) <= 1.0} "the estimate needs $units units, the sweep crosses zero at $crossing units"
    set step [dict get $estimate step_na]
    set measured [dict get $sweep step_mean_na]
    expect {abs($step - $measured) <= 0.2 * $measured} "the estimated step is $step nA, the sweep gives $measured nA"
}

case charge_missing_figure {
    must_fail {figures [read_text [case_file charge/no_unit_charge.out]] $::charge_names} "q_unit_fc is not printed"
}
