* sca_comparator: the strong-arm comparator with a pfet input pair. While clk
* is low, clkb is high, the tail is off and the reset switches hold sa, sb,
* qa, qb and the tail node at vss, so outp and outn are high. When clk rises
* the tail turns on; ina above inb makes qb win, so outp stays high and outn
* falls.

.subckt sca_comparator ina inb clk outp outn vdd vss

* input pair and latch
xpair sa sb ina inb tail vdd sca_ccpair
xregen qa qb sa sb vdd vss sca_regen

* tail and reset
xtail tail clkb vdd sca_tail
xreset sa qa qb sb tail clkb vss sca_reset

* clock and output inverters
xclock clk clkb vdd vss sca_inverter
xoutputa qa outp vdd vss sca_inverter
xoutputb qb outn vdd vss sca_inverter
.ends
