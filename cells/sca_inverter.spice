* sca_inverter: an nfet unit of two fingers W 0.5 um L 0.15 um and a pfet
* unit of two fingers W 1 um L 0.15 um, each around its drain on out, gates
* on in. Each strip begins and ends with a dummy on its body, gate, drain and
* source. Junction areas and perimeters are those that Magic extracts from
* the drawn strips, shared regions split evenly between their two devices.

.subckt sca_inverter in out vdd vss

* n strip
xndummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1425 pd=1.57 as=0.07 ps=0.78
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.07 pd=0.78 as=0.07 ps=0.78
xn2 out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.07 pd=0.78 as=0.07 ps=0.78
xndummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.07 pd=0.78 as=0.1425 ps=1.57

* p strip
xpdummy1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 pd=2.57 as=0.14 ps=1.28
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xp2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xpdummy2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.285 ps=2.57
.ends
