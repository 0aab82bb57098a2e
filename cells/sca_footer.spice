* sca_footer: six-segment off-leakage stack from col to vss, gated by the NAND
* of the column's four bits. Junction areas and perimeters are those that
* Magic extracts from the drawn strips, shared regions split evenly between
* their two devices. The NAND strips stretch their inner regions to 0.33 um so
* that each input is one straight gate through both strips.

.subckt sca_footer col c0 c1 c2 c3 vdd vss

* stack
xstack1 col nand s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1197 pd=1.41 as=0.0441 ps=0.63
xstack2 s1 nand s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack3 s2 nand s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack4 s3 nand s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack5 s4 nand s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack6 s5 nand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0441 pd=0.63 as=0.1197 ps=1.41

* NAND pull-down, vss at the c0 end
xdown0 n1 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 pd=0.75 as=0.1197 ps=1.41
xdown1 n2 c1 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 pd=0.75 as=0.0693 ps=0.75
xdown2 n3 c2 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 pd=0.75 as=0.0693 ps=0.75
xdown3 nand c3 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0693 ps=0.75

* NAND pull-up
xup0 nand c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 pd=0.75 as=0.1197 ps=1.41
xup1 nand c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 pd=0.75 as=0.0693 ps=0.75
xup2 nand c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 pd=0.75 as=0.0693 ps=0.75
xup3 nand c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 pd=0.75 as=0.1197 ps=1.41
.ends
