# Self-resetting pixel at the column's 15 um by 20 um pitch, devices and wiring drawn by hand
drc off
load pixel
units microns
box values 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# Device sizes, as in xschem/pixel.sch
set sizes {
    MLIM {w 2 l 8}
    MBYP {w 0.5 l 0.45}
    MP1 {w 0.3 l 5}
    MN1 {w 0.5 l 2}
    MP3A {w 0.3 l 8}
    MP3B {w 0.3 l 8}
    MN3 {w 0.3 l 0.45}
    MNR {w 0.3 l 0.45}
    MPR {w 1 l 8}
    MRS {w 0.5 l 0.45}
    MSF {w 0.3 l 0.75}
    MSEL {w 4 l 0.45}
    MOP {w 0.5 l 0.45}
    MON {w 0.3 l 0.45}
    C1 {w 6.7 l 6.7}
    C2 {w 3 l 3}
}
proc size {name key} {
    global sizes
    return [dict get $sizes $name $key]
}

set width 15.0
set height 20.0
set window {0.5 0.5 8.5 8.5}

# Metal4 lines through the strip, right of the photodiode window. The gap between VRP and VDD
# holds C2's top-plate via stack.
set line_x [dict create VSS 9.0 VSTI 9.6 VLIM 10.2 VRP 10.8 VDD 13.2 COL 13.8 VDDD 14.4]

# Wells are painted over what they hold, grown by 0.62 um
set well_content [dict create]
proc hold {well x1 y1 x2 y2} {
    global well_content
    dict lappend well_content $well [list $x1 $y1 $x2 $y2]
}

# VSTI well beside the window
# MLIM and the two halves of MP3 stand upright on one VLIM gate band.
set band_y 1.52
set mlim [mos p v 9.2 $band_y [size MLIM w] [size MLIM l]]
set mp3a [mos p v 11.6 $band_y [size MP3A w] [size MP3A l]]
set mp3b [mos p v 12.3 $band_y [size MP3B w] [size MP3B l]]
set band_top [expr {$band_y + 0.68 + [size MLIM l]}]
set gate_y1 [expr {$band_y + 0.34}]
set gate_y2 [expr {$gate_y1 + [size MLIM l]}]
rect poly 11.2 $gate_y1 11.6 $gate_y2
rect poly 11.9 $gate_y1 12.3 $gate_y2
polycon 8.98 5.0
rect poly 8.98 4.85 9.2 5.15
hold VSTI 9.2 $band_y 12.6 $band_top

# VT at the top of MLIM, VSTI at its bottom; MP3A runs from VSTI at the top to the middle node
# at the bottom, and MP3B from there up to B
set vsti_bottom [lindex $mlim 0 1]
set vt_y [lindex $mlim 1 1]
wire metal1 0.2 [lindex $mp3a 0 0] $vsti_bottom [lindex $mp3b 0 0] $vsti_bottom

# MBYP and MRS above the band, both drawn from VSTI in the middle
set row_y 10.95
set mbyp [mos p h 9.2 $row_y [size MBYP w] [size MBYP l]]
set mrs [mos p h 10.6 $row_y [size MRS w] [size MRS l]]
set row_top [expr {$row_y + max([size MBYP w], [size MRS w])}]
hold VSTI 9.2 $row_y [expr {10.6 + 0.68 + [size MRS l]}] $row_top
set gate_pad_y [expr {$row_top + 0.22}]
foreach device [list $mbyp $mrs] {
    lassign [lindex $device 2] gx gy
    polycon $gx $gate_pad_y
    rect poly [expr {$gx - 0.15}] $row_top [expr {$gx + 0.15}] $gate_pad_y
}

# MP1 upright at the right, VT at the bottom and A at the top
set mp1_y 7.39
set mp1 [mos p v 13.18 $mp1_y [size MP1 w] [size MP1 l]]
set mp1_top [expr {$mp1_y + 0.68 + [size MP1 l]}]
set mp1_gate_y [lindex $mp1 2 1]
polycon 13.7 $mp1_gate_y
rect poly 13.48 [expr {$mp1_gate_y - 0.15}] 13.7 [expr {$mp1_gate_y + 0.15}]
hold VSTI 13.18 $mp1_y 13.48 $mp1_top

