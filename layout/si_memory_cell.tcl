source layout/draw.tcl

set handle [open designs/si_memory_cell.tcl]
set design [read $handle]
close $handle
set devices [dict get $design devices]
set gate_sizes [dict get $design gates]
set bank [dict get $design bank]

proc size {name key} {
    return [dict get $::devices $name $key]
}

# width of one finger
proc finger {name} {
    set fingers [expr {[dict exists $::devices $name ng] ? [size $name ng] : 1}]
    return [expr {[size $name w] / double($fingers)}]
}

proc fingers {name} {
    return [size $name ng]
}

# devices drawn on one diffusion must have equal finger widths
proc same_width {args} {
    foreach name [lrange $args 1 end] {
        if {abs([finger $name] - [finger [lindex $args 0]]) > 0.001} {
            error "$name and [lindex $args 0] share a diffusion here and need equal widths"
        }
    }
}

# metal1 landing points of each net, filled in by the blocks
set pins [dict create]
proc pin {net x y {layer m1}} {
    dict lappend ::pins $net [list $x $y $layer]
}

proc pins {net} {
    return [dict get $::pins $net]
}

drc off
load si_memory_cell
box values 0 0 0 0

# floorplan
set left_x 0.40
set bank_x 3.00
set bus_pitch 0.41

# bank strip and its drivers

set unit_w [dict get $bank unit_w]
set unit_l [dict get $bank l]
set fixed [dict get $bank fixed_units]
set kinds {}
set sides {}
for {set i 0} {$i < $fixed / 2} {incr i} {
    lappend kinds fixed
    lappend sides bottom
}
set side top
foreach bit [dict get $bank order] {
    lappend kinds $bit
    lappend sides $side
    set side [expr {$side eq "top" ? "bottom" : "top"}]
}
for {set i [expr {$fixed / 2}]} {$i < $fixed} {incr i} {
    lappend kinds fixed
    lappend sides bottom
}

set top_units {}
set bottom_units {}
foreach kind $kinds side $sides index [lsearch -all $kinds *] {
    if {$kind eq "fixed"} continue
    if {$side eq "top"} {lappend top_units $index} else {lappend bottom_units $index}
}

# the unit drivers sit in wells on vrail, the other gates in wells on vdd
set bottom_types {}
foreach index $bottom_units {lappend bottom_types nor2}
lappend bottom_types inverter inverter inverter inverter inverter
set top_types {}
foreach index $top_units {lappend top_types nor2}
lappend top_types nor2 inverter inverter inverter
set bottom_count [llength $bottom_units]
set top_count [llength $top_units]

set row_wn [expr {max([dict get $gate_sizes nor2 nmos w], [dict get $gate_sizes inverter nmos w])}]
set pin_offset [expr {[dict get [draw::row_levels 0 $row_wn 1] pin]}]
set bottom_row_y [expr {0.35 + 4 * $bus_pitch + 0.45 - $pin_offset}]
# the bottom drivers start one inverter in, where the fixed dummy's driver
# stood, so that they stay under their units
set inverter_pitch [expr {2 * 0.34 + [dict get $gate_sizes inverter nmos l] + 0.21}]
set bottom_row [draw::gate_row [expr {$bank_x + $inverter_pitch}] $bottom_row_y $bottom_types $gate_sizes $bottom_count]
set bottom_gates [dict get $bottom_row gates]
set bottom_levels [dict get $bottom_row levels]
set bottom_pin [dict get $bottom_levels pin]

# jog levels of the river routes on each side of the strip
set strip_levels [expr {(max([llength $top_units], [llength $bottom_units]) + 1) / 2}]
set strip_y [expr {$bottom_pin + 0.60 + 0.41 * ($strip_levels - 1) + 0.60 + 0.465}]
set strip_y [expr {max($strip_y, [dict get $bottom_levels well1] + 0.31 + 0.15, \
    [dict get $bottom_levels tap1] + 1.25)}]

set top_row_y [expr {$strip_y + 0.465 + 0.60 + 0.41 * ($strip_levels - 1) + 0.60 - $pin_offset}]
set top_row [draw::gate_row $bank_x $top_row_y $top_types $gate_sizes $top_count]
set top_gates [dict get $top_row gates]
set top_levels [dict get $top_row levels]
set top_pin [dict get $top_levels pin]
set top_drivers [lrange $top_gates 0 [expr {$top_count - 1}]]
set bottom_drivers [lrange $bottom_gates 0 [expr {$bottom_count - 1}]]
set dfix_gate [lindex $bottom_gates $bottom_count]

# centre the top units under their drivers
set pitch [expr {$unit_l + 0.44}]
set first_gate [expr {0.30 + 0.07 + $unit_l / 2.0}]
set unit_mean 0.0
set driver_mean 0.0
foreach index $top_units gate $top_drivers {
    set unit_mean [expr {$unit_mean + $index / double([llength $top_units])}]
    set driver_mean [expr {$driver_mean + [lindex [dict get $gate y] 0] / double([llength $top_units])}]
}
set strip_x [expr {round(($driver_mean - $first_gate - $unit_mean * $pitch) * 200) / 200.0}]
set strip [draw::strip $strip_x $strip_y $unit_w $unit_l $sides]
set strip_pads [dict get $strip pads]

