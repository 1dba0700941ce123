load_arbtrim

proc compare_cells {written committed} {
    set problems {}
    foreach cell [lsort -unique [concat [dict keys $written] [dict keys $committed]]] {
        if {![dict exists $written $cell] || ![dict exists $committed $cell]} {
            lappend problems "subcircuit $cell is in only one netlist"
            continue
        }
        set have [dict get $written $cell]
        set want [dict get $committed $cell]
        if {[dict get $have ports] ne [dict get $want ports]} {
            lappend problems "$cell has the ports [dict get $have ports], the netlist [dict get $want ports]"
        }
        set instances [lsort -unique [concat [dict keys [dict get $have instances]] [dict keys [dict get $want instances]]]]
        foreach name $instances {
            if {![dict exists $have instances $name]} {
                lappend problems "$cell.$name is not written"
            } elseif {![dict exists $want instances $name]} {
                lappend problems "$cell.$name is written but not in the netlist"
            } elseif {[dict get $have instances $name] ne [dict get $want instances $name]} {
                lappend problems "$cell.$name is written as [dict get $have instances $name], the netlist has [dict get $want instances $name]"
            }
        }
    }
    return $problems
}

proc written_cell {form} {
    set design [arbtrim::design::read [project_file designs/si_memory_cell.tcl]]
    set folder [run_folder]
    read_netlist [write_deck $folder cell.spice [arbtrim::netlist::cell $design $form]]
}

case arbtrim_writes_the_cell {
    set problems [compare_cells [written_cell full] [read_netlist [project_file cells/si_memory_cell.spice]]]
    expect {![llength $problems]} [join $problems \n]
}

case arbtrim_cell_compare_catches_a_width {
    set problems [compare_cells [written_cell full] [read_netlist [case_file arbtrim/cell_width_changed.spice]]]
    expect {[llength $problems] == 1} "expected one difference, found: [join $problems \n]"
    expect {[string match {si_memory_cell.xm2 is written as*} [lindex $problems 0]]} [lindex $problems 0]
}

# the swept cell is the full cell without its bank, with one dummy finger of width {wd}
case arbtrim_swept_cell {
    set full [written_cell full]
    set swept [written_cell swept]
    set cell [dict get $full si_memory_cell]
    set ports [lsearch -all -inline -not -regexp [dict get $cell ports] {^trim\d+$}]
    dict set cell ports $ports
    foreach name [dict keys [dict get $cell instances]] {
        if {[regexp {^x(it\d|mb\d[a-h]?|nb\d[a-h]?)$} $name] && ![regexp {^xmb[1-4]$} $name]} {
            dict unset cell instances $name
        }
    }
    dict set cell instances xmd parameters w "{wd}"
    dict set cell instances xmd parameters ng [spice_number 1]
    dict unset full si_memory_cell
    dict set full si_memory_cell_swept $cell
    set problems [compare_cells $swept $full]
    expect {![llength $problems]} [join $problems \n]
}
