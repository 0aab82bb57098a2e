* fake sca_footer with a planted leakage share, on-resistance per bit and
* NAND level, ideal elements, for the footer bench's tests only
.subckt sca_footer col c0 c1 c2 c3 vdd vss share_low=0.3 share_high=0.3 knee=0.05
+ r0=1e4 r1=1e4 r2=1e4 r3=1e4 nand_level=0

* NAND output as the bench probes it
vnand nand vss {nand_level}

* hidden copy of the stochastic device
* Its drain follows col through an ideal copy, so it draws nothing from col,
* and its gate sits at its source, as the bench's reference does.
ecopy copycol vss col vss 1
xcopy copycol copysource copysource vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41
vsense copysource vss 0

* one low bit turns the planted stack on through that bit's resistance
bcol col vss i = v(c0) < v(vdd) / 2 ? v(col) / {r0} :
+ v(c1) < v(vdd) / 2 ? v(col) / {r1} :
+ v(c2) < v(vdd) / 2 ? v(col) / {r2} :
+ v(c3) < v(vdd) / 2 ? v(col) / {r3} :
+ (v(col) < {knee} ? {share_low} : {share_high}) * i(vsense)
.ends