# fixed dummy pads, each dropped to metal2 below the strip
set dfix_y [expr {$strip_y - 0.92}]
set fixed_pads {}
foreach kind $kinds pad $strip_pads {
    if {$kind eq "fixed"} {lappend fixed_pads $pad}
}
foreach pad $fixed_pads {
    lassign $pad x y
    draw::vwire m1 $x $y $dfix_y 0.26
}

# river routes from a row of driver outputs to the strip gate pads; a net
# that moves sideways jogs at its own level, nearer the drivers the further
# it lies towards the side it moves to, so that no two cross
proc river {sources targets y_from y_to direction} {
    set right {}
    set left {}
    foreach s $sources t $targets index [lsearch -all $sources *] {
        if {abs($t - $s) < 0.005} continue
        if {$t > $s} {lappend right $index} else {lappend left $index}
    }
    set levels [dict create]
    set level 0
    foreach index [lreverse $right] {dict set levels $index $level; incr level}
    set level 0
    foreach index $left {dict set levels $index $level; incr level}
    foreach s $sources t $targets index [lsearch -all $sources *] {
        if {[dict exists $levels $index]} {
            set jog [expr {$y_from + $direction * (0.60 + 0.41 * [dict get $levels $index])}]
            draw::path m2 [list $s $y_from $s $jog $t $jog $t $y_to]
        } else {
            draw::vwire m2 $s $y_from $y_to
        }
        draw::via 1 $s $y_from v
        draw::via 1 $t $y_to v
    }
    return [expr {max([llength $right], [llength $left])}]
}

# unit drivers to unit gates
foreach units [list $top_units $bottom_units] drivers [list $top_drivers $bottom_drivers] \
        from [list $top_pin $bottom_pin] direction {-1 1} {
    set sources {}
    set targets {}
    foreach index $units gate $drivers {
        lappend sources [lindex [dict get $gate y] 0]
        lappend targets [lindex $strip_pads $index 0]
    }
    set to [lindex $strip_pads [lindex $units 0] 1]
    if {[river $sources $targets $from $to $direction] > $strip_levels} {
        error "the bank order needs more jog levels than the strip leaves room for"
    }
}

# fixed dummy driver; dfix runs on metal3 over the bottom row and rises
# beside the strip end, because a wire along the strip couples onto g
set dfix_x [lindex [dict get $dfix_gate y] 0]
set dfix_track [expr {($bottom_pin + [dict get $bottom_levels tap0]) / 2.0}]
draw::via 1 $dfix_x $bottom_pin v
draw::vwire m2 $dfix_x $bottom_pin $dfix_track
draw::via 2 $dfix_x $dfix_track vh
set strip_middle [expr {([dict get $strip x0] + [dict get $strip x1]) / 2.0}]
set dfix_ends [list $dfix_x]
foreach pad $fixed_pads {
    set x [lindex $pad 0]
    if {$x > $strip_middle} {
        set riser [expr {[dict get $strip x1] + 0.29}]
    } else {
        set riser [expr {[dict get $strip x0] - 0.29}]
    }
    lappend dfix_ends $riser
    draw::via 2 $riser $dfix_track vh
    draw::vwire m2 $riser $dfix_track $dfix_y
    draw::hwire m2 $dfix_y $riser $x
    draw::via 1 $x $dfix_y h
}
draw::hwire m3 $dfix_track [tcl::mathfunc::min {*}$dfix_ends] [tcl::mathfunc::max {*}$dfix_ends]

# bit buses: phi1a then trimb0 to trimb3, under the bottom row and over the top row
set bottom_bus {}
set top_bus {}
for {set i 0} {$i < 5} {incr i} {
    lappend bottom_bus [expr {$bottom_pin - 0.45 - $bus_pitch * $i}]
    lappend top_bus [expr {$top_pin + 0.45 + $bus_pitch * $i}]
}
proc bus_stub {x y_pin y_bus} {
    draw::via 1 $x $y_pin v
    draw::vwire m2 $x $y_pin $y_bus
    draw::via 2 $x $y_bus vh
}
# input a of a unit driver takes the trim bit, b takes phi1a
foreach index $bottom_units gate $bottom_drivers {
    set bit [lindex $kinds $index]
    bus_stub [lindex [dict get $gate a] 0] $bottom_pin [lindex $bottom_bus [expr {$bit + 1}]]
    bus_stub [lindex [dict get $gate b] 0] $bottom_pin [lindex $bottom_bus 0]
}
bus_stub [lindex [dict get $dfix_gate a] 0] $bottom_pin [lindex $bottom_bus 0]
foreach index $top_units gate $top_drivers {
    set bit [lindex $kinds $index]
    bus_stub [lindex [dict get $gate a] 0] $top_pin [lindex $top_bus [expr {$bit + 1}]]
    bus_stub [lindex [dict get $gate b] 0] $top_pin [lindex $top_bus 0]
}

