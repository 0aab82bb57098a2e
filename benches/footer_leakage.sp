* footer_leakage: what an all-ones column loses through sca_footer
* All four bits are high, so the NAND turns the stack off, and col is swept
* from 1 mV to 0.5 V, the range of the array outputs. The current into col
* counts the stack's channel, its drain junction and its inner junctions, and
* it is stated as a share of a lone stochastic device's channel current at
* the same drain voltage.

* footer under test
vcol col 0 0.001
vfootercol col footercol 0
vdd vdd 0 {vdd}
vss vss 0 0
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
xfooter footercol c0 c1 c2 c3 vdd vss sca_footer

* the same footer with one bit low, which must turn its stack on
von0 col on0 0
xon0 on0 0 c1 c2 c3 vdd vss sca_footer
von1 col on1 0
xon1 on1 c0 0 c2 c3 vdd vss sca_footer
von2 col on2 0
xon2 on2 c0 c1 0 c3 vdd vss sca_footer
von3 col on3 0
xon3 on3 c0 c1 c2 0 vdd vss sca_footer

* lone stochastic device with its own drawn drain and source
vreferencebot referencebot 0 0
xreference col 0 referencebot 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41

* the stack's drain region alone, drain and source on one node
vdrain col drain 0
xdrain drain 0 drain 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1197 pd=1.41 as=0.1197 ps=1.41

.control
dc vcol 0.001 0.5 0.001

let stochastic = dc1.i(vreferencebot)
if vecmin(stochastic) <= 0
  echo "error: footer_leakage: the stochastic device carries no current at some Vds"
  quit 1
end

* NAND output must sit at the low rail with all bits high
let nand_mv = 1000 * vecmax(abs(v(xfooter.nand)))
if nand_mv > 1
  echo "error: footer_leakage: the NAND output is $&nand_mv mV with all bits high"
  quit 1
end

* worst share over the sweep, and the part that the drain region takes alone
let footer_pct = 100 * dc1.i(vfootercol) / stochastic
let junction_pct = 100 * (dc1.i(vdrain) / 2) / stochastic
let worst_pct = vecmax(footer_pct)
let at_100mv_pct = footer_pct[99]
let junction_100mv_pct = junction_pct[99]

* largest on-resistance of the four, at 1 mV
let on_current = abs(i(von0)[0])
if abs(i(von1)[0]) < on_current
  let on_current = abs(i(von1)[0])
end
if abs(i(von2)[0]) < on_current
  let on_current = abs(i(von2)[0])
end
if abs(i(von3)[0]) < on_current
  let on_current = abs(i(von3)[0])
end
let on_ohm = v(col)[0] / on_current

print worst_pct at_100mv_pct junction_100mv_pct nand_mv on_ohm
.endc
.end
