* 2x2 array of unit cells, one switch on, with a load of four fingers
vdd vdd 0 {vdd}
von on 0 {vdd}
xload1 vdd 0 out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xload2 vdd 0 out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xload3 vdd 0 out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xload4 vdd 0 out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.70 as=0.0588 ps=0.70
xu11 out x 0 0 0 sca_unit
xu12 x 0 0 0 0 sca_unit
xu21 out y 0 on 0 sca_unit
xu22 y 0 0 0 0 sca_unit

.control
let base = @m.xload1.msky130_fd_pr__nfet_01v8[delvto]
let shifted = base + 0.040
alter @m.xload1.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let base = @m.xu11.xstochastic.msky130_fd_pr__nfet_01v8[delvto]
let shifted = base - 0.090
alter @m.xu11.xstochastic.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let base = @m.xu12.xstochastic.msky130_fd_pr__nfet_01v8[delvto]
let shifted = base + 0.050
alter @m.xu12.xstochastic.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let base = @m.xu22.xstochastic.msky130_fd_pr__nfet_01v8[delvto]
let shifted = base - 0.030
alter @m.xu22.xstochastic.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
let base = @m.xu12.xswitch3.msky130_fd_pr__nfet_01v8[delvto]
let shifted = base + 0.060
alter @m.xu12.xswitch3.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
op
print v(out) v(x) v(y)
.endc
.end
