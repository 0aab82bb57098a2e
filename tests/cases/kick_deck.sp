* Stand-in kick deck for the tests of the kick bench's element list
.include header.spice
vdd vdd 0 {vdd}
vc0 c0 0 {vdd}
iref 0 vg 1e-9
xtwin outa outb vg c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vdd 0 sca_twin_array
xbias vg 0 sca_bias
ckicka outa kick 30e-15
ckickb outb kick 30e-15
vkick kick 0 pwl(0 0 2e-6 0 2.0001e-6 0.6)
.control
op
.endc
.end
