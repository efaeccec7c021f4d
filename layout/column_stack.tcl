# One column at the 15 um pitch: four strips over the load, the sample-and-hold and the follower
drc off
# the leaves go into the stack's GDS as they were written, thick-oxide hints included
gds readonly true
gds read pixel_strip.gds
gds read mirror_bank.gds
gds read sample_hold.gds
gds read ota_follower.gds
load column_stack
units microns
box values 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

set width 15.0
set pixel_height 20.0
set strip_height [expr {4 * $pixel_height}]
set strips 4

# Bands between the blocks, bottom up, and the blocks' heights
set band_out 4.0
set ota_height 36.85
set band_strobe 4.6
set hold_height 18.5
set band_column 4.0
set load_height 50.6
set band_bias 7.4

set ota_y $band_out
set ota_top [expr {$ota_y + $ota_height}]
set hold_y [expr {$ota_top + $band_strobe}]
set hold_top [expr {$hold_y + $hold_height}]
set load_y [expr {$hold_top + $band_column}]
set load_top [expr {$load_y + $load_height}]
set strip_y [expr {$load_top + $band_bias}]
set height [expr {$strip_y + $strips * $strip_height}]

# Placement, each block by its own origin
proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    select clear
}

place ota_follower 0 $ota_y
place sample_hold 0 $hold_y
place mirror_bank 0 $load_y
for {set k 0} {$k < $strips} {incr k} {
    place pixel_strip 0 [expr {$strip_y + $k * $strip_height}]
}

# Straps run from edge to edge, so that stacks side by side join them. A net with two straps
# is labelled on the last one drawn.
set strap_place [dict create]
proc strap {net layer y w} {
    global width strap_place
    rect $layer 0 [expr {$y - $w / 2.0}] $width [expr {$y + $w / 2.0}]
    dict set strap_place $net [list $layer 0 [expr {$y - $w / 2.0}] 0.6 [expr {$y + $w / 2.0}]]
}

# Bias band under the strips. Every strip line drops on metal4 to its own strap.
set y_col [expr {$load_top + 0.5}]
set y_vdd [expr {$load_top + 1.3}]
set y_vss [expr {$load_top + 2.3}]
set y_vbp [expr {$load_top + 3.2}]
set y_vrp [expr {$load_top + 4.0}]
set y_vlim [expr {$load_top + 4.8}]
set y_vsti [expr {$load_top + 5.6}]
set y_vddd [expr {$load_top + 6.5}]

strap VDD metal3 $y_vdd 0.6
strap VSS metal3 $y_vss 0.6
strap VBP metal3 $y_vbp 0.4
strap VRP metal3 $y_vrp 0.4
strap VLIM metal3 $y_vlim 0.4
strap VSTI metal3 $y_vsti 0.6
strap VDDD metal3 $y_vddd 0.6

foreach {net lx ly} [list VSS 9.1 $y_vss VSTI 9.7 $y_vsti VLIM 10.3 $y_vlim VRP 10.9 $y_vrp \
        VDD 13.2 $y_vdd COL 13.8 $y_col VDDD 14.4 $y_vddd] {
    rect metal4 [expr {$lx - 0.15}] [expr {$ly - 0.3}] [expr {$lx + 0.15}] $strip_y
    via3 $lx $ly
}

# load's VDD straight up into its strap, VBP over the VDD strap on metal4
rect metal3 1.61 $load_top 2.01 $y_vdd
set y_hop [expr {$load_top + 0.45}]
rect metal3 6.4 $load_top 6.8 $y_hop
via3 6.6 $y_hop
wire metal4 0.4 6.6 $y_hop 6.6 $y_vbp
via3 6.6 $y_vbp

# column line from the strips to the load
rect metal3 9.99 $load_top 10.39 $y_col
wire metal3 0.3 10.19 $y_col 13.8 $y_col

# Column band between the load and the sample-and-hold
set y_col_jog [expr {$hold_top + 3.0}]
set y_vdd_jog [expr {$hold_top + 2.2}]
rect metal3 9.99 $y_col_jog 10.39 $load_y
wire metal3 0.3 10.19 $y_col_jog 6.0 $y_col_jog
rect metal3 5.9 $hold_top 6.1 $y_col_jog

rect metal3 13.8 $hold_top 14.2 $y_vdd_jog
via3 14.0 $y_vdd_jog
wire metal4 0.4 7.74 $y_vdd_jog 14.0 $y_vdd_jog

# VSS from the hold's line up to the bias band, over the load
set y_vss_up [expr {$hold_top + 0.5}]
rect metal3 0.8 $hold_top 1.2 $y_vss_up
via3 1.0 $y_vss_up
wire metal4 0.4 1.0 $y_vss_up 1.0 $y_vss
via3 1.0 $y_vss

