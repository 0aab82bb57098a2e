# Shared by the ring cases: a top cell ring_case holding one instance,
# array_a, of a small n-diffusion cell. Sets box to the instance's
# bounding box in um.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout lib device.tcl]
source [file join $root layout lib tap.tcl]

drc off
cellname rename (UNNAMED) ring_case_unit
load ring_case_unit
sca::strip n 0 0 0.42 {{0.15 1} {0.15 2}}

load ring_case
box 0 0 0 0
getcell ring_case_unit
identify array_a
select clear
select cell array_a
set box {}
foreach value [select bbox] {
    lappend box [expr {$value * $sca::rule(grid)}]
}
select clear
