# Writes the 64 fixed challenges of the PUF benches, one 16-bit word a line
# with bit 0 first. Bit 4 i + j drives column i, row j of both arrays.
# Usage: tclsh challenges.tcl > challenges.txt

expr {srand(7)}
puts "# 64 fixed challenges, bit 0 first, written by benches/challenges.tcl"
for {set line 0} {$line < 64} {incr line} {
    set word ""
    for {set bit 0} {$bit < 16} {incr bit} {
        append word [expr {int(rand() * 2)}]
    }
    puts $word
}