# trim inverters drive the buses; their inputs go down to the cell edge
set trim_gates [lrange $bottom_gates end-3 end]
for {set bit 0} {$bit < 4} {incr bit} {
    set gate [lindex $trim_gates $bit]
    bus_stub [lindex [dict get $gate y] 0] $bottom_pin [lindex $bottom_bus [expr {$bit + 1}]]
    set x [lindex [dict get $gate a] 0]
    draw::via 1 $x $bottom_pin v
    draw::vwire m2 $x $bottom_pin 0.10
    pin trim$bit $x 0.10
}

# links between the two sets of buses at the left edge
for {set i 0} {$i < 5} {incr i} {
    set x [expr {$left_x + 0.50 + $bus_pitch * $i}]
    draw::vwire m2 $x [lindex $bottom_bus $i] [lindex $top_bus $i]
    draw::via 2 $x [lindex $bottom_bus $i] vh
    draw::via 2 $x [lindex $top_bus $i] vh
    draw::hwire m3 [lindex $bottom_bus $i] $x [dict get $bottom_row x1]
}
set phi1a_edge [list [expr {$left_x + 0.50}] [lindex $top_bus 0]]

# gates of the switch logic at the right end of the top row
lassign [lrange $top_gates end-3 end] keep_nor keep_inverter phi1_inverter phi2_inverter
foreach {net gate key} [list phi1 $keep_nor a phi2 $keep_nor b keep $keep_nor y \
        keep $keep_inverter a keepb $keep_inverter y phi1 $phi1_inverter a \
        phi1b $phi1_inverter y phi2 $phi2_inverter a phi2b $phi2_inverter y] {
    lassign [dict get $gate $key] x y
    pin $net $x $y
}

set bank_top [expr {[lindex $top_bus end] + 0.40}]
set bank_right [expr {max([dict get $bottom_row x1], [dict get $top_row x1]) + 0.31}]

# the gap between the bank block and the analog devices holds the vss
# riser and the stack down from the capacitor's top plate
set analog_x [expr {$bank_right + 3.10}]

# memory transistor, cascodes and dead-time capacitor on one substrate tie
set device_y 0.98
set ck [draw::mos n $analog_x $device_y [finger CK] [size CK l] [fingers CK] -top all -strap 1]
set m2 [draw::mos n [expr {[dict get $ck x1] + 0.40}] $device_y [finger M2] [size M2 l] [fingers M2]]
# the drain of M1 is contacted only about the n1 bridge, since a full
# contact column fringes onto the gate beside it
set m1 [draw::mos n [expr {[dict get $m2 x1] + 0.35}] $device_y [finger M1] [size M1 l] [fingers M1] \
    -span {0 0.84}]
set ma [draw::mos n [expr {[dict get $m1 x1] + 0.35}] $device_y [finger MA] [size MA l] [fingers MA]]
set analog_right [expr {[dict get $ma x1] + 0.10}]
draw::tie p $analog_x 0.35 $analog_right 0.65
draw::rect m1 $analog_x 0.35 $analog_right 0.65

proc to_rail {device regions rail} {
    foreach index $regions {
        set x [lindex [dict get $device sd] $index]
        draw::rect m1 [expr {$x - 0.13}] $rail [expr {$x + 0.13}] [expr {[dict get $device y0] + 0.10}]
    }
}
to_rail $ck {0 1} 0.65

# metal1 on vss over the whole gate of CK screens vmid from g above it
draw::rect m1 [expr {[lindex [dict get $ck sd] 0] - 0.13}] 0.65 [expr {[lindex [dict get $ck sd] 1] + 0.13}] \
    [expr {[dict get $ck top] - 0.08 - 0.25}]
to_rail $m1 {1} 0.65
to_rail $ma {0} 0.65

# n1 between the cascode source and the memory drain
set bridge_y [expr {$device_y + [finger M1] / 2.0}]
draw::hwire m1 $bridge_y [lindex [dict get $m2 sd] 1] [lindex [dict get $m1 sd] 0] 0.30

proc pad_pin {net device index {side top}} {
    set x [lindex [dict get $device g] $index]
    if {$side eq "top"} {
        pin $net $x [expr {[dict get $device top] + 0.09}]
    } else {
        pin $net $x [expr {[dict get $device bottom] - 0.09}]
    }
}
proc column_pin {net device index where} {
    set x [lindex [dict get $device sd] $index]
    if {$where eq "top"} {
        pin $net $x [expr {[dict get $device y1] - 0.22}]
    } else {
        pin $net $x [expr {[dict get $device y0] + 0.22}]
    }
}
pad_pin vmid $ck 0
column_pin d $m2 0 top

# the landing on the cascode gate sits right of the gate, and n1 rises from
# the bridge, so that a short M2 leaves room for the d riser beside it
set vcn_x [expr {[lindex [dict get $m2 g] 0] + 0.12}]
set vcn_pad [dict get $m2 top]
draw::rect m1 [expr {[lindex [dict get $m2 g] 0] - 0.13}] [expr {$vcn_pad - 0.08}] \
    [expr {$vcn_x + 0.145}] [expr {$vcn_pad + 0.27}]
pin vcn $vcn_x [expr {$vcn_pad + 0.09}]
pin n1 [lindex [dict get $m1 sd] 0] $bridge_y
pad_pin g $m1 0
pad_pin n1 $ma 0
column_pin vcn $ma 1 top

