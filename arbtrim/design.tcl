namespace eval arbtrim::design {
    variable schema {
        name word
        process {kit word nmos word pmos word vdd positive}
        ports words
        bias {reference_ua positive input_ua positive track_v positive}
        load {w positive l positive current_ua positive}
        clock {period_ns positive edge_ns positive phi1 pair phi1a pair phi2 pair read_ns pair}
        corners {each {models word capacitor word temp number vdd positive}}
        sweep {corner word from positive to positive step positive}
        storage {node word switch word}
        devices {each {model word w positive l positive ng? count pins words}}
        logic? {each {gate word pins words}}
        gates {each {nmos {w positive l positive} pmos {w positive l positive}}}
        bank? {unit_w positive l positive fixed_units count rail word order counts}
    }

    # gate subcircuits that the netlist writer knows, with their pins
    variable gate_pins {inverter {y a vdd vss} nor2 {y a b vdd vss}}
    variable most_widths 200
}

proc arbtrim::design::read {path} {
    if {![file isfile $path]} {
        arbtrim::fail "$path: no such design file"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set values [evaluate $path $text]
    variable schema
    check $path $schema $values {}
    check_meaning $path $values
    dict set values file $path
    return $values
}

# the file is a list of key and value commands, run in a safe interpreter
# that knows no other command, so a value cannot run code
proc arbtrim::design::evaluate {path text} {
    variable schema
    set interpreter [interp create -safe]
    foreach command [$interpreter eval {info commands}] {
        $interpreter hide $command
    }
    foreach key [dict keys $schema] {
        set key [string trimright $key ?]
        $interpreter alias $key arbtrim::design::record $key
    }
    variable recorded [dict create]
    set code [catch {$interpreter eval $text} message]
    interp delete $interpreter
    if {$code} {
        if {[regexp {^invalid command name "(.*)"$} $message -> key]} {
            arbtrim::fail "$path: unknown key $key"
        }
        arbtrim::fail "$path: $message"
    }
    set values $recorded
    unset recorded
    return $values
}

proc arbtrim::design::record {key args} {
    variable recorded
    if {[llength $args] != 1} {
        return -code error "key $key takes one value, found [llength $args]"
    }
    if {[dict exists $recorded $key]} {
        return -code error "key $key is given twice"
    }
    dict set recorded $key [lindex $args 0]
    return
}

proc arbtrim::design::check {path spec value where} {
    if {[llength $spec] == 1} {
        check_value $path $spec $value $where
        return
    }
    if {[lindex $spec 0] eq "each" && [llength $spec] == 2} {
        if {[catch {dict size $value} size] || $size == 0} {
            arbtrim::fail "$path: key $where: expected one or more named entries"
        }
        dict for {name entry} $value {
            check $path [lindex $spec 1] $entry [join_key $where $name]
        }
        return
    }
    if {[catch {dict size $value}]} {
        arbtrim::fail "$path: key $where: expected keys and values, got '$value'"
    }
    set known {}
    dict for {key inner} $spec {
        set optional [expr {[string index $key end] eq "?"}]
        set key [string trimright $key ?]
        lappend known $key
        if {![dict exists $value $key]} {
            if {!$optional} {
                arbtrim::fail "$path: missing key [join_key $where $key]"
            }
            continue
        }
        check $path $inner [dict get $value $key] [join_key $where $key]
    }
    foreach key [dict keys $value] {
        if {$key ni $known} {
            arbtrim::fail "$path: unknown key [join_key $where $key]"
        }
    }
}

proc arbtrim::design::join_key {where key} {
    if {$where eq ""} {
        return $key
    }
    return $where.$key
}

proc arbtrim::design::check_value {path kind value where} {
    switch -- $kind {
        word {
            set good [regexp {^[A-Za-z0-9_.+-]+$} $value]
            set wanted "a name"
        }
        number {
            set good [arbtrim::is_number $value]
            set wanted "a number"
        }
        positive {
            set good [expr {[arbtrim::is_number $value] && $value > 0}]
            set wanted "a positive number"
        }
        count {
            set good [expr {[string is entier -strict $value] && $value >= 0}]
            set wanted "a whole number"
        }
        words {
            set good [expr {![catch {llength $value} length] && $length > 0}]
            if {$good} {
                foreach word $value {
                    if {![regexp {^[A-Za-z0-9_.+-]+$} $word]} {
                        set good 0
                    }
                }
            }
            set wanted "a list of names"
        }
        counts {
            set good [expr {![catch {llength $value} length] && $length > 0}]
            if {$good} {
                foreach item $value {
                    if {![string is entier -strict $item] || $item < 0} {
                        set good 0
                    }
                }
            }
            set wanted "a list of whole numbers"
        }
        pair {
            set good [expr {![catch {llength $value} length] && $length == 2}]
            if {$good} {
                foreach item $value {
                    if {![arbtrim::is_number $item]} {
                        set good 0
                    }
                }
            }
            set wanted "two numbers"
        }
        default {
            error "no value kind $kind"
        }
    }
    if {!$good} {
        arbtrim::fail "$path: key $where: expected $kind ($wanted), got '$value'"
    }
}

# kit, names and timing
proc arbtrim::design::check_meaning {path values} {
    set kit [dict get $values process kit]
    set root [arbtrim::pdk_root]
    set models [file join $root $kit libs.tech ngspice models]
    if {![file isfile [file join $root $kit libs.tech ngspice .spiceinit]] || ![file isdirectory $models]} {
        arbtrim::fail "$path: key process.kit: no kit '$kit' under $root"
    }
    set subcircuits [kit_subcircuits $models]
    foreach key {nmos pmos} {
        set model [dict get $values process $key]
        if {$model ni $subcircuits} {
            arbtrim::fail "$path: key process.$key: the kit $kit has no device $model"
        }
    }
    dict for {name device} [dict get $values devices] {
        if {[dict get $device model] ni $subcircuits} {
            arbtrim::fail "$path: key devices.$name.model: the kit $kit has no device [dict get $device model]"
        }
    }
    set sections(models) [lib_sections [file join $models cornerMOSlv.lib]]
    set sections(capacitor) [lib_sections [file join $models cornerCAP.lib]]
    dict for {corner entry} [dict get $values corners] {
        # a corner names its run folder, and the run is written beside it as CORNER.new
        if {![regexp {^[A-Za-z0-9_-]+$} $corner]} {
            arbtrim::fail "$path: key corners.$corner: a corner name takes only letters, digits, underscores and hyphens, since it names a run folder"
        }
        foreach key {models capacitor} {
            if {[string tolower [dict get $entry $key]] ni $sections($key)} {
                arbtrim::fail "$path: key corners.$corner.$key: the kit $kit has no section [dict get $entry $key]"
            }
        }
    }

    # clock
    set period [dict get $values clock period_ns]
    set edge [dict get $values clock edge_ns]
    foreach phase {phi1 phi1a phi2} {
        lassign [dict get $values clock $phase] rise fall
        if {$rise < $edge || $fall <= $rise + $edge || $fall > $period - $edge} {
            arbtrim::fail "$path: key clock.$phase: the phase must rise and fall inside one period, edges included"
        }
    }
    lassign [dict get $values clock read_ns] from to
    lassign [dict get $values clock phi2] rise fall
    if {$from < $rise + $edge || $to > $fall - $edge || $to <= $from} {
        arbtrim::fail "$path: key clock.read_ns: the read window must lie inside phi2"
    }

    # sweep
    set sweep [dict get $values sweep]
    if {![dict exists $values corners [dict get $sweep corner]]} {
        arbtrim::fail "$path: key sweep.corner: no corner [dict get $sweep corner] in corners"
    }
    if {[dict get $sweep to] <= [dict get $sweep from]} {
        arbtrim::fail "$path: key sweep.to: must lie above sweep.from"
    }
    variable most_widths
    set count [width_count $sweep]
    if {$count < 3 || $count > $most_widths} {
        arbtrim::fail "$path: key sweep.step: gives $count widths, not 3 to $most_widths"
    }
    if {[dict exists $values bank] && [dict get $sweep from] < [dict get $values bank unit_w]} {
        arbtrim::fail "$path: key sweep.from: narrower than the unit the layout draws"
    }

    # storage node and switch
    set node [dict get $values storage node]
    set switch [dict get $values storage switch]
    if {![dict exists $values devices $switch]} {
        arbtrim::fail "$path: key storage.switch: no device $switch"
    }
    set device [dict get $values devices $switch]
    if {[dict get $device model] ne [dict get $values process nmos]} {
        arbtrim::fail "$path: key storage.switch: $switch must be an [dict get $values process nmos]"
    }
    set pins [dict get $device pins]
    if {[llength $pins] != 4 || [lindex $pins 2] ne $node || [lindex $pins 1] ne "phi1a"} {
        arbtrim::fail "$path: key storage.switch: $switch must have its source on $node and its gate on phi1a"
    }

    # devices and logic
    dict for {name device} [dict get $values devices] {
        set want [expr {[dict get $device model] in [list [dict get $values process nmos] [dict get $values process pmos]] ? 4 : 2}]
        if {[llength [dict get $device pins]] != $want} {
            arbtrim::fail "$path: key devices.$name.pins: [dict get $device model] takes $want pins"
        }
    }
    variable gate_pins
    dict for {name gate} [dict get $values gates] {
        if {![dict exists $gate_pins $name]} {
            arbtrim::fail "$path: key gates.$name: no gate $name, only [join [dict keys $gate_pins] { and }]"
        }
    }
    if {[dict exists $values logic]} {
        dict for {name instance} [dict get $values logic] {
            set gate [dict get $instance gate]
            if {![dict exists $values gates $gate]} {
                arbtrim::fail "$path: key logic.$name.gate: no gate $gate in gates"
            }
            if {[llength [dict get $instance pins]] != [llength [dict get $gate_pins $gate]]} {
                arbtrim::fail "$path: key logic.$name.pins: $gate takes [llength [dict get $gate_pins $gate]] pins"
            }
        }
    }
    if {![dict exists $values gates inverter]} {
        arbtrim::fail "$path: missing key gates.inverter"
    }
    foreach port {vdd vss iin iout phi1 phi1a phi2 ibias} {
        if {$port ni [dict get $values ports]} {
            arbtrim::fail "$path: key ports: no port $port"
        }
    }

    # bank, which a cell with one dummy and no trim leaves out
    set trims [lsearch -all -inline -regexp [dict get $values ports] {^trim\d+$}]
    if {![dict exists $values bank]} {
        if {[llength $trims]} {
            arbtrim::fail "$path: key ports: trim ports [join $trims {, }] but no key bank"
        }
        return
    }
    if {![dict exists $values gates nor2]} {
        arbtrim::fail "$path: missing key gates.nor2"
    }
    foreach bit [dict get $values bank order] {
        if {$bit > 3} {
            arbtrim::fail "$path: key bank.order: bit $bit, the bank has bits 0 to 3"
        }
    }
    foreach port {trim0 trim1 trim2 trim3} {
        if {$port ni [dict get $values ports]} {
            arbtrim::fail "$path: key ports: no port $port"
        }
    }
    set rail [dict get $values bank rail]
    if {$rail ni [dict get $values ports] && $rail ni [nets $values]} {
        arbtrim::fail "$path: key bank.rail: no port or device pin $rail"
    }
}

proc arbtrim::design::nets {values} {
    set nets {}
    dict for {name device} [dict get $values devices] {
        lappend nets {*}[dict get $device pins]
    }
    if {[dict exists $values logic]} {
        dict for {name instance} [dict get $values logic] {
            lappend nets {*}[dict get $instance pins]
        }
    }
    lsort -unique $nets
}

proc arbtrim::design::width_count {sweep} {
    dict with sweep {
        expr {int(floor(($to - $from) / $step + 1e-6)) + 1}
    }
}

# widths in um, rounded so that the deck reads them back exactly
proc arbtrim::design::widths {values} {
    set sweep [dict get $values sweep]
    set widths {}
    for {set i 0} {$i < [width_count $sweep]} {incr i} {
        lappend widths [format %.4f [expr {[dict get $sweep from] + $i * [dict get $sweep step]}]]
    }
    return $widths
}

proc arbtrim::design::kit_subcircuits {folder} {
    set names {}
    foreach file [glob -nocomplain -directory $folder *.lib] {
        set handle [open $file]
        set text [::read $handle]
        close $handle
        foreach {match name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
            lappend names $name
        }
    }
    return $names
}

proc arbtrim::design::lib_sections {file} {
    if {![file isfile $file]} {
        return {}
    }
    set handle [open $file]
    set text [::read $handle]
    close $handle
    set names {}
    foreach {match name} [regexp -all -inline -line -nocase {^\s*\.lib\s+(\S+)\s*$} $text] {
        lappend names [string tolower $name]
    }
    return $names
}
