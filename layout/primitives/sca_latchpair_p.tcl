# sca_latchpair_p: sca_latchpair drawn with pfets, in their own n-well with
# its tap.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_latchpair_p.tcl

set type p
set finger_width 1.0
set finger_length 0.15
# rows of A and B units of two fingers, so fingers a side are twice the A's
set pattern {AB BA}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib pair.tcl]
sca::pair_cell sca_latchpair_p $type $finger_width $finger_length $pattern common \
    {da outp db outn ga outn gb outp s s body body} [file join $root build gds]
quit -noprompt
