* Brinz core: the array and its sixteen row slices

.subckt brz_core R0_PA_0 R0_PA_1 R0_PA_2 R0_PA_3 R0_PB_0 R0_PB_1 R0_PB_2 R0_PB_3 R1_PA_0 R1_PA_1
+ R1_PA_2 R1_PA_3 R1_PB_0 R1_PB_1 R1_PB_2 R1_PB_3 W_PA_0 W_PA_1 W_PA_2 W_PA_3 W_PB_0 W_PB_1 W_PB_2
+ W_PB_3 RD_EN WR_EN NULLIFY DEAD_0 DEAD_1 DEAD_2 DEAD_3 DEAD_4 DEAD_5 DEAD_6 DEAD_7 DEAD_8 DEAD_9
+ DEAD_10 DEAD_11 DEAD_12 DEAD_13 DEAD_14 DEAD_15 WBL_0 WBL_1 WBL_2 WBL_3 WBL_4 WBL_5 WBL_6 WBL_7
+ WBL_8 WBL_9 WBL_10 WBL_11 WBL_12 WBL_13 WBL_14 WBL_15 WBLB_0 WBLB_1 WBLB_2 WBLB_3 WBLB_4 WBLB_5
+ WBLB_6 WBLB_7 WBLB_8 WBLB_9 WBLB_10 WBLB_11 WBLB_12 WBLB_13 WBLB_14 WBLB_15 PRE_N CLAMP DOUT0_0
+ DOUT0_1 DOUT0_2 DOUT0_3 DOUT0_4 DOUT0_5 DOUT0_6 DOUT0_7 DOUT0_8 DOUT0_9 DOUT0_10 DOUT0_11 DOUT0_12
+ DOUT0_13 DOUT0_14 DOUT0_15 DOUT1_0 DOUT1_1 DOUT1_2 DOUT1_3 DOUT1_4 DOUT1_5 DOUT1_6 DOUT1_7 DOUT1_8
+ DOUT1_9 DOUT1_10 DOUT1_11 DOUT1_12 DOUT1_13 DOUT1_14 DOUT1_15 VPRE VPWR VGND

