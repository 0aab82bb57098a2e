* leakage: off-switch current of sca_unit against its stochastic device
* The cell's bot is held at ground and its top swept from 1 mV to 0.5 V with
* the switch off. The switch is measured alone by driving the stochastic gate
* negative. Its current is what the cell draws at top and at bot beyond a lone
* stochastic device with its own drawn junctions, so the inner junctions of
* the stack count against the switch.

* cell under test
vtop top 0 0.001
vcelltop top celltop 0
vbot bot 0 0
vg g 0 0
vc c 0 0
vss vss 0 0
xcell celltop bot g c vss sca_unit

* lone stochastic device with its own drawn drain and source
vreferencetop top referencetop 0
vreferencebot referencebot 0 0
xreference referencetop g referencebot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41

* lone switch segment and junctions, for the hand check. Lengths are written
* out, since a parameter expression for l selected another model bin under
* the kit's scale option and tripled the segment's current in ngspice 45.
* Each junction device has drain and source on one node, so only its
* junctions conduct: an inner node of the stack, the top region that the cell
* shares between its stochastic device and the stack, and two copies of the
* lone device's drain region.
vsegmentbot segmentbot 0 0
xsegment top c segmentbot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
vinner top inner 0
xinner inner c inner vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
vshared top shared 0
xshared shared c shared vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
vlone top lone 0
xlone lone c lone vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41

.control
let gate_off = -0.4
let k = 6

dc vtop 0.001 0.5 0.001
alter vg dc = $&gate_off
dc vtop 0.001 0.5 0.001

* stochastic channel, and what the switch adds at each port
let stochastic = dc1.i(vbot) - dc2.i(vbot)
let switch_top = dc2.i(vcelltop) - dc2.i(vreferencetop)
let switch_bot = dc2.i(vbot) - dc2.i(vreferencebot)
if vecmin(stochastic) <= 0
  echo "error: leakage: the stochastic device carries no current at some Vds"
  quit 1
end
let top_pct = 100 * abs(switch_top) / stochastic
let bot_pct = 100 * abs(switch_bot) / stochastic

* worst over Vds and over both ports
let worst_top = vecmax(top_pct)
let worst_bot = vecmax(bot_pct)
let off_ratio_pct = worst_top
if worst_bot > worst_top
  let off_ratio_pct = worst_bot
end

* stochastic current left at the negative gate, which must be negligible; a
* large residue has so far meant an operating point that did not converge
let residue_pct = 100 * vecmax(abs(dc2.i(vreferencebot) / dc1.i(vreferencebot)))
if residue_pct > 1
  echo "error: leakage: the stochastic device keeps $&residue_pct % of its current at the negative gate"
  quit 1
end

* hand check at 1 mV: a ladder of k segments of conductance r with an inner
* node of conductance j to ground between each pair, both relative to the
* stochastic device, solved as a chain of two-port matrices with bot shorted.
* With j = 0 both ports carry the r/k of the design review. At top the cell
* also has the shared region's junction in place of the lone drain's.
let reference = dc1.i(vreferencebot)[0]
let r = dc1.i(vsegmentbot)[0] / reference
let j = dc1.i(vinner)[0] / reference
let shared = (dc1.i(vshared)[0] - dc1.i(vlone)[0] / 2) / reference
let rk_pct = 100 * r / k
let ma = 1
let mb = 1 / r
let mc = 0
let md = 1
let stage = 1
while stage < k
  let ma = ma + mb * j
  let mc = mc + md * j
  let mb = ma / r + mb
  let md = mc / r + md
  let stage = stage + 1
end
let hand_top_pct = 100 * (md / mb + shared)
let hand_bot_pct = 100 / mb
let top_1mv_pct = top_pct[0]
let bot_1mv_pct = bot_pct[0]

* a port that carries nothing at all counts as a full miss of the hand check
let hand_top_error_pct = 100
if top_1mv_pct > 0
  let hand_top_error_pct = 100 * abs(hand_top_pct / top_1mv_pct - 1)
end
let hand_bot_error_pct = 100
if bot_1mv_pct > 0
  let hand_bot_error_pct = 100 * abs(hand_bot_pct / bot_1mv_pct - 1)
end

print off_ratio_pct worst_top worst_bot residue_pct
print rk_pct hand_top_pct top_1mv_pct hand_bot_pct bot_1mv_pct
print hand_top_error_pct hand_bot_error_pct
.endc
.end
