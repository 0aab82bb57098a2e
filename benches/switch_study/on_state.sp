* on_state: junction current that an on switch adds to a column node
* Both ports of the cell sit on one node at 0.2 V with the switch on, so no
* channel conducts and the cell draws only junction current. What it draws
* beyond a lone stochastic device with both regions on the node is the
* switch's, given against the stochastic current at 0.2 V from ground.

vnode node 0 0.2
vcelltop node celltop 0
vcellbot node cellbot 0
vg g 0 0
vc c 0 {vdd}
vss vss 0 0
xcell celltop cellbot g c vss sca_unit

vlone node lone 0
xlone lone g lone vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41
vreferencebot referencebot 0 0
xreference node g referencebot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41

.control
op
if i(vreferencebot) <= 0
  echo "error: on_state: the stochastic device carries no current"
  quit 1
end
let on_junction_pct = 100 * (i(vcelltop) + i(vcellbot) - i(vlone)) / i(vreferencebot)

* the cell holds the lone device's regions and more, so less is an error
if on_junction_pct < 0
  echo "error: on_state: the cell draws less junction current than a lone stochastic device"
  quit 1
end
print on_junction_pct
.endc
.end
