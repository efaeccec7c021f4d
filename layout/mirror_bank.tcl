# Column load, drawn with the kit's sg13_hv_pmos generator
drc off
load mirror_bank
units microns
box values 0 0 0 0

proc device {gen name cx cy params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}[dict merge [sg13g2::${gen}_defaults] $params]
    select cell $name
    set child [lindex [lindex [lindex [what -list] 2] 0] 1]
    set bb [cellname list property $child FIXED_BBOX]
    move e [expr {$cx - ([lindex $bb 2] - [lindex $bb 0]) / 2.0}]
    move n [expr {$cy - ([lindex $bb 3] - [lindex $bb 1]) / 2.0}]
    select clear
}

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

# Four fingers of 10/8 um make the 40/8 um load of the schematic.
# The stripes alternate drain and source, drains outside.
set cx 20
set cy 14
set pitch 8.38
device sg13_hv_pmos MP $cx $cy {w 10 l 8 nf 4 guard 1 gtc 0 conn_gates 1 viagate 0 doports 0}

set stripe_bottom [expr {$cy - 4.9}]
set ring_x [expr {$cx - 17.27}]
set vdd_y [expr {$cy - 8.5}]
set col_y [expr {$cy - 11.0}]
set left [expr {$cx - 2 * $pitch - 1.0}]
set right [expr {$cx + 2 * $pitch + 1.0}]

# VDD and COL rails
rect metal3 $left [expr {$vdd_y - 0.5}] $right [expr {$vdd_y + 0.5}]
rect metal3 $left [expr {$col_y - 0.5}] $right [expr {$col_y + 0.5}]

# Sources down to VDD
foreach k {1 3} {
    set x [expr {$cx + ($k - 2) * $pitch}]
    rect metal2 [expr {$x - 0.1}] $vdd_y [expr {$x + 0.1}] $stripe_bottom
    via via2 $x $vdd_y
}

# Well ring to VDD from its left side. The pad sits off centre, outwards, to keep clear of the
# first drain stripe.
set tie_x [expr {$ring_x - 0.12}]
via via1 $tie_x $cy
rect metal2 [expr {$tie_x - 0.1}] $vdd_y [expr {$tie_x + 0.1}] $cy
via via2 $tie_x $vdd_y

# Drains down to COL
foreach k {0 2 4} {
    set x [expr {$cx + ($k - 2) * $pitch}]
    rect metal2 [expr {$x - 0.1}] $col_y [expr {$x + 0.1}] $stripe_bottom
    via via2 $x $col_y
}

# Gate up to VBP. The ring has no contacts on top, so the via fits above the gate bar.
set gate_x [expr {$cx - 1.5 * $pitch}]
set vbp_y [expr {$cy + 8.0}]
via via1 $gate_x [expr {$cy + 5.125}]
rect metal2 [expr {$gate_x - 0.1}] [expr {$cy + 5.125}] [expr {$gate_x + 0.1}] $vbp_y
via via2 $gate_x $vbp_y
rect metal3 $left [expr {$vbp_y - 0.5}] $right [expr {$vbp_y + 0.5}]

pin VDD metal3 $left [expr {$vdd_y - 0.5}] [expr {$left + 1}] [expr {$vdd_y + 0.5}]
pin COL metal3 $left [expr {$col_y - 0.5}] [expr {$left + 1}] [expr {$col_y + 0.5}]
pin VBP metal3 $left [expr {$vbp_y - 0.5}] [expr {$left + 1}] [expr {$vbp_y + 0.5}]

select top cell
gds write mirror_bank.gds
quit -noprompt
