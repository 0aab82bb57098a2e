# sca_ccpair_half: the second area of the pfet matching run, drawn as
# sca_ccpair with one unit of two fingers a device in each row.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_ccpair_half.tcl

set finger_width 2.0
set finger_length 0.5
set pattern {AB BA}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib pair.tcl]
set cell sca_ccpair_half

drc off
cellname rename (UNNAMED) $cell
load $cell

set pair [sca::pair p $finger_width $finger_length $pattern common \
    {da da db db ga ga gb gb s s body body}]

# Ports on metal1: the joining columns, and the body line of the first row
dict with pair {}
foreach net {da db ga gb s} {
    sca::port $net {*}[lindex [dict get $columns $net] 0]
}
sca::port body {*}[lindex [dict get $lines body] 0]

set out [file join $root build gds]
file mkdir $out
gds write [file join $out $cell.gds]
sca::pair_report [file join $out $cell.junctions] $cell $junctions $fingers $reach
quit -noprompt
