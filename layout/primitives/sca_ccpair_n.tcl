# sca_ccpair_n: a small common-centroid pair of nfets in the rows AB and BA,
# with dummies and its own substrate tap.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_ccpair_n.tcl

set type n
set finger_width 1.0
set finger_length 0.15
# rows of A and B units of two fingers, so fingers a side are twice the A's
set pattern {AB BA}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib pair.tcl]
sca::pair_cell sca_ccpair_n $type $finger_width $finger_length $pattern common \
    {da da db db ga ga gb gb s s body body} [file join $root build gds]
quit -noprompt
