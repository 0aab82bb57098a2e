# sca_unit_grid: an array of sca_unit from the tiler, each instance's ports
# labelled in the top cell by row and column, for sign-off of the tiler.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_unit_grid.tcl

set rows 4
set columns 4
set mirror {}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib tile.tcl]
set cell sca_unit_grid
set unit sca_unit
set own_ports {top bot g c}
set shared_port vss

drc off
sca::read_built $root $unit

# Port labels of the unit cell in its own um
set port_rects [sca::port_rects $unit [list {*}$own_ports $shared_port]]
set abutment [sca::abutment_box $unit]

# Array
cellname rename (UNNAMED) $cell
load $cell
set placed [sca::tile $unit $rows $columns -mirror $mirror]

# Ports on metal1, where the instances' pads lie. The substrate joins every
# instance's vss, so one label names it.
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        lassign [dict get $placed ${unit}_row${row}_column${column}] x y orientation
        foreach name $own_ports {
            sca::port ${name}_${row}_${column} \
                {*}[sca::placed_rect [dict get $port_rects $name] $abutment $x $y $orientation]
        }
    }
}
lassign [dict get $placed ${unit}_row0_column0] x y orientation
sca::port $shared_port {*}[sca::placed_rect [dict get $port_rects $shared_port] $abutment $x $y $orientation]

# Write the layout
set out [file join $root build gds]
file mkdir $out
gds write [file join $out $cell.gds]
quit -noprompt
