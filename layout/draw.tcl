namespace eval draw {
    variable cont 0.16
    variable diff_cont 0.07
    variable cont_gate 0.11
    variable poly_ext 0.18
    variable pcont_diff 0.14
    variable poly_cont 0.07
    variable m1_end 0.05
    variable via 0.20
    variable via_end 0.045
}

proc draw::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc draw::erase {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    magic::erase $layer
}

proc draw::hwire {layer y x1 x2 {width 0}} {
    if {$width == 0} {set width [wire_width $layer]}
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc draw::vwire {layer x y1 y2 {width 0}} {
    if {$width == 0} {set width [wire_width $layer]}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

proc draw::wire_width {layer} {
    if {$layer eq "m1"} {return 0.20}
    if {$layer eq "poly"} {return 0.13}
    return 0.20
}

# orthogonal path through a list of points, x y x y ...
proc draw::path {layer points {width 0}} {
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {abs($y1 - $y2) < 1e-6} {
            hwire $layer $y1 $x1 $x2 $width
        } else {
            vwire $layer $x1 $y1 $y2 $width
        }
    }
}

proc draw::metal_name {level} {
    return "m$level"
}

# via from metal level to level + 1; dir gives the end cap direction of the
# lower and upper pads, h or v for both or two letters such as hv
proc draw::via {level x y {dir h}} {
    variable via
    variable via_end
    if {[string length $dir] == 1} {set dir $dir$dir}
    set half [expr {$via / 2.0}]
    set cap [expr {$half + $via_end}]
    # the kit deck wants 0.01 of metal1 beside a via1 cut, twice magic's own rule
    foreach metal [list $level [expr {$level + 1}]] way [split $dir ""] {
        set side [expr {$metal == 1 ? $half + 0.01 : $half}]
        if {$way eq "h"} {
            rect [metal_name $metal] [expr {$x - $cap}] [expr {$y - $side}] [expr {$x + $cap}] [expr {$y + $side}]
        } else {
            rect [metal_name $metal] [expr {$x - $side}] [expr {$y - $cap}] [expr {$x + $side}] [expr {$y + $cap}]
        }
    }
    rect "via$level" [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# stacked vias between two metal levels; the inner pads meet the minimum area
proc draw::stack {x y from to {dir h}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $dir
        if {$level > $from} {
            rect [metal_name $level] [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        }
    }
}

# contact area with metal1 that ends 0.05 past it along dir
proc draw::contact {type x1 y1 x2 y2 {dir h}} {
    variable m1_end
    rect $type $x1 $y1 $x2 $y2
    if {$dir eq "h"} {
        rect m1 [expr {$x1 - $m1_end}] $y1 [expr {$x2 + $m1_end}] $y2
    } else {
        rect m1 $x1 [expr {$y1 - $m1_end}] $x2 [expr {$y2 + $m1_end}]
    }
}

# transistor with vertical poly fingers over a horizontal diffusion whose
# lower left corner is at x y; options:
#   -top / -bottom   gate contacts on that side: all, none or a list of fingers
#   -strap           metal1 strap over the gate contacts of each side
#   -open            source and drain regions left without a contact
#   -pad             metal1 height of each single gate contact, 0.35 by
#                    default to reach the 0.09 um2 minimum metal1 area
#   -span            region index and contact height pairs; such a region
#                    is contacted only over that height about its middle
proc draw::mos {kind x y w l nf args} {
    variable cont
    variable diff_cont
    variable cont_gate
    variable poly_ext
    variable pcont_diff
    variable poly_cont
    variable m1_end

    set options [dict merge {-top all -bottom none -strap 0 -open {} -pad 0.35 -span {}} $args]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set dcont [expr {$kind eq "n" ? "ndc" : "pdc"}]

    if {[llength $l] == 1} {set l [lrepeat $nf $l]}
    set end [expr {$diff_cont + $cont + $cont_gate}]
    set inner [expr {2 * $cont_gate + $cont}]
    set gates {}
    set regions [list [expr {$x + $diff_cont + $cont / 2.0}]]
    set edge [expr {$x + $end}]
    foreach length $l {
        lappend gates [expr {$edge + $length / 2.0}]
        set edge [expr {$edge + $length + $inner}]
        lappend regions [expr {$edge - $inner / 2.0}]
    }
    set length [expr {$edge - $inner + $end - $x}]
    set regions [lreplace $regions end end [expr {$x + $length - $diff_cont - $cont / 2.0}]]
    rect $diff $x $y [expr {$x + $length}] [expr {$y + $w}]

    set half [expr {$cont / 2.0}]
    set index 0
    foreach cx $regions {
        set y0 [expr {$y + $diff_cont}]
        set y1 [expr {$y + $w - $diff_cont}]
        if {[dict exists $options -span $index]} {
            set middle [expr {$y + $w / 2.0}]
            set y0 [expr {$middle - [dict get $options -span $index] / 2.0}]
            set y1 [expr {$middle + [dict get $options -span $index] / 2.0}]
        }
        if {$index ni [dict get $options -open]} {
            contact $dcont [expr {$cx - $half}] $y0 [expr {$cx + $half}] $y1
        }
        incr index
    }

    set padwidth [expr {$cont + 2 * $poly_cont}]
    set result [dict create x0 $x x1 [expr {$x + $length}] y0 $y y1 [expr {$y + $w}] \
        sd $regions g $gates]
    foreach side {-top -bottom} sign {1 -1} {
        set which [dict get $options $side]
        if {$which eq "all"} {
            set which {}
            for {set i 0} {$i < $nf} {incr i} {lappend which $i}
        } elseif {$which eq "none"} {
            set which {}
        }
        set edge [expr {$sign > 0 ? $y + $w : $y}]
        set near [expr {$edge + $sign * $poly_cont}]
        set ccenter [expr {$edge + $sign * ($pcont_diff + $half)}]
        set far [expr {$edge + $sign * ($pcont_diff + $cont + $poly_cont)}]
        dict set result [string range $side 1 end] $ccenter
        for {set i 0} {$i < $nf} {incr i} {
            set gx [lindex $gates $i]
            set gl [lindex $l $i]
            set left [expr {$gx - $gl / 2.0}]
            set right [expr {$gx + $gl / 2.0}]
            if {$i in $which} {
                rect poly $left $y $right $far
                if {$gl < $padwidth} {
                    rect poly [expr {$gx - $padwidth / 2.0}] $near [expr {$gx + $padwidth / 2.0}] $far
                    rect pc [expr {$gx - $half}] [expr {$ccenter - $half}] [expr {$gx + $half}] [expr {$ccenter + $half}]
                    set pad [dict get $options -pad]
                    set m1width [expr {$cont + 2 * $m1_end}]
                    rect m1 [expr {$gx - $m1width / 2.0}] [expr {$ccenter - $sign * $half}] \
                        [expr {$gx + $m1width / 2.0}] [expr {$ccenter - $sign * $half + $sign * $pad}]
                } else {
                    contact pc [expr {$left + $poly_cont}] [expr {$ccenter - $half}] \
                        [expr {$right - $poly_cont}] [expr {$ccenter + $half}]
                }
            } else {
                rect poly $left $y $right [expr {$edge + $sign * $poly_ext}]
            }
        }
        if {[dict get $options -strap] && [llength $which] > 1} {
            set first [lindex $which 0]
            set last [lindex $which end]
            set left [expr {[lindex $gates $first] - [lindex $l $first] / 2.0 + $poly_cont - $m1_end}]
            set right [expr {[lindex $gates $last] + [lindex $l $last] / 2.0 - $poly_cont + $m1_end}]
            rect m1 $left [expr {$ccenter - $half}] $right [expr {$ccenter + $half}]
        }
    }
    rect $diff $x $y [expr {$x + $length}] [expr {$y + $w}]
    return $result
}

# substrate or well tie with a row of contacts along its longer side
proc draw::tie {kind x1 y1 x2 y2} {
    variable diff_cont
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 $y1 $x2 $y2
    set dir [expr {($x2 - $x1) > ($y2 - $y1) ? "h" : "v"}]
    contact $cont [expr {$x1 + $diff_cont}] [expr {$y1 + $diff_cont}] \
        [expr {$x2 - $diff_cont}] [expr {$y2 - $diff_cont}] $dir
}

proc draw::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    magic::label $name c $layer
    select area label
    magic::port make
    select clear
}

# vertical layout of a logic gate row: substrate tie and vss rail at the
# bottom, nmos, input contacts, pmos, well tie and vdd rail at the top
proc draw::row_levels {y wn wp} {
    set n0 [expr {$y + 0.63}]
    set n1 [expr {$n0 + $wn}]
    set p0 [expr {$n1 + 0.62}]
    set p1 [expr {$p0 + $wp}]
    set tap0 [expr {$p1 + 0.33}]
    set tap1 [expr {$tap0 + 0.30}]
    return [dict create vss0 $y vss1 [expr {$y + 0.30}] n0 $n0 n1 $n1 \
        pc [expr {$n1 + 0.22}] pin [expr {$n1 + 0.325}] p0 $p0 p1 $p1 \
        tap0 $tap0 tap1 $tap1 well0 [expr {$n1 + 0.31}] well1 [expr {$tap1 + 0.24}]]
}

# gate contact jogged sideways off a finger, with a metal1 pad for a via
proc draw::input_pad {gx side levels} {
    set px [expr {$gx + $side * 0.20}]
    set pc [dict get $levels pc]
    set top [expr {[dict get $levels p0] + 0.07 - 0.18}]
    rect poly [expr {$px - 0.15}] [expr {$pc - 0.15}] [expr {$px + 0.15}] [expr {$pc + 0.15}]
    rect pc [expr {$px - 0.08}] [expr {$pc - 0.08}] [expr {$px + 0.08}] [expr {$pc + 0.08}]
    rect m1 [expr {$px - 0.13}] [expr {$pc - 0.08}] [expr {$px + 0.13}] $top
    return $px
}

# inverter or nor2 with its left diffusion edge at x; returns the pin places
proc draw::gate {type x levels wn wp l} {
    set inputs [expr {$type eq "nor2" ? 2 : 1}]
    set n0 [dict get $levels n0]
    set p0 [dict get $levels p0]
    set open [expr {$type eq "nor2" ? {1} : {}}]
    set n [mos n $x $n0 $wn $l $inputs -top none -bottom none]
    set p [mos p $x $p0 $wp $l $inputs -top none -bottom none -open $open]

    foreach gx [dict get $n g] {
        rect poly [expr {$gx - $l / 2.0}] [expr {$n0 - 0.18}] [expr {$gx + $l / 2.0}] \
            [expr {$p0 + $wp + 0.18}]
    }
    set pin [dict get $levels pin]
    set pins [dict create x1 [dict get $n x1]]
    dict set pins a [list [input_pad [lindex [dict get $n g] 0] -1 $levels] $pin]
    if {$inputs == 2} {
        dict set pins b [list [input_pad [lindex [dict get $n g] 1] 1 $levels] $pin]
    }

    set sd [dict get $n sd]
    set ncol0 [expr {$n0 + 0.07}]
    set ncol1 [expr {$n0 + $wn - 0.07}]
    set pcol0 [expr {$p0 + 0.07}]
    set pcol1 [expr {$p0 + $wp - 0.07}]
    set out [lindex $sd 1]
    vwire m1 [lindex $sd 0] [dict get $levels vss1] $ncol0 0.26
    vwire m1 [lindex $sd 0] $pcol1 [dict get $levels tap0] 0.26
    if {$inputs == 2} {
        vwire m1 [lindex $sd 2] [dict get $levels vss1] $ncol0 0.26
        set jog [expr {$pcol0 + 0.13}]
        vwire m1 $out $ncol1 $jog
        hwire m1 $jog $out [lindex $sd 2] 0.26
    } else {
        rect m1 [expr {$out - 0.13}] $ncol1 [expr {$out + 0.13}] $pcol0
    }
    dict set pins y [list $out $pin]
    return $pins
}

# a row of gates on shared ties and rails; returns the pins of each gate.
# A gate index in breaks starts a new well with its own tie and rail, far
# enough from the last one for wells on different nets.
proc draw::gate_row {x y types sizes {breaks {}}} {
    set wn 0
    set wp 0
    foreach type [lsort -unique $types] {
        set wn [expr {max($wn, [dict get $sizes $type nmos w])}]
        set wp [expr {max($wp, [dict get $sizes $type pmos w])}]
    }
    set levels [row_levels $y $wn $wp]
    set gates {}
    set left $x
    set segments {}
    set start $x
    foreach type $types index [lsearch -all $types *] {
        if {$index in $breaks} {
            lappend segments [list $start [expr {$x - 0.21}]]
            set x [expr {$x - 0.21 + 1.80 + 2 * 0.31}]
            set start $x
        }
        set size [dict get $sizes $type]
        set pins [gate $type $x $levels [dict get $size nmos w] [dict get $size pmos w] \
            [dict get $size nmos l]]
        lappend gates $pins
        set x [expr {[dict get $pins x1] + 0.21}]
    }
    set right [expr {$x - 0.21}]
    lappend segments [list $start $right]
    tie p $left [dict get $levels vss0] $right [dict get $levels vss1]
    rect m1 $left [dict get $levels vss0] $right [dict get $levels vss1]
    foreach segment $segments {
        lassign $segment x0 x1
        tie n $x0 [dict get $levels tap0] $x1 [dict get $levels tap1]
        rect m1 $x0 [dict get $levels tap0] $x1 [dict get $levels tap1]
        rect nwell [expr {$x0 - 0.31}] [dict get $levels well0] [expr {$x1 + 0.31}] \
            [dict get $levels well1]
    }
    return [dict create gates $gates levels $levels x0 $left x1 $right segments $segments]
}

# one diffusion strip of single fingers along the centre line y, with every
# source and drain contacted and strapped on metal1; sides gives the gate
# contact side of each finger, top or bottom. A poly finger with no
# diffusion under it closes each end.
proc draw::strip {x y w l sides} {
    variable cont
    variable diff_cont
    set half [expr {$cont / 2.0}]
    set wide [expr {$cont + 2 * $diff_cont}]
    set pitch [expr {$l + 2 * 0.07 + $wide}]
    set count [llength $sides]
    set x1 [expr {$x + $count * $pitch + $wide}]
    rect ndiff $x [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
    for {set i 0} {$i <= $count} {incr i} {
        set cx [expr {$x + $i * $pitch + $wide / 2.0}]
        rect ndiff [expr {$cx - $wide / 2.0}] [expr {$y - $wide / 2.0}] \
            [expr {$cx + $wide / 2.0}] [expr {$y + $wide / 2.0}]
        rect ndc [expr {$cx - $half}] [expr {$y - $half}] [expr {$cx + $half}] [expr {$y + $half}]
    }
    rect m1 [expr {$x + $diff_cont - 0.05}] [expr {$y - $half}] \
        [expr {$x1 - $diff_cont + 0.05}] [expr {$y + $half}]

    set near [expr {$wide / 2.0 + 0.07}]
    set ccenter [expr {$near + $diff_cont + $half}]
    set far [expr {$near + $wide}]
    set gates {}
    set pads {}
    for {set i -1} {$i <= $count} {incr i} {
        set gx [expr {$x + $wide + 0.07 + $l / 2.0 + $i * $pitch}]
        if {$i < 0 || $i == $count} {
            rect poly [expr {$gx - $l / 2.0}] [expr {$y - $far}] [expr {$gx + $l / 2.0}] [expr {$y + $far}]
            continue
        }
        lappend gates $gx
        set sign [expr {[lindex $sides $i] eq "top" ? 1 : -1}]
        rect poly [expr {$gx - $l / 2.0}] [expr {$y - $sign * ($w / 2.0 + 0.18)}] \
            [expr {$gx + $l / 2.0}] [expr {$y + $sign * $far}]
        rect poly [expr {$gx - $wide / 2.0}] [expr {$y + $sign * $near}] \
            [expr {$gx + $wide / 2.0}] [expr {$y + $sign * $far}]
        set cy [expr {$y + $sign * $ccenter}]
        rect pc [expr {$gx - $half}] [expr {$cy - $half}] [expr {$gx + $half}] [expr {$cy + $half}]
        rect m1 [expr {$gx - 0.13}] [expr {$cy - $sign * $half}] [expr {$gx + 0.13}] \
            [expr {$cy - $sign * $half + $sign * 0.35}]
        lappend pads [list $gx [expr {$cy - $sign * $half + $sign * 0.175}]]
    }
    return [dict create gates $gates pads $pads x0 $x x1 $x1 pitch $pitch]
}
