* missing vector in print: a control block that prints a vector it never made, for the bench's tests only
vtop top 0 0.1
vbot bot 0 0
vg g 0 0
vc c 0 0
vss vss 0 0
xcell top bot g c vss sca_unit

.control
op
let off_ratio_pct = -100 * i(vbot) / i(vtop)
print off_ratio_pct worst_top
.endc
.end
