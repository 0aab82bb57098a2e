# sca_tail: the comparator's tail, one pfet unit around its drain d with its
# sources on vdd, in its own n-well with its n-tap.
# Run with Magic: magic -dnull -noconsole -rcfile <sky130A.magicrc> sca_tail.tcl

set finger_width 2.0
set finger_length 0.5

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib bank.tcl]
set cell sca_tail

drc off
cellname rename (UNNAMED) $cell
load $cell

# The drain faces down, toward the input pair's sources in the comparator
set bank [sca::bank p $finger_width $finger_length {d} -bus down -body vdd]

# Ports on metal1
sca::port d {*}[lindex [dict get $bank drains] 0]
sca::port g {*}[dict get $bank gate]
sca::port vdd {*}[dict get $bank body]

set out [file join $root build gds]
file mkdir $out
gds write [file join $out $cell.gds]
sca::pair_report [file join $out $cell.junctions] $cell \
    [dict get $bank junctions] [dict get $bank fingers] [dict get $bank reach]
quit -noprompt
