* fake sca_unit: 2.1 % at top and no stochastic device, ideal elements, for the bench's tests only
.subckt sca_unit top bot g c vss

* hidden copy of a stochastic device, the cell's only kit device
ecopy copytop vss top vss 1
xcopy copytop copysource copysource vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41
vsense copysource vss 0

* planted switch current
btop top vss i = 0.021 * i(vsense)
.ends
