# Column sample-and-hold: transmission gate under the 12.9 um hold MIM, at the 15 um column pitch
drc off
load sample_hold
units microns
box values 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

set width 15.0
set height 18.5

# Ring contact with metal2 no wider than a wire, clear of the generated stripes
proc ring_via {x y} {
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    square via1 $x $y 0.1
}

# Switches, both 0.5/0.45 um as in the schematic. The nMOS has IN on its left stripe, the pMOS
# on its right, so that both HOLD drains face the landing between them.
set row_y 1.8
set mn_x 4.0
set mp_x 9.5
set switch_params {w 0.5 l 0.45 nf 1 guard 1 gtc 0 conn_gates 1 viagate 0 doports 0}
device sg13_hv_nmos M1 $mn_x $row_y $switch_params
device sg13_hv_pmos M2 $mp_x $row_y $switch_params
set stripe 0.415
set gate_bar [expr {0.25 + 0.22}]
set ring_side 0.925

# Supply lines, the landing column and the IN riser, on metal3
set vss_x 1.0
set vdd_x 14.0
set land_x 7.0
set in_x 6.0
set in_y 3.5
foreach x [list $vss_x $vdd_x] {
    rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
}

# Rings to their supplies
ring_via [expr {$mn_x - $ring_side}] $row_y
wire metal2 0.2 $vss_x $row_y [expr {$mn_x - $ring_side}] $row_y
via2 $vss_x $row_y
ring_via [expr {$mp_x + $ring_side}] $row_y
wire metal2 0.2 [expr {$mp_x + $ring_side}] $row_y $vdd_x $row_y
via2 $vdd_x $row_y

# Gates out at the bottom edge from the lower gate bars
foreach x [list $mn_x $mp_x] {
    set y [expr {$row_y - $gate_bar}]
    gate_via $x $y
    rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $y
}

# IN: both outer stripes up to one metal3 lane, then up through the block
foreach x [list [expr {$mn_x - $stripe}] [expr {$mp_x + $stripe}]] {
    rect metal2 [expr {$x - 0.1}] $row_y [expr {$x + 0.1}] [expr {$in_y + 0.145}]
    square via2 $x $in_y 0.1
    square metal3 $x $in_y 0.2
}
wire metal3 0.2 [expr {$mn_x - $stripe}] $in_y [expr {$mp_x + $stripe}] $in_y
rect metal3 [expr {$in_x - 0.1}] $in_y [expr {$in_x + 0.1}] $height

# HOLD: the inner stripes joined on metal2, down to the bottom edge on metal3
wire metal2 0.2 [expr {$mn_x + $stripe}] $row_y [expr {$mp_x - $stripe}] $row_y
via2 $land_x $row_y
set land_y 2.9
rect metal3 [expr {$land_x - 0.1}] 0 [expr {$land_x + 0.1}] $land_y

# Hold capacitor above the switches, its Metal5 plate on VSS through a tab at the left
set cap_y [expr {$height - 0.2 - 7.05}]
device cap_cmim C1 [expr {$width / 2.0}] $cap_y {w 12.9 l 12.9 doports 0}
set plate_bottom [expr {$cap_y - 7.05}]
set tab_y 3.7
rect metal5 [expr {$vss_x - 0.3}] [expr {$tab_y - 0.3}] [expr {$vss_x + 0.3}] [expr {$plate_bottom + 0.3}]
via4 $vss_x $tab_y
via3 $vss_x $tab_y

# Top plate out on TopMetal1 below the bottom plate to a Metal5 landing. The strip overlaps the
# plate's TopMetal1 by 2 um, because the deck reads a narrow overlap as a narrow shape.
rect metal6 [expr {$land_x - 0.9}] [expr {$land_y - 0.7}] [expr {$land_x + 0.9}] [expr {$cap_y - 6.25 + 2.0}]
square metal5 $land_x $land_y 0.31
square via5 $land_x $land_y 0.31
via4 $land_x $land_y
via3 $land_x $land_y

# Ports
label_pin VSS metal3 [expr {$vss_x - 0.2}] 0 [expr {$vss_x + 0.2}] 1.0
label_pin VDD metal3 [expr {$vdd_x - 0.2}] 0 [expr {$vdd_x + 0.2}] 1.0
label_pin HOLD metal3 [expr {$land_x - 0.1}] 0 [expr {$land_x + 0.1}] 1.0
label_pin SH metal2 [expr {$mn_x - 0.1}] 0 [expr {$mn_x + 0.1}] 0.6
label_pin SH_N metal2 [expr {$mp_x - 0.1}] 0 [expr {$mp_x + 0.1}] 0.6
label_pin IN metal3 [expr {$in_x - 0.1}] [expr {$height - 1.0}] [expr {$in_x + 0.1}] $height

select top cell
gds write sample_hold.gds
quit -noprompt
