namespace eval arbtrim::estimate {
    variable printed {node_v vth vgt channel_on overlap_on overlap_off weff leff}
}

proc arbtrim::estimate::deck {design corner} {
    set nmos [dict get $design process nmos]
    set switch [dict get $design devices [dict get $design storage switch]]
    set size "w=[arbtrim::netlist::size [dict get $switch w]] l=[arbtrim::netlist::size [dict get $switch l]] ng=1"
    set node [dict get $design storage node]

    set lines [list "* estimate of the dummy width, [dict get $design name] at $corner" ""]
    lappend lines {*}[arbtrim::deck::models $design $corner] [arbtrim::deck::options] ""
    lappend lines "* the cell tracking zero input sets the storage node"
    lappend lines {*}[arbtrim::deck::cell_instance $design]
    lappend lines "vphi1 phi1 0 {vdd}" "vphi1a phi1a 0 {vdd}" "vphi2 phi2 0 0"
    lappend lines {*}[arbtrim::deck::steering 0]
    lappend lines {*}[arbtrim::deck::load $design] ""
    lappend lines "* copies of the switch with both ends at the storage node, gate high and gate low"
    lappend lines "vnode node 0 {vtrack}" "von on 0 {vdd}" "voff off 0 0"
    lappend lines "xswitch_on node on node vss $nmos $size"
    lappend lines "xswitch_off node off node vss $nmos $size" ""
    set on "@n.xswitch_on.n$nmos"
    set off "@n.xswitch_off.n$nmos"
    lappend lines ".control" "set num_threads=1" "set rndseed=1" "op"
    lappend lines "let node_cell = v(xdut.$node)" {set node_text = "$&node_cell"} {alter vnode $node_text} "op"
    lappend lines "let node_v = v(node)"
    lappend lines "let vth = $on\[vth\]" "let vgt = $on\[vgt\]" "let channel_on = $on\[cgg\]"
    lappend lines "let overlap_on = $on\[cgsol\]" "let overlap_off = $off\[cgsol\]"
    lappend lines "let weff = $on\[weff\]" "let leff = $on\[leff\]"
    variable printed
    lappend lines "print $printed" ".endc" ".end" ""
    join $lines \n
}

# one operating point per corner, all through the pool; the result maps each corner to its figures
proc arbtrim::estimate::run {context} {
    dict with context {}
    set runs {}
    set jobs_list {}
    foreach corner $corners {
        set folder [arbtrim::deck::folder $design estimate $corner]
        set fresh [arbtrim::deck::prepare $design $folder]
        arbtrim::deck::write $fresh cell.spice [arbtrim::netlist::cell $design swept]
        arbtrim::deck::write $fresh estimate.sp [deck $design $corner]
        lappend runs $corner $folder $fresh
        lappend jobs_list [dict create step estimate corner $corner folder $fresh deck estimate.sp]
    }
    set logs [arbtrim::pool::run $design $jobs_list $jobs]
    set results [dict create]
    foreach {corner folder fresh} $runs {
        set point [read_point [dict get $logs $fresh] $fresh]
        dict set point corner $corner
        set result [work $design $point]
        dict set result corner $corner
        dict set result folder $folder
        dict set results $corner $result
    }
    foreach {corner folder fresh} $runs {
        arbtrim::deck::replace $fresh $folder
    }
    return $results
}

proc arbtrim::estimate::read_point {log folder} {
    variable printed
    set point [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([a-z_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $printed} {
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
    foreach name $printed {
        if {![dict exists $point $name]} {
            arbtrim::fail "estimate in $folder: $name is not printed"
        }
    }
    return $point
}

# half the switch channel and one overlap reach the storage node, and a dummy with both ends
# there takes back its whole channel and two overlaps
proc arbtrim::estimate::work {design point} {
    dict with point {}
    set switch [dict get $design devices [dict get $design storage switch]]
    set clock_v [dict get $design corners [dict get $point corner] vdd]
    if {$weff <= 0 || $leff <= 0 || $channel_on <= 0 || $overlap_on <= 0 || $overlap_off <= 0} {
        arbtrim::fail "estimate: the operating point gives no positive size or capacitance"
    }
    set cox [expr {$channel_on / ($weff * $leff)}]
    set cov [expr {($overlap_on + $overlap_off) / 2.0 / $weff}]
    set overdrive [expr {$clock_v - $node_v - $vth}]
    if {$overdrive <= 0} {
        arbtrim::fail "estimate: the switch is off at the storage node ($node_v V, threshold $vth V)"
    }
    if {abs($overdrive - $vgt) > 1e-3} {
        arbtrim::fail "estimate: the switch copy reads an overdrive of $vgt V, the node voltage gives $overdrive V"
    }
    set width_offset [expr {$weff - [dict get $switch w] * 1e-6}]
    set dummy_leff [expr {$leff + ([dict get $design bank l] - [dict get $switch l]) * 1e-6}]
    set switch_channel [expr {0.5 * $weff * $leff * $cox * $overdrive}]
    set switch_overlap [expr {$weff * $cov * $clock_v}]
    set dummy_channel [expr {$dummy_leff * $cox * $overdrive}]
    set dummy_overlap [expr {2 * $cov * $clock_v}]
    set dummy_weff [expr {($switch_channel + $switch_overlap) / ($dummy_channel + $dummy_overlap)}]
    set width [expr {($dummy_weff - $width_offset) * 1e6}]
    dict create width $width clock_v $clock_v node_v $node_v vth $vth overdrive $overdrive \
        cox $cox cov $cov weff $weff leff $leff dummy_leff $dummy_leff width_offset $width_offset \
        switch_channel $switch_channel switch_overlap $switch_overlap \
        dummy_channel $dummy_channel dummy_overlap $dummy_overlap dummy_weff $dummy_weff
}

proc arbtrim::estimate::report {results} {
    dict for {corner result} $results {
        report_corner $result
    }
}

proc arbtrim::estimate::report_corner {result} {
    dict with result {}
    set lines [list "estimate $corner: dummy width [format %.4f $width] um (run in $folder)"]
    lappend lines [format "  clock high              %.5g V" $clock_v]
    lappend lines [format "  storage node            %.5g V" $node_v]
    lappend lines [format "  threshold               %.5g V" $vth]
    lappend lines [format "  overdrive               %.5g V" $overdrive]
    lappend lines [format "  gate capacitance Cox    %.5g fF/um2" [expr {$cox * 1e3}]]
    lappend lines [format "  overlap Cov             %.5g fF/um" [expr {$cov * 1e9}]]
    lappend lines [format "  switch width, length    %.5g um, %.5g um effective" [expr {$weff * 1e6}] [expr {$leff * 1e6}]]
    lappend lines [format "  dummy length            %.5g um effective" [expr {$dummy_leff * 1e6}]]
    lappend lines [format "  width offset            %.5g um" [expr {$width_offset * 1e6}]]
    lappend lines [format "  switch charge to node   %.5g fC channel, %.5g fC overlap" [expr {$switch_channel * 1e15}] [expr {$switch_overlap * 1e15}]]
    lappend lines [format "  dummy charge per um     %.5g fC channel, %.5g fC overlap" [expr {$dummy_channel * 1e9}] [expr {$dummy_overlap * 1e9}]]
    arbtrim::say [join $lines \n]
}
