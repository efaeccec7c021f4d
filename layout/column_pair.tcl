# Two column stacks side by side at the 15 um pitch
drc off
gds readonly true
gds read column_stack.gds
source column_stack_ports.tcl
load column_pair
units microns
source [file join [file dirname [info script]] draw.tcl]
box values 0 0 0 0

foreach x [list 0 $stack_width] {
    box values $x 0 $x 0
    getcell column_stack child 0 0 parent $x 0
    select clear
}

# Nets that the stacks join by abutment are labelled once, on the left stack, so that a break
# between the stacks shows as an unmatched net. Each stack's own nets get its side's name.
dict for {net place} $stack_ports {
    lassign $place layer x1 y1 x2 y2
    if {[regexp {^(OUT|RST[0-9]+|PD[0-9]+)$} $net]} {
        pin ${net}_LEFT $layer $x1 $y1 $x2 $y2
        pin ${net}_RIGHT $layer [expr {$x1 + $stack_width}] $y1 [expr {$x2 + $stack_width}] $y2
    } else {
        pin $net $layer $x1 $y1 $x2 $y2
    }
}

select top cell
gds write column_pair.gds
quit -noprompt
