# Writes an sca_unit schematic for a switch of given segments, length and
# width, with the junctions that Magic extracts from our strip layout.
# Usage: tclsh netlist.tcl SEGMENTS LENGTH WIDTH

source [file join [file dirname [info script]] .. .. layout lib device.tcl]

if {$argc != 3} {
    puts stderr "usage: tclsh netlist.tcl SEGMENTS LENGTH WIDTH"
    exit 2
}
lassign $argv segments length width
set model sky130_fd_pr__nfet_01v8

proc device {name drain gate source length width drain_junction source_junction} {
    lassign $drain_junction ad pd
    lassign $source_junction as ps
    return "$name $drain $gate $source vss $::model w=$width l=$length ad=$ad pd=$pd as=$as ps=$ps"
}

proc half {junction} {
    lassign $junction area perimeter
    return [list [format %.5f [expr {$area / 2.0}]] [format %.4f [expr {$perimeter / 2.0}]]]
}

puts "* sca_unit with a switch of $segments x L $length, W $width, written by netlist.tcl"
puts ".subckt sca_unit top bot g c vss"

# a switch of the stochastic width shares the strip and its top region
if {$width == 0.42} {
    set regions [sca::strip_junctions 0.42 [list {0.15 1} [list $length $segments]]]
    set stochastic_drain [half [lindex $regions 1]]
    puts [device xstochastic top g bot 0.15 0.42 $stochastic_drain [lindex $regions 0]]
    set inner [lrange $regions 1 end]
    set shared 1
} else {
    set own [sca::strip_junctions 0.42 {{0.15 1}}]
    puts [device xstochastic top g bot 0.15 0.42 [lindex $own 1] [lindex $own 0]]
    set inner [sca::strip_junctions $width [list [list $length $segments]]]
    set shared 0
}

# switch segments, shared regions split evenly as Magic splits them
for {set k 1} {$k <= $segments} {incr k} {
    set drain_region [lindex $inner [expr {$k - 1}]]
    set source_region [lindex $inner $k]
    set drain [expr {$k == 1 ? "top" : "n[expr {$k - 1}]"}]
    set source [expr {$k == $segments ? "bot" : "n$k"}]
    set drain_junction [expr {$k == 1 && !$shared ? $drain_region : [half $drain_region]}]
    set source_junction [expr {$k == $segments ? $source_region : [half $source_region]}]
    puts [device xswitch$k $drain c $source $length $width $drain_junction $source_junction]
}
puts ".ends"
