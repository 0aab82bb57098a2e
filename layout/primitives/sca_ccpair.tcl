# sca_ccpair: the comparator's input pair, two pfets in a common-centroid
# pattern with dummies and their own n-well tap.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_ccpair.tcl

set type p
set finger_width 2.0
set finger_length 0.5
# rows of A and B units of two fingers, so fingers a side are twice the A's
set pattern {ABBA BAAB}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib pair.tcl]
sca::pair_cell sca_ccpair $type $finger_width $finger_length $pattern common \
    {da da db db ga ga gb gb s s body body} [file join $root build gds]
quit -noprompt
