* sca_bias: diode-connected replica of the arrays' stochastic device, nfet W
* 0.42 um L 0.15 um, from vg to vss: 16 stacks of four in series, as an array
* column without its switches, in four rows of four stacks. Every row begins
* and ends with a dummy, gate, drain and source on vss. Junction areas and
* perimeters are those that Magic extracts from the drawn strips, shared
* regions split evenly between their two devices.

.subckt sca_bias vg vss

* row 1
xdummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.70
xstack1_1 vg vg n1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack1_2 n1_1 vg n1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack1_3 n1_2 vg n1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack1_4 n1_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xstack2_1 vg vg n2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack2_2 n2_1 vg n2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack2_3 n2_2 vg n2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack2_4 n2_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xstack3_1 vg vg n3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack3_2 n3_1 vg n3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack3_3 n3_2 vg n3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack3_4 n3_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xstack4_1 vg vg n4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack4_2 n4_1 vg n4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack4_3 n4_2 vg n4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack4_4 n4_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xdummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.1197 ps=1.41

* row 2
xdummy3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.70
xstack5_1 vg vg n5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack5_2 n5_1 vg n5_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack5_3 n5_2 vg n5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack5_4 n5_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xstack6_1 vg vg n6_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack6_2 n6_1 vg n6_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack6_3 n6_2 vg n6_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack6_4 n6_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xstack7_1 vg vg n7_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack7_2 n7_1 vg n7_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack7_3 n7_2 vg n7_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack7_4 n7_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xstack8_1 vg vg n8_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack8_2 n8_1 vg n8_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack8_3 n8_2 vg n8_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack8_4 n8_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xdummy4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.1197 ps=1.41

* row 3
xdummy5 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.70
xstack9_1 vg vg n9_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack9_2 n9_1 vg n9_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack9_3 n9_2 vg n9_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack9_4 n9_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xstack10_1 vg vg n10_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack10_2 n10_1 vg n10_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack10_3 n10_2 vg n10_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack10_4 n10_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xstack11_1 vg vg n11_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack11_2 n11_1 vg n11_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack11_3 n11_2 vg n11_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack11_4 n11_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xstack12_1 vg vg n12_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack12_2 n12_1 vg n12_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack12_3 n12_2 vg n12_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack12_4 n12_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xdummy6 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.1197 ps=1.41

* row 4
xdummy7 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.70
xstack13_1 vg vg n13_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack13_2 n13_1 vg n13_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack13_3 n13_2 vg n13_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack13_4 n13_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xstack14_1 vg vg n14_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack14_2 n14_1 vg n14_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack14_3 n14_2 vg n14_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack14_4 n14_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xstack15_1 vg vg n15_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack15_2 n15_1 vg n15_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack15_3 n15_2 vg n15_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack15_4 n15_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xstack16_1 vg vg n16_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0441 ps=0.63
xstack16_2 n16_1 vg n16_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack16_3 n16_2 vg n16_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xstack16_4 n16_3 vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 pd=0.63 as=0.0588 ps=0.70
xdummy8 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.1197 ps=1.41
.ends
