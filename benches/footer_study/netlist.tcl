# Writes an sca_footer schematic for a stack of given depth and segment
# length, with the junctions that Magic extracts from our strips. The NAND is
# the drawn one.
# Usage: tclsh netlist.tcl DEPTH LENGTH

source [file join [file dirname [info script]] .. .. layout lib device.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh netlist.tcl DEPTH LENGTH"
    exit 2
}
lassign $argv depth length
if {![string is integer -strict $depth] || $depth < 1 || ![string is double -strict $length]} {
    puts stderr "netlist.tcl: depth must be a whole number of at least 1 and length a number, not '$depth' '$length'"
    exit 2
}

proc device {name drain gate source body model length junctions} {
    lassign $junctions ad pd as ps
    return "$name $drain $gate $source $body $model w=0.42 l=$length ad=$ad pd=$pd as=$as ps=$ps"
}

# A region shared by two devices is split evenly, an end region goes whole
# to its device.
proc junctions {regions index count} {
    set result {}
    foreach {k whole} [list $index [expr {$index == 0}] [expr {$index + 1}] [expr {$index == $count - 1}]] {
        lassign [lindex $regions $k] area perimeter
        if {!$whole} {
            set area [expr {$area / 2.0}]
            set perimeter [expr {$perimeter / 2.0}]
        }
        lappend result [format %.4f $area] [format %.4f $perimeter]
    }
    return $result
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set region [sca::contact_row_region 0.15]

puts "* sca_footer with a stack of $depth x L $length, written by netlist.tcl"
puts ".subckt sca_footer col c0 c1 c2 c3 vdd vss"

# stack from col down to vss
set regions [sca::strip_junctions 0.42 [list [list $length $depth]]]
for {set k 0} {$k < $depth} {incr k} {
    set drain [expr {$k == 0 ? "col" : "s$k"}]
    set source [expr {$k == $depth - 1 ? "vss" : "s[expr {$k + 1}]"}]
    puts [device xstack[expr {$k + 1}] $drain nand $source vss $nfet $length [junctions $regions $k $depth]]
}

# NAND pull-down from vss, and pull-up
set regions [sca::strip_junctions 0.42 {{0.15 4}} $region]
for {set k 0} {$k < 4} {incr k} {
    set source [expr {$k == 0 ? "vss" : "n$k"}]
    set drain [expr {$k == 3 ? "nand" : "n[expr {$k + 1}]"}]
    lassign [junctions $regions $k 4] as ps ad pd
    puts [device xdown$k $drain c$k $source vss $nfet 0.15 [list $ad $pd $as $ps]]
}
# pull-up regions alternate vdd and nand from the left
set regions [sca::strip_junctions 0.42 [lrepeat 4 {0.15 1}] $region]
for {set k 0} {$k < 4} {incr k} {
    lassign [junctions $regions $k 4] left_area left_perimeter right_area right_perimeter
    if {$k % 2 == 0} {
        set both [list $right_area $right_perimeter $left_area $left_perimeter]
    } else {
        set both [list $left_area $left_perimeter $right_area $right_perimeter]
    }
    puts [device xup$k nand c$k vdd vdd $pfet 0.15 $both]
}
puts ".ends"
