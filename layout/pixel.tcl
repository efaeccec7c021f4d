# Self-resetting pixel at the column's 15 um by 20 um pitch, devices and wiring drawn by hand
drc off
load pixel
units microns
box values 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# Device sizes, as in xschem/pixel.sch
set sizes {
    MLIM {w 2.2 l 5}
    MBYP {w 0.5 l 0.45}
    MP1 {w 0.3 l 2.5}
    MN1 {w 0.5 l 1}
    MP3A {w 0.3 l 8}
    MP3B {w 0.3 l 8}
    MN3 {w 0.3 l 0.45}
    MNR {w 0.3 l 0.45}
    MPR {w 0.5 l 1}
    MPI {w 0.3 l 1}
    MNI {w 0.4 l 0.45}
    MPG {w 0.3 l 1}
    MNG {w 0.3 l 0.45}
    MCF {w 1 l 1}
    MRS {w 1 l 0.45}
    MSF {w 0.3 l 0.75}
    MSEL {w 4 l 0.45}
    MOP {w 1 l 0.45}
    MON {w 0.3 l 0.45}
    C1 {w 6.7 l 6.7}
}
proc size {name key} {
    global sizes
    return [dict get $sizes $name $key]
}

set width 15.0
set height 20.0
set window {0.5 0.5 8.5 8.5}

# Metal4 lines through the strip, right of the photodiode window. VSS keeps 0.23 um from
# the metal4 landing of the pixel's own RST at the window's edge.
set line_x [dict create VSS 9.1 VSTI 9.7 VLIM 10.3 VRP 10.9 VDD 13.2 COL 13.8 VDDD 14.4]

# RST tracks on metal5 beside the window, position 0 nearest to it
set track_x0 8.62
set track_pitch 0.41
set tracks 16
set jog_y0 13.55
set jog_pitch 0.42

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
set mp3a [mos p v 11.7 $band_y [size MP3A w] [size MP3A l]]
set mp3b [mos p v 12.3 $band_y [size MP3B w] [size MP3B l]]
set band_top [expr {$band_y + 0.68 + [size MP3A l]}]
set gate_y1 [expr {$band_y + 0.34}]
rect poly [expr {9.2 + [size MLIM w]}] $gate_y1 11.7 [expr {$gate_y1 + [size MLIM l]}]
rect poly 12.0 $gate_y1 12.3 [expr {$gate_y1 + [size MP3A l]}]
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
foreach device [list $mbyp $mrs] name {MBYP MRS} {
    lassign [lindex $device 2] gx gy
    polycon $gx $gate_pad_y
    rect poly [expr {$gx - 0.15}] [expr {$row_y + [size $name w]}] [expr {$gx + 0.15}] $gate_pad_y
}

# MP1 upright at the right, VT at the bottom and A at the top, its top kept where the
# A strap is nearest
set mp1_y [expr {13.07 - 0.68 - [size MP1 l]}]
set mp1 [mos p v 13.18 $mp1_y [size MP1 w] [size MP1 l]]
set mp1_top [expr {$mp1_y + 0.68 + [size MP1 l]}]
set mp1_gate_y [lindex $mp1 2 1]
set mp1_pad_x 13.7
polycon $mp1_pad_x $mp1_gate_y
rect poly 13.48 [expr {$mp1_gate_y - 0.15}] $mp1_pad_x [expr {$mp1_gate_y + 0.15}]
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
set mn1 [mos n h 11.0 [expr {$nrow_y - [size MN1 w] / 2.0}] [size MN1 w] [size MN1 l]]
set mn3r [mos n h 12.95 [expr {$nrow_y - [size MN3 w] / 2.0}] [size MN3 w] [size MN3 l] 2]
set mon [mos n h 6.0 [expr {$nrow_y - [size MON w] / 2.0}] [size MON w] [size MON l]]
tap p 5.5 $nrow_y 0.25