* row slices, word k on predecoded lines PA k%4 and PB k/4
xrow0 R0_PA_0 R0_PB_0 R1_PA_0 R1_PB_0 W_PA_0 W_PB_0 RD_EN WR_EN DEAD_0 NULLIFY RWL0_0 RWL1_0 WWL_0
+ NL_0 VPWR VGND brz_row
xrow1 R0_PA_1 R0_PB_0 R1_PA_1 R1_PB_0 W_PA_1 W_PB_0 RD_EN WR_EN DEAD_1 NULLIFY RWL0_1 RWL1_1 WWL_1
+ NL_1 VPWR VGND brz_row
xrow2 R0_PA_2 R0_PB_0 R1_PA_2 R1_PB_0 W_PA_2 W_PB_0 RD_EN WR_EN DEAD_2 NULLIFY RWL0_2 RWL1_2 WWL_2
+ NL_2 VPWR VGND brz_row
xrow3 R0_PA_3 R0_PB_0 R1_PA_3 R1_PB_0 W_PA_3 W_PB_0 RD_EN WR_EN DEAD_3 NULLIFY RWL0_3 RWL1_3 WWL_3
+ NL_3 VPWR VGND brz_row
xrow4 R0_PA_0 R0_PB_1 R1_PA_0 R1_PB_1 W_PA_0 W_PB_1 RD_EN WR_EN DEAD_4 NULLIFY RWL0_4 RWL1_4 WWL_4
+ NL_4 VPWR VGND brz_row
xrow5 R0_PA_1 R0_PB_1 R1_PA_1 R1_PB_1 W_PA_1 W_PB_1 RD_EN WR_EN DEAD_5 NULLIFY RWL0_5 RWL1_5 WWL_5
+ NL_5 VPWR VGND brz_row
xrow6 R0_PA_2 R0_PB_1 R1_PA_2 R1_PB_1 W_PA_2 W_PB_1 RD_EN WR_EN DEAD_6 NULLIFY RWL0_6 RWL1_6 WWL_6
+ NL_6 VPWR VGND brz_row
xrow7 R0_PA_3 R0_PB_1 R1_PA_3 R1_PB_1 W_PA_3 W_PB_1 RD_EN WR_EN DEAD_7 NULLIFY RWL0_7 RWL1_7 WWL_7
+ NL_7 VPWR VGND brz_row
xrow8 R0_PA_0 R0_PB_2 R1_PA_0 R1_PB_2 W_PA_0 W_PB_2 RD_EN WR_EN DEAD_8 NULLIFY RWL0_8 RWL1_8 WWL_8
+ NL_8 VPWR VGND brz_row
xrow9 R0_PA_1 R0_PB_2 R1_PA_1 R1_PB_2 W_PA_1 W_PB_2 RD_EN WR_EN DEAD_9 NULLIFY RWL0_9 RWL1_9 WWL_9
+ NL_9 VPWR VGND brz_row
xrow10 R0_PA_2 R0_PB_2 R1_PA_2 R1_PB_2 W_PA_2 W_PB_2 RD_EN WR_EN DEAD_10 NULLIFY RWL0_10 RWL1_10
+ WWL_10 NL_10 VPWR VGND brz_row
xrow11 R0_PA_3 R0_PB_2 R1_PA_3 R1_PB_2 W_PA_3 W_PB_2 RD_EN WR_EN DEAD_11 NULLIFY RWL0_11 RWL1_11
+ WWL_11 NL_11 VPWR VGND brz_row
xrow12 R0_PA_0 R0_PB_3 R1_PA_0 R1_PB_3 W_PA_0 W_PB_3 RD_EN WR_EN DEAD_12 NULLIFY RWL0_12 RWL1_12
+ WWL_12 NL_12 VPWR VGND brz_row
xrow13 R0_PA_1 R0_PB_3 R1_PA_1 R1_PB_3 W_PA_1 W_PB_3 RD_EN WR_EN DEAD_13 NULLIFY RWL0_13 RWL1_13
+ WWL_13 NL_13 VPWR VGND brz_row
xrow14 R0_PA_2 R0_PB_3 R1_PA_2 R1_PB_3 W_PA_2 W_PB_3 RD_EN WR_EN DEAD_14 NULLIFY RWL0_14 RWL1_14
+ WWL_14 NL_14 VPWR VGND brz_row
xrow15 R0_PA_3 R0_PB_3 R1_PA_3 R1_PB_3 W_PA_3 W_PB_3 RD_EN WR_EN DEAD_15 NULLIFY RWL0_15 RWL1_15
+ WWL_15 NL_15 VPWR VGND brz_row

* array
xarray WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_0 WBL_1 WBL_2 WBL_3 WBL_4 WBL_5 WBL_6 WBL_7
+ WBL_8 WBL_9 WBL_10 WBL_11 WBL_12 WBL_13 WBL_14 WBL_15 WBLB_0 WBLB_1 WBLB_2 WBLB_3 WBLB_4 WBLB_5
+ WBLB_6 WBLB_7 WBLB_8 WBLB_9 WBLB_10 WBLB_11 WBLB_12 WBLB_13 WBLB_14 WBLB_15 PRE_N CLAMP DOUT0_0
+ DOUT0_1 DOUT0_2 DOUT0_3 DOUT0_4 DOUT0_5 DOUT0_6 DOUT0_7 DOUT0_8 DOUT0_9 DOUT0_10 DOUT0_11 DOUT0_12
+ DOUT0_13 DOUT0_14 DOUT0_15 DOUT1_0 DOUT1_1 DOUT1_2 DOUT1_3 DOUT1_4 DOUT1_5 DOUT1_6 DOUT1_7 DOUT1_8
+ DOUT1_9 DOUT1_10 DOUT1_11 DOUT1_12 DOUT1_13 DOUT1_14 DOUT1_15 VPRE VPWR VGND brz_array
.ends brz_core
