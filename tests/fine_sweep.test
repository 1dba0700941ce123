set full_cell si_memory_cell
set fine_cell si_memory_cell_no_bank
# XMB1 to XMB4 without a letter are bias devices, so the only bare bank unit is XMB0
set bank_pattern {^x(it\d+|mb0|mb\d+[a-z]|nb\d+[a-z]?)$}

proc same_value {a b} {
    if {[catch {spice_number $a} x] || [catch {spice_number $b} y]} {
        return [expr {$a eq $b}]
    }
    expr {abs($x - $y) <= 1e-9 * max(abs($x), abs($y))}
}

proc compare_instances {label expected copied {reference "the cell has"}} {
    set problems {}
    if {[dict get $copied nodes] ne [dict get $expected nodes]} {
        lappend problems "$label connects [dict get $copied nodes], $reference [dict get $expected nodes]"
    }
    if {[dict get $copied model] ne [dict get $expected model]} {
        lappend problems "$label is a [dict get $copied model], $reference a [dict get $expected model]"
    }
    set want [dict get $expected parameters]
    set have [dict get $copied parameters]
    foreach key [lsort -unique [concat [dict keys $want] [dict keys $have]]] {
        if {![dict exists $have $key]} {
            lappend problems "$label has no $key, $reference $key=[dict get $want $key]"
        } elseif {![dict exists $want $key]} {
            lappend problems "$label has $key=[dict get $have $key], and $reference no $key"
        } elseif {![same_value [dict get $have $key] [dict get $want $key]]} {
            lappend problems "$label has $key=[dict get $have $key], $reference $key=[dict get $want $key]"
        }
    }
    return $problems
}

proc compare_fine_cell {cell_path copy_path} {
    set cells [read_netlist $cell_path]
    set copies [read_netlist $copy_path]
    foreach {path found name} [list $cell_path $cells $::full_cell $copy_path $copies $::fine_cell] {
        foreach subcircuit [list $name inverter nor2] {
            if {![dict exists $found $subcircuit]} {
                fail "$path has no subcircuit $subcircuit"
            }
        }
    }
    set extra [lsearch -all -inline -not -regexp [dict keys $copies] "^($::fine_cell|inverter|nor2)\$"]
    if {[llength $extra]} {
        fail "$copy_path holds the subcircuits $extra besides the cell and its gates"
    }
    set full [dict get $cells $::full_cell]
    set copy [dict get $copies $::fine_cell]
    set problems {}

    # ports
    set ports [lsearch -all -inline -not -regexp [dict get $full ports] {^trim\d+$}]
    if {[dict get $copy ports] ne $ports} {
        lappend problems "$::fine_cell has the ports [dict get $copy ports], the cell without trim ports has $ports"
    }

    # devices outside the bank
    set kept {}
    dict for {name instance} [dict get $full instances] {
        if {$name eq "xmd" || [regexp $::bank_pattern $name]} {
            continue
        }
        lappend kept $name
        if {![dict exists $copy instances $name]} {
            lappend problems "$name is missing"
            continue
        }
        lappend problems {*}[compare_instances $name $instance [dict get $copy instances $name]]
    }

    # swept dummy
    if {![dict exists $full instances xmd] || ![dict exists $copy instances xmd]} {
        fail "XMD is missing from $cell_path or $copy_path"
    }
    set dummy [dict get $full instances xmd]
    dict set dummy parameters w "{wd}"
    dict set dummy parameters ng 1
    lappend problems {*}[compare_instances xmd $dummy [dict get $copy instances xmd] "the swept dummy has"]

    dict for {name instance} [dict get $copy instances] {
        if {$name ni $kept && $name ne "xmd"} {
            lappend problems "$name is not in the cell outside its bank"
        }
    }

    # gates
    foreach gate {inverter nor2} {
        set expected [dict get $cells $gate]
        set copied [dict get $copies $gate]
        if {[dict get $copied ports] ne [dict get $expected ports]} {
            lappend problems "$gate has the ports [dict get $copied ports], the cell's has [dict get $expected ports]"
        }
        set names [lsort -unique [concat [dict keys [dict get $expected instances]] [dict keys [dict get $copied instances]]]]
        foreach name $names {
            if {![dict exists $copied instances $name]} {
                lappend problems "$name in $gate is missing"
            } elseif {![dict exists $expected instances $name]} {
                lappend problems "$name in $gate is not in the cell's $gate"
            } else {
                lappend problems {*}[compare_instances "$name in $gate" \
                    [dict get $expected instances $name] [dict get $copied instances $name]]
            }
        }
    }

    if {[llength $problems]} {
        fail [join $problems \n]
    }
}

# widths in um, from the deck's own lets
proc fine_widths {deck} {
    set first [let_value $deck wd_first]
    set last [let_value $deck wd_last]
    set step [let_value $deck wd_step]
    if {$step <= 0 || $last <= $first} {
        fail "the deck sweeps from $first to $last um in steps of $step um"
    }
    set count [expr {int(floor(($last - $first) / $step + 0.5)) + 1}]
    set widths {}
    for {set index 0} {$index < $count} {incr index} {
        lappend widths [expr {$first + $index * $step}]
    }
    return $widths
}