# Reset gate: the second inverter ends where MSEL leaves room and the first one stands at its
# left, each nMOS under its pMOS on one gate
set stage_end 10.77
set mpg_x [expr {$stage_end - 0.68 - [size MPG l]}]
set mpi_x [expr {$mpg_x + 0.15 - 0.53 - [size MPI l]}]
set mng_x [expr {$stage_end - 0.68 - [size MNG l]}]
set mni [mos n h $mpi_x [expr {$nrow_y - [size MNI w] / 2.0}] [size MNI w] [size MNI l]]
set mng [mos n h $mng_x [expr {$nrow_y - [size MNG w] / 2.0}] [size MNG w] [size MNG l]]
lassign [lindex $mni 2] mni_gate_x
lassign [lindex $mng 2] mng_gate_x
set dly_pad [list [expr {$mni_gate_x + 0.075}] 15.1]
polycon {*}$dly_pad
set mng_pad [list $mng_gate_x [expr {$nrow_y - [size MNG w] / 2.0 - 0.36}]]
polycon {*}$mng_pad
rect poly [expr {$mng_gate_x - 0.15}] [lindex $mng_pad 1] [expr {$mng_gate_x + 0.15}] $nrow_y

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
set mn1_pad_x 11.95
polycon $mn1_pad_x $mn1_pad_y
rect poly [expr {$mn1_pad_x - 0.15}] $mn1_pad_y [expr {$mn1_pad_x + 0.15}] [expr {$nrow_y - [size MN1 w] / 2.0}]
set mon_gate_x [lindex $mon 2 0]
set mon_pad_y [expr {$nrow_y - [size MON w] / 2.0 - 0.3}]
polycon $mon_gate_x $mon_pad_y

# VDD well at the top: MPI and MPG on one diffusion, MCF on MPI's gate, MPR beside MCF, MSEL
# as two fingers
if {[size MPI w] != [size MPG w] || [size MCF l] != [size MPI l] || [size MNI l] > [size MPI l] \
        || [size MNG l] > [size MPG l]} {
    error "MPI and MPG need one width, MCF MPI's length, and each nMOS gate must fit its pMOS gate"
}
set top_y 16.11
set mpi [mos p h $mpi_x $top_y [size MPI w] [size MPI l]]
set mpg [mos p h $mpg_x $top_y [size MPG w] [size MPG l]]
hold VDD $mpi_x $top_y $stage_end [expr {$top_y + [size MPI w]}]
foreach {name gate_x} [list MNI $mni_gate_x MNG $mng_gate_x] {
    set half_l [expr {[size $name l] / 2.0}]
    rect poly [expr {$gate_x - $half_l}] $nrow_y [expr {$gate_x + $half_l}] $top_y
}

set row_b [expr {$top_y + [size MPI w] + 0.59}]
set mcf [mos p h $mpi_x $row_b [size MCF w] [size MCF l]]
hold VDD $mpi_x $row_b [expr {$mpi_x + 0.68 + [size MCF l]}] [expr {$row_b + [size MCF w]}]
lassign [lindex $mpi 2] mpi_gate_x
set half_l [expr {[size MPI l] / 2.0}]
rect poly [expr {$mpi_gate_x - $half_l}] $top_y [expr {$mpi_gate_x + $half_l}] $row_b
set neck_pad [list [expr {$mpi_gate_x - $half_l + 0.2}] [expr {$row_b - 0.28}]]
polycon {*}$neck_pad
set mcf_strap_y [expr {$row_b + [size MCF w] + 0.29}]
foreach k {0 1} {
    set sx [lindex $mcf $k 0]
    rect metal1 [expr {$sx - 0.08}] [expr {$row_b + 0.5}] [expr {$sx + 0.08}] $mcf_strap_y
}

set mpr_x [expr {$mpi_x - 0.89 - [size MPR l]}]
set mpr [mos p h $mpr_x $row_b [size MPR w] [size MPR l]]
hold VDD $mpr_x $row_b [expr {$mpi_x - 0.21}] [expr {$row_b + [size MPR w]}]
set vrp_pad [list [lindex $mpr 2 0] [expr {$row_b + [size MPR w] + 0.22}]]
polycon {*}$vrp_pad
lassign [lindex $mpr 0] vdd_x vdd_y
tap n [expr {$mpr_x - 0.39}] $vdd_y
hold VDD [expr {$mpr_x - 0.57}] [expr {$vdd_y - 0.18}] [expr {$mpr_x - 0.21}] [expr {$vdd_y + 0.18}]

set finger [expr {[size MSEL w] / 2.0}]
set msel_x [expr {$stage_end + 0.47}]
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

