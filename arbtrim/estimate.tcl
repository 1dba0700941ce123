package require math::special

namespace eval arbtrim::estimate {
    variable printed {node_v drain_v vth vgt gds channel_on overlap_on overlap_off weff leff
        node_imag node_imag_low drain_imag drain_imag_low}
    variable frequency 100e6
    variable unit_steps 120

    # a node is read as a capacitance only where the capacitance read at a tenth of the frequency
    # agrees within this share, since a conductance in parallel leaves the imaginary part alone
    # but a resistance in series does not
    variable most_change 0.25
}

proc arbtrim::estimate::drain {design} {
    lindex [dict get $design devices [dict get $design storage switch] pins] 0
}

# the two-pin device on the storage node, or none where the gate of the memory transistor stores alone
proc arbtrim::estimate::storage_device {design} {
    set node [dict get $design storage node]
    set found {}
    dict for {name device} [dict get $design devices] {
        set pins [dict get $device pins]
        if {[llength $pins] == 2 && $node in $pins} {
            lappend found $name
        }
    }
    if {[llength $found] > 1} {
        arbtrim::fail "[dict get $design file]: the estimate takes at most one capacitor on $node, found [join $found {, }]"
    }
    lindex $found 0
}

# nets that the held cell brings out, and the top-level net that each meets
proc arbtrim::estimate::held_nets {design} {
    set ports [arbtrim::netlist::ports $design swept]
    set nets [dict create]
    foreach net [list [dict get $design storage node] [drain $design]] {
        dict set nets $net [expr {$net in $ports ? $net : "held_$net"}]
    }
    return $nets
}

# the cell without dummies, with the storage node and the switch's drain as ports
proc arbtrim::estimate::held_cell {design} {
    set ports [arbtrim::netlist::ports $design swept]
    dict for {net outer} [held_nets $design] {
        if {$net ni $ports} {
            lappend ports $net
        }
    }
    set lines [list "* [dict get $design name]_held" "" ".subckt [dict get $design name]_held [join $ports]"]
    dict for {name device} [dict get $design devices] {
        lappend lines [arbtrim::netlist::device_line $name $device]
    }
    if {[dict exists $design logic]} {
        dict for {name instance} [dict get $design logic] {
            lappend lines [arbtrim::netlist::gate_line $name $instance]
        }
    }
    lappend lines ".ends" "" {*}[arbtrim::netlist::gates $design]
    join $lines \n
}