proc sweep_rows {log widths} {
    set errors [bench_errors $log]
    if {[llength $errors]} {
        fail [join $errors \n]
    }
    set offsets [dict create]
    foreach line [split $log \n] {
        set line [string trim $line]
        if {![regexp {^wd\s} $line]} {
            continue
        }
        if {![regexp {^wd (\S+) um offset (\S+) nA$} $line -> width offset]} {
            fail "'$line' is no width and offset"
        }
        foreach value [list $width $offset] {
            if {![is_number $value]} {
                fail "'$line' holds '$value', which is no number"
            }
        }
        set index [lsearch -exact [lmap grid $widths {expr {abs($grid - $width) < 1e-6}}] 1]
        if {$index < 0} {
            fail "wd $width um lies off the grid"
        }
        if {[dict exists $offsets $index]} {
            fail "wd $width um is printed twice"
        }
        dict set offsets $index $offset
    }
    set rows {}
    foreach width $widths index [lsearch -all $widths *] {
        if {![dict exists $offsets $index]} {
            fail "no offset is printed for wd [format %g $width] um"
        }
        lappend rows [list $width [dict get $offsets $index]]
    }
    return $rows
}

# linear between the two widths either side of zero
proc zero_crossing {rows} {
    lassign [lindex $rows 0] first_width first
    lassign [lindex $rows end] last_width last
    if {!($first * $last < 0)} {
        fail "the offset does not change sign from $first_width to $last_width um"
    }
    set crossings {}
    foreach this [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        lassign $this width offset
        lassign $next next_width next_offset
        if {($offset > 0 && $next_offset <= 0) || ($offset < 0 && $next_offset >= 0)} {
            lappend crossings [expr {$width + $offset * ($next_width - $width) / ($offset - $next_offset)}]
        }
    }
    if {[llength $crossings] != 1} {
        fail "the offset crosses zero [llength $crossings] times, at $crossings um"
    }
    lindex $crossings 0
}

proc arbtrim_crossing {output} {
    set last [lindex [split [string trimright $output] \n] end]
    if {![regexp {^sweep tt: crossing at ([0-9.]+) um} $last -> width] || ![is_number $width]} {
        fail "arbtrim's last line '$last' gives no crossing at tt"
    }
    return $width
}

case fine_cell_is_the_cell_without_bank {
    compare_fine_cell [project_file cells/si_memory_cell.spice] [case_file fine_sweep/cell.spice]
    must_fail {
        compare_fine_cell [project_file cells/si_memory_cell.spice] [case_file fine_sweep/width_changed.spice]
    } "xm2 has w="
}

case fine_sweep_table_parse {
    set widths [fine_widths [read_text [case_file fine_sweep/fine_sweep.sp]]]
    must_fail {sweep_rows [read_text [case_file fine_sweep/missing_width.out]] $widths} \
        "no offset is printed for wd 0.9375 um"
    must_fail {sweep_rows [read_text [case_file fine_sweep/garbled.out]] $widths} "which is no number"
    must_fail {sweep_rows "wd 0.6 um offset 12.5 nA\nbench error: the held output was not measured\n" $widths} \
        "bench error"

    set down {{0.6 100} {0.6375 60} {0.675 20} {0.7125 -20}}
    set crossing [zero_crossing $down]
    expect {abs($crossing - 0.69375) < 1e-9} "the falling table crosses at $crossing um, by hand at 0.69375 um"
    set up {{0.6 -30} {0.6375 -10} {0.675 30}}
    set crossing [zero_crossing $up]
    expect {abs($crossing - 0.646875) < 1e-9} "the rising table crosses at $crossing um, by hand at 0.646875 um"
    set crossing [zero_crossing {{0.6 10} {0.6375 0} {0.675 -10}}]
    expect {abs($crossing - 0.6375) < 1e-9} "the table through zero crosses at $crossing um, by hand at 0.6375 um"
    must_fail {zero_crossing {{0.6 30} {0.6375 10} {0.675 5}}} "does not change sign"
    must_fail {zero_crossing {{0.6 30} {0.6375 -10} {0.675 5} {0.7125 -5}}} "crosses zero 3 times"

    set printed [arbtrim_crossing "sweep tt: wd 0.9 um offset 12 nA\nsweep tt: crossing at 0.912 um\n"]
    expect {$printed == 0.912} "arbtrim's crossing is read as $printed um, printed as 0.912 um"
    must_fail {arbtrim_crossing "sweep tt: crossing at 0.9.1 um\n"} "gives no crossing"
    must_fail {arbtrim_crossing "sweep tt: crossing at 0.912 um\ndone\n"} "gives no crossing"
}

case fine_sweep_against_arbtrim {
    set design [read_text [project_file designs/si_memory_cell.tcl]]
    set unit [dict get $design bank unit_w]
    set deck [read_text [case_file fine_sweep/fine_sweep.sp]]
    set widths [fine_widths $deck]
    set step [expr {[lindex $widths 1] - [lindex $widths 0]}]
    expect {abs($step - $unit / 4.0) < 1e-9} "the deck steps $step um, a quarter of the unit width is [expr {$unit / 4.0}] um"

    set folder [run_folder]
    file copy [case_file fine_sweep/cell.spice] $folder
    lassign [ngspice $folder [write_deck $folder fine_sweep.sp $deck]] status log
    expect {$status == 0} "the fine sweep failed at tt (exit $status):\n[log_tail $log]"
    set fine [zero_crossing [sweep_rows $log $widths]]

    set result [run_arbtrim $folder [list sweep [project_file designs/si_memory_cell.tcl] -j 1]]
    expect {[dict get $result status] == 0} "arbtrim sweep failed:\n[log_tail [dict get $result stderr]]"
    set coarse [arbtrim_crossing [dict get $result stdout]]
    expect {abs($fine - $coarse) <= $unit} \
        "arbtrim crosses at $coarse um and the fine sweep at [format %.4f $fine] um, more than $unit um apart"
}
