# Closed ring of type RING_CASE_TYPE around array_a
source [file join [file dirname [info script]] ring_box.tcl]

sca::ring {*}$box $env(RING_CASE_TYPE)

gds write $env(RING_CASE_GDS)
quit -noprompt