# bias, keeper and switches: a row of small nmos under a row of small pmos

set band_y [expr {max($bank_top, [dict get $ck top] + 0.60)}]
set small_y [expr {$band_y + 0.90}]
set band_x $bank_x

same_width MB2 MB3
same_width S1 SKN
same_width SIN SON
same_width SIP SOP
set mb2 [draw::mos n $band_x $small_y [finger MB2] [list [size MB2 l] [size MB3 l]] 2 -strap 1]
set mk [draw::mos n [expr {[dict get $mb2 x1] + 0.40}] $small_y [finger MK] [size MK l] 1]
set mrs [draw::mos n [expr {[dict get $mk x1] + 0.60}] $small_y [finger MRS] [size MRS l] [fingers MRS]]
set s1 [draw::mos n [expr {max([dict get $mrs x1] + 0.90, $analog_x + 6.0)}] $small_y [finger S1] \
    [list [size S1 l] [size SKN l]] 2 -top none -bottom none]
set sin [draw::mos n [expr {[dict get $s1 x1] + 2.20}] $small_y [finger SIN] \
    [list [size SIN l] [size SON l]] 2 -top none -bottom none]
set nmos_top [expr {$small_y + max([finger SIN], [finger S1], [finger MK], [finger MB2])}]
set band_right [expr {[dict get $sin x1] + 0.60}]
draw::tie p $band_x $band_y $band_right [expr {$band_y + 0.30}]
draw::rect m1 $band_x $band_y $band_right [expr {$band_y + 0.30}]
to_rail $mb2 {1} [expr {$band_y + 0.30}]
to_rail $mk {1} [expr {$band_y + 0.30}]
to_rail $mrs {1} [expr {$band_y + 0.30}]

# diode connections
proc diode {device index side} {
    set x [lindex [dict get $device sd] $index]
    set gx [lindex [dict get $device g] [expr {$index == 0 ? 0 : $index - 1}]]
    if {$side eq "top"} {
        set y1 [expr {[dict get $device y1] - 0.30}]
        set y2 [expr {[dict get $device top] + 0.08}]
    } else {
        set y1 [expr {[dict get $device y0] + 0.30}]
        set y2 [expr {[dict get $device bottom] - 0.08}]
    }
    draw::rect m1 [expr {$x - 0.13}] $y1 $gx $y2
}
diode $mb2 0 top
diode $mk 0 top

set pmos_y [expr {$nmos_top + 0.75}]
set sip [draw::mos p [dict get $sin x0] $pmos_y [finger SIP] [list [size SIP l] [size SOP l]] 2 \
    -top none -bottom none]
set skp [draw::mos p [expr {[lindex [dict get $s1 sd] 1] - 0.15}] $pmos_y [finger SKP] [size SKP l] 1 \
    -top none -bottom none]
set mb4 [draw::mos p [dict get $mb2 x0] $pmos_y [finger MB4] [size MB4 l] 1]
diode $mb4 0 top

# the rail diode stands right of the vdd riser of the bank rows, its gates
# strapped below so that its sources rise to the rail above
set vdd_riser [expr {$bank_right + 0.75}]
set mrd [draw::mos p [expr {$vdd_riser + 0.60}] $pmos_y [finger MRD] [size MRD l] [fingers MRD] \
    -top none -bottom all -strap 1]
for {set index 0} {$index < [llength [dict get $mrd sd]]} {incr index 2} {
    diode $mrd $index bottom
}
set pmos_top [expr {$pmos_y + max([finger SIP], [finger SKP], [finger MB4], [finger MRD])}]

# the switch pairs share their columns through the well edge
foreach index {0 1 2} {
    set x [lindex [dict get $sin sd] $index]
    draw::rect m1 [expr {$x - 0.13}] [expr {[dict get $sin y1] - 0.10}] [expr {$x + 0.13}] [expr {$pmos_y + 0.10}]
}
foreach index {1 2} {
    set x [lindex [dict get $s1 sd] $index]
    draw::rect m1 [expr {$x - 0.13}] [expr {[dict get $s1 y1] - 0.10}] [expr {$x + 0.13}] [expr {$pmos_y + 0.10}]
}

# switch gates: a contact beyond each end of a two finger pair, joined to
# its finger by a poly bar, so that the columns keep the metal above them
proc side_gate {net device index side {reach 0.30}} {
    set gx [lindex [dict get $device g] $index]
    if {$side eq "bottom"} {
        set edge [dict get $device y0]
        set sign -1
    } else {
        set edge [dict get $device y1]
        set sign 1
    }
    set outward [expr {$index == 0 && $reach > 0 ? -1 : 1}]
    set end [expr {$outward < 0 ? [dict get $device x0] : [dict get $device x1]}]
    set px [expr {$end + $outward * abs($reach)}]
    set y0 [expr {$edge + $sign * 0.07}]
    set y1 [expr {$edge + $sign * 0.37}]
    draw::rect poly [expr {$gx - 0.065}] $edge [expr {$gx + 0.065}] $y1
    draw::rect poly $gx $y0 [expr {$px + $outward * 0.15}] $y1
    set cy [expr {($y0 + $y1) / 2.0}]
    draw::rect pc [expr {$px - 0.08}] [expr {$cy - 0.08}] [expr {$px + 0.08}] [expr {$cy + 0.08}]
    draw::rect m1 [expr {$px - 0.13}] [expr {$cy - 0.175}] [expr {$px + 0.13}] [expr {$cy + 0.175}]
    pin $net $px $cy
}
side_gate phi1a $s1 0 bottom 0.60
side_gate keep $s1 1 bottom
side_gate phi1 $sin 0 bottom
side_gate phi2 $sin 1 bottom
side_gate keepb $skp 0 bottom -0.75
side_gate phi1b $sip 0 bottom 0.75
side_gate phi2b $sip 1 bottom -0.75

