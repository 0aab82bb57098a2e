# Writes benches/array.sp, the points of the array bench: the first 16
# committed challenges and the two directed ones in each gate mode.
# Usage: tclsh benches/array/deck.tcl > benches/array.sp

set file [open [file join [file dirname [info script]] .. challenges.txt]]
set committed [lrange [lsearch -all -inline -not -glob [split [string trim [read $file]] \n] #*] 0 15]
close $file
if {[llength $committed] != 16} {
    puts stderr "deck.tcl: fewer than 16 committed challenges"
    exit 2
}

# all ones, and one zero per column
set directed {1111111111111111 0111011101110111}

puts "* array: outputs of sca_twin_array at fixed challenges in both gate modes"
puts "* Written by benches/array/deck.tcl from benches/challenges.txt, so edit that"
puts "* script and write this deck again. benches/array/run solves its points"
puts "* through benches/solve, at each corner with the method that holds there."
puts "*"
puts "* Each run prints the lowest and highest output and the points solved in each"
puts "* gate mode, and retried_points or, for a transient, worst_settle_mv. A run"
puts "* with mismatch adds the median |dV| of the 16 committed challenges. The run"
puts "* without it adds instead the largest difference of either output from the"
puts "* schematic's at the first committed challenge, since mismatch draws follow"
puts "* device names, which extraction changes."
puts "*"
puts "* The rival's points hold no alter of vg. benches/array/run solves them in a"
puts "* run of their own, in which a reference current into sca_bias takes the"
puts "* place of the vg source, under the rival's tolerances."
puts "*"
puts "* Challenge highs come from the vdd source in the control block, so the deck"
puts "* follows every corner's supply."
puts ""
puts "* supply, gate rail and challenge bits"
puts "vdd vdd 0 {vdd}"
puts "vg vg 0 0"
set bits {}
for {set bit 0} {$bit < 16} {incr bit} {
    puts "vc$bit c$bit 0 0"
    lappend bits c$bit
}
puts ""
puts "xtwin outa outb vg $bits vdd 0 sca_twin_array"
puts ""
puts ".control"
puts "let high = @vdd\[dc\]"
puts ""
puts "* Newton's own iterations before gmin stepping, 100 by default. With that"
puts "* the extracted block at tt without mismatch fell back at two challenges,"
puts "* one of them from every start but the schematic's solution."
puts "option itl1=400"
foreach mode {grounded rival} {
    puts ""
    if {$mode eq "grounded"} {
        puts "* mode grounded, vg 0 V"
    } else {
        puts "* mode rival, vg from sca_bias at the design current"
    }
    foreach kind {committed directed} {
        foreach word [set $kind] {
            if {$mode eq "grounded"} {
                puts "alter vg dc = 0"
            }
            for {set bit 0} {$bit < 16} {incr bit} {
                puts "alter vc$bit dc = [expr {[string index $word $bit] ? "high" : 0}]"
            }
            puts "op"
            puts "echo \"point $mode $kind $word\""
            puts "print v(outa) v(outb)"
        }
    }
}
puts ".endc"
puts ".end"
