load_arbtrim
package require math::special

proc printed {text pattern what} {
    if {![regexp -line $pattern $text -> value]} {
        fail "the estimate does not print $what"
    }
    return $value
}

proc near {value want tolerance} {
    expr {abs($value - $want) <= $tolerance * abs($want)}
}

proc memory_cell {} {
    arbtrim::design::read [project_file designs/si_memory_cell.tcl]
}

# the operating point and unit rows that ngspice printed at tt, as work takes them
proc tt_point {} {
    set text [read_text [case_file estimate/tt.out]]
    set point [arbtrim::estimate::read_point $text tt [arbtrim::estimate::names [memory_cell]]]
    dict set point corner tt
    dict set point unit_rows [arbtrim::estimate::read_rows $text tt 1.2]
    return $point
}

# share of the channel charge on the storage node, integrated from the lumped model: half the
# channel capacitance at each end, the gate falling at slope until the switch is off, and the
# conductance falling linearly to zero with it
proc lumped_share {switching cap_g cap_d} {
    set overdrive 0.3
    set slope 6e9
    set channel 1e-15
    set beta [expr {($switching / $overdrive) ** 2 * $slope * $cap_g}]
    set stop [expr {$overdrive / $slope}]
    set steps 4000
    set h [expr {$stop / $steps}]
    set v_g 0.0
    set v_d 0.0
    set injected [expr {0.5 * $channel * $slope}]
    set rates {{t v_g v_d} {
        upvar injected injected beta beta overdrive overdrive slope slope cap_g cap_g cap_d cap_d
        set flow [expr {$beta * ($overdrive - $slope * $t) * ($v_d - $v_g)}]
        list [expr {(-$injected + $flow) / $cap_g}] [expr {(-$injected - $flow) / $cap_d}]
    }}
    for {set i 0} {$i < $steps} {incr i} {
        set t [expr {$i * $h}]
        lassign [apply $rates $t $v_g $v_d] g1 d1
        lassign [apply $rates [expr {$t + $h / 2}] [expr {$v_g + $h / 2 * $g1}] [expr {$v_d + $h / 2 * $d1}]] g2 d2
        lassign [apply $rates [expr {$t + $h / 2}] [expr {$v_g + $h / 2 * $g2}] [expr {$v_d + $h / 2 * $d2}]] g3 d3
        lassign [apply $rates [expr {$t + $h}] [expr {$v_g + $h * $g3}] [expr {$v_d + $h * $d3}]] g4 d4
        set v_g [expr {$v_g + $h / 6 * ($g1 + 2 * $g2 + 2 * $g3 + $g4)}]
        set v_d [expr {$v_d + $h / 6 * ($d1 + 2 * $d2 + 2 * $d3 + $d4)}]
    }
    expr {-$cap_g * $v_g / ($channel * $overdrive)}
}

