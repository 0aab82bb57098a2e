* sca_reset: the comparator's reset switches, five nfet units of two fingers
* W 0.42 um L 0.15 um on one strip, drains sa, qb, tail, qa and sb from left
* to right, gates on g and sources on vss, neighbouring units sharing a
* source. The strip begins and ends with a dummy, gate, drain and source on
* vss. Junction areas and perimeters are those that Magic extracts from the
* drawn strip, shared regions split evenly between their two devices.

.subckt sca_reset sa qa qb sb tail g vss
xdummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.7
xsa1 sa g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7
xsa2 sa g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7
xqb1 qb g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7
xqb2 qb g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7
xtail1 tail g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7
xtail2 tail g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7
xqa1 qa g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7
xqa2 qa g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7
xsb1 sb g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7
xsb2 sb g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7
xdummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.1197 ps=1.41
.ends
