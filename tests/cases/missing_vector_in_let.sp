* missing vector in let: a control block that computes from a vector no analysis makes, for the bench's tests only
vtop top 0 0.1
vbot bot 0 0
vg g 0 0
vc c 0 0
vss vss 0 0
xcell top bot g c vss sca_unit

.control
op
let off_ratio_pct = 100 * i(vswitch) / i(vbot)
print off_ratio_pct
.endc
.end
