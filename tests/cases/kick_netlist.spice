* Stand-in cells for the tests of the kick bench's element list
.subckt sca_twin_array outa outb vg c[0] c[1] c[2] c[3] c[4] c[5] c[6] c[7] c[8] c[9] c[10] c[11] c[12] c[13] c[14] c[15] vdd vss
X0 vdd vg outa vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 outb vg
+ vdd vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X2 outa vg a0_0 vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X3 a0_0 c[0] a0_1 vss sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.0441 ps=0.63 w=0.42 l=0.18
C0 outa vg 3.8e-15
C1 a0_0 vss 1e-16
C2 a0_0 vg 1.2e-16
.ends sca_twin_array
.subckt sca_bias vg vss
X0 vg vg n1 vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0441 ps=0.63 w=0.42 l=0.15
X1 n1 vg vss vss sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.0588 ps=0.7 w=0.42 l=0.15
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
C0 vg vss 4.6e-15
.ends sca_bias
