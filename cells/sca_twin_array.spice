* sca_twin_array: twin 4x4 arrays of sca_unit, each column of four cells in
* series from the array's output down to its sca_footer, each array with its
* own sca_load of 64 fingers. Bit 4 i + j drives column i, row j of both arrays,
* and row 0 sits at the output. Every stochastic gate and both loads' gates are
* on the rail vg. The footer's inputs c0 to c3 take rows 3 to 0 of its column,
* the order in which the layout's bit tracks pass them.

.subckt sca_twin_array outa outb vg c[0] c[1] c[2] c[3] c[4] c[5] c[6] c[7] c[8] c[9] c[10] c[11] c[12] c[13] c[14] c[15] vdd vss

* array a
xloada vdd outa vg vss sca_load
xcella0_0 outa a0_0 vg c[0] vss sca_unit
xcella0_1 a0_0 a0_1 vg c[1] vss sca_unit
xcella0_2 a0_1 a0_2 vg c[2] vss sca_unit
xcella0_3 a0_2 a0_3 vg c[3] vss sca_unit
xfootera0 a0_3 c[3] c[2] c[1] c[0] vdd vss sca_footer
xcella1_0 outa a1_0 vg c[4] vss sca_unit
xcella1_1 a1_0 a1_1 vg c[5] vss sca_unit
xcella1_2 a1_1 a1_2 vg c[6] vss sca_unit
xcella1_3 a1_2 a1_3 vg c[7] vss sca_unit
xfootera1 a1_3 c[7] c[6] c[5] c[4] vdd vss sca_footer
xcella2_0 outa a2_0 vg c[8] vss sca_unit
xcella2_1 a2_0 a2_1 vg c[9] vss sca_unit
xcella2_2 a2_1 a2_2 vg c[10] vss sca_unit
xcella2_3 a2_2 a2_3 vg c[11] vss sca_unit
xfootera2 a2_3 c[11] c[10] c[9] c[8] vdd vss sca_footer
xcella3_0 outa a3_0 vg c[12] vss sca_unit
xcella3_1 a3_0 a3_1 vg c[13] vss sca_unit
xcella3_2 a3_1 a3_2 vg c[14] vss sca_unit
xcella3_3 a3_2 a3_3 vg c[15] vss sca_unit
xfootera3 a3_3 c[15] c[14] c[13] c[12] vdd vss sca_footer

* array b
xloadb vdd outb vg vss sca_load
xcellb0_0 outb b0_0 vg c[0] vss sca_unit
xcellb0_1 b0_0 b0_1 vg c[1] vss sca_unit
xcellb0_2 b0_1 b0_2 vg c[2] vss sca_unit
xcellb0_3 b0_2 b0_3 vg c[3] vss sca_unit
xfooterb0 b0_3 c[3] c[2] c[1] c[0] vdd vss sca_footer
xcellb1_0 outb b1_0 vg c[4] vss sca_unit
xcellb1_1 b1_0 b1_1 vg c[5] vss sca_unit
xcellb1_2 b1_1 b1_2 vg c[6] vss sca_unit
xcellb1_3 b1_2 b1_3 vg c[7] vss sca_unit
xfooterb1 b1_3 c[7] c[6] c[5] c[4] vdd vss sca_footer
xcellb2_0 outb b2_0 vg c[8] vss sca_unit
xcellb2_1 b2_0 b2_1 vg c[9] vss sca_unit
xcellb2_2 b2_1 b2_2 vg c[10] vss sca_unit
xcellb2_3 b2_2 b2_3 vg c[11] vss sca_unit
xfooterb2 b2_3 c[11] c[10] c[9] c[8] vdd vss sca_footer
xcellb3_0 outb b3_0 vg c[12] vss sca_unit
xcellb3_1 b3_0 b3_1 vg c[13] vss sca_unit
xcellb3_2 b3_1 b3_2 vg c[14] vss sca_unit
xcellb3_3 b3_2 b3_3 vg c[15] vss sca_unit
xfooterb3 b3_3 c[15] c[14] c[13] c[12] vdd vss sca_footer
.ends