proc arbtrim::estimate::deck {design corner} {
    set nmos [dict get $design process nmos]
    set switch [dict get $design devices [dict get $design storage switch]]
    set size "w=[arbtrim::netlist::size [dict get $switch w]] l=[arbtrim::netlist::size [dict get $switch l]] ng=1"
    set vdd [dict get $design corners $corner vdd]
    set ports [arbtrim::netlist::ports $design swept]
    set nets [held_nets $design]
    set node_net [dict get $nets [dict get $design storage node]]
    set drain_net [dict get $nets [drain $design]]
    set outer $ports
    dict for {net name} $nets {
        if {$net ni $ports} {
            lappend outer $name
        }
    }

    set lines [list "* estimate of the dummy width, [dict get $design name] at $corner" ""]
    lappend lines {*}[arbtrim::deck::models $design $corner] [arbtrim::deck::options] ""
    lappend lines "* the cell tracking zero input sets the storage node and the switch's drain"
    lappend lines "vvdd vdd 0 {vdd}" "vvss vss 0 0"
    lappend lines "xdut [join $outer] [dict get $design name]_held"
    lappend lines "ibias ibias 0 [dict get $design bias reference_ua]u"
    lappend lines "vphi1 phi1 0 {vdd}" "vphi1a phi1a 0 {vdd}" "vphi2 phi2 0 0"
    lappend lines {*}[arbtrim::deck::steering 0]
    lappend lines {*}[arbtrim::deck::load $design] ""
    lappend lines "* holds, open while the cell tracks"
    lappend lines "rhold_node $node_net hold_node 1e15" "vhold_node hold_node 0 {vtrack} ac 0"
    lappend lines "rhold_drain $drain_net hold_drain 1e15" "vhold_drain hold_drain 0 {vtrack} ac 0" ""
    lappend lines "* copies of the switch with both ends at the storage node, gate high and gate low"
    lappend lines "vnode node 0 {vtrack}" "von on 0 {vdd}" "voff off 0 0"
    lappend lines "xswitch_on node on node vss $nmos $size"
    lappend lines "xswitch_off node off node vss $nmos $size" ""
    set name [storage_device $design]
    if {$name ne ""} {
        set device [dict get $design devices $name]
        set pins [lmap pin [dict get $device pins] {expr {$pin eq [dict get $design storage node] ? "storage" : 0}}]
        lappend lines "* copy of the storage capacitor" "vstorage storage 0 {vtrack} ac 1"
        lappend lines [arbtrim::netlist::device_line storage_$name [dict replace $device pins $pins]] ""
    }
    if {[dict exists $design bank]} {
        set bank [dict get $design bank]
        set unit "w=[arbtrim::netlist::size [dict get $bank unit_w]] l=[arbtrim::netlist::size [dict get $bank l]] ng=1"
        lappend lines "* copy of a bank unit with both ends at the storage node"
        lappend lines "vunit unit 0 0" "xunit node unit node vss $nmos $unit" ""
    }

    set on "@n.xswitch_on.n$nmos"
    set off "@n.xswitch_off.n$nmos"
    lappend lines ".control" "set num_threads=1" "set rndseed=1" "op"
    lappend lines "let node_v = v($node_net)" "let drain_v = v($drain_net)"
    set tracked {node_v drain_v}
    if {[dict exists $design bank]} {
        set rail [dict get $design bank rail]
        lappend lines "let rail_v = v([expr {$rail in $ports ? $rail : "xdut.$rail"}])"
        lappend tracked rail_v
    }
    lappend lines "print $tracked" ""

    # the moment the switch opens, with its gate low and both its ends held
    lappend lines "alter vnode \$&node_v"
    if {$name ne ""} {
        lappend lines "alter vstorage \$&node_v"
    }
    lappend lines "alter vhold_node \$&node_v" "alter vhold_drain \$&drain_v"
    lappend lines "alter rhold_node 1" "alter rhold_drain 1" "alter vphi1a 0"
    # ngspice's ac analysis reads a closed sw element as open, so the source capacitor behind
    # the input switch is set to zero, which leaves iin to the cell whatever the version does
    lappend lines "alter csrc 0" "op"
    lappend lines "let vth = $on\[vth\]" "let vgt = $on\[vgt\]" "let gds = $on\[gds\]"
    lappend lines "let channel_on = $on\[cgg\]" "let overlap_on = $on\[cgsol\]" "let overlap_off = $off\[cgsol\]"
    lappend lines "let weff = $on\[weff\]" "let leff = $on\[leff\]"
    lappend lines "print vth vgt gds channel_on overlap_on overlap_off weff leff" ""

    variable frequency
    set ac "ac dec 1 [format %g [expr {$frequency / 10}]] $frequency"
    lappend lines "alter vhold_node acmag = 1" $ac
    lappend lines "let node_sweep = imag(i(vhold_node))" "let node_imag = node_sweep\[1\]" "let node_imag_low = node_sweep\[0\]"
    lappend lines "print node_imag node_imag_low"
    lappend lines "alter vhold_node acmag = 0" "alter vhold_drain acmag = 1" $ac
    lappend lines "let drain_sweep = imag(i(vhold_drain))" "let drain_imag = drain_sweep\[1\]" "let drain_imag_low = drain_sweep\[0\]"
    lappend lines "print drain_imag drain_imag_low"
    if {$name ne ""} {
        lappend lines "let storage_sweep = imag(i(vstorage))" "let storage_imag = storage_sweep\[1\]" "let storage_imag_low = storage_sweep\[0\]"
        lappend lines "print storage_imag storage_imag_low"
    }
    lappend lines ""

    if {[dict exists $design bank]} {
        variable unit_steps
        lassign [lmap name {cgg cgb cgsol cgdol} {format {@n.xunit.n%s[%s]} $nmos $name}] gate bulk source drain
        lappend lines "save v(unit) $gate $bulk $source $drain"
        lappend lines "dc vunit 0 $vdd [format %.6g [expr {double($vdd) / $unit_steps}]]"
        lappend lines "let unit_cap = $gate - $bulk + $source + $drain"
        lappend lines "let index = 0" "while index < length(unit_cap)"
        lappend lines "  let row_v = v(unit)\[index\]" "  let row_c = unit_cap\[index\]"
        lappend lines "  echo \"unit_row \$&row_v \$&row_c\"" "  let index = index + 1" "end"
    }
    lappend lines ".endc" ".end" ""
    join $lines \n
}

