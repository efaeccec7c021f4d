# Painting, vias and hand-drawn thick-oxide MOS for the drawn blocks, in microns

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Manhattan wire through a list of points
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc via1 {x y} {
    square metal1 $x $y 0.15
    square metal2 $x $y 0.15
    square via1 $x $y 0.1
}

proc via2 {x y} {
    square metal2 $x $y 0.15
    square metal3 $x $y 0.2
    square via2 $x $y 0.1
}

proc via3 {x y} {
    square metal3 $x $y 0.2
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    square via3 $x $y 0.1
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    square metal5 $x $y 0.3
    square via4 $x $y 0.1
}

# Vias from metal1 (1) up to metal4 (4), or any part of that stack
proc stack {x y {from 1} {to 4}} {
    for {set level $from} {$level < $to} {incr level} {
        via$level $x $y
    }
    # a metal2 pad with no wire needs more area than the via's
    if {$from <= 1 && $to >= 3} {
        square metal2 $x $y 0.19
    }
}

proc polycon {x y} {
    square poly $x $y 0.15
    square polycont $x $y 0.08
    square metal1 $x $y 0.15
}

# Well or substrate tap; 0.36 um is the smallest square with the minimum active area, and a
# substrate tap needs 0.5 um for the area of its p+ implant
proc tap {kind x y {half 0.18}} {
    if {$kind eq "n"} {
        square hvnsd $x $y $half
        square hvnsc $x $y 0.08
    } else {
        square hvpsd $x $y $half
        square hvpsc $x $y 0.08
    }
    rect metal1 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# Thick-oxide MOS without a ring. The diffusion's lower left corner is at (x, y). Current runs
# along x (h) or y (v). Returns the contact centres along the current, then the gate centres.
proc mos {kind orient x y w l {fingers 1}} {
    if {$kind eq "p"} {
        lassign {hvpdiff hvpfet hvpdc} diff fet cont
    } else {
        lassign {hvndiff hvnfet hvndc} diff fet cont
    }
    set length [expr {0.68 + $fingers * $l + ($fingers - 1) * 0.38}]
    set contacts {}
    set gates {}

    # along the current u, across it v; map back to x and y at the end
    set shapes [list [list $diff 0 0 $length $w]]
    for {set k 0} {$k <= $fingers} {incr k} {
        set u [expr {0.15 + $k * ($l + 0.38)}]
        lappend contacts $u
        lappend shapes [list $cont [expr {$u - 0.08}] 0.07 [expr {$u + 0.08}] [expr {$w - 0.07}]]
        lappend shapes [list metal1 [expr {$u - 0.08}] 0.02 [expr {$u + 0.08}] [expr {$w - 0.02}]]
    }
    for {set k 0} {$k < $fingers} {incr k} {
        set u [expr {0.34 + $k * ($l + 0.38)}]
        lappend gates [expr {$u + $l / 2.0}]
        lappend shapes [list poly $u -0.18 [expr {$u + $l}] [expr {$w + 0.18}]]
        lappend shapes [list $fet $u 0 [expr {$u + $l}] $w]
    }

    foreach shape $shapes {
        lassign $shape layer u1 v1 u2 v2
        if {$orient eq "h"} {
            rect $layer [expr {$x + $u1}] [expr {$y + $v1}] [expr {$x + $u2}] [expr {$y + $v2}]
        } else {
            rect $layer [expr {$x + $v1}] [expr {$y + $u1}] [expr {$x + $v2}] [expr {$y + $u2}]
        }
    }

    set mid [expr {$w / 2.0}]
    set result {}
    foreach u [concat $contacts $gates] {
        if {$orient eq "h"} {
            lappend result [list [expr {$x + $u}] [expr {$y + $mid}]]
        } else {
            lappend result [list [expr {$x + $mid}] [expr {$y + $u}]]
        }
    }
    return $result
}

# Port on a box of its own metal
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    port make
}

# Port on metal that is drawn already
proc label_pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Generated device centred on (cx, cy), returning its box
proc device {gen name cx cy params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}[dict merge [sg13g2::${gen}_defaults] $params]
    select cell $name
    set child [lindex [lindex [lindex [what -list] 2] 0] 1]
    set bb [cellname list property $child FIXED_BBOX]
    set half_w [expr {([lindex $bb 2] - [lindex $bb 0]) / 2.0}]
    set half_h [expr {([lindex $bb 3] - [lindex $bb 1]) / 2.0}]
    move e [expr {$cx - $half_w}]
    move n [expr {$cy - $half_h}]
    select clear
    return [list [expr {$cx - $half_w}] [expr {$cy - $half_h}] [expr {$cx + $half_w}] [expr {$cy + $half_h}]]
}

# Gate contact with metal2 no wider than a wire, for drops that pass close to a generated
# device's source and drain stripes
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    square via1 $x $y 0.1
}
