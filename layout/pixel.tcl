# Self-resetting pixel, drawn with the kit's generators and wired by hand
drc off
load pixel
units microns
box values 0 0 0 0

# Device sizes, as in xschem/pixel.sch
set sizes {
    MLIM {w 2 l 8}
    MBYP {w 0.5 l 0.45}
    MP1 {w 0.3 l 5}
    MN1 {w 0.5 l 2}
    MP3 {w 0.3 l 16}
    MN3 {w 0.3 l 0.45}
    MNR {w 0.3 l 0.45}
    MPR {w 1 l 8}
    MRS {w 0.5 l 0.45}
    MSF {w 0.4 l 1}
    MSEL {w 4 l 0.45}
    MOP {w 0.5 l 0.45}
    MON {w 0.3 l 0.45}
    C1 {w 6.7 l 6.7}
    C2 {w 3 l 3}
}

set window {0.3 0.5 8.3 8.5}
set lane_pitch 0.7
set device_gap 0.55

# Metal4 lines. The first seven run through the whole strip, right of the photodiode window.
# A, B and RST_N swing on a few tens of nanoamperes, so their lines sit among their own devices
# or 0.7 um clear of the next line. RST_N stops at 14.18 um because the TopMetal1 around C2's
# top-plate via must stay inside the pixel.
set spine_x [dict create \
    VSS 8.9 VSTI 9.6 VLIM 10.3 VRP 11.0 VDD 11.7 COL 12.4 VDDD 13.1 \
    RST_N 14.18 \
    VT 1.4 SRC 2.1 RSEL_N 2.8 RST 3.5 PD 4.9 A 6.3 B 7.6]
