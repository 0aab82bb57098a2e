* inner node junction: one inner node of the stack at 0.2 V against the stochastic current, for the on-state bench's tests only
vnode node 0 0.2
vc c 0 0
vss vss 0 0
vinner node inner 0
xinner inner c inner vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
vreferencebot referencebot 0 0
xreference node vss referencebot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41

.control
op
let inner_pct = 100 * i(vinner) / i(vreferencebot)
print inner_pct
.endc
.end
