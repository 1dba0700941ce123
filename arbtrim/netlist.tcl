namespace eval arbtrim::netlist {}

# sizes in um as SPICE values
proc arbtrim::netlist::size {value} {
    return "[format %g $value]u"
}

# the swept cells have no trim ports
proc arbtrim::netlist::ports {design form} {
    set ports [dict get $design ports]
    if {$form ne "full"} {
        set ports [lsearch -all -inline -not -regexp $ports {^trim\d+$}]
    }
    return $ports
}

proc arbtrim::netlist::device_line {name device} {
    set line "X$name [join [dict get $device pins]] [dict get $device model]"
    append line " w=[size [dict get $device w]] l=[size [dict get $device l]]"
    if {[dict exists $device ng]} {
        append line " ng=[dict get $device ng]"
    }
    return $line
}

proc arbtrim::netlist::gate_line {name instance} {
    return "X$name [join [dict get $instance pins]] [dict get $instance gate]"
}

proc arbtrim::netlist::mos {name pins model w l {fingers 1}} {
    return "X$name [join $pins] $model w=[size $w] l=[size $l] ng=$fingers"
}

proc arbtrim::netlist::bank_units {bank} {
    set units {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set count [expr {1 << $bit}]
        for {set i 0} {$i < $count} {incr i} {
            set suffix [expr {$count == 1 ? "" : [format %c [expr {97 + $i}]]}]
            lappend units [list $bit $bit$suffix]
        }
    }
    return $units
}

proc arbtrim::netlist::dummy_length {design} {
    if {[dict exists $design bank]} {
        return [dict get $design bank l]
    }
    dict get $design devices [dict get $design storage switch] l
}

# the cell with its fixed dummy and bank, or with one dummy of width {wd} and no bank, driven
# full swing (swept) or through a NOR2 from the bank's rail as a set unit is (rail)
proc arbtrim::netlist::cell {design {form full}} {
    set name [dict get $design name]
    set nmos [dict get $design process nmos]
    set node [dict get $design storage node]
    set length [dummy_length $design]
    set ports [ports $design $form]
    if {$form ne "full"} {
        set name ${name}_$form
    } elseif {![dict exists $design bank]} {
        arbtrim::fail "[dict get $design file]: no key bank, so there is no full cell to write"
    }

    set lines [list "* $name" "" ".subckt $name [join $ports]"]
    dict for {device entry} [dict get $design devices] {
        lappend lines [device_line $device $entry]
    }
    if {[dict exists $design logic]} {
        dict for {instance entry} [dict get $design logic] {
            lappend lines [gate_line $instance $entry]
        }
    }

    switch -- $form {
        swept {
            lappend lines "" "* swept dummy"
            lappend lines "XMD $node dfix $node vss $nmos w={wd} l=[size $length] ng=1"
            lappend lines "XND dfix phi1a vdd vss inverter"
        }
        rail {
            lappend lines "" "* swept dummy on the rail, with its trim input set"
            lappend lines "XMD $node drail $node vss $nmos w={wd} l=[size $length] ng=1"
            lappend lines "XNR drail vss phi1a [dict get $design bank rail] vss nor2"
        }
        full {
            set bank [dict get $design bank]
            set unit [dict get $bank unit_w]
            lappend lines "" "* fixed dummy"
            set fingers [dict get $bank fixed_units]
            lappend lines [mos MD [list $node dfix $node vss] $nmos [expr {$fingers * $unit}] $length $fingers]
            lappend lines "XND dfix phi1a vdd vss inverter"
            lappend lines "" "* trim bank"
            for {set bit 0} {$bit < 4} {incr bit} {
                lappend lines "XIT$bit trimb$bit trim$bit vdd vss inverter"
            }
            foreach entry [bank_units $bank] {
                lassign $entry bit label
                lappend lines [mos MB$label [list $node dg$label $node vss] $nmos $unit $length]
            }
            # the static bit drives the pmos at the rail, so that the phi1a edge
            # couples into the output node only and not into the rail
            foreach entry [bank_units $bank] {
                lassign $entry bit label
                lappend lines "XNB$label dg$label trimb$bit phi1a [dict get $bank rail] vss nor2"
            }
        }
        default {
            error "no netlist form $form"
        }
    }
    lappend lines ".ends" ""
    lappend lines {*}[gates $design]
    return [join $lines \n]
}

proc arbtrim::netlist::gates {design} {
    set nmos [dict get $design process nmos]
    set pmos [dict get $design process pmos]
    set lines {}
    dict with design gates {
        set n [dict get $inverter nmos]
        set p [dict get $inverter pmos]
        lappend lines ".subckt inverter y a vdd vss"
        lappend lines [mos MN {y a vss vss} $nmos [dict get $n w] [dict get $n l]]
        lappend lines [mos MP {y a vdd vdd} $pmos [dict get $p w] [dict get $p l]]
        lappend lines ".ends" ""
        if {![info exists nor2]} {
            return $lines
        }
        set n [dict get $nor2 nmos]
        set p [dict get $nor2 pmos]
        lappend lines ".subckt nor2 y a b vdd vss"
        lappend lines [mos MNA {y a vss vss} $nmos [dict get $n w] [dict get $n l]]
        lappend lines [mos MNB {y b vss vss} $nmos [dict get $n w] [dict get $n l]]
        lappend lines [mos MPA {p a vdd vdd} $pmos [dict get $p w] [dict get $p l]]
        lappend lines [mos MPB {y b p vdd} $pmos [dict get $p w] [dict get $p l]]
        lappend lines ".ends" ""
    }
    return $lines
}
