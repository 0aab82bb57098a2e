# Closed p ring beside array_a, not around it
source [file join [file dirname [info script]] ring_box.tcl]

lassign $box x0 y0 x1 y1
set shift [expr {$x1 - $x0 + 3.0}]
sca::ring [expr {$x0 + $shift}] $y0 [expr {$x1 + $shift}] $y1 p

gds write $env(RING_CASE_GDS)
quit -noprompt
