* sca_regen: the comparator's cross-coupled inverters. The n strips hold
* xna (d=qa g=qb) and xnb (d=qb g=qa) on the common source vss in the rows
* AB and BA, and the two p strips hold xpa (d=qa g=qb s=sa) and xpb (d=qb
* g=qa s=sb) on split sources in the rows AB and BA, 4 fingers a device, W 1
* um L 0.15 um in the n strips and W 3 um L 0.15 um in the p strips. Off
* pfets with their gate on vdd part sa from sb where an A unit meets a B
* unit. Every strip begins and ends with a dummy, gate on its body and drain
* and source on the neighbouring source, so each p row has one end dummy on
* sa and one on sb. Junction areas and perimeters are those that Magic
* extracts from the drawn strips, shared regions split evenly between their
* two devices.

.subckt sca_regen qa qb sa sb vdd vss

* n row 1, A B
xndummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 pd=2.57 as=0.14 ps=1.28
xna1 qa qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xna2 qa qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xnb1 qb qa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xnb2 qb qa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xndummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.285 ps=2.57

* n row 2, B A
xndummy3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 pd=2.57 as=0.14 ps=1.28
xnb3 qb qa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xnb4 qb qa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xna3 qa qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xna4 qa qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xndummy4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.285 ps=2.57

* p row 1, A iso B
xpdummy1 sa vdd sa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 pd=6.57 as=0.42 ps=3.28
xpa1 qa qb sa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.42 pd=3.28 as=0.42 ps=3.28
xpa2 qa qb sa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.42 pd=3.28 as=0.42 ps=3.28
xiso1 sa vdd sb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.42 pd=3.28 as=0.42 ps=3.28
xpb1 qb qa sb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.42 pd=3.28 as=0.42 ps=3.28
xpb2 qb qa sb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.42 pd=3.28 as=0.42 ps=3.28
xpdummy2 sb vdd sb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.42 pd=3.28 as=0.855 ps=6.57

* p row 2, B iso A
xpdummy3 sb vdd sb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 pd=6.57 as=0.42 ps=3.28
xpb3 qb qa sb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.42 pd=3.28 as=0.42 ps=3.28
xpb4 qb qa sb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.42 pd=3.28 as=0.42 ps=3.28
xiso2 sb vdd sa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.42 pd=3.28 as=0.42 ps=3.28
xpa3 qa qb sa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.42 pd=3.28 as=0.42 ps=3.28
xpa4 qa qb sa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.42 pd=3.28 as=0.42 ps=3.28
xpdummy4 sa vdd sa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.42 pd=3.28 as=0.855 ps=6.57
.ends