set through {VSS VSTI VLIM VRP VDD COL VDDD}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Gate via with a narrow metal2 pad, which clears the stripes of a 0.45 um gate
proc gate_via {x y {upright 0}} {
    if {$upright} {
        rect metal1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    }
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    rect metal5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Generated cell with its fixed box's lower left corner at (x, y), returning that box
proc place {gen name x y params {rotated 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}[dict merge [sg13g2::${gen}_defaults] $params]
    select cell $name
    set child [lindex [lindex [lindex [what -list] 2] 0] 1]
    set bb [cellname list property $child FIXED_BBOX]
    set box_w [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set box_h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    # rotation keeps the lower left corner of the whole cell, and the n-well margin is the same
    # on every side, so the fixed box stays at the origin
    if {$rotated} {
        rotate 90
        lassign [list $box_h $box_w] box_w box_h
    }
    move e $x
    move n $y
    select clear
    return [list $x $y [expr {$x + $box_w}] [expr {$y + $box_h}]]
}

# Rows of devices: name, its stripe nets from the left, gate and guard ring. The trigger's rows
# (vsti, nmos, mixed) are neighbours, so that A and B stay short.
set rows {
    limiter pmos {
        MLIM {VSTI VT} VLIM VSTI
    }
    vsti pmos {
        MP1 {VT A} PD VSTI
        MBYP {VSTI VT} B VSTI
        MRS {VSTI PD} RST_N VSTI
    }
    nmos nmos {
        MN1 {VSS A} PD VSS
        MN3 {VSS B} A VSS
        MNR {VSS RST_N} A VSS
        MON {VSS RST} B VSS
    }
    mixed pmos {
        MSF {VSS SRC} PD SRC
        MOP {VDDD RST} B VDDD
    }
    vdd pmos {
        MPR {VDD RST_N} VRP VDD
        MSEL {SRC COL} RSEL_N VDD
    }
}

# Extra space between a row and the one below: n-well to n-well of another net, n-well to nMOS
set row_gap {limiter 0 vsti 0 nmos 1.6 mixed 1.6 vdd 3.4}
set column_gap {mixed 3.4}

# Lanes: metal3 tracks in the channel under each row, the gates of the row below first
proc unique {items} {
    set out {}
    foreach item $items {
        if {[lsearch -exact $out $item] < 0} {lappend out $item}
    }
    return $out
}

set pieces {}
set lane_y [dict create]
set y [expr {[lindex $window 3] + 0.25}]
set below_gates {}
set below_top 0.0
set below_gate_y 0.0
set boxes [dict create]
foreach {row kind devices} $rows {
    set stripe_nets {}
    set gate_nets {}
    foreach {name stripes gate ring} $devices {
        lappend stripe_nets {*}$stripes $ring
        lappend gate_nets $gate
    }
    set stripe_nets [unique $stripe_nets]
    set gate_nets [unique $gate_nets]

    # gate lanes of the row below, then this row's stripe lanes
    set y [expr {max($y, $below_gate_y + 0.45)}]
    foreach net $below_gates {
        dict set lane_y $row gate $net $y
        set y [expr {$y + $lane_pitch}]
    }
    foreach net $stripe_nets {
        dict set lane_y $row stripe $net $y
        set y [expr {$y + $lane_pitch}]
    }
    set base [expr {max($y - 0.55, $below_top + [dict get $row_gap $row])}]

    set x 0.9
    set top $base
    set gate_top $base
    foreach {name stripes gate ring} $devices {
        set params [dict get $sizes $name]
        set gen [expr {$kind eq "pmos" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
        if {[dict exists $column_gap $row] && $x > 1.0} {
            set x [expr {$x + [dict get $column_gap $row]}]
        }
        set box [place $gen $name $x $base [dict merge {nf 1 guard 1 gtc 0 conn_gates 1 viagate 0 doports 0} $params]]
        dict set boxes $name $box
        lappend placed($row) $name $box $stripes $gate $ring
        set x [expr {[lindex $box 2] + $device_gap}]
        set top [expr {max($top, [lindex $box 3])}]
    }
    set below_top $top
    set below_gates $gate_nets

    # wire each device to its lanes
    foreach {name box stripes gate ring} $placed($row) {
        set w [dict get $sizes $name w]
        set l [dict get $sizes $name l]
        set cx [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
        set cy [expr {$base + $w / 2.0 + 0.59}]
        set pitch [expr {$l + 0.38}]
        set k 0
        foreach net $stripes {
            set sx [expr {$cx + ($k - 0.5) * $pitch}]
            if {$w < 0.5} {
                # The generator leaves under 0.09 um2 of metal1 on a stripe under 0.5 um. The pad grows
                # outwards at full height, and towards the gate only as a thin strip, which clears
                # the gate bars and the gate via.
                set side [expr {$k == 0 ? -1 : 1}]
                set outer [expr {$sx + $side * 0.245}]
                rect metal1 [expr {min($sx - $side * 0.15, $outer)}] [expr {$cy - 0.105}] [expr {max($sx - $side * 0.15, $outer)}] [expr {$cy + 0.105}]
                set inner [expr {$side > 0 ? max($cx + 0.1, $sx - 0.35) : min($cx - 0.1, $sx + 0.35)}]
                rect metal1 [expr {min($inner, $sx)}] [expr {$cy - 0.08}] [expr {max($inner, $sx)}] [expr {$cy + 0.08}]
            }
            lappend pieces [list $net $sx $cy [dict get $lane_y $row stripe $net]]
            incr k
        }

        set gy [expr {$cy + $w / 2.0 + 0.22}]
        gate_via $cx $gy
        lappend gate_pins($row) $gate $cx $gy
        set gate_top [expr {max($gate_top, $gy)}]

        set tie_x [expr {[lindex $box 0] - 0.12}]
        via1 $tie_x $cy
        lappend pieces [list $ring $tie_x $cy [dict get $lane_y $row stripe $ring]]
    }
    set below_gate_y $gate_top
}

# Gate lanes of the last row, then the lanes that bring RSEL_N and RST to the left edge
set y [expr {max($y, $below_gate_y + 0.45)}]
foreach net $below_gates {
    dict set lane_y end gate $net $y
    set y [expr {$y + $lane_pitch}]
}
set edge_y [dict create]
foreach net {RSEL_N RST} {
    dict set edge_y $net $y
    set y [expr {$y + $lane_pitch}]
}

# Gates up to the lanes of the channel above their row
set row_names {}
foreach {row kind devices} $rows {lappend row_names $row}
lappend row_names end
set i 0
foreach {row kind devices} $rows {
    set above [lindex $row_names [expr {$i + 1}]]
    foreach {net gx gy} $gate_pins($row) {
        lappend pieces [list $net $gx $gy [dict get $lane_y $above gate $net]]
    }
    incr i
}

# MP3 stands on its end right of the window, because 16 um does not fit across the pixel.
# The ring is contacted only at the two ends, away from the gate bars.
set mp3_box [place sg13_hv_pmos MP3 12.75 0.9 [dict merge {nf 1 guard 1 gtc 0 gbc 0 conn_gates 1 viagate 0 doports 0} [dict get $sizes MP3]] 1]
set mp3_x [expr {([lindex $mp3_box 0] + [lindex $mp3_box 2]) / 2.0}]
set mp3_y [expr {([lindex $mp3_box 1] + [lindex $mp3_box 3]) / 2.0}]
set mp3_end [expr {([dict get $sizes MP3 l] + 0.38) / 2.0}]
set ring_y [expr {[lindex $mp3_box 1] - 0.12}]
via1 $mp3_x $ring_y
rect metal2 [expr {$mp3_x - 0.1}] $ring_y [expr {$mp3_x + 0.1}] [expr {$mp3_y - $mp3_end}]
lappend pieces [list VSTI $mp3_x $ring_y $ring_y]

# metal1 area on the thin stripes
foreach end {-1 1} {
    set ey [expr {$mp3_y + $end * $mp3_end}]
    rect metal1 [expr {$mp3_x - 0.11}] [expr {min($ey, $ey - $end * 0.3)}] [expr {$mp3_x + 0.11}] [expr {max($ey, $ey - $end * 0.3)}]
}

# drain to the nearest B lane
set drain_top [expr {$mp3_y + $mp3_end}]
set drain_y {}
dict for {row lanes} $lane_y {
    dict for {kind nets} $lanes {
        if {[dict exists $nets B]} {
            set candidate [dict get $nets B]
            if {$drain_y eq "" || abs($candidate - $drain_top) < abs($drain_y - $drain_top)} {
                set drain_y $candidate
            }
        }
    }
}
rect metal2 [expr {$mp3_x - 0.1}] [expr {min($drain_y, $drain_top)}] [expr {$mp3_x + 0.1}] [expr {max($drain_y, $drain_top)}]
lappend pieces [list B $mp3_x $drain_y $drain_y]

# gate via on the side bar, with enough metal2 for its minimum area
set gate_x [expr {$mp3_x - 0.37}]
gate_via $gate_x 3.0 1
rect metal2 [expr {$gate_x - 0.1}] 2.6 [expr {$gate_x + 0.1}] 3.4
lappend pieces [list VLIM $gate_x 3.0 3.0]

# Metal2 drops, lanes and their vias onto the metal4 lines
foreach piece $pieces {
    lassign $piece net px py ly
    if {$py != $ly} {
        rect metal2 [expr {$px - 0.1}] [expr {min($py, $ly)}] [expr {$px + 0.1}] [expr {max($py, $ly)}]
    }
    via2 $px $ly
    lappend lane_points($ly) $px
    set lane_net($ly) $net
}
foreach ly [array names lane_points] {
    set net $lane_net($ly)
    set sx [dict get $spine_x $net]
    set low [expr {min($sx, [tcl::mathfunc::min {*}$lane_points($ly)])}]
    set high [expr {max($sx, [tcl::mathfunc::max {*}$lane_points($ly)])}]
    rect metal3 [expr {$low - 0.2}] [expr {$ly - 0.2}] [expr {$high + 0.2}] [expr {$ly + 0.2}]
    via3 $sx $ly
    lappend spine_points($net) $ly
}

# RSEL_N and RST out to the left edge
dict for {net ey} $edge_y {
    set sx [dict get $spine_x $net]
    rect metal3 0 [expr {$ey - 0.2}] [expr {$sx + 0.2}] [expr {$ey + 0.2}]
    via3 $sx $ey
    lappend spine_points($net) $ey
}

# MIM capacitors over the top rows, plates on VSS
set height [expr {ceil($y + 0.3)}]
set c1_box [place cap_cmim C1 0.5 [expr {$height - 8.4}] [dict merge {doports 0} [dict get $sizes C1]]]
set c2_box [place cap_cmim C2 8.6 [expr {$height - 4.7}] [dict merge {doports 0} [dict get $sizes C2]]]
rect metal5 [lindex $c1_box 2] [lindex $c2_box 1] [lindex $c2_box 0] [lindex $c2_box 3]
via4 [dict get $spine_x VSS] [expr {[lindex $c2_box 1] + 1.0}]

# Top plates on metal6 out past the plates, down through a metal5 island to the metal4 line
proc top_plate {box net side} {
    global spine_x spine_points
    set cx [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
    set cy [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
    set sx [dict get $spine_x $net]
    if {$side eq "below"} {
        set iy [expr {[lindex $box 1] - 0.65}]
        rect metal6 [expr {$sx - 0.82}] [expr {$iy - 0.8}] [expr {$sx + 0.82}] $cy
        set ix $sx
    } else {
        set iy $cy
        set ix $sx
        rect metal6 $cx [expr {$cy - 0.82}] [expr {$sx + 0.82}] [expr {$cy + 0.82}]
    }
    rect metal5 [expr {$ix - 0.36}] [expr {$iy - 0.36}] [expr {$ix + 0.36}] [expr {$iy + 0.36}]
    rect via5 [expr {$ix - 0.31}] [expr {$iy - 0.31}] [expr {$ix + 0.31}] [expr {$iy + 0.31}]
    via4 $ix $iy
    lappend spine_points($net) $iy
}
top_plate $c1_box PD below
top_plate $c2_box RST_N right

# Metal4 lines: the through lines span the pixel, the others their own lanes
foreach net [dict keys $spine_x] {
    set sx [dict get $spine_x $net]
    if {[lsearch $through $net] >= 0} {
        rect metal4 [expr {$sx - 0.2}] 0 [expr {$sx + 0.2}] $height
    } else {
        set low [expr {[tcl::mathfunc::min {*}$spine_points($net)] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$spine_points($net)] + 0.3}]
        rect metal4 [expr {$sx - 0.2}] $low [expr {$sx + 0.2}] $high
    }
}

# Wells merged over each row of one net, so that no notch is left between devices
proc well {names} {
    global boxes
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach name $names {
        lassign [dict get $boxes $name] a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    rect nwell [expr {$x1 - 0.77}] [expr {$y1 - 0.77}] [expr {$x2 + 0.77}] [expr {$y2 + 0.77}]
}
well {MP1 MBYP MRS}
well {MLIM}
well {MPR MSEL}

# Ports
foreach net $through {
    set sx [dict get $spine_x $net]
    box values [expr {$sx - 0.2}] 0 [expr {$sx + 0.2}] 0.6
    label $net c metal4
    port make
}
dict for {net ey} $edge_y {
    box values 0 [expr {$ey - 0.2}] 0.6 [expr {$ey + 0.2}]
    label $net c metal3
    port make
}
set sx [dict get $spine_x PD]
set low [expr {[tcl::mathfunc::min {*}$spine_points(PD)] - 0.3}]
set pd_place [list metal4 [expr {$sx - 0.2}] $low [expr {$sx + 0.2}] [expr {$low + 0.6}]]
box values {*}[lrange $pd_place 1 end]
label PD c metal4
port make

# Port places for the strip
set out [open pixel_ports.tcl w]
puts $out "set pixel_height $height"
foreach net $through {
    set sx [dict get $spine_x $net]
    puts $out "dict set pixel_ports $net {metal4 [expr {$sx - 0.2}] 0 [expr {$sx + 0.2}] 0.6}"
}
dict for {net ey} $edge_y {
    puts $out "dict set pixel_ports $net {metal3 0 [expr {$ey - 0.2}] 0.6 [expr {$ey + 0.2}]}"
}
puts $out "dict set pixel_ports PD {$pd_place}"
close $out

select top cell
gds write pixel.gds
quit -noprompt
