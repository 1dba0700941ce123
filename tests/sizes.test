proc read_design {path} {
    set design [fileutil::cat $path]
    if {[catch {dict size $design}]} {
        fail "$path is no Tcl dictionary"
    }
    foreach key {name process devices gates bank} {
        if {![dict exists $design $key]} {
            fail "$path has no $key"
        }
    }
    foreach key {nmos pmos} {
        if {![dict exists $design process $key]} {
            fail "$path gives no $key model under process"
        }
    }
    dict for {name device} [dict get $design devices] {
        if {[catch {dict exists $device model} known] || !$known} {
            fail "$path gives device $name no model"
        }
    }
    foreach key {unit_w l fixed_units order} {
        if {![dict exists $design bank $key]} {
            fail "$path has no $key in its bank"
        }
    }
    return $design
}

proc same_size {a b} {
    expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}
}

proc compare_device {label expected instance} {
    set problems {}
    if {[dict get $instance model] ne [string tolower [dict get $expected model]]} {
        lappend problems "$label is [dict get $instance model], the design says [dict get $expected model]"
    }
    set parameters [dict get $instance parameters]
    foreach key {w l ng} {
        if {![dict exists $expected $key]} {
            continue
        }
        set want [dict get $expected $key]
        if {![is_number $want]} {
            fail "the design gives $label $key '$want'"
        }
        if {![dict exists $parameters $key]} {
            lappend problems "$label has no $key"
            continue
        }
        set have [dict get $parameters $key]
        if {$key ne "ng"} {
            set have [expr {$have * 1e6}]
        }
        if {![same_size $have $want]} {
            lappend problems "$label has $key [format %g $have], the design says $want"
        }
    }
    dict for {key value} $parameters {
        if {[dict exists $expected $key]} {
            continue
        }
        if {$key eq "ng" && $value == 1} {
            continue
        }
        lappend problems "$label has $key=[format %g $value], which the design does not give"
    }
    return $problems
}

proc port_node {cells instance port} {
    set ports [dict get $cells [dict get $instance model] ports]
    lindex [dict get $instance nodes] [lsearch -exact $ports $port]
}

proc driver {cells instances net} {
    set found {}
    dict for {name instance} $instances {
        set model [dict get $instance model]
        if {![dict exists $cells $model]} {
            continue
        }
        if {"y" in [dict get $cells $model ports] && [port_node $cells $instance y] eq $net} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        fail "net $net is driven by [llength $found] gates"
    }
    lindex $found 0
}

proc gate_inputs {cells instance} {
    set inputs {}
    foreach port [dict get $cells [dict get $instance model] ports] node [dict get $instance nodes] {
        if {$port ni {y vdd vss}} {
            lappend inputs $node
        }
    }
    return $inputs
}

proc bank_bit {cells instances ports net} {
    set name [driver $cells $instances $net]
    set inputs [gate_inputs $cells [dict get $instances $name]]
    set others [lsearch -all -inline -exact -not $inputs phi1a]
    if {[llength $inputs] != 2 || [llength $others] != 1} {
        fail "$name, which drives $net, is no two-input gate on phi1a"
    }
    set net [lindex $others 0]
    for {set depth 0} {$depth < 4} {incr depth} {
        if {[regexp {^trim(\d+)$} $net -> bit] && $net in $ports} {
            return $bit
        }
        set name [driver $cells $instances $net]
        set inputs [gate_inputs $cells [dict get $instances $name]]
        if {[llength $inputs] != 1} {
            fail "$name, on the way from a dummy to its trim port, is no inverter"
        }
        set net [lindex $inputs 0]
    }
    fail "no trim port drives $net"
}