tap n 13.3 6.5
hold VSTI 13.12 6.32 13.48 6.68

# nMOS in the gap between the VSTI and VDD wells
set nrow_y 14.59
foreach {name} {MN3 MNR} {
    if {[size $name w] != [size MN3 w] || [size $name l] != [size MN3 l]} {
        error "MN3 and MNR share one diffusion and must have the same size"
    }
}
set mn1 [mos n h 9.6 [expr {$nrow_y - [size MN1 w] / 2.0}] [size MN1 w] [size MN1 l]]
set mn3r [mos n h 12.5 [expr {$nrow_y - [size MN3 w] / 2.0}] [size MN3 w] [size MN3 l] 2]
set mon [mos n h 6.9 [expr {$nrow_y - [size MON w] / 2.0}] [size MON w] [size MON l]]
tap p 6.40 $nrow_y 0.25

# A strap under both gates of MN3 and MNR, its contact right over MP1's drain. A swings on
# tens of nanoamperes, so every femtofarad on it adds to the dead time.
set strap_y [expr {$nrow_y - [size MN3 w] / 2.0 - 0.18}]
lassign [lindex $mn3r 3] gate_a_x
lassign [lindex $mn3r 4] gate_b_x
set half_l [expr {[size MN3 l] / 2.0}]
rect poly [expr {$gate_a_x - $half_l}] [expr {$strap_y - 0.33}] [expr {$gate_b_x + $half_l}] $strap_y
set a_pad [list 13.33 [expr {$strap_y - 0.18}]]
polycon {*}$a_pad

# gate pads below MN1 and MON
set mn1_pad_y [expr {$nrow_y - [size MN1 w] / 2.0 - 0.3}]
set mn1_pad_x 11.58
polycon $mn1_pad_x $mn1_pad_y
rect poly [expr {$mn1_pad_x - 0.15}] $mn1_pad_y [expr {$mn1_pad_x + 0.15}] [expr {$nrow_y - [size MN1 w] / 2.0}]
set mon_gate_x [lindex $mon 2 0]
set mon_pad_y [expr {$nrow_y - [size MON w] / 2.0 - 0.3}]
polycon $mon_gate_x $mon_pad_y

# VDD well at the top: tap, MPR lying down, MSEL as two fingers
set top_y 16.11
tap n 1.70 16.35
hold VDD 1.52 16.17 1.88 16.53
set mpr [mos p h 2.09 $top_y [size MPR w] [size MPR l]]
set mpr_end [expr {2.09 + 0.68 + [size MPR l]}]
hold VDD 2.09 $top_y $mpr_end [expr {$top_y + [size MPR w]}]
polycon 3.0 [expr {$top_y + [size MPR w] + 0.22}]
set finger [expr {[size MSEL w] / 2.0}]
set msel_x [expr {$mpr_end + 0.47}]
set msel [mos p h $msel_x $top_y $finger [size MSEL l] 2]
set msel_end [expr {$msel_x + 0.68 + 2 * [size MSEL l] + 0.38}]
hold VDD $msel_x $top_y $msel_end [expr {$top_y + $finger}]

# RSEL_N strap under both fingers, SRC strap over the outer stripes
set rsel_y 15.68
lassign [lindex $msel 3] gate_a_x
lassign [lindex $msel 4] gate_b_x
set half_l [expr {[size MSEL l] / 2.0}]
rect poly [expr {$gate_a_x - $half_l}] [expr {$rsel_y - 0.15}] [expr {$gate_b_x + $half_l}] [expr {$rsel_y + 0.15}]
rect poly [expr {$gate_a_x - $half_l}] $rsel_y [expr {$gate_a_x + $half_l}] $top_y
rect poly [expr {$gate_b_x - $half_l}] $rsel_y [expr {$gate_b_x + $half_l}] $top_y
set col_x [lindex $msel 1 0]
polycon $col_x $rsel_y
set src_strap_y [expr {$top_y + $finger + 0.29}]
foreach k {0 2} {
    set sx [lindex $msel $k 0]
    rect metal1 [expr {$sx - 0.08}] [expr {$top_y + 1}] [expr {$sx + 0.08}] $src_strap_y
}
wire metal1 0.2 [lindex $msel 0 0] $src_strap_y [lindex $msel 2 0] $src_strap_y

