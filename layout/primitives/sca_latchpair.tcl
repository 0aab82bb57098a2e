# sca_latchpair: a cross-coupled pair of one type in a common-centroid
# pattern, each gate on the other device's drain, with dummies and its own
# body tap.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_latchpair.tcl

set type n
set finger_width 1.0
set finger_length 0.15
# rows of A and B units of two fingers, so fingers a side are twice the A's
set pattern {AB BA}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib pair.tcl]
sca::pair_cell sca_latchpair $type $finger_width $finger_length $pattern common \
    {da outp db outn ga outn gb outp s s body body} [file join $root build gds]
quit -noprompt
