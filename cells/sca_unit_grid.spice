* sca_unit_grid: a 4x4 array of sca_unit from the tiler, every instance on its
* own nets, named by row and column. Every instance's vss is the substrate.

.subckt sca_unit_grid
+ top_0_0 bot_0_0 g_0_0 c_0_0 top_0_1 bot_0_1 g_0_1 c_0_1 top_0_2 bot_0_2 g_0_2 c_0_2 top_0_3 bot_0_3 g_0_3 c_0_3
+ top_1_0 bot_1_0 g_1_0 c_1_0 top_1_1 bot_1_1 g_1_1 c_1_1 top_1_2 bot_1_2 g_1_2 c_1_2 top_1_3 bot_1_3 g_1_3 c_1_3
+ top_2_0 bot_2_0 g_2_0 c_2_0 top_2_1 bot_2_1 g_2_1 c_2_1 top_2_2 bot_2_2 g_2_2 c_2_2 top_2_3 bot_2_3 g_2_3 c_2_3
+ top_3_0 bot_3_0 g_3_0 c_3_0 top_3_1 bot_3_1 g_3_1 c_3_1 top_3_2 bot_3_2 g_3_2 c_3_2 top_3_3 bot_3_3 g_3_3 c_3_3
+ vss
xunit_0_0 top_0_0 bot_0_0 g_0_0 c_0_0 vss sca_unit
xunit_0_1 top_0_1 bot_0_1 g_0_1 c_0_1 vss sca_unit
xunit_0_2 top_0_2 bot_0_2 g_0_2 c_0_2 vss sca_unit
xunit_0_3 top_0_3 bot_0_3 g_0_3 c_0_3 vss sca_unit
xunit_1_0 top_1_0 bot_1_0 g_1_0 c_1_0 vss sca_unit
xunit_1_1 top_1_1 bot_1_1 g_1_1 c_1_1 vss sca_unit
xunit_1_2 top_1_2 bot_1_2 g_1_2 c_1_2 vss sca_unit
xunit_1_3 top_1_3 bot_1_3 g_1_3 c_1_3 vss sca_unit
xunit_2_0 top_2_0 bot_2_0 g_2_0 c_2_0 vss sca_unit
xunit_2_1 top_2_1 bot_2_1 g_2_1 c_2_1 vss sca_unit
xunit_2_2 top_2_2 bot_2_2 g_2_2 c_2_2 vss sca_unit
xunit_2_3 top_2_3 bot_2_3 g_2_3 c_2_3 vss sca_unit
xunit_3_0 top_3_0 bot_3_0 g_3_0 c_3_0 vss sca_unit
xunit_3_1 top_3_1 bot_3_1 g_3_1 c_3_1 vss sca_unit
xunit_3_2 top_3_2 bot_3_2 g_3_2 c_3_2 vss sca_unit
xunit_3_3 top_3_3 bot_3_3 g_3_3 c_3_3 vss sca_unit
.ends
