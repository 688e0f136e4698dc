* Brinz predecoder pair of one port

.subckt brz_decoder A0 A1 A2 A3 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VPWR VGND
xpre_low A0 A1 PA0 PA1 PA2 PA3 VPWR VGND brz_predecoder
xpre_high A2 A3 PB0 PB1 PB2 PB3 VPWR VGND brz_predecoder

* The predecoded tracks through the sixteen row slices are drawn in brz_core, which no macro
* bench simulates from its layout, so their wire stays here at the most that brz_core's
* extraction gives a track with its taps (26.7 fF).
cw_pa0 PA0 VGND 27f
cw_pa1 PA1 VGND 27f
cw_pa2 PA2 VGND 27f
cw_pa3 PA3 VGND 27f
cw_pb0 PB0 VGND 27f
cw_pb1 PB1 VGND 27f
cw_pb2 PB2 VGND 27f
cw_pb3 PB3 VGND 27f
.ends brz_decoder
