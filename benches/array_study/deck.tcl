# Writes a deck that solves the operating point of the schematic twin arrays
# at a run of the committed challenges, printing both outputs after each.
# The netlist of twin.tcl and the unit cell are included by the runner. VG
# is a voltage, or bias:AMPERES for a reference current into sca_bias, whose
# schematic the runner then includes too.
# Usage: tclsh deck.tcl VDD VG FIRST COUNT

if {$argc != 4} {
    puts stderr "usage: tclsh deck.tcl VDD VG FIRST COUNT"
    exit 2
}
lassign $argv vdd vg first count
set file [open [file join [file dirname [info script]] .. challenges.txt]]
set challenges [lsearch -all -inline -not -glob [split [string trim [read $file]] \n] #*]
close $file
set chosen [lrange $challenges $first [expr {$first + $count - 1}]]
if {[llength $chosen] != $count} {
    puts stderr "deck.tcl: only [llength $chosen] challenges from $first"
    exit 2
}

if {[regexp {^bias:(\S+)$} $vg -> reference]} {
    if {!([string is double -strict $reference] && $reference > 0)} {
        puts stderr "deck.tcl: the reference current $reference is not a positive number"
        exit 2
    }
    puts "* twin arrays at challenges $first to [expr {$first + $count - 1}], vg from sca_bias at $reference A"
    puts "vdd vdd 0 $vdd"
    puts "iref 0 vg $reference"
    puts "xbias vg 0 sca_bias"
} else {
    puts "* twin arrays at challenges $first to [expr {$first + $count - 1}], vg $vg V"
    puts "vdd vdd 0 $vdd"
    puts "vg vg 0 $vg"
}
set ports {vdd vg outa outb}
for {set bit 0} {$bit < 16} {incr bit} {
    puts "vc$bit c$bit 0 0"
    lappend ports c$bit
}
for {set column 0} {$column < 4} {incr column} {
    puts "vf$column f$column 0 $vdd"
    lappend ports f$column
}
puts "xtwin $ports 0 sca_twin_study"

puts ".control"
set point $first
foreach word $chosen {
    for {set bit 0} {$bit < 16} {incr bit} {
        puts "alter vc$bit dc = [expr {[string index $word $bit] ? $vdd : 0}]"
    }
    for {set column 0} {$column < 4} {incr column} {
        set bits [string range $word [expr {4 * $column}] [expr {4 * $column + 3}]]
        puts "alter vf$column dc = [expr {$bits eq "1111" ? 0 : $vdd}]"
    }
    puts "op"
    puts "echo \"point = $point\""
    puts "print v(outa) v(outb)"
    incr point
}
puts ".endc"
puts ".end"
