# sca_ring: closed tap guard ring around an empty inner box.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_ring.tcl

set inner_width 10.0
set inner_height 6.0
set tap_type p

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib device.tcl]
source [file join $root layout lib tap.tcl]
set cell sca_ring

drc off
cellname rename (UNNAMED) $cell
load $cell

# Ring around the inner box at the origin
set ring [sca::ring 0 0 $inner_width $inner_height $tap_type]

# Port on metal1
if {$tap_type eq "n"} {set port vdd} else {set port vss}
sca::port $port {*}[dict get $ring pad]

# Write the layout
set out [file join $root build gds]
file mkdir $out
gds write [file join $out $cell.gds]
quit -noprompt
