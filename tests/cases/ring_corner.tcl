# p ring around array_a without its upper right corner, so that the top and
# right sides touch at a point
source [file join [file dirname [info script]] ring_box.tcl]

set outer [dict get [sca::ring {*}$box p] outer]
lassign $outer x0 y0 x1 y1
set breadth [expr {$sca::rule(licon_size) + 2 * $sca::rule(licon_diff_end)}]
sca::box [expr {$x1 - $breadth}] [expr {$y1 - $breadth}] $x1 $y1
erase psubdiff,psubdiffcont

gds write $env(RING_CASE_GDS)
quit -noprompt
