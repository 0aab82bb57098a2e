# sca_taprow: straight p-tap row with a metal1 rail.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_taprow.tcl

set row_length 10.0

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib device.tcl]
source [file join $root layout lib tap.tcl]
set cell sca_taprow

drc off
cellname rename (UNNAMED) $cell
load $cell

# Row along x at the origin
set row [sca::taprow 0 0 $row_length]

# Port on metal1
sca::port vss {*}$row

# Write the layout
set out [file join $root build gds]
file mkdir $out
gds write [file join $out $cell.gds]
quit -noprompt
