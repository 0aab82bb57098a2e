* sca_taprow: p-tap row under a metal1 rail, a wire to the substrate.

.subckt sca_taprow vss
.ends
