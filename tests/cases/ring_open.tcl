# p ring around array_a with its tap cut over RING_CASE_SLOT um of the
# right side, up to the corner
source [file join [file dirname [info script]] ring_box.tcl]

set outer [dict get [sca::ring {*}$box p] outer]
lassign $outer x0 y0 x1 y1
set breadth [expr {$sca::rule(licon_size) + 2 * $sca::rule(licon_diff_end)}]
set top [expr {$y1 - $breadth}]
sca::box [expr {$x1 - $breadth}] [expr {$top - $env(RING_CASE_SLOT)}] $x1 $top
erase psubdiff,psubdiffcont

gds write $env(RING_CASE_GDS)
quit -noprompt
