* sca_load: 64 minimum nfet fingers in parallel, drains on vdd and sources on
* out, in four rows of 16. Junction areas and perimeters are those that Magic
* extracts from the drawn strips, shared regions split evenly between their two
* devices. Each row's first and last finger has a drain at the strip's end.

.subckt sca_load vdd out g vss

* row 1
xfinger1 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.70
xfinger2 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger3 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger4 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger5 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger6 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger7 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger8 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger9 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger10 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger11 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger12 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger13 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger14 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger15 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger16 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.70

* row 2
xfinger17 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.70
xfinger18 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger19 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger20 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger21 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger22 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger23 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger24 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger25 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger26 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger27 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger28 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger29 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger30 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger31 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger32 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.70

* row 3
xfinger33 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.70
xfinger34 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger35 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger36 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger37 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger38 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger39 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger40 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger41 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger42 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger43 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger44 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger45 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger46 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger47 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger48 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.70

* row 4
xfinger49 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.70
xfinger50 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger51 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger52 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger53 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger54 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger55 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger56 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger57 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger58 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger59 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger60 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger61 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger62 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger63 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xfinger64 vdd g out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.70
.ends
