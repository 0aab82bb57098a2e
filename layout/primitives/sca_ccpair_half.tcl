# sca_ccpair_half: the second area of the pfet matching run, drawn as
# sca_ccpair with one unit of two fingers a device in each row.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_ccpair_half.tcl

set type p
set finger_width 2.0
set finger_length 0.5
# rows of A and B units of two fingers, so fingers a side are twice the A's
set pattern {AB BA}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib pair.tcl]
sca::pair_cell sca_ccpair_half $type $finger_width $finger_length $pattern common \
    {da da db db ga ga gb gb s s body body} [file join $root build gds]
quit -noprompt