# VDDD well: MOP upright over its tap as two fingers on one drain, so that the well keeps
# 1.8 um from the VSTI well. The gate strap and pad are on the left.
tap n 5.74 9.40
set mop_finger [expr {[size MOP w] / 2.0}]
set mop [mos p v 5.56 9.79 $mop_finger [size MOP l] 2]
set mop_top [expr {9.79 + 0.68 + 2 * [size MOP l] + 0.38}]
hold VDDD 5.56 9.22 [expr {5.56 + $mop_finger}] $mop_top
set mop_gate [list 5.2 [lindex $mop 1 1]]
rect poly 5.05 [expr {9.79 + 0.34}] 5.38 [expr {9.79 + 0.34 + 2 * [size MOP l] + 0.38}]
polycon {*}$mop_gate
wire metal1 0.16 5.74 9.40 [lindex $mop 0 0] [lindex $mop 0 1]
wire metal1 0.16 {*}[lindex $mop 0] 6.45 [lindex $mop 0 1] 6.45 [lindex $mop 2 1] {*}[lindex $mop 2]

# Thick oxide over the gap between MRS and MN1, which its generated shape leaves as a notch
box values 10.5 11.0 12.9 14.2
units internal
property MASKHINTS_THKOX [box values]
units microns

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
stack [dict get $line_x VSTI] $vsti_bottom
lassign [lindex $mrs 0] vsti_x vsti_row
lassign [lindex $mp3a 1] mp3a_x mp3a_top
wire metal1 0.16 [lindex $mbyp 1 0] $vsti_row $vsti_x $vsti_row
wire metal1 0.2 $vsti_x $vsti_row $vsti_x 10.55 $mp3a_x 10.55 $mp3a_x $mp3a_top
stack 11.3 10.55 1 3
to_line VSTI 11.3 10.55
stack 13.3 6.5 1 3
to_line VSTI 13.3 6.5

# VLIM
set vlim_x [dict get $line_x VLIM]
wire metal1 0.2 8.98 5.0 $vlim_x 5.0
stack $vlim_x 5.0

# VT
wire metal1 0.16 [lindex $mbyp 0 0] $vt_y [lindex $mbyp 0 0] [lindex $mbyp 0 1]
lassign [lindex $mp1 0] mp1_x mp1_vt
via1 11.0 $vt_y
via1 $mp1_x $mp1_vt
wire metal2 0.2 11.0 $vt_y $mp1_x $vt_y $mp1_x $mp1_vt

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
wire metal2 0.3 $pd_x $pd_y $mn1_pad_x $pd_y
wire metal2 0.2 $mn1_pad_x $pd_y $mn1_pad_x $mn1_pad_y
via1 $mn1_pad_x $mn1_pad_y
via1 $mp1_pad_x $mp1_gate_y
wire metal2 0.2 $mp1_pad_x $mp1_gate_y $mp1_pad_x $pd_y
via2 $mp1_pad_x $pd_y
via1 {*}$msf_gate
wire metal2 0.2 {*}$msf_gate [lindex $msf_gate 0] $pd_y
via2 [lindex $msf_gate 0] $pd_y
wire metal3 0.2 [lindex $msf_gate 0] $pd_y $mp1_pad_x $pd_y

# B, from MP3B and MN3 to the bypass gate
set b_y 12.35
lassign [lindex $mp3b 1] mp3b_x mp3b_top
lassign [lindex $mn3r 1] mn3_x
via1 $mp3b_x $mp3b_top
via1 $mn3_x $nrow_y
wire metal2 0.2 $mp3b_x $mp3b_top $mp3b_x $b_y $mn3_x $b_y $mn3_x $nrow_y
via2 $mp3b_x $b_y
set mbyp_gate [list [lindex $mbyp 2 0] $gate_pad_y]
via1 {*}$mbyp_gate
wire metal2 0.2 {*}$mbyp_gate [lindex $mbyp_gate 0] $b_y
via2 [lindex $mbyp_gate 0] $b_y
wire metal3 0.2 [lindex $mbyp_gate 0] $b_y $mp3b_x $b_y

# VSS
set vss_y 13.6
lassign [lindex $mon 0] mon_vss_x
wire metal1 0.2 5.5 $nrow_y $mon_vss_x $nrow_y
rect metal1 [expr {[lindex $mni 1 0] - 0.08}] [expr {$nrow_y - [size MNI w] / 2.0 + 0.02}] \
    [expr {[lindex $mng 0 0] + 0.15}] [expr {$nrow_y + [size MNI w] / 2.0 - 0.02}]
set vss_drops [list [list 5.5 $nrow_y] [lindex $mng 0] [lindex $mn3r 2] [lindex $mn1 0] \
    [lindex $msf 1]]
foreach point $vss_drops {
    lassign $point vx vy
    via1 $vx $vy
    wire metal2 0.2 $vx $vy $vx $vss_y
    via2 $vx $vss_y
}
wire metal3 0.2 [lindex $msf 1 0] $vss_y [lindex $mn3r 2 0] $vss_y
via3 [dict get $line_x VSS] $vss_y