# SRC well: MSF upright over its tap, the gate pad on the right. The space up to x = 3.2 um
# is kept free for a larger follower.
set msf_x 1.52
set msf_y 9.79
tap n 1.70 9.40
hold SRC 1.52 9.22 1.88 9.58
set msf [mos p v $msf_x $msf_y [size MSF w] [size MSF l]]
set msf_right [expr {$msf_x + [size MSF w]}]
set msf_top [expr {$msf_y + 0.68 + [size MSF l]}]
hold SRC 1.52 9.22 $msf_right $msf_top
set msf_gate [list [expr {$msf_right + 0.5}] [lindex $msf 2 1]]
polycon {*}$msf_gate
rect poly $msf_right [expr {[lindex $msf_gate 1] - 0.15}] [lindex $msf_gate 0] [expr {[lindex $msf_gate 1] + 0.15}]
wire metal1 0.16 1.70 9.40 [lindex $msf 0 0] [lindex $msf 0 1]

# VDDD well: MOP upright over its tap, the gate pad on the left
tap n 5.74 9.40
set mop [mos p v 5.56 9.79 [size MOP w] [size MOP l]]
set mop_top [expr {9.79 + 0.68 + [size MOP l]}]
hold VDDD 5.56 9.22 [expr {5.56 + [size MOP w]}] $mop_top
set mop_gate [list 5.28 [lindex $mop 2 1]]
polycon {*}$mop_gate
wire metal1 0.16 5.74 9.40 [lindex $mop 0 0] [lindex $mop 0 1]

