# Four pixels stacked along the column
drc off
# keep the pixel's thick-oxide hint, which Magic would otherwise grow again without
gds maskhints yes
gds read pixel.gds
source pixel_ports.tcl
load pixel_strip
units microns
source [file join [file dirname [info script]] draw.tcl]
box values 0 0 0 0

for {set k 0} {$k < 4} {incr k} {
    set y [expr {$k * $pixel_height}]
    box values 0 $y 0 $y
    getcell pixel
    select cell [lindex [lindex [lindex [what -list] 2] 0] 0]
    set placed [select bbox]
    move e [expr {0 - [lindex $placed 0]}]
    move n [expr {$y - [lindex $placed 1]}]
    select clear
}

# Ports: the shared lines at the bottom, and each pixel's own nets with its row number.
# Each pixel moves the RST bundle over by one track, so pixel k's RST reaches the strip's
# bottom edge on track k.
dict for {net place} $pixel_ports {
    lassign $place layer x1 y1 x2 y2
    if {$net eq "RST"} {
        for {set k 0} {$k < 4} {incr k} {
            set dx [expr {$k * $track_pitch}]
            pin $net$k $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
        }
    } elseif {$net in {RSEL_N PD}} {
        for {set k 0} {$k < 4} {incr k} {
            set dy [expr {$k * $pixel_height}]
            pin $net$k $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
        }
    } else {
        pin $net $layer $x1 $y1 $x2 $y2
    }
}

# The tracks that enter the strip at its top edge, on position i as TRKi, from the strips above
for {set i 0} {$i < 15} {incr i} {
    set x [expr {$track_x0 + $i * $track_pitch}]
    set top [expr {4 * $pixel_height}]
    pin TRK$i metal5 [expr {$x - 0.1}] [expr {$top - 0.6}] [expr {$x + 0.1}] $top
}

select top cell
gds write pixel_strip.gds
quit -noprompt
