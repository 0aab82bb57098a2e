* planted: a threshold shift written on the kit device's instance line,
* which the kit's subcircuit does not declare and ngspice ignores
.subckt shifted_pair out vss
xshifted out vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.1197 ps=1.41 delvto=0.1
xplain out vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.1197 ps=1.41
.ends
