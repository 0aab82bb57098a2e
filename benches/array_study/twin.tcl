# Writes the schematic twin 4x4 arrays that the hand-model studies simulate,
# for a given load finger count and footer stack depth. The unit cell comes
# from cells/sca_unit.spice or from the switch study's netlist.tcl. The
# footer gates are ports, driven by the deck with the NAND of each column.
# With a or b as third argument only that array is written, behind the same
# ports, so that each array can be solved in a deck of its own.
# Usage: tclsh twin.tcl LOAD_FINGERS FOOTER_SEGMENTS [a|b]

source [file join [file dirname [info script]] .. .. layout lib rules.tcl]
source [file join [file dirname [info script]] .. .. layout lib device.tcl]

if {$argc ni {2 3} || ![string is integer -strict [lindex $argv 0]] || ![string is integer -strict [lindex $argv 1]]
    || ($argc == 3 && [lindex $argv 2] ni {a b})} {
    puts stderr "usage: tclsh twin.tcl LOAD_FINGERS FOOTER_SEGMENTS \[a|b\]"
    exit 2
}
lassign $argv fingers footer_segments sides
if {$sides eq ""} {
    set sides {a b}
}
set model sky130_fd_pr__nfet_01v8

proc device {name drain gate source length junctions} {
    lassign $junctions ad pd as ps
    return "$name $drain $gate $source vss $::model w=0.42 l=$length ad=$ad pd=$pd as=$as ps=$ps"
}

proc half {junction} {
    lassign $junction area perimeter
    return [list [format %.5f [expr {$area / 2.0}]] [format %.4f [expr {$perimeter / 2.0}]]]
}

# load fingers share their regions with both neighbours
set shared [half [lindex [sca::strip_junctions 0.42 {{0.15 1} {0.15 1}}] 1]]
set footer [sca::strip_junctions 0.42 [list [list 0.18 $footer_segments]]]

set ports {vdd vg outa outb}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend ports c$bit
}
lappend ports f0 f1 f2 f3 vss

if {[llength $sides] == 2} {
    puts "* twin 4x4 arrays, load of $fingers fingers, footer of $footer_segments segments, written by twin.tcl"
} else {
    puts "* array $sides of the twin 4x4 arrays, load of $fingers fingers, footer of $footer_segments segments, written by twin.tcl"
}
puts ".subckt sca_twin_study $ports"
foreach side $sides {
    puts "* array $side"
    for {set k 1} {$k <= $fingers} {incr k} {
        puts [device xload${side}$k vdd vg out$side 0.15 [concat $shared $shared]]
    }

    # column i, row j is bit 4 i + j; row 0 sits at the output
    for {set column 0} {$column < 4} {incr column} {
        set top out$side
        for {set row 0} {$row < 4} {incr row} {
            set bottom ${side}${column}_$row
            puts "xcell${side}${column}_$row $top $bottom vg c[expr {4 * $column + $row}] vss sca_unit"
            set top $bottom
        }
        for {set k 1} {$k <= $footer_segments} {incr k} {
            set drain [expr {$k == 1 ? $top : "${side}${column}_f[expr {$k - 1}]"}]
            set source [expr {$k == $footer_segments ? "vss" : "${side}${column}_f$k"}]
            set drain_region [lindex $footer [expr {$k - 1}]]
            set source_region [lindex $footer $k]
            set drain_junction [expr {$k == 1 ? $drain_region : [half $drain_region]}]
            set source_junction [expr {$k == $footer_segments ? $source_region : [half $source_region]}]
            puts [device xfooter${side}${column}_$k $drain f$column $source 0.18 [concat $drain_junction $source_junction]]
        }
    }
}
puts ".ends"
