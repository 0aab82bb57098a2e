# Writes a deck of replicas of the gate-bias cell, each of COUNT elements of
# HEIGHT minimum nfets in series and fed with REFERENCE amperes of its own.
# Usage: tclsh deck.tcl COUNT HEIGHT INSTANCES REFERENCE

if {$argc != 4 || [lindex $argv 1] ni {1 4}} {
    puts stderr "usage: tclsh deck.tcl COUNT HEIGHT(1|4) INSTANCES REFERENCE"
    exit 2
}
lassign $argv count height instances reference
set model sky130_fd_pr__nfet_01v8

puts "* replicas of $count x $height at $reference A, $instances instances"
puts ".subckt replica vg vss"
for {set element 1} {$element <= $count} {incr element} {
    set nodes [list vg]
    for {set level 1} {$level < $height} {incr level} {
        lappend nodes e${element}_$level
    }
    lappend nodes vss
    for {set level 0} {$level < $height} {incr level} {
        puts "xd${element}_$level [lindex $nodes $level] vg [lindex $nodes [expr {$level + 1}]] vss $model\
              w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7"
    }
}
puts ".ends"

for {set instance 1} {$instance <= $instances} {incr instance} {
    puts "xreplica$instance vg$instance 0 replica"
    puts "iref$instance 0 vg$instance $reference"
}
puts ".control"
puts "op"
for {set instance 1} {$instance <= $instances} {incr instance} {
    puts "print v(vg$instance)"
}
puts ".endc"
puts ".end"
