* matching: input offset of the drawn pfet pairs, one mismatch sample a run
* Both pairs carry 5 uA per finger from a tail source into their common
* source, with both drains held at 0 V. Gate A sits at the array-output common
* mode and gate B, shared by both pairs, is swept around it. A pair's offset
* is gate B less gate A where its two drain currents are equal.

vdd vdd 0 {vdd}
vcm cm 0 0.2
vstep gb cm 0

* input pair, 8 fingers and 8 um2 per device
itail vdd s 40u
vda da 0 0
vdb db 0 0
xpair da db cm gb s vdd sca_ccpair

* half pair, 4 fingers and 4 um2 per device
ihalftail vdd halfs 20u
vhalfda halfda 0 0
vhalfdb halfdb 0 0
xhalf halfda halfdb cm gb halfs vdd sca_ccpair_half

* An offset outside the sweep leaves no crossing, and the failed measure
* voids the run.
.control
dc vstep -0.06 0.06 0.0001
let offset = v(gb) - v(cm)
let difference = i(vda) - i(vdb)
let half_difference = i(vhalfda) - i(vhalfdb)
meas dc vos find offset when difference=0
meas dc vos_half find offset when half_difference=0
let vos_mv = 1000 * vos
let vos_half_mv = 1000 * vos_half
let tail_v = v(s)[600]
print vos_mv vos_half_mv tail_v
.endc
.end
