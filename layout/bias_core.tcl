# Beta-multiplier reference, drawn with the kit's generators and wired by hand
drc off
load bias_core
units microns
box values 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# Every net runs on a metal3 track in the channel under each row, and the tracks of a net meet
# on one metal4 spine at the right. Stripes and gates drop to their tracks in metal2.
set track_pitch 0.8
set spine_pitch 1.5
set gap 3.0

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 from (x, y) down to the net's track in the channel of row
proc drop {row net x y} {
    global tracks reach
    set track_y [dict get $tracks $row $net]
    rect metal2 [expr {$x - 0.1}] $track_y [expr {$x + 0.1}] $y
    via2 $x $track_y
    lappend reach($row,$net) $x
}

# One MOS: nets of its stripes from the left, then gate and well ring
proc mos {row gen name x params stripes gate ring} {
    global row_base gap
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    set pitch [expr {$l + 0.38}]
    set half_w [expr {$nf * $pitch / 2.0 + 0.51}]
    set cx [expr {$x + $half_w}]
    set cy [expr {[dict get $row_base $row] + $w / 2.0 + 0.59}]
    set box [device $gen $name $cx $cy [dict merge {guard 1 gtc 0 conn_gates 1 viagate 0 doports 0} $params]]

    set k 0
    foreach net $stripes {
        set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        drop $row $net $sx $cy
        incr k
    }

    # gate via on the top bar, over the first finger; the ring has no contacts on top
    set gx [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
    set gy [expr {$cy + $w / 2.0 + 0.22}]
    via1 $gx $gy
    drop $row $gate $gx $gy

    set tie_x [expr {[lindex $box 0] - 0.12}]
    via1 $tie_x $cy
    drop $row $ring $tie_x $cy
    return [expr {[lindex $box 2] + $gap}]
}

# Rows, bottom edge of their devices, and the nets in the channel under each
set row_base [dict create pmos 60.0 nmos 20.0 start 0.0]
set channel_nets {
    pmos {VDD VSTI VBP PA PN PC NC VBN VRP VLIM}
    nmos {VSS NG NB RS NC PC SU VBP VBN VRP VLIM}
    start {VDD VSTI VSS SU RS}
}
set tracks [dict create]
foreach {row nets} $channel_nets {
    set i 0
    foreach net $nets {
        dict set tracks $row $net [expr {[dict get $row_base $row] - 1.6 - $i * $track_pitch}]
        incr i
    }
}

# pMOS row. MPA, MPB and MPN share one array of twelve 10/8 um fingers, four each, with drains
# in the order A B N A N B A so that all three have the same centroid.
set x 0.0
set x [mos pmos sg13_hv_pmos MPABN $x {w 10 l 8 nf 12} \
    {PA VDD VBP VDD PN VDD PA VDD PN VDD VBP VDD PA} VBP VDD]
set x [mos pmos sg13_hv_pmos MPCA $x {w 10 l 2 nf 1} {PA NC} PC VDD]
set x [mos pmos sg13_hv_pmos MPCB $x {w 10 l 2 nf 1} {VBP PC} PC VDD]
set x [mos pmos sg13_hv_pmos MPCN $x {w 10 l 2 nf 1} {PN VBN} PC VDD]
set x [mos pmos sg13_hv_pmos MRP $x {w 1 l 8 nf 1} {VDD VRP} VRP VDD]
set x [expr {$x + 1.0}]
set x [mos pmos sg13_hv_pmos MLIM $x {w 1 l 8 nf 4} {VSTI VLIM VSTI VLIM VSTI} VLIM VSTI]
set right $x

# nMOS row. The pair is common-centroid: M1 between two halves of M2, each half four units of
# 50/1 um as eight 25 um fingers, with a shorted dummy at each end.
set x 0.0
set x [mos nmos sg13_hv_nmos DUMMY1 $x {w 25 l 1 nf 1} {VSS VSS} VSS VSS]
set x [mos nmos sg13_hv_nmos M2A $x {w 25 l 1 nf 8} {NB RS NB RS NB RS NB RS NB} NG VSS]
set x [mos nmos sg13_hv_nmos M1 $x {w 25 l 1 nf 2} {NG VSS NG} NG VSS]
set x [mos nmos sg13_hv_nmos M2B $x {w 25 l 1 nf 8} {NB RS NB RS NB RS NB RS NB} NG VSS]
set x [mos nmos sg13_hv_nmos DUMMY2 $x {w 25 l 1 nf 1} {VSS VSS} VSS VSS]
set x [mos nmos sg13_hv_nmos MNCA $x {w 10 l 1 nf 1} {NG NC} NC VSS]
set x [mos nmos sg13_hv_nmos MNCB $x {w 10 l 1 nf 8} {PC NB PC NB PC NB PC NB PC} NC VSS]
set x [mos nmos sg13_hv_nmos MS3 $x {w 10 l 1 nf 2} {SU VSS SU} NG VSS]
set x [mos nmos sg13_hv_nmos MS1 $x {w 1 l 1 nf 1} {VBP VSS} SU VSS]
set x [mos nmos sg13_hv_nmos MNB $x {w 2 l 4 nf 1} {VBN VSS} VBN VSS]
set x [mos nmos sg13_hv_nmos MNR $x {w 1 l 19 nf 1} {VRP VSS} VBN VSS]
# MNL as four separate 0.5/41 um devices: the generator cannot join the gates of 0.5 um fingers
foreach k {1 2 3 4} {
    set x [mos nmos sg13_hv_nmos MNL$k $x {w 0.5 l 41 nf 1} {VLIM VSS} VBN VSS]
}
if {$x > $right} {set right $x}

# Start-up pull-up, 0.5/200 um
set x [mos start sg13_hv_pmos MS2 0.0 {w 0.5 l 200 nf 1} {VDD SU} VSTI VDD]

# R1: four 55 um segments of rppd in series, top of the first to RS and top of the last to VSS.
# Their ends are joined in metal2 outside the segment bodies.
# R1 stands right of the longer of the start-up and nMOS rows, because it spans both
if {$right > $x} {set x $right}
set r_cx [expr {$x + 4.0}]
set r_cy [expr {[dict get $row_base start] + 28.6}]
set r_box [device rppd R1 $r_cx $r_cy {w 1 l 55 nx 4 snake 0 bar 0 guard 1 doports 0}]
set end_y 27.74
set seg_pitch 1.48
for {set k 0} {$k < 4} {incr k} {
    set seg_x($k) [expr {$r_cx + ($k - 1.5) * $seg_pitch}]
}
foreach {a b side} {0 1 -1 1 2 1 2 3 -1} {
    set y [expr {$r_cy + $side * $end_y}]
    rect metal2 $seg_x($a) [expr {$y - 0.145}] $seg_x($b) [expr {$y + 0.145}]
}
set top_y [expr {$r_cy + $end_y}]
set rs_x [expr {[lindex $r_box 0] - 0.22}]
rect metal2 [expr {$rs_x - 0.1}] [expr {$top_y - 0.145}] $seg_x(0) [expr {$top_y + 0.145}]
drop start RS $rs_x $top_y
set vss_x [expr {[lindex $r_box 2] + 0.12}]
rect metal2 $seg_x(3) [expr {$top_y - 0.145}] [expr {$vss_x + 0.1}] [expr {$top_y + 0.145}]
via1 $vss_x $r_cy
drop start VSS $vss_x $top_y
set x [expr {[lindex $r_box 2] + $gap}]
if {$x > $right} {set right $x}

# Tracks out to the spines
set spines {VDD VSTI VSS VBP VBN VLIM VRP PA PN PC NC NG NB RS SU}
set i 0
foreach net $spines {
    set spine_x($net) [expr {$right + 2.0 + $i * $spine_pitch}]
    set spine_low($net) {}
    set spine_high($net) {}
    incr i
}
foreach key [array names reach] {
    lassign [split $key ,] row net
    set y [dict get $tracks $row $net]
    set sx $spine_x($net)
    set x_low [tcl::mathfunc::min {*}$reach($key)]
    rect metal3 [expr {$x_low - 0.2}] [expr {$y - 0.2}] [expr {$sx + 0.2}] [expr {$y + 0.2}]
    via3 $sx $y
    if {$spine_low($net) eq "" || $y < $spine_low($net)} {set spine_low($net) $y}
    if {$spine_high($net) eq "" || $y > $spine_high($net)} {set spine_high($net) $y}
}
set top_y [expr {[dict get $row_base pmos] + 14.0}]
foreach net $spines {
    if {$spine_low($net) eq ""} {continue}
    set sx $spine_x($net)
    set high $spine_high($net)
    if {[lsearch {VDD VSTI VSS VBP VBN VLIM VRP} $net] >= 0} {set high $top_y}
    rect metal4 [expr {$sx - 0.3}] [expr {$spine_low($net) - 0.3}] [expr {$sx + 0.3}] [expr {$high + 0.3}]
}

# Ports on the spines' top ends
foreach net {VDD VSTI VSS VBP VBN VLIM VRP} {
    set sx $spine_x($net)
    box values [expr {$sx - 0.3}] [expr {$top_y - 0.7}] [expr {$sx + 0.3}] [expr {$top_y + 0.3}]
    label $net c metal4
    port make
}

select top cell
gds write bias_core.gds
quit -noprompt
