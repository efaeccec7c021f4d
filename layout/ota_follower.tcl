# OTA follower at the 15 um column pitch, drawn with the kit's generators and wired by hand
drc off
load ota_follower
units microns
box values 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# Via1 on a 0.16 um gate pad or ring, which runs along x or y
proc pad_via {x y along} {
    lassign [expr {$along eq "x" ? {0.15 0.105} : {0.105 0.15}}] half_x half_y
    rect metal1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    square metal2 $x $y 0.15
    square via1 $x $y 0.1
}

# The same, stacked up to metal3 or metal4, with the metal2 area that a bare landing needs
proc pad_stack {x y along top} {
    pad_via $x $y $along
    square metal2 $x $y 0.19
    for {set level 2} {$level < $top} {incr level} {
        via$level $x $y
    }
}

set cx 7.5

# Metal3 lines: OUT and IN outside the pair, tail and mirror over it
set out_x 1.0
set in_x 14.0
set tail_x $cx
set mirror_x 10.5

# Tail, 8.5/4 um as two fingers with the sources outside, tied to the ring beside them
set tail_w 4.25
set tail_l 4.0
set tail_pitch [expr {$tail_l + 0.38}]
set tail_y [expr {1.0 + 0.59 + $tail_w / 2.0}]
set box5 [device sg13_hv_nmos M5 $cx $tail_y [list w $tail_w l $tail_l nf 2 \
    guard 1 gtc 0 conn_gates 1 viagate 0 doports 0]]
lassign $box5 tail_ring_left tail_ring_bottom tail_ring_right tail_ring_top

rect metal1 $tail_ring_left [expr {$tail_y - 1.0}] [expr {$cx - $tail_pitch}] [expr {$tail_y + 1.0}]
rect metal1 [expr {$cx + $tail_pitch}] [expr {$tail_y - 1.0}] $tail_ring_right [expr {$tail_y + 1.0}]
via2 $tail_x $tail_y

# VBN from the top gate bar, VSS from the bottom of the ring
set vbn_x [expr {$cx - $tail_pitch / 2.0}]
set vbn_y [expr {$tail_y + $tail_w / 2.0 + 0.22}]
pad_stack $vbn_x $vbn_y x 3
rect metal3 [expr {$vbn_x - 0.2}] 0.0 [expr {$vbn_x + 0.2}] $vbn_y

set vss_x [expr {$cx + $tail_pitch / 2.0}]
pad_stack $vss_x $tail_ring_bottom x 3
rect metal3 [expr {$vss_x - 0.2}] 0.0 [expr {$vss_x + 0.2}] $tail_ring_bottom

# Input pair: one row of 40/2 um fingers, transposed so that it runs up the column. M1 (A) and
# M2 (B) are 4 x 10 um each in the order A A B B B B A A, with a dummy at each end that the
# tail shorts. The pair's ring lies on the tail's top ring.
set pair_w 10.0
set pair_l 2.0
set pair_pitch [expr {$pair_l + 0.38}]
set stripe_nets {tail tail mirror tail OUT tail OUT tail mirror tail tail}
set gate_nets {tail IN IN OUT OUT OUT OUT IN IN tail}
set fingers [llength $gate_nets]

box values 0 0 0 0
magic::gencell sg13g2::sg13_hv_nmos MPAIR {*}[dict merge [sg13g2::sg13_hv_nmos_defaults] \
    [list w $pair_w l $pair_l nf $fingers guard 1 gtc 0 gbc 0 conn_gates 0 viagate 0 doports 0]]
select cell MPAIR
set child [lindex [lindex [lindex [what -list] 2] 0] 1]
lassign [cellname list property $child FIXED_BBOX] u1 v1 u2 v2
clockwise 90
upsidedown
move e [expr {$cx - ($v2 - $v1) / 2.0}]
move n $tail_ring_top
select clear

# Lower left corner of the diffusion, measured in from the ring
set pair_length [expr {0.68 + $fingers * $pair_l + ($fingers - 1) * 0.38}]
set x0 [expr {$cx - $pair_w / 2.0}]
set y0 [expr {$tail_ring_top + ($u2 - $u1 - $pair_length) / 2.0}]
set pair_ring_top [expr {$tail_ring_top + $u2 - $u1}]