set link_y [expr {($nmos_top + $pmos_y) / 2.0}]
foreach net {iin d iout} index {0 1 2} {
    pin $net [lindex [dict get $sin sd] $index] $link_y
}
pin d [lindex [dict get $s1 sd] 1] $link_y
pin vmid [lindex [dict get $s1 sd] 2] $link_y
column_pin g $s1 0 bottom
pad_pin vbn $mb2 0
pad_pin vbn $mrs 0
column_pin vcp $mb2 2 top
column_pin vcp $mb4 0 bottom
pin vmid [expr {[lindex [dict get $mk g] 0] + 0.30}] [expr {[dict get $mk top] + 0.09}]

# shift moves the riser clear of a gate contact row beside the column
proc to_top_rail {device regions rail {shift 0}} {
    foreach index $regions {
        set x [expr {[lindex [dict get $device sd] $index] + $shift}]
        draw::rect m1 [expr {$x - 0.13}] [expr {[dict get $device y1] - 0.10}] [expr {$x + 0.13}] $rail
    }
}

# current source, mirror and bias legs, top aligned under one ibias strap;
# the vcp decoupling device sits under the two short legs

set rail_y [expr {$pmos_top + 0.70}]
to_top_rail $mb4 {1} $rail_y 0.10
set mrd_sources {}
for {set index 1} {$index < [llength [dict get $mrd sd]]} {incr index 2} {lappend mrd_sources $index}
to_top_rail $mrd $mrd_sources $rail_y
set column_top [expr {$rail_y + 0.30 + 0.33 + max([finger MR], [finger M3], [finger MAP], \
    [finger MB1] + 1.00 + [finger CP], [finger MKP] + 1.00 + [finger CP])}]
proc top_aligned {name x {nf 1} {l {}}} {
    if {$l eq ""} {set l [size $name l]}
    return [draw::mos p $x [expr {$::column_top - [finger $name]}] [finger $name] $l $nf -strap 1]
}
set mr [top_aligned MR $left_x]
set m3 [top_aligned M3 [expr {[dict get $mr x1] + 0.40}] [fingers M3]]
set map [top_aligned MAP [expr {[dict get $m3 x1] + 0.40}]]
set mb1 [top_aligned MB1 [expr {[dict get $map x1] + 0.40}]]
set mkp [top_aligned MKP [expr {[dict get $mb1 x1] + 0.40}]]
set cp [draw::mos p [dict get $mb1 x0] [expr {$rail_y + 0.30 + 0.33}] [finger CP] [size CP l] 1 -strap 1]
set strap_y [dict get $mr top]
draw::hwire m1 $strap_y [lindex [dict get $mr g] 0] [lindex [dict get $mkp g] end] 0.16
diode $mr 0 top

foreach device [list $mb1 $mkp] {
    set x [lindex [dict get $device sd] 1]
    draw::via 1 $x [expr {[dict get $device y0] + 0.22}] v
    draw::vwire m2 $x [expr {[dict get $device y0] + 0.22}] [expr {$rail_y + 0.15}]
    draw::via 1 $x [expr {$rail_y + 0.15}] h
}
set m3_regions [llength [dict get $m3 sd]]
for {set i 0} {$i < $m3_regions} {incr i} {
    if {$i % 2} {
        column_pin n3 $m3 $i bottom
    } else {
        to_rail $m3 [list $i] $rail_y
    }
}
to_rail $cp {0 1} $rail_y
to_rail $mr {1} $rail_y
to_rail $map {1} $rail_y
column_pin vcn $map 0 bottom
column_pin vbn $mb1 0 bottom
column_pin vmid $mkp 0 bottom
pin vcp [expr {[lindex [dict get $cp g] 0] - [size CP l] / 2.0 + 0.40}] [expr {[dict get $cp top] + 0.09}]

set cb_y [expr {$column_top + 1.40}]
set cb [draw::mos p $left_x $cb_y [finger CB] [size CB l] [fingers CB] -top none -bottom all -strap 1]
set top_rail [expr {[dict get $cb y1] + 0.33}]
to_top_rail $cb [lsearch -all [dict get $cb sd] *] $top_rail
foreach gx [dict get $cb g] {
    if {$gx < [lindex [dict get $mkp g] end]} {
        draw::vwire m1 $gx $strap_y [dict get $cb bottom]
    }
}

# cascode at the right edge, gate contact below
set m4_x [expr {max([dict get $cb x1], [dict get $mkp x1]) + 0.80}]
set m4_y [expr {max($column_top - [finger M4], $pmos_y + 0.40)}]
set m4 [draw::mos p $m4_x $m4_y [finger M4] [size M4 l] [fingers M4] \
    -top none -bottom all]
