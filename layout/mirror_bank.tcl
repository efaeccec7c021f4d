# Column load, drawn with the kit's sg13_hv_pmos generator
drc off
load mirror_bank
units microns
box values 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Via and its metal pads
proc via {cut x y} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3} $cut]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4} $cut]
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Four 10/8 um devices, the unit of the core's mirror array, stacked so that the load fits the
# 15 um column pitch. The source is on the left and the drain on the right of each.
set cx 6.0
set base 1.0
set unit_pitch 12.4
set source_x [expr {$cx - 4.19}]
set drain_x [expr {$cx + 4.19}]
set gate_x [expr {$cx + 0.6}]
set bottom 0.0
set top [expr {$base + 4 * $unit_pitch}]

for {set k 0} {$k < 4} {incr k} {
    set cy [expr {$base + 5.59 + $k * $unit_pitch}]
    device sg13_hv_pmos MP$k $cx $cy {w 10 l 8 nf 1 guard 1 gtc 0 conn_gates 1 viagate 0 doports 0}

    via via2 $source_x $cy
    via via2 $drain_x $cy

    # gate bar up to VBP; the ring has no contacts on top, so the via fits above the bar
    set gate_y [expr {$cy + 5.125}]
    via via1 $cx $gate_y
    rect metal2 $cx [expr {$gate_y - 0.2}] $gate_x [expr {$gate_y + 0.2}]
    via via2 $gate_x $gate_y

    # well ring tied to the source beside it
    set tie_x [expr {$cx - 4.82}]
    via via1 $tie_x $cy
    rect metal2 $tie_x [expr {$cy - 0.2}] $source_x [expr {$cy + 0.2}]
}

# VDD, COL and VBP lines
foreach {net x} [list VDD $source_x COL $drain_x VBP $gate_x] {
    rect metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
    pin $net metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 1.0}]
}

select top cell
gds write mirror_bank.gds
quit -noprompt