set k 0
foreach net $stripe_nets {
    set y [expr {$y0 + 0.15 + $k * $pair_pitch}]
    set stripe_y($k) $y
    switch $net {
        tail {via2 $tail_x $y}
        mirror {via2 $mirror_x $y}
        OUT {
            rect metal2 $out_x [expr {$y - 0.1}] [expr {$x0 + 0.1}] [expr {$y + 0.1}]
            via2 $out_x $y
        }
    }
    incr k
}

# IN takes the gate contacts on the right, OUT those on the left. A dummy's left contact is
# joined in metal1 to the outer tail stripe beside it.
set k 0
foreach net $gate_nets {
    set y [expr {$y0 + 0.34 + $pair_l / 2.0 + $k * $pair_pitch}]
    switch $net {
        IN {
            set x [expr {$x0 + $pair_w + 0.22}]
            pad_via $x $y y
            wire metal2 0.3 $x $y $in_x $y
            via2 $in_x $y
            lappend in_y $y
        }
        OUT {
            set x [expr {$x0 - 0.22}]
            pad_via $x $y y
            wire metal2 0.3 $x $y $out_x $y
            via2 $out_x $y
        }
        tail {
            if {$k == 0} {
                set y1 [expr {$stripe_y(0) - 0.15}]
                set y2 [expr {$y1 + 0.6}]
            } else {
                set y2 [expr {$stripe_y($fingers) + 0.15}]
                set y1 [expr {$y2 - 0.6}]
            }
            rect metal1 [expr {$x0 - 0.3}] $y1 [expr {$x0 + 0.2}] $y2
        }
    }
    incr k
}
wire metal3 0.4 $tail_x $tail_y $tail_x $stripe_y($fingers)

# Mirror: M3 (A) and M4 (B) as 1/1 um fingers in the order A B B A under two gate bars, above
# the pair. VDD leaves the inner sources on metal4, over OUT.
set mirror_l 1.0
set mirror_pitch [expr {$mirror_l + 0.38}]
set mirror_nets {mirror VDD OUT VDD mirror}
set mirror_cx [expr {$mirror_x - 2 * $mirror_pitch}]
set gap_y [expr {$pair_ring_top + 0.65}]
# 1 um from the pair's ring to the well, which reaches 0.77 um past the mirror's ring
set well_gap 1.0
set mirror_y [expr {$pair_ring_top + 0.15 + $well_gap + 0.77 + 0.59 + 0.5}]
set box34 [device sg13_hv_pmos M34 $mirror_cx $mirror_y {w 1 l 1 nf 4 \
    guard 1 gtc 0 conn_gates 1 viagate 0 doports 0}]
lassign $box34 - mirror_ring_bottom - mirror_ring_top
set mirror_top [expr {$mirror_y + 0.5}]
set height [expr {$mirror_ring_top + 1.5}]

set k 0
foreach net $mirror_nets {
    set x [expr {$mirror_cx + ($k - 2) * $mirror_pitch}]
    switch $net {
        mirror {
            # diode: drain joined to the gate bar just above it
            rect metal1 [expr {$x - 0.15}] [expr {$mirror_top - 0.2}] [expr {$x + 0.15}] [expr {$mirror_top + 0.3}]
        }
        VDD {
            via2 $x $mirror_y
            via3 $x $mirror_y
        }
        OUT {
            via2 $x $mirror_y
            wire metal3 0.4 $x $mirror_y $x $gap_y $out_x $gap_y
        }
    }
    incr k
}
wire metal4 0.6 [expr {$mirror_cx - $mirror_pitch}] $mirror_y [expr {$mirror_cx + $mirror_pitch}] $mirror_y
via2 $mirror_x $mirror_y
wire metal3 0.4 $mirror_x $stripe_y(2) $mirror_x $mirror_y

# Lines and ports
pad_stack $mirror_cx $mirror_ring_top x 4
rect metal4 [expr {$mirror_cx - 0.3}] $mirror_y [expr {$mirror_cx + 0.3}] $height
rect metal3 [expr {$in_x - 0.2}] [lindex $in_y 0] [expr {$in_x + 0.2}] $height
rect metal3 [expr {$out_x - 0.2}] 0.0 [expr {$out_x + 0.2}] $gap_y

set port_top [expr {$height - 1.0}]
foreach {net layer x y1 y2} [list VDD metal4 $mirror_cx $port_top $height VSS metal3 $vss_x 0.0 1.0 \
        IN metal3 $in_x $port_top $height OUT metal3 $out_x 0.0 1.0 VBN metal3 $vbn_x 0.0 1.0] {
    label_pin $net $layer [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

select top cell
gds write ota_follower.gds
quit -noprompt
