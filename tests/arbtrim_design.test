load_arbtrim

# each edit, the key that the message must name
set faults [dict create]
foreach {name edits words} {
    unknown_key {{name si_memory_cell} "name si_memory_cell\nspeed fast"} {unknown key speed}
    unknown_nested_key {{period_ns 100} {period_ns 100 duty 50}} {unknown key clock.duty}
    missing_key {"sweep {corner tt from 0.15 to 1.8 step 0.15}\n" ""} {missing key sweep}
    missing_nested_key {{edge_ns 0.2 } {}} {missing key clock.edge_ns}
    number_as_word {{w 4.4 l 1.25 ng 1 pins} {w wide l 1.25 ng 1 pins}} {key devices.M1.w}
    fraction_as_count {{w 24 l 4 ng 4 pins} {w 24 l 4 ng 4.5 pins}} {key devices.M3.ng}
    supply_not_a_number {{pmos sg13_lv_pmos vdd 1.2} {pmos sg13_lv_pmos vdd nan}} {key process.vdd}
    corner_supply_missing {{tt_hot {models mos_tt capacitor cap_typ temp 125 vdd 1.2}} {tt_hot {models mos_tt capacitor cap_typ temp 125}}} {missing key corners.tt_hot.vdd}
    nokit {{kit ihp-sg13g2} {kit nokit}} {key process.kit: no kit 'nokit'}
    corner_with_dot {{    ff_hot {models mos_ff capacitor cap_typ temp 125 vdd 1.2}} "    ff_hot {models mos_ff capacitor cap_typ temp 125 vdd 1.2}\n    tt.new {models mos_tt capacitor cap_typ temp 27 vdd 1.2}"} {key corners.tt.new: a corner name}
    corner_with_slash {{    ff_hot {models mos_ff capacitor cap_typ temp 125 vdd 1.2}} "    ff_hot {models mos_ff capacitor cap_typ temp 125 vdd 1.2}\n    ../tt {models mos_tt capacitor cap_typ temp 27 vdd 1.2}"} {key corners.../tt: a corner name}
} {
    dict set faults $name [list $edits $words]
}

proc design_fault {name} {
    lassign [dict get $::faults $name] edits words
    set folder [run_folder]
    set path [design_variant $folder $edits]
    set message [must_fail {arbtrim::design::read $path} $words]
    expect {[string first $path $message] == 0} "the message does not begin with the file: $message"
    expect {[llength [split $message \n]] == 1} "the message takes more than one line: $message"
}

case arbtrim_design_reads {
    set design [arbtrim::design::read [project_file designs/si_memory_cell.tcl]]
    expect {[dict get $design process kit] eq "ihp-sg13g2"} "the kit reads as [dict get $design process kit]"
    set widths [arbtrim::design::widths $design]
    expect {[llength $widths] == 12 && [lindex $widths 0] == 0.15 && [lindex $widths end] == 1.8} "the widths read as $widths"
}

case arbtrim_design_unknown_key {
    design_fault unknown_key
}

case arbtrim_design_unknown_nested_key {
    design_fault unknown_nested_key
}

case arbtrim_design_missing_key {
    design_fault missing_key
}

case arbtrim_design_missing_nested_key {
    design_fault missing_nested_key
}

case arbtrim_design_number_as_word {
    design_fault number_as_word
}

case arbtrim_design_fraction_as_count {
    design_fault fraction_as_count
}

case arbtrim_design_supply_not_a_number {
    design_fault supply_not_a_number
}

case arbtrim_design_nokit {
    design_fault nokit
}

case arbtrim_design_corner_with_dot {
    design_fault corner_with_dot
}

case arbtrim_design_corner_with_slash {
    design_fault corner_with_slash
}

case arbtrim_design_corner_supply_missing {
    design_fault corner_supply_missing
}

case arbtrim_design_key_twice {
    set folder [run_folder]
    set path [design_variant $folder {{name si_memory_cell} "name si_memory_cell\nname other"}]
    must_fail {arbtrim::design::read $path} "key name is given twice"
}

# a command in a value is refused as an unknown key and never runs
case arbtrim_design_runs_no_command {
    set folder [run_folder]
    set marker [file join $folder marker]
    write_deck $folder marker kept
    set path [design_variant $folder [list {name si_memory_cell} "name \[file delete [list $marker]\]"]]
    must_fail {arbtrim::design::read $path} "unknown key file"
    expect {[file exists $marker]} "the design file deleted a file"
}

case arbtrim_design_read_window_outside_phi2 {
    set folder [run_folder]
    set path [design_variant $folder {{read_ns {85 95}} {read_ns {85 98}}}]
    must_fail {arbtrim::design::read $path} "key clock.read_ns"
}

# a refused design stops bin/arbtrim before any run folder is touched
case arbtrim_design_leaves_run_folders {
    set folder [run_folder]
    foreach step {estimate sweep} {
        set old [file join $folder runs si_memory_cell $step tt]
        file mkdir $old
        write_deck $old run.log "an earlier run"
    }
    set before [folder_state [file join $folder runs]]
    foreach name [dict keys $::faults] {
        lassign [dict get $::faults $name] edits words
        set path [design_variant $folder $edits]
        foreach step {estimate sweep all} {
            set result [run_arbtrim $folder [list $step $path -j 1 -corner tt]]
            expect {[dict get $result status] == 1} "$name: $step exits with [dict get $result status]"
            set message [string trim [dict get $result stderr]]
            expect {[llength [split $message \n]] == 1} "$name: $step printed more than one line: $message"
            expect {[string first $path $message] >= 0 && [string first $words $message] >= 0} \
                "$name: $step printed '$message'"
        }
    }
    expect {[folder_state [file join $folder runs]] eq $before} "a refused design changed a run folder"
}
