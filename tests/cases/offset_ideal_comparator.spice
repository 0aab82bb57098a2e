* A comparator of known offset for the offset bench's tests: with clk high,
* outp goes high where ina exceeds inb by more than the offset, and outn
* otherwise. With clk low both outputs are high.
.subckt sca_comparator ina inb clk outp outn vdd vss offset=0
bdecide decide vss v = v(ina, inb) > offset ? v(vdd, vss) : 0
bp outp vss v = v(clk, vss) > 0.5 * v(vdd, vss) ? v(decide, vss) : v(vdd, vss)
bn outn vss v = v(clk, vss) > 0.5 * v(vdd, vss) ? v(vdd, vss) - v(decide, vss) : v(vdd, vss)
.ends
