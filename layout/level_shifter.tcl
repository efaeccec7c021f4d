# Row-select level shifter, drawn with the kit's generators in two rows around one channel
drc off
load level_shifter
units microns
box values 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# Every net has a metal3 track in the channel between the rows. The nMOS row drops to it from
# below and the pMOS row from above, each pin on its own metal2 line.
set track_pitch 0.55
set tracks {VSS A A_N X_N X Y Y_N VDDD VDD}
set n_y 2.2
set track_y0 [expr {$n_y + 2.0}]
set p_y [expr {$track_y0 + ([llength $tracks] - 1) * $track_pitch + 1.6}]
set i 0
foreach net $tracks {
    set track_y($net) [expr {$track_y0 + $i * $track_pitch}]
    set reach($net) {}
    incr i
}
set drops {}
set ports {VDD VDDD VSS A Y Y_N}
set joined ""

proc drop {net x y} {
    global track_y reach drops
    set ty $track_y($net)
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.145}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.145}]
    square via2 $x $ty 0.1
    rect metal3 [expr {$x - 0.145}] [expr {$ty - 0.1}] [expr {$x + 0.145}] [expr {$ty + 0.1}]
    lappend reach($net) $x
    lappend drops [list $net $x $y $ty]
}

# One MOS in a row of abutted rings. The source is tied to the ring beside it in metal1, and
# the drain and gate drop to the channel; supply is the net of a source that drops too.
# Returns the x of the ring's right side, where the next device starts.
proc transistor {kind name left w l source drain gate {supply ""}} {
    global n_y p_y joined
    set half [expr {$l / 2.0 + 0.7}]
    set cx [expr {$left + $half}]
    set stripe [expr {$l / 2.0 + 0.19}]
    if {$kind eq "n"} {
        set cy $n_y
        set gen sg13_hv_nmos
        set gate_y [expr {$cy + $w / 2.0 + 0.22}]
    } else {
        set cy $p_y
        set gen sg13_hv_pmos
        set gate_y [expr {$cy - $w / 2.0 - 0.22}]
    }
    # ring contacts only from the left device of a shared side
    set contacts [expr {$joined eq "" || abs($left - $joined) > 1e-6}]
    device $gen $name $cx $cy [list w $w l $l nf 1 guard 1 gtc 0 glc $contacts \
        conn_gates 1 viagate 0 doports 0]
    set joined [expr {$cx + $half}]

    set side [expr {$source eq "left" ? -1 : 1}]
    set source_x [expr {$cx + $side * $stripe}]
    set drain_x [expr {$cx - $side * $stripe}]
    set ring_x [expr {$cx + $side * $half}]
    rect metal1 [expr {min($source_x, $ring_x)}] [expr {$cy - 0.1}] [expr {max($source_x, $ring_x)}] [expr {$cy + 0.1}]
    # a source stripe left without a drop is short of the metal2 area on a narrow device
    if {$supply ne ""} {
        drop $supply $source_x $cy
    } elseif {$w < 0.8} {
        rect metal2 [expr {$source_x - 0.1}] [expr {$cy - 0.4}] [expr {$source_x + 0.1}] [expr {$cy + 0.4}]
    }
    drop $drain $drain_x $cy
    gate_via $cx $gate_y
    drop $gate $cx $gate_y
    return [expr {$cx + $half}]
}

# nMOS row. The latch's pull-downs M3 and M4 are mirrored about their shared ring side, drains
# inward, so that X and X_N see the same layout.
set x 0
set x [transistor n M1 $x 1 0.45 left A_N A VSS]
set x [transistor n M3 $x 2 0.45 left X_N A]
set x [transistor n M4 $x 2 0.45 right X A_N]
set x [transistor n M7 $x 1 0.45 left Y X_N]
set x [transistor n M9 $x 1 0.45 left Y_N X]

# pMOS row: M2 in its own VDDD well, then the latch pair M5 and M6 mirrored like the
# pull-downs, then the two output stages. The row starts 3.5 um left of the nMOS row so that no
# pMOS drop runs beside an nMOS drop of another net that reaches a higher track. The gap after
# M2 leaves 1.83 um between the VDDD and VDD wells, where 1.8 um is the least.
set x -3.5
set x [transistor p M2 $x 2 0.45 left A_N A VDDD]
set x [expr {$x + 3.375}]
set x [transistor p M5 $x 0.5 1 left X_N X VDD]
set x [transistor p M6 $x 0.5 1 right X X_N]
set x [transistor p M8 $x 2 0.45 left Y X_N]
set x [transistor p M10 $x 2 0.45 left Y_N X]

# Drops of two nets may not meet: each runs from its pin to its track
foreach first $drops {
    foreach second $drops {
        lassign $first net_a xa ya ta
        lassign $second net_b xb yb tb
        if {$net_a eq $net_b || abs($xa - $xb) >= 0.41} continue
        set low_a [expr {min($ya, $ta) - 0.145}]
        set high_a [expr {max($ya, $ta) + 0.145}]
        set low_b [expr {min($yb, $tb) - 0.145}]
        set high_b [expr {max($yb, $tb) + 0.145}]
        if {$low_a < $high_b + 0.21 && $low_b < $high_a + 0.21} {
            error "drops of $net_a and $net_b clash at x = $xa um"
        }
    }
}

# Tracks between their drops, and those of ports on from the left edge
set edge -4.6
foreach net $tracks {
    set ty $track_y($net)
    set x_start [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.145}]
    set x_end [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.145}]
    if {$net in $ports} {
        set x_start $edge
        box values $edge [expr {$ty - 0.1}] [expr {$edge + 0.6}] [expr {$ty + 0.1}]
        label $net c metal3
        port make
    }
    rect metal3 $x_start [expr {$ty - 0.1}] $x_end [expr {$ty + 0.1}]
}

select top cell
gds write level_shifter.gds
quit -noprompt