proc check_sizes {design_path netlist_path} {
    set design [read_design $design_path]
    set cells [read_netlist $netlist_path]
    set cell [string tolower [dict get $design name]]
    if {![dict exists $cells $cell]} {
        fail "$netlist_path has no subcircuit $cell"
    }
    set instances [dict get $cells $cell instances]
    set ports [dict get $cells $cell ports]
    set nmos [string tolower [dict get $design process nmos]]
    set pmos [string tolower [dict get $design process pmos]]
    set problems {}

    # listed devices
    set listed {}
    dict for {key device} [dict get $design devices] {
        set name [string tolower "x$key"]
        lappend listed $name
        if {![dict exists $instances $name]} {
            lappend problems "X$key is missing"
            continue
        }
        lappend problems {*}[compare_device X$key $device [dict get $instances $name]]
    }
    if {![dict exists $instances xm1]} {
        fail "$netlist_path has no XM1, so its storage node is unknown"
    }
    set storage [lindex [dict get $instances xm1 nodes] 1]

    # gates
    dict for {gate sizes} [dict get $design gates] {
        if {![dict exists $cells $gate]} {
            lappend problems "subcircuit $gate is missing"
            continue
        }
        dict for {name instance} [dict get $cells $gate instances] {
            set kind [expr {[dict get $instance model] eq $nmos ? "nmos" : "pmos"}]
            set expected [dict merge [dict get $sizes $kind] [list model [dict get $design process $kind]]]
            lappend problems {*}[compare_device "$name in $gate" $expected $instance]
        }
    }

    # fixed dummy and bank
    set bank [dict get $design bank]
    set unit [dict get $bank unit_w]
    set units {0 0 1 0 2 0 3 0}
    set fixed 0
    dict for {name instance} $instances {
        if {$name in $listed} {
            continue
        }
        set model [dict get $instance model]
        if {[dict exists $cells $model]} {
            if {![dict exists $design gates $model]} {
                lappend problems "$name is a $model, which the design has no gate for"
            }
            continue
        }
        lassign [dict get $instance nodes] drain gate source
        if {$model ne $nmos || $drain ne $storage || $source ne $storage} {
            lappend problems "$name is not in the design"
            continue
        }
        set parameters [dict get $instance parameters]
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                fail "$name has no $key"
            }
        }
        set fingers [expr {[dict exists $parameters ng] ? [dict get $parameters ng] : 1}]
        set finger_w [expr {[dict get $parameters w] * 1e6 / $fingers}]
        set length [expr {[dict get $parameters l] * 1e6}]
        if {![same_size $finger_w $unit] || ![same_size $length [dict get $bank l]]} {
            lappend problems "$name has fingers of [format %g $finger_w] by [format %g $length], the bank unit is $unit by [dict get $bank l]"
            continue
        }
        if {$name eq "xmd"} {
            set fixed 1
            if {$fingers != [dict get $bank fixed_units]} {
                lappend problems "XMD has [format %g $fingers] fingers, the design says [dict get $bank fixed_units]"
            }
            continue
        }
        set bit [bank_bit $cells $instances $ports $gate]
        if {![dict exists $units $bit]} {
            lappend problems "$name is driven from trim$bit"
            continue
        }
        dict incr units $bit [expr {int($fingers)}]
    }
    if {!$fixed} {
        lappend problems "the fixed dummy XMD is missing"
    }
    dict for {bit count} $units {
        if {$count != 1 << $bit} {
            lappend problems "bit $bit has $count units, not [expr {1 << $bit}]"
        }
        set placed [llength [lsearch -all -exact [dict get $bank order] $bit]]
        if {$placed != 1 << $bit} {
            lappend problems "the bank order places $placed units of bit $bit, not [expr {1 << $bit}]"
        }
    }

    if {[llength $problems]} {
        fail [join $problems \n]
    }
}

case sizes_design_and_netlist {
    check_sizes [project_file designs/si_memory_cell.tcl] [project_file cells/si_memory_cell.spice]
}

case sizes_small_cell {
    check_sizes [case_file sizes/design.tcl] [case_file sizes/good.spice]
}

case sizes_width_changed {
    must_fail {
        check_sizes [case_file sizes/design.tcl] [case_file sizes/width_changed.spice]
    } "XM3 has w 24.005, the design says 24"
}

case sizes_missing_device {
    must_fail {
        check_sizes [case_file sizes/design.tcl] [case_file sizes/missing_device.spice]
    } "XS1 is missing"
}

case sizes_garbled_line {
    must_fail {
        check_sizes [case_file sizes/design.tcl] [case_file sizes/garbled_line.spice]
    } "'l=' is no parameter"
}

