* Brinz row slice: the four line drivers of one word

.subckt brz_row PA_R0 PB_R0 PA_R1 PB_R1 PA_W PB_W RD_EN WR_EN DEAD NULLIFY RWL0 RWL1 WWL NL
+ VPWR VGND
xread0 PA_R0 PB_R0 RD_EN RWL0 VPWR VGND brz_wordline_driver
xread1 PA_R1 PB_R1 RD_EN RWL1 VPWR VGND brz_wordline_driver
xwrite PA_W PB_W WR_EN WWL VPWR VGND brz_wordline_driver
xnullify DEAD NULLIFY NL VPWR VGND brz_nullify_driver
.ends brz_row