# the result maps each corner to its figures
proc arbtrim::estimate::run {context} {
    dict with context {}
    set runs {}
    set jobs_list {}
    foreach corner $corners {
        set folder [arbtrim::deck::folder $design estimate $corner]
        set fresh [arbtrim::deck::prepare $design $folder]
        arbtrim::deck::write $fresh cell.spice [held_cell $design]
        arbtrim::deck::write $fresh estimate.sp [deck $design $corner]
        lappend runs $corner $folder $fresh
        lappend jobs_list [dict create step estimate corner $corner folder $fresh deck estimate.sp]
    }
    set logs [arbtrim::pool::run $design $jobs_list $jobs]
    set results [dict create]
    foreach {corner folder fresh} $runs {
        set log [dict get $logs $fresh]
        set point [read_point $log $fresh [names $design]]
        dict set point corner $corner
        if {[dict exists $design bank]} {
            dict set point unit_rows [read_rows $log $fresh [dict get $design corners $corner vdd]]
        }
        set result [work $design $point]
        dict set result folder $folder
        dict set results $corner $result
    }
    foreach {corner folder fresh} $runs {
        arbtrim::deck::replace $fresh $folder
    }
    write_table $design $results
    return $results
}

proc arbtrim::estimate::write_table {design results} {
    set lines [list corner,switching,regime,share,cap_g_ff,cap_d_ff,width_um,rail_ratio]
    dict for {corner result} $results {
        set ratio none
        if {[dict exists $result rail_ratio]} {
            set ratio [format %.5f [dict get $result rail_ratio]]
        }
        lappend lines [join [list $corner [format %.5f [dict get $result switching]] [dict get $result regime] \
            [format %.5f [dict get $result share]] [format %.3f [expr {[dict get $result cap_g] * 1e15}]] \
            [format %.3f [expr {[dict get $result cap_d] * 1e15}]] [format %.5f [dict get $result width]] $ratio] ,]
    }
    arbtrim::deck::write_summary $design estimate estimates.csv [join $lines \n]\n
}

proc arbtrim::estimate::names {design} {
    variable printed
    set names $printed
    if {[storage_device $design] ne ""} {
        lappend names storage_imag storage_imag_low
    }
    if {[dict exists $design bank]} {
        lappend names rail_v
    }
    return $names
}

proc arbtrim::estimate::read_point {log folder names} {
    set point [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([a-z_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $point $name]} {
            arbtrim::fail "estimate in $folder: $name is printed twice"
        }
        if {![arbtrim::is_number $value]} {
            arbtrim::fail "estimate in $folder: $name is printed as '$value'"
        }
        dict set point $name $value
    }
    foreach name $names {
        if {![dict exists $point $name]} {
            arbtrim::fail "estimate in $folder: $name is not printed"
        }
    }
    return $point
}

