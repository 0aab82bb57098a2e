* sca_ccpair: the comparator's input pair, pfets A and B of 8 fingers each,
* W 2 um L 0.5 um, in the common-centroid rows ABBA and BAAB. Each unit is two
* fingers around its own drain. Every row begins and ends with a dummy, gate on
* body and drain and source on s. Junction areas and perimeters are those that
* Magic extracts from the drawn strips, shared regions split evenly between
* their two devices.

.subckt sca_ccpair da db ga gb s body

* row 1, ABBA
xdummy1 s body s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.57 pd=4.57 as=0.28 ps=2.28
xa1 da ga s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xa2 da ga s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xb1 db gb s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xb2 db gb s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xb3 db gb s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xb4 db gb s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xa3 da ga s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xa4 da ga s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xdummy2 s body s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.57 ps=4.57

* row 2, BAAB
xdummy3 s body s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.57 pd=4.57 as=0.28 ps=2.28
xb5 db gb s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xb6 db gb s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xa5 da ga s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xa6 da ga s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xa7 da ga s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xa8 da ga s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xb7 db gb s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xb8 db gb s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xdummy4 s body s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.57 ps=4.57
.ends
