* Brinz macro: input latches, clock and sequencer, predecoders, write drivers and core

.subckt brz_macro CLK RADDR0_0 RADDR0_1 RADDR0_2 RADDR0_3 RADDR1_0 RADDR1_1 RADDR1_2 RADDR1_3
+ WADDR_0 WADDR_1 WADDR_2 WADDR_3 WDATA_0 WDATA_1 WDATA_2 WDATA_3 WDATA_4 WDATA_5 WDATA_6 WDATA_7
+ WDATA_8 WDATA_9 WDATA_10 WDATA_11 WDATA_12 WDATA_13 WDATA_14 WDATA_15 WE ZWS DEAD_0 DEAD_1 DEAD_2
+ DEAD_3 DEAD_4 DEAD_5 DEAD_6 DEAD_7 DEAD_8 DEAD_9 DEAD_10 DEAD_11 DEAD_12 DEAD_13 DEAD_14 DEAD_15
+ NULLIFY PD READY RDATA0_0 RDATA0_1 RDATA0_2 RDATA0_3 RDATA0_4 RDATA0_5 RDATA0_6 RDATA0_7
+ RDATA0_8 RDATA0_9 RDATA0_10 RDATA0_11 RDATA0_12 RDATA0_13 RDATA0_14 RDATA0_15 RDATA1_0 RDATA1_1
+ RDATA1_2 RDATA1_3 RDATA1_4 RDATA1_5 RDATA1_6 RDATA1_7 RDATA1_8 RDATA1_9 RDATA1_10 RDATA1_11
+ RDATA1_12 RDATA1_13 RDATA1_14 RDATA1_15 VPWR VGND

* sequencer and clock phases
xseq CLK PD PRE_EN WL_EN CLAMP_IN READY VPWR VGND brz_sequencer
xclock CLK PRE_EN WL_EN WE_L ZERO CLAMP_IN PRE_N RD_EN WR_EN CLAMP OPEN VPWR VGND brz_clock

* input latches, open while CLK is low and the replica wordline is down
xlat_raddr0_0 RADDR0_0 OPEN VGND VGND VPWR VPWR RA0_0 sky130_fd_sc_hd__dlxtp_1
xlat_raddr0_1 RADDR0_1 OPEN VGND VGND VPWR VPWR RA0_1 sky130_fd_sc_hd__dlxtp_1
xlat_raddr0_2 RADDR0_2 OPEN VGND VGND VPWR VPWR RA0_2 sky130_fd_sc_hd__dlxtp_1
xlat_raddr0_3 RADDR0_3 OPEN VGND VGND VPWR VPWR RA0_3 sky130_fd_sc_hd__dlxtp_1
xlat_raddr1_0 RADDR1_0 OPEN VGND VGND VPWR VPWR RA1_0 sky130_fd_sc_hd__dlxtp_1
xlat_raddr1_1 RADDR1_1 OPEN VGND VGND VPWR VPWR RA1_1 sky130_fd_sc_hd__dlxtp_1
xlat_raddr1_2 RADDR1_2 OPEN VGND VGND VPWR VPWR RA1_2 sky130_fd_sc_hd__dlxtp_1
xlat_raddr1_3 RADDR1_3 OPEN VGND VGND VPWR VPWR RA1_3 sky130_fd_sc_hd__dlxtp_1
xlat_waddr_0 WADDR_0 OPEN VGND VGND VPWR VPWR WA_0 sky130_fd_sc_hd__dlxtp_1
xlat_waddr_1 WADDR_1 OPEN VGND VGND VPWR VPWR WA_1 sky130_fd_sc_hd__dlxtp_1
xlat_waddr_2 WADDR_2 OPEN VGND VGND VPWR VPWR WA_2 sky130_fd_sc_hd__dlxtp_1
xlat_waddr_3 WADDR_3 OPEN VGND VGND VPWR VPWR WA_3 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_0 WDATA_0 OPEN VGND VGND VPWR VPWR WD_0 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_1 WDATA_1 OPEN VGND VGND VPWR VPWR WD_1 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_2 WDATA_2 OPEN VGND VGND VPWR VPWR WD_2 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_3 WDATA_3 OPEN VGND VGND VPWR VPWR WD_3 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_4 WDATA_4 OPEN VGND VGND VPWR VPWR WD_4 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_5 WDATA_5 OPEN VGND VGND VPWR VPWR WD_5 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_6 WDATA_6 OPEN VGND VGND VPWR VPWR WD_6 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_7 WDATA_7 OPEN VGND VGND VPWR VPWR WD_7 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_8 WDATA_8 OPEN VGND VGND VPWR VPWR WD_8 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_9 WDATA_9 OPEN VGND VGND VPWR VPWR WD_9 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_10 WDATA_10 OPEN VGND VGND VPWR VPWR WD_10 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_11 WDATA_11 OPEN VGND VGND VPWR VPWR WD_11 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_12 WDATA_12 OPEN VGND VGND VPWR VPWR WD_12 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_13 WDATA_13 OPEN VGND VGND VPWR VPWR WD_13 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_14 WDATA_14 OPEN VGND VGND VPWR VPWR WD_14 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_15 WDATA_15 OPEN VGND VGND VPWR VPWR WD_15 sky130_fd_sc_hd__dlxtp_1
xlat_we WE OPEN VGND VGND VPWR VPWR WE_L sky130_fd_sc_hd__dlxtp_1
xlat_zws ZWS OPEN VGND VGND VPWR VPWR ZWS_L sky130_fd_sc_hd__dlxtp_1

