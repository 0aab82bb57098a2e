* sca_unit: stochastic nfet in parallel with a six-segment off-leakage switch.
* Junction areas and perimeters are those that Magic extracts from the drawn
* strip, shared regions split evenly between their two devices.

.subckt sca_unit top bot g c vss
xstochastic top g bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.1197 ps=1.41

* switch stack
xswitch1 top c n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xswitch2 n1 c n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xswitch3 n2 c n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xswitch4 n3 c n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xswitch5 n4 c n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xswitch6 n5 c bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0441 pd=0.63 as=0.1197 ps=1.41
.ends
