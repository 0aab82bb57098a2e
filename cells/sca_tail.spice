* sca_tail: the comparator's tail, one pfet unit of two fingers W 2 um
* L 0.5 um around its drain d, sources on vdd. The strip begins and ends with
* a dummy, gate, drain and source on vdd. Junction areas and perimeters are
* those that Magic extracts from the drawn strip, shared regions split evenly
* between their two devices.

.subckt sca_tail d g vdd
xdummy1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.57 pd=4.57 as=0.28 ps=2.28
xtail1 d g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xtail2 d g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xdummy2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.57 ps=4.57
.ends
