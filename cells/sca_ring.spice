* sca_ring: p-tap guard ring, a wire to the substrate.

.subckt sca_ring vss
.ends
