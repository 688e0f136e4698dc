* Brinz array: sixteen abutted read columns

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

* The columns abut, so the wordlines, the nullify lines and the VGND tracks that
* shield each column's bitlines from the next are drawn inside brz_column and come
* with its extraction.
.ends brz_array
