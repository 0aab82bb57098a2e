* netlist without sca_unit: one subcircuit of another name, for the bench's tests only
.subckt sca_other top bot g c vss
xstochastic top g bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41
.ends
