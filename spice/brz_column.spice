* Brinz read column: sixteen bit cells, two read senses

.subckt brz_column WWL_0 WWL_1 WWL_2 WWL_3 WWL_4 WWL_5 WWL_6 WWL_7 WWL_8 WWL_9 WWL_10 WWL_11 WWL_12 WWL_13 WWL_14 WWL_15
+ RWL0_0 RWL0_1 RWL0_2 RWL0_3 RWL0_4 RWL0_5 RWL0_6 RWL0_7 RWL0_8 RWL0_9 RWL0_10 RWL0_11 RWL0_12 RWL0_13 RWL0_14 RWL0_15
+ RWL1_0 RWL1_1 RWL1_2 RWL1_3 RWL1_4 RWL1_5 RWL1_6 RWL1_7 RWL1_8 RWL1_9 RWL1_10 RWL1_11 RWL1_12 RWL1_13 RWL1_14 RWL1_15
+ NL_0 NL_1 NL_2 NL_3 NL_4 NL_5 NL_6 NL_7 NL_8 NL_9 NL_10 NL_11 NL_12 NL_13 NL_14 NL_15
+ WBL WBLB PRE_N CLAMP RBL0 RBL1 DOUT0 DOUT1 VPRE VPWR VGND

* bit cells
x0 WWL_0 WBL WBLB RWL0_0 RWL1_0 RBL0 RBL1 NL_0 VPWR VGND brz_bitcell
x1 WWL_1 WBL WBLB RWL0_1 RWL1_1 RBL0 RBL1 NL_1 VPWR VGND brz_bitcell
x2 WWL_2 WBL WBLB RWL0_2 RWL1_2 RBL0 RBL1 NL_2 VPWR VGND brz_bitcell
x3 WWL_3 WBL WBLB RWL0_3 RWL1_3 RBL0 RBL1 NL_3 VPWR VGND brz_bitcell
x4 WWL_4 WBL WBLB RWL0_4 RWL1_4 RBL0 RBL1 NL_4 VPWR VGND brz_bitcell
x5 WWL_5 WBL WBLB RWL0_5 RWL1_5 RBL0 RBL1 NL_5 VPWR VGND brz_bitcell
x6 WWL_6 WBL WBLB RWL0_6 RWL1_6 RBL0 RBL1 NL_6 VPWR VGND brz_bitcell
x7 WWL_7 WBL WBLB RWL0_7 RWL1_7 RBL0 RBL1 NL_7 VPWR VGND brz_bitcell
x8 WWL_8 WBL WBLB RWL0_8 RWL1_8 RBL0 RBL1 NL_8 VPWR VGND brz_bitcell
x9 WWL_9 WBL WBLB RWL0_9 RWL1_9 RBL0 RBL1 NL_9 VPWR VGND brz_bitcell
x10 WWL_10 WBL WBLB RWL0_10 RWL1_10 RBL0 RBL1 NL_10 VPWR VGND brz_bitcell
x11 WWL_11 WBL WBLB RWL0_11 RWL1_11 RBL0 RBL1 NL_11 VPWR VGND brz_bitcell
x12 WWL_12 WBL WBLB RWL0_12 RWL1_12 RBL0 RBL1 NL_12 VPWR VGND brz_bitcell
x13 WWL_13 WBL WBLB RWL0_13 RWL1_13 RBL0 RBL1 NL_13 VPWR VGND brz_bitcell
x14 WWL_14 WBL WBLB RWL0_14 RWL1_14 RBL0 RBL1 NL_14 VPWR VGND brz_bitcell
x15 WWL_15 WBL WBLB RWL0_15 RWL1_15 RBL0 RBL1 NL_15 VPWR VGND brz_bitcell

* read senses
xsense0 RBL0 PRE_N CLAMP DOUT0 VPRE VPWR VGND brz_sense
xsense1 RBL1 PRE_N CLAMP DOUT1 VPRE VPWR VGND brz_sense

.ends brz_column
