# Deck of lone pfet_01v8 pairs for the matching study, at the bias of the
# matching bench, printing each pair's offset and each finger's delvto
# Usage: tclsh deck.tcl SEED WIDTH LENGTH FINGERS COUNT

source [file join [file dirname [info script]] .. .. layout lib device.tcl]

if {$argc != 5 || ![string is integer -strict [lindex $argv 0]]
    || ![string is double -strict [lindex $argv 1]] || ![string is double -strict [lindex $argv 2]]
    || ![string is integer -strict [lindex $argv 3]] || ![string is integer -strict [lindex $argv 4]]} {
    puts stderr "usage: tclsh deck.tcl SEED WIDTH LENGTH FINGERS COUNT"
    exit 2
}
lassign $argv seed width length fingers count

# Drawn junctions of a finger in a strip of two-finger units: its drain
# region is shared with the unit's other finger, its source region with the
# next unit.
lassign [sca::strip_junctions $width [list [list $length 1] [list $length 1]]] end_region middle_region
lassign $middle_region middle_area middle_perimeter
set area [format %.4f [expr {$middle_area / 2.0}]]
set perimeter [format %.4f [expr {$middle_perimeter / 2.0}]]
set tail [format %.4g [expr {5e-6 * $fingers}]]

puts "* pfet_01v8 pairs of $fingers fingers of W $width L $length per device, seed $seed"
puts ".option seed=$seed"
puts "vdd vdd 0 {vdd}"
puts "vcm cm 0 0.2"
puts "vstep gb cm 0"

for {set k 1} {$k <= $count} {incr k} {
    puts "itail$k vdd s$k $tail"
    puts "vda$k da$k 0 0"
    puts "vdb$k db$k 0 0"
    for {set f 1} {$f <= $fingers} {incr f} {
        puts "xa${k}_$f da$k cm s$k vdd sky130_fd_pr__pfet_01v8 w=$width l=$length ad=$area pd=$perimeter as=$area ps=$perimeter"
        puts "xb${k}_$f db$k gb s$k vdd sky130_fd_pr__pfet_01v8 w=$width l=$length ad=$area pd=$perimeter as=$area ps=$perimeter"
    }
}

# A pair whose offset lies outside the sweep has no crossing, and its failed
# measure voids the run. The minimum device's pairs spread about 30 mV.
set range [expr {$width * $length < 0.5 ? 0.15 : 0.06}]
puts ".control"
puts "dc vstep -$range $range 0.0001"
puts "let offset = v(gb) - v(cm)"
for {set k 1} {$k <= $count} {incr k} {
    puts "let difference$k = i(vda$k) - i(vdb$k)"
    puts "meas dc vos$k find offset when difference$k=0"
}
for {set k 1} {$k <= $count} {incr k} {
    for {set f 1} {$f <= $fingers} {incr f} {
        foreach side {a b} {
            puts "print @m.x$side${k}_$f.msky130_fd_pr__pfet_01v8\[delvto\]"
        }
    }
}
puts ".endc"
puts ".end"