case sizes_unlisted_device {
    must_fail {
        check_sizes [case_file sizes/design.tcl] [case_file sizes/unlisted_device.spice]
    } "xm9 is not in the design"
}

case sizes_bank_bit_short {
    must_fail {
        check_sizes [case_file sizes/design.tcl] [case_file sizes/bank_bit_short.spice]
    } "bit 3 has 7 units, not 8"
}

case sizes_bank_unit_wide {
    must_fail {
        check_sizes [case_file sizes/design.tcl] [case_file sizes/bank_unit_wide.spice]
    } "xmb2c has fingers of 0.155 by 0.13, the bank unit is 0.15 by 0.13"
}

case sizes_fixed_dummy_fingers {
    must_fail {
        check_sizes [case_file sizes/design.tcl] [case_file sizes/fixed_dummy_fingers.spice]
    } "XMD has 5 fingers, the design says 4"
}

case sizes_design_without_bank {
    must_fail {
        check_sizes [case_file sizes/design_without_bank.tcl] [case_file sizes/good.spice]
    } "design_without_bank.tcl has no bank"
}

case sizes_missing_netlist {
    must_fail {
        check_sizes [case_file sizes/design.tcl] [case_file sizes/no_such_netlist.spice]
    } "no_such_netlist.spice is missing"
}

# every bench loads the cell with a diode of M1's size, as the design's load says
proc load_problems {design benches} {
    set problems {}
    foreach key {w l} {
        if {![same_size [dict get $design load $key] [dict get $design devices M1 $key]]} {
            lappend problems "the design's load has $key [dict get $design load $key], M1 [dict get $design devices M1 $key]"
        }
    }
    dict for {name text} $benches {
        set lines [regexp -all -inline -line {^xload\s.*$} $text]
        if {[llength $lines] != 1} {
            lappend problems "$name has [llength $lines] load lines"
            continue
        }
        if {![regexp {\sw=([0-9.]+)u\s+l=([0-9.]+)u} [lindex $lines 0] -> width length]} {
            lappend problems "$name has a load line without w and l: [lindex $lines 0]"
            continue
        }
        if {![same_size $width [dict get $design load w]] || ![same_size $length [dict get $design load l]]} {
            lappend problems "$name loads a $width/$length diode, the design's load is [dict get $design load w]/[dict get $design load l]"
        }
    }
    return $problems
}

proc bench_texts {} {
    set benches [dict create]
    foreach path [lsort [glob -nocomplain [file join $::root benches *.sp]]] {
        set text [read_text $path]
        if {[regexp -line {^xload\s} $text]} {
            dict set benches [file tail $path] $text
        }
    }
    return $benches
}

case sizes_bench_loads_follow_m1 {
    set benches [bench_texts]
    expect {[dict size $benches] >= 6} "only [dict size $benches] benches load the cell with a diode"
    set problems [load_problems [read_design [project_file designs/si_memory_cell.tcl]] $benches]
    expect {![llength $problems]} [join $problems \n]
}

case sizes_bench_load_changed {
    set design [read_design [project_file designs/si_memory_cell.tcl]]
    set benches [bench_texts]
    set name [lindex [dict keys $benches] 0]
    dict set benches $name [regsub -line {^(xload\s.*\sw=)[0-9.]+u} [dict get $benches $name] {\15u}]
    set problems [load_problems $design $benches]
    expect {[llength $problems] == 1 && [string match "$name loads a 5/*" [lindex $problems 0]]} \
        "expected one problem with $name, found: [join $problems \n]"
    dict set design load w 2.5
    expect {[llength [load_problems $design [bench_texts]]] == [dict size [bench_texts]] + 1} \
        "a design load apart from M1 is not caught in every bench"
}

case sizes_bench_load_garbled {
    set design [read_design [project_file designs/si_memory_cell.tcl]]
    set problems [load_problems $design [dict create a.sp "xload load load vss vss sg13_lv_nmos wide" b.sp "* no load"]]
    expect {[llength $problems] == 2} "expected two problems, found: [join $problems \n]"
}