# DLY from MNR to the first inverter's gate, and from MCF's gate to MPR's drain. The lane runs
# a little below the gate pad to clear SRC's drop to MSEL.
lassign [lindex $mn3r 0] mnr_x
via1 $mnr_x $nrow_y
via1 {*}$dly_pad
set dly_y 15.06
wire metal2 0.2 $mnr_x $nrow_y $mnr_x $dly_y [lindex $dly_pad 0] $dly_y
lassign [lindex $mpr 1] mpr_dly_x mpr_dly_y
wire metal1 0.2 {*}$neck_pad $mpr_dly_x [lindex $neck_pad 1] $mpr_dly_x $mpr_dly_y

# RSTG from the first inverter's drains to the second one's gate
lassign [lindex $mni 0] rstg_x
set rstg_low [expr {[lindex $mng_pad 1] - 0.14}]
wire metal1 0.2 $rstg_x [lindex $mpi 0 1] $rstg_x $rstg_low [lindex $mng_pad 0] $rstg_low \
    {*}$mng_pad

# RST_N from both drains of the second inverter and MCF down to MRS's gate
lassign [lindex $mng 1] rst_n_x
lassign [lindex $mrs 2] mrs_gate_x
set rst_n_low [expr {$gate_pad_y + 0.23}]
wire metal1 0.2 $mrs_gate_x $gate_pad_y $mrs_gate_x $rst_n_low $rst_n_x $rst_n_low
via1 $rst_n_x $rst_n_low
via1 $rst_n_x $nrow_y
wire metal2 0.2 $rst_n_x $rst_n_low $rst_n_x $nrow_y
wire metal1 0.2 $rst_n_x $nrow_y $rst_n_x $mcf_strap_y [lindex $mcf 0 0] $mcf_strap_y

# B on to the output inverter's gates, below the PD lane's neighbours
set b_low 12.3
set mon_gate [list $mon_gate_x $mon_pad_y]
lassign $mop_gate mop_gate_x mop_gate_y
foreach point [list $mon_gate $mop_gate] {
    lassign $point gx gy
    via1 $gx $gy
    wire metal2 0.2 $gx $gy $gx $b_low
    via2 $gx $b_low
}
wire metal3 0.2 $mop_gate_x $b_low [lindex $mbyp_gate 0] $b_low

# RST from the inverter to track 0. The metal4 landing is only 0.2 um wide, so it keeps
# clear of the VSS line.
set rst_y 12.85
set track0_top [expr {$rst_y + 0.3}]
lassign [lindex $mop 1] mop_rst_x mop_rst_y
via1 $mop_rst_x $mop_rst_y
wire metal2 0.2 $mop_rst_x $mop_rst_y $mop_rst_x $rst_y
via2 $mop_rst_x $rst_y
lassign [lindex $mon 1] mon_rst_x
set rst_drop_x [expr {$mon_rst_x + 0.42}]
wire metal1 0.2 $mon_rst_x $nrow_y $rst_drop_x $nrow_y
via1 $rst_drop_x $nrow_y
wire metal2 0.2 $rst_drop_x $nrow_y $rst_drop_x $rst_y
via2 $rst_drop_x $rst_y
wire metal3 0.2 $mop_rst_x $rst_y $track_x0 $rst_y
square metal3 $track_x0 $rst_y 0.2
rect metal4 [expr {$track_x0 - 0.1}] [expr {$rst_y - 0.45}] [expr {$track_x0 + 0.1}] $track0_top
square via3 $track_x0 $rst_y 0.1
square via4 $track_x0 $rst_y 0.1

# RST bundle. Track i enters at the top on position i and leaves at the bottom on
# position i + 1. The jogs climb, so that each one clears the next track.
rect metal5 [expr {$track_x0 - 0.1}] 0 [expr {$track_x0 + 0.1}] $track0_top
for {set i 0} {$i < $tracks - 1} {incr i} {
    set x1 [expr {$track_x0 + $i * $track_pitch}]
    set x2 [expr {$x1 + $track_pitch}]
    set yj [expr {$jog_y0 + $i * $jog_pitch}]
    rect metal5 [expr {$x1 - 0.1}] [expr {$yj - 0.1}] [expr {$x1 + 0.1}] $height
    rect metal5 [expr {$x1 - 0.1}] [expr {$yj - 0.1}] [expr {$x2 + 0.1}] [expr {$yj + 0.1}]
    rect metal5 [expr {$x2 - 0.1}] 0 [expr {$x2 + 0.1}] [expr {$yj + 0.1}]
}
if {$jog_y0 - 0.1 < $track0_top + 0.21 || $jog_y0 + ($tracks - 2) * $jog_pitch + 0.1 > $height - 0.21} {
    error "RST jogs do not fit between the landing and the top edge"
}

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

