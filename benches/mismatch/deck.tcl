# Writes a deck of lone nfet_01v8 devices of one length at W 0.42, gate and
# source at 0 V and drain at 0.9 V, that prints each device's delvto and its
# channel current, read at its own source.
# Usage: tclsh deck.tcl SEED LENGTH COUNT

source [file join [file dirname [info script]] .. .. layout lib device.tcl]

if {$argc != 3 || ![string is integer -strict [lindex $argv 0]] || ![string is double -strict [lindex $argv 1]] || ![string is integer -strict [lindex $argv 2]]} {
    puts stderr "usage: tclsh deck.tcl SEED LENGTH COUNT"
    exit 2
}
lassign $argv seed length count
lassign [sca::strip_junctions 0.42 [list [list $length 1]]] source_region drain_region
lassign $source_region as ps
lassign $drain_region ad pd

puts "* mismatch spread of nfet_01v8 W 0.42 L $length, seed $seed"
# every node is held by a source, so a tight gmin costs nothing; the deck sets
# it again in its control block, which runs after any in the tolerance file
puts ".option seed=$seed gmin=1e-24 abstol=1e-26"
puts "vd d 0 0.9"
puts "vg g 0 0"

# the source and bulk sit at 0 V, so only the channel flows through vs
for {set k 1} {$k <= $count} {incr k} {
    puts "vs$k s$k 0 0"
    puts "xdevice$k d g s$k 0 sky130_fd_pr__nfet_01v8 w=0.42 l=$length ad=$ad pd=$pd as=$as ps=$ps"
}

puts ".control"
puts "option gmin=1e-24 abstol=1e-26"
puts "op"
for {set k 1} {$k <= $count} {incr k} {
    puts "print @m.xdevice$k.msky130_fd_pr__nfet_01v8\[delvto\]"
    puts "print i(vs$k)"
}
puts ".endc"
puts ".end"