pad_pin vcp $m4 0 bottom
column_pin n3 $m4 0 top
column_pin d $m4 1 bottom
# the edge also clears the vcn riser beside MA, where iin and iout drop to the cell's bottom
set right_x [expr {max([dict get $m4 x1] + 0.40, [dict get $ma x1] + 1.10)}]

draw::tie n $left_x $rail_y [expr {$m4_x - 0.50}] [expr {$rail_y + 0.30}]
draw::rect m1 $left_x $rail_y [expr {$m4_x - 0.50}] [expr {$rail_y + 0.30}]
draw::tie n $left_x $top_rail $right_x [expr {$top_rail + 0.30}]
draw::rect m1 $left_x $top_rail $right_x [expr {$top_rail + 0.30}]
draw::rect nwell [expr {$left_x - 0.31}] [expr {$pmos_y - 0.31}] [expr {$right_x + 0.31}] \
    [expr {$top_rail + 0.30 + 0.24}]

# storage capacitor over the analog devices, top plate on g

set cap_w [size CS w]
set cap_l [size CS l]
set cap_left $analog_x
set cap_x [expr {$cap_left + $cap_w / 2.0 + 0.60}]
box values ${cap_left}um 0.40um ${cap_left}um 0.40um
magic::gencell sg13g2::cap_cmim CS w $cap_w l $cap_l

# tracks

set segments {}
set blocked {}
proc claim {net x y1 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    lappend ::segments [list $net $x $y1 $y2]
}
proc clear {net x y1 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    foreach segment $::segments {
        lassign $segment other ox oy1 oy2
        if {$other eq $net} continue
        if {abs($ox - $x) < 0.44 && $y1 < $oy2 + 0.45 && $oy1 < $y2 + 0.45} {
            set ::blocked "$net at $x blocked by $segment"
            return 0
        }
    }
    return 1
}
set tracks {}
proc track_free {net y x1 x2} {
    foreach track $::tracks {
        lassign $track other ty tx1 tx2
        if {$other ne $net && abs($ty - $y) < 0.405 && $x1 < $tx2 + 0.55 && $tx1 < $x2 + 0.55} {return 0}
    }
    return 1
}

# one horizontal metal3 track per net, reached from each landing point by a
# metal2 stub; a point given as x y m3 is already on metal3 (a riser top)
proc route {net candidates} {
    set xs {}
    foreach point [pins $net] {lappend xs [lindex $point 0]}
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    foreach y $candidates {
        if {![track_free $net $y $x1 $x2]} continue
        set ok 1
        foreach point [pins $net] {
            if {![clear $net [lindex $point 0] [lindex $point 1] $y]} {set ok 0; break}
        }
        if {!$ok} continue
        foreach point [pins $net] {
            lassign $point x py layer
            if {$layer eq "end"} continue
            if {$layer eq "m3"} {
                draw::via 2 $x $py vh
            } else {
                draw::via 1 $x $py v
            }
            draw::vwire m2 $x $py $y
            if {abs($py - $y) < 0.52} {
                set middle [expr {($py + $y) / 2.0}]
                draw::vwire m2 $x [expr {$middle - 0.26}] [expr {$middle + 0.26}]
            }
            draw::via 2 $x $y vh
            claim $net $x $py $y
        }
        draw::hwire m3 $y $x1 $x2
        lappend ::tracks [list $net $y $x1 $x2]
        return $y
    }
    error "no track for $net: [pins $net], last $::blocked"
}

# landing points already drawn in the bank block hold their metal2
foreach gate [concat [lrange $top_gates 0 end-4] $bottom_gates] {
    foreach key {a b y} {
        if {[dict exists $gate $key]} {
            lassign [dict get $gate $key] x y
            claim bank $x [expr {$y - 0.60}] [expr {$y + 0.60}]
        }
    }
}
claim vss [expr {$bank_right + 0.30}] 0 [expr {$band_y + 0.30}]

# vrail runs on metal3 under the nmos band, from the rail devices to a riser
# at the left edge that feeds the unit driver wells of both rows
set low_tap [expr {([dict get $bottom_levels tap0] + [dict get $bottom_levels tap1]) / 2.0}]
set vrail_x [expr {$left_x + 0.09}]
set vrail_y [expr {$band_y + 0.45}]
set mrs_drain [lindex [dict get $mrs sd] 0]
set mrd_drain [lindex [dict get $mrd sd] 0]
draw::vwire m2 $vrail_x $low_tap $vrail_y
draw::via 2 $vrail_x $vrail_y vh
draw::hwire m3 $vrail_y $vrail_x $mrd_drain
foreach x [list $mrs_drain $mrd_drain] y [list [expr {[dict get $mrs y1] - 0.22}] [expr {[dict get $mrd y0] + 0.22}]] {
    draw::via 2 $x $vrail_y vh
    draw::vwire m2 $x $vrail_y $y
    draw::via 1 $x $y v
    claim vrail $x $vrail_y $y
}
lappend tracks [list vrail $vrail_y $vrail_x $mrd_drain]
claim vdd $vdd_riser $low_tap [expr {$rail_y + 0.15}]