# VDD trunk from the follower's pin to the bias band, clear of the hold's metal4 landing
rect metal4 7.54 [expr {$ota_top - 1.0}] 7.94 [expr {$y_vdd + 0.3}]
via3 7.74 $y_vdd

# Strobe band between the follower and the sample-and-hold
set y_sh [expr {$hold_y - 1.0}]
set y_sh_n [expr {$hold_y - 1.7}]
set y_sh_n_hop [expr {$hold_y - 0.35}]
set y_hold_jog [expr {$hold_y - 2.4}]
strap SH metal2 $y_sh 0.3
strap SH_N metal2 $y_sh_n 0.3
rect metal2 3.9 $y_sh 4.1 $hold_y

# SH_N steps over the SH strap on metal3
rect metal2 9.4 $y_sh_n_hop 9.6 $hold_y
via2 9.5 $y_sh_n_hop
wire metal3 0.2 9.5 $y_sh_n_hop 9.5 $y_sh_n
via2 9.5 $y_sh_n

# hold node to the follower's input
rect metal3 6.9 $y_hold_jog 7.1 $hold_y
wire metal3 0.3 7.0 $y_hold_jog 14.0 $y_hold_jog
rect metal3 13.8 $ota_top 14.2 $y_hold_jog

# VSS down from the hold's line to the trunk over the follower
rect metal3 0.8 $y_sh 1.2 $hold_y
wire metal3 0.4 1.0 $y_sh 3.0 $y_sh
via3 3.0 $y_sh

# Output band under the follower
set y_vbn 1.0
set y_vss_out 2.2
set y_drop 3.3
strap VSS metal3 $y_vss_out 0.8
strap VBN metal3 $y_vbn 0.4
rect metal3 9.49 $y_vss_out 9.89 $ota_y
wire metal4 0.4 3.0 $y_vss_out 3.0 $y_sh
via3 3.0 $y_vss_out

rect metal3 5.11 $y_drop 5.51 $ota_y
via3 5.31 $y_drop
wire metal4 0.4 5.31 $y_drop 5.31 $y_vbn
via3 5.31 $y_vbn

rect metal3 0.8 $y_drop 1.2 $ota_y
via3 1.0 $y_drop
rect metal4 0.8 0 1.2 $y_drop

# RST bundle from the strips' bottom to the stack's bottom. The hold capacitor's plate fills
# metal5 over the sample-and-hold, so the tracks pass it on metal4, with their vias staggered.
set track_x0 8.62
set track_pitch 0.41
set tracks 16
for {set k 0} {$k < $tracks} {incr k} {
    set x [expr {$track_x0 + $k * $track_pitch}]
    set stagger [expr {($k % 2) * 0.6}]
    set y_upper [expr {$hold_top + 0.6 + $stagger}]
    set y_lower [expr {$ota_top + 0.8 + $stagger}]
    rect metal5 [expr {$x - 0.1}] [expr {$y_upper - 0.25}] [expr {$x + 0.1}] $strip_y
    square via4 $x $y_upper 0.1
    rect metal4 [expr {$x - 0.1}] [expr {$y_lower - 0.25}] [expr {$x + 0.1}] [expr {$y_upper + 0.25}]
    square via4 $x $y_lower 0.1
    rect metal5 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$y_lower + 0.25}]
}

# Ports
set port_place [dict create]
proc stack_pin {name layer x1 y1 x2 y2} {
    global port_place
    pin $name $layer $x1 $y1 $x2 $y2
    dict set port_place $name [list $layer $x1 $y1 $x2 $y2]
}

foreach net {VDD VSTI VDDD VSS VBP VBN VLIM VRP SH SH_N} {
    stack_pin $net {*}[dict get $strap_place $net]
}
stack_pin OUT metal4 0.8 0 1.2 0.6
for {set k 0} {$k < $tracks} {incr k} {
    set x [expr {$track_x0 + $k * $track_pitch}]
    stack_pin RST$k metal5 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.6
}
for {set k 0} {$k < $strips * 4} {incr k} {
    set y [expr {$strip_y + $k * $pixel_height}]
    stack_pin RSEL_N$k metal3 0 [expr {$y + 16.8}] 0.6 [expr {$y + 17.0}]
}
for {set k 0} {$k < $strips * 4} {incr k} {
    set y [expr {$strip_y + $k * $pixel_height}]
    stack_pin PD$k metal3 2.32 [expr {$y + 11.6}] 2.92 [expr {$y + 11.8}]
}

# Port places for the pair
set out [open column_stack_ports.tcl w]
puts $out "set stack_width $width"
dict for {net place} $port_place {
    puts $out "dict set stack_ports $net {$place}"
}
close $out

# The pixels' thick-oxide hint reaches 0.18 um past the pitch, so the abstract takes the pitch
select top cell
box values 0 0 $width $height
units internal
property FIXED_BBOX [box values]
units microns
gds write column_stack.gds
lef write column_stack.lef
quit -noprompt