dict for {net boxes} $well_content {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach item $boxes {
        lassign $item a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    rect nwell [expr {$x1 - 0.62}] [expr {$y1 - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}]
    set well_box($net) [list [expr {$x1 - 0.62}] [expr {$y1 - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}]]
}

# Wells stay 0.9 um inside every edge, so that pixels side by side or stacked keep 1.8 um
# between unlike wells
foreach net [array names well_box] {
    lassign $well_box($net) x1 y1 x2 y2
    if {$x1 < 0.9 - 1e-6 || $x2 > $width - 0.9 + 1e-6 || $y1 < 0.9 - 1e-6 || $y2 > $height - 0.9 + 1e-6} {
        error "well $net at $well_box($net) is closer than 0.9 um to the pixel's edge"
    }
}

# Lane on metal3 from a metal2 drop to a metal4 line
proc to_line {net x y} {
    global line_x
    set lx [dict get $line_x $net]
    wire metal3 0.2 $x $y $lx $y
    via3 $lx $y
}

# VSTI
stack 9.6 $vsti_bottom
lassign [lindex $mrs 0] vsti_x vsti_row
lassign [lindex $mp3a 1] mp3a_x mp3a_top
wire metal1 0.16 [lindex $mbyp 1 0] $vsti_row $vsti_x $vsti_row
wire metal1 0.2 $vsti_x $vsti_row $vsti_x 10.55 $mp3a_x 10.55 $mp3a_x $mp3a_top
stack 11.3 10.55 1 3
to_line VSTI 11.3 10.55
stack 13.3 6.5 1 3
to_line VSTI 13.3 6.5

# VLIM
wire metal1 0.2 8.98 5.0 10.2 5.0
stack 10.2 5.0

# VT
wire metal1 0.16 [lindex $mbyp 0 0] $vt_y [lindex $mbyp 0 0] [lindex $mbyp 0 1]
lassign [lindex $mp1 0] mp1_x mp1_vt
via1 9.8 $vt_y
via1 $mp1_x $mp1_vt
wire metal2 0.2 9.8 $vt_y 9.8 $mp1_vt $mp1_x $mp1_vt

# A
lassign [lindex $mp1 1] mp1_x mp1_a
lassign [lindex $mn1 1] mn1_a_x
wire metal1 0.2 $mp1_x $mp1_a {*}$a_pad $mn1_a_x [lindex $a_pad 1] $mn1_a_x $nrow_y

# PD
set pd_y 11.7
lassign [lindex $mrs 1] pd_x pd_row
via1 $pd_x $pd_row
wire metal2 0.3 $pd_x $pd_row $pd_x $pd_y
via2 $pd_x $pd_y
wire metal2 0.2 $pd_x $pd_y $pd_x $mn1_pad_y
via1 $pd_x $mn1_pad_y
via1 13.7 $mp1_gate_y
wire metal2 0.2 13.7 $mp1_gate_y 13.7 $pd_y
via2 13.7 $pd_y
via1 {*}$msf_gate
wire metal2 0.2 {*}$msf_gate [lindex $msf_gate 0] $pd_y
via2 [lindex $msf_gate 0] $pd_y
wire metal3 0.2 [lindex $msf_gate 0] $pd_y 13.7 $pd_y

# B, from MP3B to the output inverter
set b_y 12.4
set b_drops [list [lindex $mp3b 1] [list [lindex $mbyp 2 0] $gate_pad_y] [lindex $mn3r 0] \
    [list $mon_gate_x $mon_pad_y] $mop_gate]
set b_end [lindex $mn3r 0 0]
foreach point $b_drops {
    lassign $point bx by
    via1 $bx $by
    wire metal2 0.2 $bx $by $bx $b_y
    via2 $bx $b_y
}
wire metal3 0.2 [lindex $mop_gate 0] $b_y $b_end $b_y

# VSS
set vss_y 13.6
lassign [lindex $mon 0] mon_vss_x
wire metal1 0.2 6.40 $nrow_y $mon_vss_x $nrow_y
set vss_drops [list [list 6.40 $nrow_y] [lindex $mn3r 1] [lindex $mn1 0] [lindex $msf 1]]
foreach point $vss_drops {
    lassign $point vx vy
    via1 $vx $vy
    wire metal2 0.2 $vx $vy $vx $vss_y
    via2 $vx $vss_y
}
wire metal3 0.2 [lindex $msf 1 0] $vss_y [lindex $mn3r 1 0] $vss_y
via3 [dict get $line_x VSS] $vss_y

# RST_N, from MPR's drain down to MRS's gate
set rst_n_x [lindex $mpr 1 0]
lassign [lindex $mrs 2] mrs_gate_x
set rst_n_low [expr {$gate_pad_y + 0.23}]
wire metal1 0.2 $mrs_gate_x $gate_pad_y $mrs_gate_x $rst_n_low $rst_n_x $rst_n_low
via1 $rst_n_x $rst_n_low
via1 $rst_n_x [lindex $mpr 1 1]
wire metal2 0.2 $rst_n_x $rst_n_low $rst_n_x [lindex $mpr 1 1]

# RST out to the left edge
set rst_y 14.25
lassign [lindex $mon 1] mon_rst_x
wire metal1 0.2 $mon_rst_x $nrow_y 8.4 $nrow_y
via1 8.4 $nrow_y
wire metal2 0.3 8.4 $nrow_y 8.4 $rst_y
via2 8.4 $rst_y
lassign [lindex $mop 1] mop_rst_x mop_rst_y
via1 $mop_rst_x $mop_rst_y
wire metal2 0.2 $mop_rst_x $mop_rst_y $mop_rst_x $rst_y
via2 $mop_rst_x $rst_y
wire metal3 0.2 0.1 $rst_y 8.4 $rst_y

# VDDD
via1 5.74 9.40
wire metal2 0.3 5.74 9.40 5.74 9.0
via2 5.74 9.0
to_line VDDD 5.74 9.0

# SRC from the follower's well up to the select's outer stripes
set src_y 15.55
via1 1.2 9.40
wire metal1 0.2 1.2 9.40 1.70 9.40
wire metal2 0.2 1.2 9.40 1.2 $src_y
via2 1.2 $src_y
set src_x [lindex $msel 0 0]
via1 $src_x 16.5
wire metal2 0.2 $src_x 16.5 $src_x $src_y
via2 $src_x $src_y
wire metal3 0.2 1.2 $src_y $src_x $src_y

# RSEL_N out to the left edge
set rsel_lane 16.9
via1 $col_x $rsel_y
wire metal2 0.2 $col_x $rsel_y $col_x $rsel_lane
via2 $col_x $rsel_lane
wire metal3 0.2 0.1 $rsel_lane $col_x $rsel_lane

# COL
stack $col_x 17.65 1 3
to_line COL $col_x 17.65

# VRP and VDD
set vrp_pad [list 3.0 [expr {$top_y + [size MPR w] + 0.22}]]
via1 {*}$vrp_pad
wire metal2 0.2 {*}$vrp_pad 3.0 18.0
via2 3.0 18.0
to_line VRP 3.0 18.0
lassign [lindex $mpr 0] vdd_x vdd_y
wire metal1 0.3 1.70 16.35 $vdd_x 16.35
via1 $vdd_x $vdd_y
wire metal2 0.2 $vdd_x $vdd_y $vdd_x 18.7
via2 $vdd_x 18.7
to_line VDD $vdd_x 18.7

# MIM capacitors over the devices, plates on VSS
proc place {gen name x y params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}[dict merge [sg13g2::${gen}_defaults] $params]
    select cell $name
    set child [lindex [lindex [lindex [what -list] 2] 0] 1]
    set bb [cellname list property $child FIXED_BBOX]
    set box_w [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set box_h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    move e $x
    move n $y
    select clear
    return [list $x $y [expr {$x + $box_w}] [expr {$y + $box_h}]]
}
set c1_box [place cap_cmim C1 0.3 11.8 [dict merge {doports 0} [dict get $sizes C1]]]
set c2_box [place cap_cmim C2 10.2 15.55 [dict merge {doports 0} [dict get $sizes C2]]]
rect metal5 [lindex $c1_box 2] 16.0 [lindex $c2_box 0] 19.5
via4 [dict get $line_x VSS] 17.5

# Top plates on TopMetal1 down past the plate to a Metal5 island, then to metal3
proc top_plate {box} {
    set cx [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
    set cy [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
    set iy [expr {[lindex $box 1] - 0.65}]
    rect metal6 [expr {$cx - 0.82}] [expr {$iy - 0.8}] [expr {$cx + 0.82}] $cy
    square metal5 $cx $iy 0.36
    square via5 $cx $iy 0.31
    via4 $cx $iy
    via3 $cx $iy
    return [list $cx $iy]
}
lassign [top_plate $c1_box] c1_x c1_y
wire metal3 0.2 $c1_x $c1_y $c1_x $pd_y
lassign [top_plate $c2_box] c2_x c2_y
lassign [lindex $mn3r 2] mnr_x
wire metal1 0.2 $mnr_x $nrow_y $mnr_x $c2_y
stack $mnr_x $c2_y 1 3
wire metal3 0.2 $mnr_x $c2_y $rst_n_x $c2_y
via2 $rst_n_x $c2_y

# Metal4 lines and ports
dict for {net lx} $line_x {
    rect metal4 [expr {$lx - 0.15}] 0 [expr {$lx + 0.15}] $height
    box values [expr {$lx - 0.15}] 0 [expr {$lx + 0.15}] 0.6
    label $net c metal4
    port make
}
foreach {net ly} [list RSEL_N $rsel_lane RST $rst_y] {
    box values 0 [expr {$ly - 0.1}] 0.6 [expr {$ly + 0.1}]
    label $net c metal3
    port make
}
set pd_place [list metal3 [lindex $msf_gate 0] [expr {$pd_y - 0.1}] [expr {[lindex $msf_gate 0] + 0.6}] [expr {$pd_y + 0.1}]]
box values {*}[lrange $pd_place 1 end]
label PD c metal3
port make

# Port places for the strip
set out [open pixel_ports.tcl w]
puts $out "set pixel_height $height"
dict for {net lx} $line_x {
    puts $out "dict set pixel_ports $net {metal4 [expr {$lx - 0.15}] 0 [expr {$lx + 0.15}] 0.6}"
}
foreach {net ly} [list RSEL_N $rsel_lane RST $rst_y] {
    puts $out "dict set pixel_ports $net {metal3 0 [expr {$ly - 0.1}] 0.6 [expr {$ly + 0.1}]}"
}
puts $out "dict set pixel_ports PD {$pd_place}"
close $out

select top cell
gds write pixel.gds
quit -noprompt