# top buses; phi1a runs on to the memory switch
for {set i 1} {$i < 5} {incr i} {
    draw::hwire m3 [lindex $top_bus $i] [lindex $phi1a_edge 0] [lindex [dict get [lindex $top_gates [expr {[llength $top_units] - 1}]] b] 0]
}
set last_unit [lindex $top_gates [expr {[llength $top_units] - 1}]]
lappend tracks [list bits [lindex $top_bus 1] [lindex $phi1a_edge 0] [lindex [dict get $last_unit b] 0]]
lappend tracks [list bits [lindex $top_bus 4] [lindex $phi1a_edge 0] [lindex [dict get $last_unit b] 0]]
pin phi1a [lindex $phi1a_edge 0] [lindex $phi1a_edge 1] end

# g leaves the strip at its right end on the strip's own height
set strip_end [expr {[dict get $strip x1] - 0.15}]
draw::stack $strip_end $strip_y 1 4 h
set g_stack [expr {$cap_left - 0.60 - 0.70}]

# the top plate reaches down to the g run beside the capacitor
draw::stack $g_stack $strip_y 4 5
draw::rect m5 [expr {$g_stack - 0.50}] [expr {$strip_y - 0.50}] [expr {$g_stack + 0.50}] [expr {$strip_y + 0.50}]
draw::rect via5 [expr {$g_stack - 0.31}] [expr {$strip_y - 0.31}] [expr {$g_stack + 0.31}] [expr {$strip_y + 0.31}]
draw::rect m6 [expr {$g_stack - 0.82}] [expr {$strip_y - 0.82}] [expr {$cap_x}] [expr {$strip_y + 0.82}]

