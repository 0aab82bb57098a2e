# sca_reset: the comparator's reset switches, five nfet units on one strip
# that hold sa, qa, qb, sb and the input pair's tail at vss while clkb is
# high. qb stands left of qa, on the side of the latch's qb column, so that
# the comparator runs both to their lanes outward on one track without
# crossing. The tail's unit stands in the middle, on the comparator's axis.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_reset.tcl

set finger_width 0.42
set finger_length 0.15
set drains {sa qb tail qa sb}
# metal2 tracks that the comparator runs across the drain stripes
set tracks 2

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib bank.tcl]
set cell sca_reset

drc off
cellname rename (UNNAMED) $cell
load $cell

set track_pitch [expr {$sca::rule(via1_size) + 2 * $sca::rule(via1_end) + $sca::rule(met2_space)}]
set bank [sca::bank n $finger_width $finger_length $drains -bus up \
    -reach [expr {$tracks * $track_pitch}] -body vss]

# Ports on metal1, in the schematic's order
foreach name {sa qa qb sb tail} {
    sca::port $name {*}[lindex [dict get $bank drains] [lsearch -exact $drains $name]]
}
sca::port g {*}[dict get $bank gate]
sca::port vss {*}[dict get $bank body]

set out [file join $root build gds]
file mkdir $out
gds write [file join $out $cell.gds]
sca::pair_report [file join $out $cell.junctions] $cell \
    [dict get $bank junctions] [dict get $bank fingers] [dict get $bank reach]
quit -noprompt
