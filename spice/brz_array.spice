* Brinz array: sixteen read columns with wordline wire and neighbour coupling

.subckt brz_array WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11
+ WWL_12 WWL_13 WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8
+ RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5
+ RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3
+ NL_4 NL_5 NL_6 NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_0 WBL_1 WBL_2 WBL_3 WBL_4
+ WBL_5 WBL_6 WBL_7 WBL_8 WBL_9 WBL_10 WBL_11 WBL_12 WBL_13 WBL_14 WBL_15 WBLB_0 WBLB_1 WBLB_2
+ WBLB_3 WBLB_4 WBLB_5 WBLB_6 WBLB_7 WBLB_8 WBLB_9 WBLB_10 WBLB_11 WBLB_12 WBLB_13 WBLB_14 WBLB_15
+ PRE_N CLAMP DOUT0_0 DOUT0_1 DOUT0_2 DOUT0_3 DOUT0_4 DOUT0_5 DOUT0_6 DOUT0_7 DOUT0_8 DOUT0_9
+ DOUT0_10 DOUT0_11 DOUT0_12 DOUT0_13 DOUT0_14 DOUT0_15 DOUT1_0 DOUT1_1 DOUT1_2 DOUT1_3 DOUT1_4
+ DOUT1_5 DOUT1_6 DOUT1_7 DOUT1_8 DOUT1_9 DOUT1_10 DOUT1_11 DOUT1_12 DOUT1_13 DOUT1_14 DOUT1_15
+ VPRE VPWR VGND

* columns
xcol0 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_0 WBLB_0 PRE_N CLAMP RBL0_0 RBL1_0
+ DOUT0_0 DOUT1_0 VPRE VPWR VGND brz_column
xcol1 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_1 WBLB_1 PRE_N CLAMP RBL0_1 RBL1_1
+ DOUT0_1 DOUT1_1 VPRE VPWR VGND brz_column
xcol2 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_2 WBLB_2 PRE_N CLAMP RBL0_2 RBL1_2
+ DOUT0_2 DOUT1_2 VPRE VPWR VGND brz_column
xcol3 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_3 WBLB_3 PRE_N CLAMP RBL0_3 RBL1_3
+ DOUT0_3 DOUT1_3 VPRE VPWR VGND brz_column
xcol4 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_4 WBLB_4 PRE_N CLAMP RBL0_4 RBL1_4
+ DOUT0_4 DOUT1_4 VPRE VPWR VGND brz_column
xcol5 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_5 WBLB_5 PRE_N CLAMP RBL0_5 RBL1_5
+ DOUT0_5 DOUT1_5 VPRE VPWR VGND brz_column
xcol6 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_6 WBLB_6 PRE_N CLAMP RBL0_6 RBL1_6
+ DOUT0_6 DOUT1_6 VPRE VPWR VGND brz_column
xcol7 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_7 WBLB_7 PRE_N CLAMP RBL0_7 RBL1_7
+ DOUT0_7 DOUT1_7 VPRE VPWR VGND brz_column
xcol8 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_8 WBLB_8 PRE_N CLAMP RBL0_8 RBL1_8
+ DOUT0_8 DOUT1_8 VPRE VPWR VGND brz_column
xcol9 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_9 WBLB_9 PRE_N CLAMP RBL0_9 RBL1_9
+ DOUT0_9 DOUT1_9 VPRE VPWR VGND brz_column
xcol10 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_10 WBLB_10 PRE_N CLAMP RBL0_10 RBL1_10
+ DOUT0_10 DOUT1_10 VPRE VPWR VGND brz_column
xcol11 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_11 WBLB_11 PRE_N CLAMP RBL0_11 RBL1_11
+ DOUT0_11 DOUT1_11 VPRE VPWR VGND brz_column
xcol12 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_12 WBLB_12 PRE_N CLAMP RBL0_12 RBL1_12
+ DOUT0_12 DOUT1_12 VPRE VPWR VGND brz_column
xcol13 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_13 WBLB_13 PRE_N CLAMP RBL0_13 RBL1_13
+ DOUT0_13 DOUT1_13 VPRE VPWR VGND brz_column
xcol14 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_14 WBLB_14 PRE_N CLAMP RBL0_14 RBL1_14
+ DOUT0_14 DOUT1_14 VPRE VPWR VGND brz_column
xcol15 WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13
+ WWL_14 WWL_15 RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10
+ RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15 RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7
+ RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15 NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6
+ NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15 WBL_15 WBLB_15 PRE_N CLAMP RBL0_15 RBL1_15
+ DOUT0_15 DOUT1_15 VPRE VPWR VGND brz_column