* zero-write suppression: a zero word with ZWS high holds WR_EN low
xzero WD_0 WD_1 WD_2 WD_3 WD_4 WD_5 WD_6 WD_7 WD_8 WD_9 WD_10 WD_11 WD_12 WD_13 WD_14 WD_15
+ ZWS_L ZERO VPWR VGND brz_zero_detect

* predecoders
xdec_read0 RA0_0 RA0_1 RA0_2 RA0_3 R0_PA_0 R0_PA_1 R0_PA_2 R0_PA_3 R0_PB_0 R0_PB_1 R0_PB_2 R0_PB_3
+ VPWR VGND brz_decoder
xdec_read1 RA1_0 RA1_1 RA1_2 RA1_3 R1_PA_0 R1_PA_1 R1_PA_2 R1_PA_3 R1_PB_0 R1_PB_1 R1_PB_2 R1_PB_3
+ VPWR VGND brz_decoder
xdec_write WA_0 WA_1 WA_2 WA_3 W_PA_0 W_PA_1 W_PA_2 W_PA_3 W_PB_0 W_PB_1 W_PB_2 W_PB_3 VPWR VGND
+ brz_decoder

* write drivers
xwrite0 WD_0 WBL_0 WBLB_0 VPWR VGND brz_write_driver
xwrite1 WD_1 WBL_1 WBLB_1 VPWR VGND brz_write_driver
xwrite2 WD_2 WBL_2 WBLB_2 VPWR VGND brz_write_driver
xwrite3 WD_3 WBL_3 WBLB_3 VPWR VGND brz_write_driver
xwrite4 WD_4 WBL_4 WBLB_4 VPWR VGND brz_write_driver
xwrite5 WD_5 WBL_5 WBLB_5 VPWR VGND brz_write_driver
xwrite6 WD_6 WBL_6 WBLB_6 VPWR VGND brz_write_driver
xwrite7 WD_7 WBL_7 WBLB_7 VPWR VGND brz_write_driver
xwrite8 WD_8 WBL_8 WBLB_8 VPWR VGND brz_write_driver
xwrite9 WD_9 WBL_9 WBLB_9 VPWR VGND brz_write_driver
xwrite10 WD_10 WBL_10 WBLB_10 VPWR VGND brz_write_driver
xwrite11 WD_11 WBL_11 WBLB_11 VPWR VGND brz_write_driver
xwrite12 WD_12 WBL_12 WBLB_12 VPWR VGND brz_write_driver
xwrite13 WD_13 WBL_13 WBLB_13 VPWR VGND brz_write_driver
xwrite14 WD_14 WBL_14 WBLB_14 VPWR VGND brz_write_driver
xwrite15 WD_15 WBL_15 WBLB_15 VPWR VGND brz_write_driver

* Core: row slices and array. VPRE is tied to VPWR here; the column benches feed it apart.
xcore R0_PA_0 R0_PA_1 R0_PA_2 R0_PA_3 R0_PB_0 R0_PB_1 R0_PB_2 R0_PB_3 R1_PA_0 R1_PA_1 R1_PA_2
+ R1_PA_3 R1_PB_0 R1_PB_1 R1_PB_2 R1_PB_3 W_PA_0 W_PA_1 W_PA_2 W_PA_3 W_PB_0 W_PB_1 W_PB_2 W_PB_3
+ RD_EN WR_EN NULLIFY DEAD_0 DEAD_1 DEAD_2 DEAD_3 DEAD_4 DEAD_5 DEAD_6 DEAD_7 DEAD_8 DEAD_9 DEAD_10
+ DEAD_11 DEAD_12 DEAD_13 DEAD_14 DEAD_15 WBL_0 WBL_1 WBL_2 WBL_3 WBL_4 WBL_5 WBL_6 WBL_7 WBL_8
+ WBL_9 WBL_10 WBL_11 WBL_12 WBL_13 WBL_14 WBL_15 WBLB_0 WBLB_1 WBLB_2 WBLB_3 WBLB_4 WBLB_5 WBLB_6
+ WBLB_7 WBLB_8 WBLB_9 WBLB_10 WBLB_11 WBLB_12 WBLB_13 WBLB_14 WBLB_15 PRE_N CLAMP RDATA0_0 RDATA0_1
+ RDATA0_2 RDATA0_3 RDATA0_4 RDATA0_5 RDATA0_6 RDATA0_7 RDATA0_8 RDATA0_9 RDATA0_10 RDATA0_11
+ RDATA0_12 RDATA0_13 RDATA0_14 RDATA0_15 RDATA1_0 RDATA1_1 RDATA1_2 RDATA1_3 RDATA1_4 RDATA1_5
+ RDATA1_6 RDATA1_7 RDATA1_8 RDATA1_9 RDATA1_10 RDATA1_11 RDATA1_12 RDATA1_13 RDATA1_14 RDATA1_15
+ VPWR VPWR VGND brz_core

* Wire of the phase lines across the row slices and the sixteen sense blocks. RD_EN, WR_EN
* and NULLIFY run through the slices on tracks that brz_core draws, 33.0, 25.3 and 17.0 fF in
* its extraction, and no macro bench simulates that layout.
cw_pre_n PRE_N VGND 60f
cw_clamp CLAMP VGND 60f
cw_rd_en RD_EN VGND 60f
cw_wr_en WR_EN VGND 40f
cw_nullify NULLIFY VGND 18f
cw_zero ZERO VGND 10f
cw_open OPEN VGND 60f
.ends brz_macro
