* sca_ccpair_half: the second area of the pfet matching run, pfets A and B
* of 4 fingers each, W 2 um L 0.5 um, in the common-centroid rows AB and BA,
* drawn as sca_ccpair. Every row begins and ends with a dummy, gate on body
* and drain and source on s. Junction areas and perimeters are those that Magic
* extracts from the drawn strips, shared regions split evenly between their two
* devices.

.subckt sca_ccpair_half da db ga gb s body

* row 1, AB
xdummy1 s body s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.57 pd=4.57 as=0.28 ps=2.28
xa1 da ga s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xa2 da ga s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xb1 db gb s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xb2 db gb s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xdummy2 s body s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.57 ps=4.57

* row 2, BA
xdummy3 s body s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.57 pd=4.57 as=0.28 ps=2.28
xb3 db gb s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xb4 db gb s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xa3 da ga s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xa4 da ga s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.28 ps=2.28
xdummy4 s body s body sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.28 pd=2.28 as=0.57 ps=4.57
.ends
