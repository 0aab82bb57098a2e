* sca_latchpair: a cross-coupled pair, nfets A (d=outp g=outn) and B
* (d=outn g=outp) of 4 fingers each, W 1 um L 0.15 um, in the rows AB and BA
* with the common source s. Each unit is two fingers around its own drain.
* Every row begins and ends with a dummy, gate on body and drain and source
* on s. Junction areas and perimeters are those that Magic extracts from the
* drawn strips, shared regions split evenly between their two devices.

.subckt sca_latchpair outp outn s body

* row 1, AB
xdummy1 s body s body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 pd=2.57 as=0.14 ps=1.28
xa1 outp outn s body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xa2 outp outn s body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xb1 outn outp s body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xb2 outn outp s body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xdummy2 s body s body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.285 ps=2.57

* row 2, BA
xdummy3 s body s body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 pd=2.57 as=0.14 ps=1.28
xb3 outn outp s body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xb4 outn outp s body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xa3 outp outn s body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xa4 outp outn s body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xdummy4 s body s body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 pd=1.28 as=0.285 ps=2.57
.ends
