load_arbtrim

proc plain_design {} {
    case_file plain/plain_cell.tcl
}

# the plain cell with each edit made exactly once, written as FOLDER/plain_cell.tcl
proc plain_variant {folder edits} {
    set text [read_text [plain_design]]
    foreach {from to} $edits {
        set text [replace_once $text $from $to "the plain cell"]
    }
    write_deck $folder plain_cell.tcl $text
}

proc plain_fault {edits words} {
    set folder [run_folder]
    set path [plain_variant $folder $edits]
    set message [must_fail {arbtrim::design::read $path} $words]
    expect {[string first $path $message] == 0} "the message does not begin with the file: $message"
    expect {[llength [split $message \n]] == 1} "the message takes more than one line: $message"
}

# zero-input points of a table.csv, checked for its header and for every width at every input
proc zero_column {path widths} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "width_um,input_ua,error_na"} {
        fail "$path begins with '[lindex $lines 0]'"
    }
    if {[llength $lines] != 3 * [llength $widths] + 1} {
        fail "$path holds [llength $lines] lines, not [expr {3 * [llength $widths] + 1}]"
    }
    set points {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 3} {
            fail "$path holds the line '$line'"
        }
        foreach value $fields {
            if {![is_number $value]} {
                fail "$path holds '$value', which is no number"
            }
        }
        lassign $fields width input error
        if {$input == 0} {
            lappend points [list $width $error]
        }
    }
    set found [lmap point $points {format %.4f [lindex $point 0]}]
    if {$found ne $widths} {
        fail "$path has zero-input rows at $found, the design sweeps $widths"
    }
    return $points
}

case arbtrim_plain_design_reads {
    set design [arbtrim::design::read [plain_design]]
    foreach key {bank logic} {
        expect {![dict exists $design $key]} "the plain cell reads with a key $key"
    }
    expect {![llength [lsearch -all -regexp [dict get $design ports] {^trim\d+$}]]} "the plain cell has trim ports"
    expect {[dict keys [dict get $design gates]] eq "inverter"} "the gates read as [dict keys [dict get $design gates]]"
    set corners {tt tt_cold tt_hot ss ss_cold ss_hot ff ff_cold ff_hot}
    expect {[dict keys [dict get $design corners]] eq $corners} "the corners read as [dict keys [dict get $design corners]]"
    dict for {corner entry} [dict get $design corners] {
        expect {[dict get $entry vdd] == 1.2 && [dict get $entry capacitor] eq "cap_typ"} "$corner reads as $entry"
    }
    expect {[dict get $design devices S1 pins] eq {d phi1a g vss}} "S1 reads as [dict get $design devices S1 pins]"

    # the swept cell has the dummy and its inverter, and no nor2 or full cell exists
    set swept [arbtrim::netlist::cell $design swept]
    expect {[string first "XND dfix phi1a vdd vss inverter" $swept] >= 0} "the swept cell has no dummy inverter:\n$swept"
    expect {[string first nor2 $swept] < 0} "the swept cell names a nor2:\n$swept"
    must_fail {arbtrim::netlist::cell $design full} "no key bank, so there is no full cell to write"
}

case arbtrim_plain_sweep_at_tt {
    set folder [run_folder]
    set design [arbtrim::design::read [plain_design]]
    set widths [arbtrim::design::widths $design]
    set result [run_arbtrim $folder [list sweep [plain_design] -corner tt -j 1]]
    expect {[dict get $result status] == 0} "the sweep at tt failed:\n[dict get $result stderr]"
    set output [dict get $result stdout]
    set printed [regexp -all -inline -line {^sweep tt: crossing at ([0-9.]+) um$} $output]
    expect {[llength $printed] == 2} "the sweep printed [expr {[llength $printed] / 2}] crossings:\n$output"
    set crossing [lindex $printed 1]

    # one sign change at zero input, and the printed crossing interpolated between its widths
    set points [zero_column [file join $folder runs plain_cell sweep tt table.csv] $widths]
    set changes {}
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {([lindex $points $i-1 1] < 0) != ([lindex $points $i 1] < 0)} {
            lappend changes $i
        }
    }
    expect {[llength $changes] == 1} "table.csv changes sign [llength $changes] times at zero input"
    lassign [lindex $points [lindex $changes 0]-1] left_width left
    lassign [lindex $points [lindex $changes 0]] right_width right
    set worked [expr {$left_width - $left * ($right_width - $left_width) / ($right - $left)}]
    expect {abs($crossing - $worked) < 1e-4} "the sweep printed $crossing um, table.csv gives [format %.4f $worked] um"
    set rows [regexp -all -inline -line {^\s+0\.\d{4}(?:\s+-?\d+\.\d){3}$} $output]
    expect {[llength $rows] == [llength $widths]} "the printed table has [llength $rows] rows, not [llength $widths]"
}

# ss_cold stops at the deck's input check, since the NMOS input gate cannot pass plus 10 uA
case arbtrim_plain_sweep_at_ss_cold {
    set folder [run_folder]
    set result [run_arbtrim $folder [list sweep [plain_design] -corner ss_cold -j 1]]
    expect {[dict get $result status] == 0} "the sweep at ss_cold failed:\n[dict get $result stderr]"
    expect {[regexp -line {^sweep ss_cold: crossing at [0-9.]+ um$} [dict get $result stdout]]} \
        "the sweep at ss_cold printed no crossing:\n[dict get $result stdout]"
}

case arbtrim_plain_bank_has_none {
    set folder [run_folder]
    set result [run_arbtrim $folder [list bank [plain_design] -j 1]]
    expect {[dict get $result status] == 0} "bank exits with [dict get $result status]:\n[dict get $result stderr]"
    expect {[string trim [dict get $result stdout]] eq "bank: plain_cell has no bank to size"} \
        "bank printed:\n[dict get $result stdout]"
    expect {![file exists [file join $folder runs]]} "bank made a run folder"
}

case arbtrim_plain_trim_ports_without_bank {
    plain_fault {{phi1a phi2 ibias} {phi1a phi2 ibias trim0 trim1 trim2 trim3}} \
        {key ports: trim ports trim0, trim1, trim2, trim3 but no key bank}
}

# the bank variants add the trim ports as well, so that nor2 is all that the first lacks
set bank_edits [list \
    {phi1a phi2 ibias} {phi1a phi2 ibias trim0 trim1 trim2 trim3} \
    "\ngates \{" "\nbank {unit_w 0.15 l 0.13 fixed_units 1 rail vdd order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}}\ngates \{"]

case arbtrim_plain_bank_without_nor2 {
    plain_fault $::bank_edits {missing key gates.nor2}
}

case arbtrim_plain_bank_with_nor2_reads {
    set folder [run_folder]
    set edits [concat $::bank_edits [list \
        "    inverter {nmos {w 0.5 l 0.13} pmos {w 1 l 0.13}}\n" \
        "    inverter {nmos {w 0.5 l 0.13} pmos {w 1 l 0.13}}\n    nor2 {nmos {w 0.5 l 0.13} pmos {w 1 l 0.13}}\n"]]
    set design [arbtrim::design::read [plain_variant $folder $edits]]
    expect {[dict get $design bank rail] eq "vdd"} "the bank reads as [dict get $design bank]"
}