# the estimate worked again here from the values that ngspice printed at tt
case arbtrim_estimate_by_hand {
    set folder [run_folder]
    set design_file [project_file designs/si_memory_cell.tcl]
    set result [run_arbtrim $folder [list estimate $design_file -j 1 -corner tt]]
    expect {[dict get $result status] == 0} "estimate failed:\n[dict get $result stderr]"
    set output [dict get $result stdout]
    set log [read_text [file join $folder runs si_memory_cell estimate tt run.log]]
    set point [figures $log {node_v vth gds channel_on overlap_on overlap_off weff leff node_imag drain_imag storage_imag rail_v}]
    dict with point {}

    set design [read_text $design_file]
    set clock_high [dict get $design corners tt vdd]
    set switch_w [expr {[dict get $design devices S1 w] * 1e-6}]
    expect {[dict get $design devices S1 l] == [dict get $design bank l]} "the test assumes the dummy has the switch's length"

    # split of the channel charge
    set omega [expr {2 * acos(-1) * 100e6}]
    set cap_g [expr {-$node_imag / $omega}]
    set cap_d [expr {-$drain_imag / $omega}]
    set cap_storage [expr {-$storage_imag / $omega}]
    set overdrive [expr {$clock_high - $node_v - $vth}]
    set beta [expr {$gds / $overdrive}]
    set slope [expr {$clock_high / ([dict get $design clock edge_ns] * 1e-9)}]
    set switching [expr {$overdrive * sqrt($beta / ($slope * $cap_g))}]
    set z [expr {$switching * sqrt(($cap_g + $cap_d) / (2 * $cap_d))}]
    set weight [expr {sqrt(acos(-1)) * [math::special::erf $z] / (2 * $z)}]
    set share [expr {$weight / 2 + (1 - $weight) * $cap_g / ($cap_g + $cap_d)}]

    # dummy width
    set cox [expr {$channel_on / ($weff * $leff)}]
    set cov [expr {0.5 * ($overlap_on + $overlap_off) / $weff}]
    set switch_charge [expr {$share * $channel_on * $overdrive + $weff * $cov * $clock_high}]
    set dummy_charge [expr {$leff * $cox * $overdrive + 2 * $cov * $clock_high}]
    set width [expr {($switch_charge / $dummy_charge - ($weff - $switch_w)) * 1e6}]

    set row [printed $output {^(tt\s.*)$} "a table row for tt"]
    lassign $row corner printed_switching regime printed_share printed_cap_g printed_cap_d printed_width
    expect {[near $printed_share $share 0.002]} "the share is printed as $printed_share, worked by hand $share"
    expect {[near $printed_switching $switching 0.002]} "the switching parameter is printed as $printed_switching, worked by hand $switching"
    expect {[near $printed_width $width 0.002]} "the width is printed as $printed_width um, worked by hand $width um"
    expect {[near $printed_cap_g [expr {$cap_g * 1e15}] 0.001]} "C_g is printed as $printed_cap_g fF, worked by hand [expr {$cap_g * 1e15}]"
    expect {[near $printed_cap_d [expr {$cap_d * 1e15}] 0.001]} "C_d is printed as $printed_cap_d fF, worked by hand [expr {$cap_d * 1e15}]"
    expect {$regime eq ($weight >= 0.5 ? "fast" : "slow")} "the regime is printed as $regime with a half-and-half weight of $weight"
    set detail [printed $output {^estimate tt: dummy width ([0-9.]+) um} "the dummy width"]
    expect {$detail eq $printed_width} "the width reads $detail um in its block and $printed_width um in the table"

    # the storage node holds the capacitor and more, the drain much less
    expect {$cap_g > $cap_storage && $cap_storage > $cap_d} "C_g $cap_g F, the capacitor $cap_storage F and C_d $cap_d F are out of order"
    expect {$rail_v > 0 && $rail_v < $clock_high} "the rail reads $rail_v V"
}

case arbtrim_estimate_share_limits {
    foreach {cap_g cap_d} {400e-15 60e-15 60e-15 400e-15} {
        set fast [arbtrim::estimate::share 1e-4 $cap_g $cap_d]
        expect {abs($fast - 0.5) < 1e-6} "fast switching gives a share of $fast with C_g $cap_g F and C_d $cap_d F"
        set split [expr {$cap_g / ($cap_g + $cap_d)}]
        set slow [arbtrim::estimate::share 1e5 $cap_g $cap_d]
        expect {abs($slow - $split) < 1e-4} "slow switching gives a share of $slow against $split with C_g $cap_g F and C_d $cap_d F"
    }
}

case arbtrim_estimate_share_against_lumped_model {
    foreach {cap_g cap_d} {400e-15 60e-15 60e-15 400e-15} {
        set formula [arbtrim::estimate::share 1.0 $cap_g $cap_d]
        set integrated [lumped_share 1.0 $cap_g $cap_d]
        expect {abs($formula - $integrated) < 1e-5} "with C_g $cap_g F and C_d $cap_d F the formula gives $formula, the lumped model $integrated"
        set split [expr {$cap_g / ($cap_g + $cap_d)}]
        expect {abs($integrated - 0.5) > 0.05 && abs($integrated - $split) > 0.05} \
            "the lumped model gives $integrated, near a limit rather than between 0.5 and $split"
    }
}

# with equal capacitances the weight of the half-and-half split is one half at 1.749
case arbtrim_estimate_regime_limit {
    foreach {switching want} {1.74 fast 1.76 slow} {
        set weight [arbtrim::estimate::half_weight $switching 100e-15 100e-15]
        set regime [arbtrim::estimate::regime $weight]
        expect {$regime eq $want} "the switching parameter $switching gives a weight of $weight and the regime $regime"
    }
}

case arbtrim_estimate_missing_value {
    set names [arbtrim::estimate::names [memory_cell]]
    must_fail {arbtrim::estimate::read_point [read_text [case_file estimate/no_leff.out]] no_leff $names} "leff is not printed"
}