# gate voltage and gate capacitance of the unit copy, from 0 to the supply in even steps
proc arbtrim::estimate::read_rows {log folder vdd} {
    variable unit_steps
    set rows {}
    set number 0
    foreach line [split $log \n] {
        incr number
        if {![regexp {^\s*unit_row\M} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![arbtrim::is_number [lindex $words 1]] || ![arbtrim::is_number [lindex $words 2]]} {
            arbtrim::fail "estimate in $folder: line $number cannot be parsed: $line"
        }
        lappend rows [lrange $words 1 2]
    }
    if {[llength $rows] != $unit_steps + 1} {
        arbtrim::fail "estimate in $folder: [llength $rows] rows of the unit's gate capacitance, expected [expr {$unit_steps + 1}]"
    }
    set step [expr {double($vdd) / $unit_steps}]
    set index 0
    foreach row $rows {
        set want [expr {$index * $step}]
        if {abs([lindex $row 0] - $want) > 1e-4 * $vdd} {
            arbtrim::fail [format "estimate in %s: row %d of the unit's gate capacitance is at %s V, expected %.4g V" \
                $folder [expr {$index + 1}] [lindex $row 0] $want]
        }
        incr index
    }
    return $rows
}

# the weight of the half-and-half split in the share, from the lumped model with the gate
# falling linearly
proc arbtrim::estimate::half_weight {switching cap_g cap_d} {
    set z [expr {$switching * sqrt((1.0 + $cap_g / $cap_d) / 2.0)}]
    if {$z < 1e-6} {
        return 1.0
    }
    expr {sqrt(acos(-1)) * [math::special::erf $z] / (2.0 * $z)}
}

proc arbtrim::estimate::share {switching cap_g cap_d} {
    set weight [half_weight $switching $cap_g $cap_d]
    expr {$weight / 2.0 + (1.0 - $weight) * $cap_g / ($cap_g + $cap_d)}
}

proc arbtrim::estimate::regime {weight} {
    expr {$weight >= 0.5 ? "fast" : "slow"}
}

# charge that the unit's gate draws from its ends between 0 and each voltage, as a trapezoid sum
proc arbtrim::estimate::unit_charge {rows voltage} {
    lassign [lindex $rows 0] previous_v previous_c
    if {$voltage < $previous_v || $voltage > [lindex $rows end 0]} {
        arbtrim::fail [format "estimate: %.5g V lies outside the unit's sweep from %.5g to %.5g V" \
            $voltage $previous_v [lindex $rows end 0]]
    }
    set charge 0.0
    foreach row [lrange $rows 1 end] {
        lassign $row row_v row_c
        if {$voltage <= $row_v} {
            set at_c [expr {$previous_c + ($row_c - $previous_c) * ($voltage - $previous_v) / ($row_v - $previous_v)}]
            return [expr {$charge + 0.5 * ($previous_c + $at_c) * ($voltage - $previous_v)}]
        }
        set charge [expr {$charge + 0.5 * ($previous_c + $row_c) * ($row_v - $previous_v)}]
        set previous_v $row_v
        set previous_c $row_c
    }
    return $charge
}

proc arbtrim::estimate::capacitance {point node} {
    variable frequency
    variable most_change
    set cap [expr {-[dict get $point ${node}_imag] / (2 * acos(-1) * $frequency)}]
    set low [expr {-[dict get $point ${node}_imag_low] * 10 / (2 * acos(-1) * $frequency)}]
    if {$cap <= 0} {
        arbtrim::fail [format "estimate at %s: the %s reads %.5g F, not a positive capacitance" \
            [dict get $point corner] $node $cap]
    }
    if {abs($low - $cap) > $most_change * $cap} {
        arbtrim::fail [format "estimate at %s: the %s is not capacitive, %.5g F at %g Hz and %.5g F at %g Hz" \
            [dict get $point corner] $node $cap $frequency $low [expr {$frequency / 10}]]
    }
    return $cap
}

# the switch leaves its share of the channel and one overlap on the storage node, and a dummy
# with both ends there takes back its whole channel and two overlaps;
# lengths and capacitances in SI units, width in um
proc arbtrim::estimate::work {design point} {
    dict with point {}
    set switch [dict get $design devices [dict get $design storage switch]]
    set clock_v [dict get $design corners $corner vdd]
    if {$weff <= 0 || $leff <= 0 || $channel_on <= 0 || $overlap_on <= 0 || $overlap_off <= 0} {
        arbtrim::fail "estimate at $corner: the operating point gives no positive size or capacitance"
    }
    if {$gds <= 0} {
        arbtrim::fail "estimate at $corner: the switch copy conducts $gds S, not a positive conductance"
    }
    set cap_g [capacitance $point node]
    set cap_d [capacitance $point drain]
    set cap_storage 0
    if {[storage_device $design] ne ""} {
        set cap_storage [capacitance $point storage]
    }
    set cox [expr {$channel_on / ($weff * $leff)}]
    set cov [expr {($overlap_on + $overlap_off) / 2.0 / $weff}]
    set overdrive [expr {$clock_v - $node_v - $vth}]
    if {$overdrive <= 0} {
        arbtrim::fail "estimate at $corner: the switch is off at the storage node ($node_v V, threshold $vth V)"
    }
    if {abs($overdrive - $vgt) > 1e-3} {
        arbtrim::fail "estimate at $corner: the switch copy reads an overdrive of $vgt V, the node voltage gives $overdrive V"
    }

    # split of the channel charge
    set beta [expr {$gds / $overdrive}]
    set slope [expr {$clock_v / ([dict get $design clock edge_ns] * 1e-9)}]
    set switching [expr {$overdrive * sqrt($beta / ($slope * $cap_g))}]
    set weight [half_weight $switching $cap_g $cap_d]
    set share [share $switching $cap_g $cap_d]

    # dummy width
    set width_offset [expr {$weff - [dict get $switch w] * 1e-6}]
    set dummy_leff [expr {$leff + ([arbtrim::netlist::dummy_length $design] - [dict get $switch l]) * 1e-6}]
    set channel_charge [expr {$channel_on * $overdrive}]
    set switch_channel [expr {$share * $channel_charge}]
    set switch_overlap [expr {$weff * $cov * $clock_v}]
    set dummy_channel [expr {$dummy_leff * $cox * $overdrive}]
    set dummy_overlap [expr {2 * $cov * $clock_v}]
    set dummy_weff [expr {($switch_channel + $switch_overlap) / ($dummy_channel + $dummy_overlap)}]
    set width [expr {($dummy_weff - $width_offset) * 1e6}]

    set result [dict create corner $corner width $width share $share switching $switching regime [regime $weight] \
        half_weight $weight cap_g $cap_g cap_d $cap_d cap_storage $cap_storage \
        storage [storage_device $design] clock_v $clock_v slope $slope node_v $node_v drain_v $drain_v \
        vth $vth overdrive $overdrive gds $gds beta $beta cox $cox cov $cov weff $weff leff $leff \
        dummy_leff $dummy_leff width_offset $width_offset channel_charge $channel_charge \
        switch_channel $switch_channel switch_overlap $switch_overlap \
        dummy_channel $dummy_channel dummy_overlap $dummy_overlap dummy_weff $dummy_weff]

    # bank unit on the rail against full swing
    if {[dict exists $design bank]} {
        foreach row $unit_rows {
            if {[lindex $row 1] <= 0} {
                arbtrim::fail "estimate at $corner: the unit's gate capacitance is [lindex $row 1] F at [lindex $row 0] V, not positive"
            }
        }
        if {$rail_v <= 0} {
            arbtrim::fail "estimate at $corner: the rail [dict get $design bank rail] is at $rail_v V"
        }
        set rail_charge [unit_charge $unit_rows $rail_v]
        set full_charge [unit_charge $unit_rows $clock_v]
        dict set result rail_v $rail_v
        dict set result rail_charge $rail_charge
        dict set result full_charge $full_charge
        dict set result rail_ratio [expr {$rail_charge / $full_charge}]
    }
    return $result
}

proc arbtrim::estimate::report {results} {
    dict for {corner result} $results {
        report_corner $result
    }
    set format "%-16s %9s %-7s %7s %9s %9s %10s %10s"
    set lines [list "estimate at [dict size $results] corners" \
        [format $format corner switching regime share "C_g fF" "C_d fF" "width um" "rail ratio"]]
    dict for {corner result} $results {
        dict with result {}
        set ratio "no bank"
        if {[dict exists $result rail_ratio]} {
            set ratio [format %.4f $rail_ratio]
        }
        lappend lines [format $format $corner [format %.4f $switching] $regime [format %.4f $share] \
            [format %.2f [expr {$cap_g * 1e15}]] [format %.2f [expr {$cap_d * 1e15}]] [format %.4f $width] $ratio]
    }
    arbtrim::say [join $lines \n]
}

proc arbtrim::estimate::report_corner {result} {
    dict with result {}
    set lines [list "estimate $corner: dummy width [format %.4f $width] um (run in $folder)"]
    lappend lines [format "  clock high              %.5g V, falling at %.5g V/ns" $clock_v [expr {$slope * 1e-9}]]
    lappend lines [format "  storage node            %.5g V" $node_v]
    lappend lines [format "  switch drain            %.5g V" $drain_v]
    lappend lines [format "  threshold               %.5g V" $vth]
    lappend lines [format "  overdrive               %.5g V" $overdrive]
    lappend lines [format "  switch conductance      %.5g mS, beta %.5g mA/V2" [expr {$gds * 1e3}] [expr {$beta * 1e3}]]
    lappend lines [format "  capacitance C_g, C_d    %.5g fF, %.5g fF" [expr {$cap_g * 1e15}] [expr {$cap_d * 1e15}]]
    if {$storage ne ""} {
        lappend lines [format "  storage capacitor %-5s %.5g fF" $storage [expr {$cap_storage * 1e15}]]
    } else {
        lappend lines "  storage capacitor       none, the gate of the memory transistor stores alone"
    }
    lappend lines [format "  switching parameter     %.5g, %s" $switching $regime]
    lappend lines [format "  half-and-half weight    %.5g" $half_weight]
    lappend lines [format "  share to storage node   %.5g" $share]
    lappend lines [format "  gate capacitance Cox    %.5g fF/um2" [expr {$cox * 1e3}]]
    lappend lines [format "  overlap Cov             %.5g fF/um" [expr {$cov * 1e9}]]
    lappend lines [format "  switch width, length    %.5g um, %.5g um effective" [expr {$weff * 1e6}] [expr {$leff * 1e6}]]
    lappend lines [format "  dummy length            %.5g um effective" [expr {$dummy_leff * 1e6}]]
    lappend lines [format "  width offset            %.5g um" [expr {$width_offset * 1e6}]]
    lappend lines [format "  switch channel charge   %.5g fC" [expr {$channel_charge * 1e15}]]
    lappend lines [format "  switch charge to node   %.5g fC channel, %.5g fC overlap" [expr {$switch_channel * 1e15}] [expr {$switch_overlap * 1e15}]]
    lappend lines [format "  dummy charge per um     %.5g fC channel, %.5g fC overlap" [expr {$dummy_channel * 1e9}] [expr {$dummy_overlap * 1e9}]]
    if {[info exists rail_ratio]} {
        lappend lines [format "  rail                    %.5g V" $rail_v]
        lappend lines [format "  unit charge             %.5g fC on the rail, %.5g fC full swing" [expr {$rail_charge * 1e15}] [expr {$full_charge * 1e15}]]
        lappend lines [format "  rail ratio              %.5g" $rail_ratio]
    }
    arbtrim::say [join $lines \n]
}