# RSEL_N across the whole pixel, so that rows join when columns abut
set rsel_lane 16.9
via1 $col_x $rsel_y
wire metal2 0.2 $col_x $rsel_y $col_x $rsel_lane
via2 $col_x $rsel_lane
rect metal3 0 [expr {$rsel_lane - 0.1}] $width [expr {$rsel_lane + 0.1}]

# COL
stack $col_x 17.65 1 3
to_line COL $col_x 17.65

# VRP and VDD
lassign $vrp_pad vrp_x vrp_y
via1 $vrp_x $vrp_y
wire metal2 0.2 $vrp_x $vrp_y $vrp_x 18.0
via2 $vrp_x 18.0
to_line VRP $vrp_x 18.0
wire metal1 0.3 [expr {$mpr_x - 0.39}] $vdd_y $vdd_x $vdd_y
foreach point [list [lindex $mpr 0] [lindex $mpi 1]] {
    lassign $point vx vy
    via1 $vx $vy
    wire metal2 0.2 $vx $vy $vx 18.7
    via2 $vx 18.7
}
to_line VDD $vdd_x 18.7

# MIM capacitor above the window, bottom plate on VSS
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

# The landing's TopMetal1 below is drawn to meet C1's plate as cap_surround shrinks it
set c1_box [place cap_cmim C1 0.36 12.1 [dict merge {doports 0 cap_surround 0.36} [dict get $sizes C1]]]
via4 7.9 19.3
rect metal4 7.7 19.0 [expr {[dict get $line_x VSS] + 0.15}] 19.6

# Top plate on TopMetal1 out to a Metal5 island beside the plate, then down to metal3
proc landing {x y} {
    square metal5 $x $y 0.31
    square via5 $x $y 0.31
    via4 $x $y
    via3 $x $y
}
set c1_land [list 7.98 11.5]
rect metal6 7.16 [expr {[lindex $c1_land 1] - 0.63}] 8.80 14.0
# The deck reads a narrow overlap with the plate's TopMetal1 as a narrow shape
rect metal6 5.6 13.06 8.80 14.7
landing {*}$c1_land

# Metal4 lines and ports
dict for {net lx} $line_x {
    rect metal4 [expr {$lx - 0.15}] 0 [expr {$lx + 0.15}] $height
    box values [expr {$lx - 0.15}] 0 [expr {$lx + 0.15}] 0.6
    label $net c metal4
    port make
}
set rsel_place [list metal3 0 [expr {$rsel_lane - 0.1}] 0.6 [expr {$rsel_lane + 0.1}]]
set rst_place [list metal5 [expr {$track_x0 - 0.1}] 0 [expr {$track_x0 + 0.1}] 0.6]
set pd_place [list metal3 [lindex $msf_gate 0] [expr {$pd_y - 0.1}] [expr {[lindex $msf_gate 0] + 0.6}] [expr {$pd_y + 0.1}]]
foreach {net place} [list RSEL_N $rsel_place RST $rst_place PD $pd_place] {
    box values {*}[lrange $place 1 end]
    label $net c [lindex $place 0]
    port make
}
# The tracks that pass through carry the RST lines of the pixels above, TRKi entering at the
# top on position i; they are ports so that a column netlist joins them to those lines.
for {set i 0} {$i < $tracks - 1} {incr i} {
    set x [expr {$track_x0 + $i * $track_pitch}]
    box values [expr {$x - 0.1}] [expr {$height - 0.6}] [expr {$x + 0.1}] $height
    label TRK$i c metal5
    port make
}

# Port places for the strip
set out [open pixel_ports.tcl w]
puts $out "set pixel_height $height"
puts $out "set track_x0 $track_x0"
puts $out "set track_pitch $track_pitch"
dict for {net lx} $line_x {
    puts $out "dict set pixel_ports $net {metal4 [expr {$lx - 0.15}] 0 [expr {$lx + 0.15}] 0.6}"
}
puts $out "dict set pixel_ports RSEL_N {$rsel_place}"
puts $out "dict set pixel_ports RST {$rst_place}"
puts $out "dict set pixel_ports PD {$pd_place}"
close $out

select top cell
gds write pixel.gds
quit -noprompt