* Wordline and nullify line wire, about 80 um across sixteen columns in metal 1.
* Lumped at the driver: the line resistance is under 100 ohm, so the far cell
* lags the near one by a few ps only.
cw_wwl_0 WWL_0 VGND 12f
cw_wwl_1 WWL_1 VGND 12f
cw_wwl_2 WWL_2 VGND 12f
cw_wwl_3 WWL_3 VGND 12f
cw_wwl_4 WWL_4 VGND 12f
cw_wwl_5 WWL_5 VGND 12f
cw_wwl_6 WWL_6 VGND 12f
cw_wwl_7 WWL_7 VGND 12f
cw_wwl_8 WWL_8 VGND 12f
cw_wwl_9 WWL_9 VGND 12f
cw_wwl_10 WWL_10 VGND 12f
cw_wwl_11 WWL_11 VGND 12f
cw_wwl_12 WWL_12 VGND 12f
cw_wwl_13 WWL_13 VGND 12f
cw_wwl_14 WWL_14 VGND 12f
cw_wwl_15 WWL_15 VGND 12f
cw_rwl0_0 RWL0_0 VGND 12f
cw_rwl0_1 RWL0_1 VGND 12f
cw_rwl0_2 RWL0_2 VGND 12f
cw_rwl0_3 RWL0_3 VGND 12f
cw_rwl0_4 RWL0_4 VGND 12f
cw_rwl0_5 RWL0_5 VGND 12f
cw_rwl0_6 RWL0_6 VGND 12f
cw_rwl0_7 RWL0_7 VGND 12f
cw_rwl0_8 RWL0_8 VGND 12f
cw_rwl0_9 RWL0_9 VGND 12f
cw_rwl0_10 RWL0_10 VGND 12f
cw_rwl0_11 RWL0_11 VGND 12f
cw_rwl0_12 RWL0_12 VGND 12f
cw_rwl0_13 RWL0_13 VGND 12f
cw_rwl0_14 RWL0_14 VGND 12f
cw_rwl0_15 RWL0_15 VGND 12f
cw_rwl1_0 RWL1_0 VGND 12f
cw_rwl1_1 RWL1_1 VGND 12f
cw_rwl1_2 RWL1_2 VGND 12f
cw_rwl1_3 RWL1_3 VGND 12f
cw_rwl1_4 RWL1_4 VGND 12f
cw_rwl1_5 RWL1_5 VGND 12f
cw_rwl1_6 RWL1_6 VGND 12f
cw_rwl1_7 RWL1_7 VGND 12f
cw_rwl1_8 RWL1_8 VGND 12f
cw_rwl1_9 RWL1_9 VGND 12f
cw_rwl1_10 RWL1_10 VGND 12f
cw_rwl1_11 RWL1_11 VGND 12f
cw_rwl1_12 RWL1_12 VGND 12f
cw_rwl1_13 RWL1_13 VGND 12f
cw_rwl1_14 RWL1_14 VGND 12f
cw_rwl1_15 RWL1_15 VGND 12f
cw_nl_0 NL_0 VGND 12f
cw_nl_1 NL_1 VGND 12f
cw_nl_2 NL_2 VGND 12f
cw_nl_3 NL_3 VGND 12f
cw_nl_4 NL_4 VGND 12f
cw_nl_5 NL_5 VGND 12f
cw_nl_6 NL_6 VGND 12f
cw_nl_7 NL_7 VGND 12f
cw_nl_8 NL_8 VGND 12f
cw_nl_9 NL_9 VGND 12f
cw_nl_10 NL_10 VGND 12f
cw_nl_11 NL_11 VGND 12f
cw_nl_12 NL_12 VGND 12f
cw_nl_13 NL_13 VGND 12f
cw_nl_14 NL_14 VGND 12f
cw_nl_15 NL_15 VGND 12f

* Port 1 of one column runs beside port 0 of the next, with a VGND track between
cc_rbl_0 RBL1_0 RBL0_1 1f
cc_rbl_1 RBL1_1 RBL0_2 1f
cc_rbl_2 RBL1_2 RBL0_3 1f
cc_rbl_3 RBL1_3 RBL0_4 1f
cc_rbl_4 RBL1_4 RBL0_5 1f
cc_rbl_5 RBL1_5 RBL0_6 1f
cc_rbl_6 RBL1_6 RBL0_7 1f
cc_rbl_7 RBL1_7 RBL0_8 1f
cc_rbl_8 RBL1_8 RBL0_9 1f
cc_rbl_9 RBL1_9 RBL0_10 1f
cc_rbl_10 RBL1_10 RBL0_11 1f
cc_rbl_11 RBL1_11 RBL0_12 1f
cc_rbl_12 RBL1_12 RBL0_13 1f
cc_rbl_13 RBL1_13 RBL0_14 1f
cc_rbl_14 RBL1_14 RBL0_15 1f
.ends brz_array
