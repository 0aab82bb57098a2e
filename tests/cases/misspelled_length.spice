* fake sca_unit: 2.1 % at top, stochastic length misspelled as lx, ideal elements, for the bench's tests only
.subckt sca_unit top bot g c vss

* stochastic device, as the bench's reference
xstochastic top g bot vss sky130_fd_pr__nfet_01v8 w=0.42 lx=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41

* hidden copy of the stochastic device
* Its drain follows top through an ideal copy, so it draws nothing from top,
* and its gate sits at its source, so the planted current does not follow g.
ecopy copytop vss top vss 1
xcopy copytop copysource copysource vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41
vsense copysource vss 0

* planted switch current
btop top vss i = 0.021 * i(vsense)
.ends