case arbtrim_estimate_garbled_value {
    set names [arbtrim::estimate::names [memory_cell]]
    must_fail {arbtrim::estimate::read_point [read_text [case_file estimate/garbled.out]] garbled $names} "overlap_off is printed as '-nan'"
}

case arbtrim_estimate_point_works {
    set result [arbtrim::estimate::work [memory_cell] [tt_point]]
    foreach key {width share switching regime cap_g cap_d cap_storage rail_v rail_ratio corner} {
        expect {[dict exists $result $key]} "the result has no $key"
    }
    expect {abs([dict get $result width] - 0.9028) < 1e-4} "the width at tt reads [dict get $result width] um"
}

case arbtrim_estimate_capacitance_not_positive {
    set design [memory_cell]
    foreach name {node_imag drain_imag storage_imag} {
        foreach value {0 2.5e-5} {
            set point [dict replace [tt_point] $name $value]
            must_fail {arbtrim::estimate::work $design $point} "not a positive capacitance"
        }
    }
}

case arbtrim_estimate_conductance_not_positive {
    set design [memory_cell]
    foreach value {0 -8e-4} {
        must_fail {arbtrim::estimate::work $design [dict replace [tt_point] gds $value]} "not a positive conductance"
    }
    set result [arbtrim::estimate::work $design [dict replace [tt_point] gds 1e-9]]
    expect {abs([dict get $result share] - 0.5) < 1e-3} "a switch that hardly conducts gives a share of [dict get $result share]"
}

case arbtrim_estimate_unit_capacitance_not_positive {
    set design [memory_cell]
    foreach value {0 -1e-17} {
        set point [tt_point]
        dict set point unit_rows [lreplace [dict get $point unit_rows] 40 40 [list 0.4 $value]]
        must_fail {arbtrim::estimate::work $design $point} "gate capacitance is $value F at 0.4 V"
    }
}

# the capacitance read at a tenth of the frequency may lie a quarter either side
case arbtrim_estimate_not_capacitive {
    set design [memory_cell]
    set point [tt_point]
    set imag [dict get $point drain_imag]
    foreach {scale passes} {1.249 1 0.751 1 1.251 0 0.749 0} {
        set changed [dict replace $point drain_imag_low [expr {$scale * $imag / 10}]]
        if {$passes} {
            arbtrim::estimate::work $design $changed
        } else {
            must_fail {arbtrim::estimate::work $design $changed} "drain is not capacitive"
        }
    }
}

case arbtrim_estimate_unit_charge {
    set rows {{0 1.0} {0.5 1.0} {1.0 3.0}}
    foreach {voltage want} {0 0 0.25 0.25 0.5 0.5 0.75 0.875 1.0 1.5} {
        set charge [arbtrim::estimate::unit_charge $rows $voltage]
        expect {abs($charge - $want) < 1e-12} "the charge to $voltage V reads $charge, not $want"
    }
    must_fail {arbtrim::estimate::unit_charge $rows 1.01} "lies outside the unit's sweep"
    must_fail {arbtrim::estimate::unit_charge $rows -0.01} "lies outside the unit's sweep"
}

case arbtrim_estimate_rail_above_sweep {
    must_fail {arbtrim::estimate::work [memory_cell] [dict replace [tt_point] rail_v 1.21]} "lies outside the unit's sweep"
}

case arbtrim_estimate_unit_rows {
    set lines [split [read_text [case_file estimate/tt.out]] \n]
    set first [lsearch -regexp $lines {^unit_row }]
    foreach {edit words} [list \
        [lreplace $lines $first+60 $first+60] "120 rows of the unit's gate capacitance" \
        [lreplace $lines $first+60 $first+60 "unit_row 0.6 nan"] "cannot be parsed" \
        [lreplace $lines $first+60 $first+60 "unit_row 0.6"] "cannot be parsed" \
        [lreplace $lines $first+60 $first+60 "unit_row 0.61 1.9e-16"] "row 61 of the unit's gate capacitance is at 0.61 V"] {
        must_fail {arbtrim::estimate::read_rows [join $edit \n] tt 1.2} $words
    }
    expect {[llength [arbtrim::estimate::read_rows [join $lines \n] tt 1.2]] == 121} "the rows at tt do not read back"
}
