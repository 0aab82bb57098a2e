* Devices of the hand-model fit: the stochastic device, a switch segment,
* and junction-only devices of three drawn regions with the gate held off.

* channel devices with the lone drawn drain and source regions
xminimum d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41
xsegment sd g ss sb sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1197 pd=1.41 as=0.1197 ps=1.41

* junctions: an end region, an inner stack region and a large square
xend jd off js1 jb1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41
xinner jd off js2 jb2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.0441 pd=0.63 as=0.0441 ps=0.63
xsquare jd off js3 jb3 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=4 pd=8 as=4 ps=8
