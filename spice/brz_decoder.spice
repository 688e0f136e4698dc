* Brinz 4-to-16 wordline decoder

.subckt brz_decoder A0 A1 A2 A3 EN WL_0 WL_1 WL_2 WL_3 WL_4 WL_5 WL_6 WL_7
+ WL_8 WL_9 WL_10 WL_11 WL_12 WL_13 WL_14 WL_15 VPWR VGND

* predecode
xpre_low A0 A1 PA0 PA1 PA2 PA3 VPWR VGND brz_predecoder
xpre_high A2 A3 PB0 PB1 PB2 PB3 VPWR VGND brz_predecoder

* estimated predecode wire
cw_pa0 PA0 VGND 15f
cw_pa1 PA1 VGND 15f
cw_pa2 PA2 VGND 15f
cw_pa3 PA3 VGND 15f
cw_pb0 PB0 VGND 15f
cw_pb1 PB1 VGND 15f
cw_pb2 PB2 VGND 15f
cw_pb3 PB3 VGND 15f

* wordline drivers
xdrive0 PA0 PB0 EN WL_0 VPWR VGND brz_wordline_driver
xdrive1 PA1 PB0 EN WL_1 VPWR VGND brz_wordline_driver
xdrive2 PA2 PB0 EN WL_2 VPWR VGND brz_wordline_driver
xdrive3 PA3 PB0 EN WL_3 VPWR VGND brz_wordline_driver
xdrive4 PA0 PB1 EN WL_4 VPWR VGND brz_wordline_driver
xdrive5 PA1 PB1 EN WL_5 VPWR VGND brz_wordline_driver
xdrive6 PA2 PB1 EN WL_6 VPWR VGND brz_wordline_driver
xdrive7 PA3 PB1 EN WL_7 VPWR VGND brz_wordline_driver
xdrive8 PA0 PB2 EN WL_8 VPWR VGND brz_wordline_driver
xdrive9 PA1 PB2 EN WL_9 VPWR VGND brz_wordline_driver
xdrive10 PA2 PB2 EN WL_10 VPWR VGND brz_wordline_driver
xdrive11 PA3 PB2 EN WL_11 VPWR VGND brz_wordline_driver
xdrive12 PA0 PB3 EN WL_12 VPWR VGND brz_wordline_driver
xdrive13 PA1 PB3 EN WL_13 VPWR VGND brz_wordline_driver
xdrive14 PA2 PB3 EN WL_14 VPWR VGND brz_wordline_driver
xdrive15 PA3 PB3 EN WL_15 VPWR VGND brz_wordline_driver

.ends brz_decoder