# vcn also reaches the pmos region, through a riser beside MA that keeps
# its lower track short and away from g
set upper_y [expr {$rail_y + 0.30 + 0.50}]
set y $upper_y
# the riser keeps clear of the vdd drops of MB1 and MKP above it
set x [expr {[dict get $ma x1] + 0.50}]
set lower [list [list $x $y m3]]
set ends [list $x]
foreach point [pins vcn] {
    lassign $point px py
    if {$py < $rail_y} {
        lappend lower $point
        continue
    }
    draw::via 1 $px $py v
    draw::vwire m2 $px [expr {min($py, $y - 0.52)}] [expr {max($py, $y)}]
    draw::via 2 $px $y vh
    draw::hwire m3 $y $x $px
    claim vcn $px $py $y
    lappend ends $px
}
lappend tracks [list vcn $y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
dict set pins vcn $lower

set upper_candidates {}
for {set y [expr {$upper_y + 0.41}]} {$y < [dict get $m3 y0] - 0.30} {set y [expr {$y + 0.41}]} {
    lappend upper_candidates $y
}
foreach net {vcp vbn vmid} {
    route $net $upper_candidates
}

set n3_candidates {}
for {set y [expr {[dict get $m3 y0] + 0.60}]} {$y < [dict get $m3 y1]} {set y [expr {$y + 0.41}]} {
    lappend n3_candidates $y
}
route n3 $n3_candidates

dict set pins iin [list [lindex [pins iin] 0] [list $right_x 0 end]]
dict set pins iout [list [lindex [pins iout] 0] [list $right_x 0 end]]

set lower_candidates {}
for {set y 2.0} {$y < $band_y - 0.20} {set y [expr {$y + 0.41}]} {lappend lower_candidates $y}
set high_candidates {}
foreach y $lower_candidates {
    if {$y > [lindex $top_bus 0] + 0.20} {lappend high_candidates $y}
}

# g runs on metal4 from the strip to M1 and S1, under the capacitor's
# bottom plate
lassign [pins g] gate switch
lassign $gate gate_x gate_y
lassign $switch switch_x switch_y

# metal4 plate on vss under the capacitor, slotted around g, so that the
# fringe of g ends on vss rather than on the wiring and gates below. Each
# piece of the plate stays under 10 um wide, so the slot needs only the
# narrow wide-metal gap.
set slot 0.40
draw::rect m4 $cap_left 0.40 [expr {$cap_left + $cap_w + 1.20}] [expr {0.40 + $cap_l + 1.20}]
foreach {x1 y1 x2 y2} [list $strip_end $strip_y $gate_x $strip_y $gate_x $strip_y $gate_x $gate_y \
        $switch_x $strip_y $switch_x $switch_y] {
    draw::erase m4 [expr {max(min($x1, $x2) - $slot, $cap_left)}] [expr {min($y1, $y2) - $slot}] \
        [expr {max($x1, $x2) + $slot}] [expr {max($y1, $y2) + $slot}]
}
draw::path m4 [list $strip_end $strip_y $gate_x $strip_y $gate_x $gate_y]
draw::vwire m4 $switch_x $strip_y $switch_y

# metal3 on vss under the g run and its drop to M1, tied down to the
# source columns of CK
set shield_left [expr {$g_stack + 0.60}]
set shield_right [expr {$gate_x + $slot}]
if {$strip_y - $gate_y > 1.0} {
    draw::rect m3 $shield_left [expr {$strip_y - $slot}] $shield_right [expr {$strip_y + $slot}]
    draw::rect m3 [expr {$gate_x - $slot}] [expr {$gate_y + 0.45}] $shield_right $strip_y
} else {
    # M1's gate contact lies level with the strip, so the run has no drop
    # and the shield stops short of the stack down to M1
    draw::rect m3 $shield_left [expr {$strip_y - $slot}] [expr {$gate_x - 0.70}] [expr {$strip_y + $slot}]
}
foreach x [dict get $ck sd] {
    draw::stack $x $strip_y 1 3 v
}
draw::stack $gate_x $gate_y 1 4 v
draw::stack $switch_x $switch_y 1 4 v
claim g $gate_x $gate_y $strip_y
claim g $switch_x $switch_y $strip_y

route phi1a [list [lindex $top_bus 0]]
foreach net {phi1 phi2 keep keepb phi1b phi2b} {
    route $net $high_candidates
}

# d gathers above the switches, clear of g
set d_candidates {}
for {set y [expr {$link_y + 0.60}]} {$y < $upper_y - 0.40} {set y [expr {$y + 0.41}]} {
    lappend d_candidates $y
}
route d $d_candidates

set clear_candidates {}
foreach y $lower_candidates {
    if {$y > $strip_y + $slot + 0.70} {lappend clear_candidates $y}
}
# n1 routes after iin and vcn, which leaves it the track furthest from g
foreach net {iin vcn n1 iout} {
    route $net $clear_candidates
}

# supplies

set vss_x [expr {$bank_right + 0.30}]
foreach row [list $bottom_row $top_row] {
    set levels [dict get $row levels]
    set y [expr {([dict get $levels vss0] + [dict get $levels vss1]) / 2.0}]
    draw::hwire m1 $y [dict get $row x1] [expr {$vss_x + 0.15}] 0.30
    draw::via 1 $vss_x $y v
    set y [expr {([dict get $levels tap0] + [dict get $levels tap1]) / 2.0}]
    draw::hwire m1 $y [expr {$left_x - 0.05}] [lindex [dict get $row segments] 0 1] 0.30
    draw::via 1 $vrail_x $y v
    draw::hwire m1 $y [lindex [dict get $row segments] end 0] [expr {$vdd_riser + 0.15}] 0.30
    draw::via 1 $vdd_riser $y v
}
draw::vwire m2 $vdd_riser $low_tap [expr {$rail_y + 0.15}]
draw::via 1 $vdd_riser [expr {$rail_y + 0.15}] v
draw::hwire m1 0.50 [expr {$vss_x - 0.15}] $analog_x 0.30
draw::via 1 $vss_x 0.50 v
draw::hwire m1 [expr {$band_y + 0.15}] [expr {$vss_x - 0.15}] $band_x 0.30
draw::via 1 $vss_x [expr {$band_y + 0.15}] v
draw::vwire m2 $vss_x 0.50 [expr {$band_y + 0.15}]

set vdd_x [expr {$left_x + 0.09}]
draw::vwire m2 $vdd_x [expr {$rail_y + 0.15}] [expr {$top_rail + 0.15}]
draw::via 1 $vdd_x [expr {$rail_y + 0.15}] v
draw::via 1 $vdd_x [expr {$top_rail + 0.15}] v

# capacitor bottom plate down to the substrate tie
set plate_x [expr {$analog_x + 0.60}]
draw::via 1 $plate_x 0.50 h
draw::rect m2 [expr {$plate_x - 0.19}] 0.31 [expr {$plate_x + 0.19}] 0.69
draw::stack $plate_x 0.50 2 5

# ports

draw::pin vdd m1 $left_x $top_rail [expr {$left_x + 1.0}] [expr {$top_rail + 0.30}]
draw::pin vss m1 $analog_x 0.35 [expr {$analog_x + 1.0}] 0.65
set ibias_x [lindex [dict get $mr sd] 0]
draw::pin ibias m1 [expr {$ibias_x - 0.13}] [expr {$strap_y - 0.08}] [expr {$ibias_x + 0.13}] [expr {$strap_y + 0.08}]
foreach net {iin iout phi1 phi2} {
    foreach track $tracks {
        lassign $track name y x1 x2
        if {$name eq $net} {
            draw::pin $net m3 [expr {$x2 - 0.30}] [expr {$y - 0.10}] [expr {$x2 + 0.10}] [expr {$y + 0.10}]
        }
    }
}
lassign $phi1a_edge x y
draw::pin phi1a m2 [expr {$x - 0.10}] [expr {$y - 0.40}] [expr {$x + 0.10}] [expr {$y - 0.10}]
for {set bit 0} {$bit < 4} {incr bit} {
    lassign [lindex [pins trim$bit] 0] x y
    draw::pin trim$bit m2 [expr {$x - 0.10}] $y [expr {$x + 0.10}] [expr {$y + 0.30}]
}

select top cell
set bounds [box values]
puts "si_memory_cell: [format {%.2f x %.2f um} [expr {[lindex $bounds 2] - [lindex $bounds 0]}] \
    [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]"
file mkdir build/gds
gds write build/gds/si_memory_cell.gds
quit -noprompt
