* 2x1 array, m11 over m12
vdd vdd 0 {vdd}
xload1 vdd 0 out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xload2 vdd 0 out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xload3 vdd 0 out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xload4 vdd 0 out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xm11 out 0 x 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.1197 ps=1.41
xm12 x 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.1197 ps=1.41

.control
let base = @m.xload1.msky130_fd_pr__nfet_01v8[delvto]
let shifted = base + 0.010
alter @m.xload1.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let base = @m.xload2.msky130_fd_pr__nfet_01v8[delvto]
let shifted = base + 0.040
alter @m.xload2.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let base = @m.xload3.msky130_fd_pr__nfet_01v8[delvto]
let shifted = base - 0.020
alter @m.xload3.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let base = @m.xload4.msky130_fd_pr__nfet_01v8[delvto]
let shifted = base - 0.060
alter @m.xload4.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let base = @m.xm11.msky130_fd_pr__nfet_01v8[delvto]
let shifted = base + 0.090
alter @m.xm11.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let base = @m.xm12.msky130_fd_pr__nfet_01v8[delvto]
let shifted = base + 0.050
alter @m.xm12.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
op
print v(out) v(x)
.endc
.end
