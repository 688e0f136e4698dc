Brinz input setup: addresses, WDATA and WE stepped toward the rising edge of CLK, with ZWS low and high

.include ../spice/brz_column.spice
.include ../spice/brz_row.spice
.include ../spice/brz_decoder.spice
.include ../build/seq/brz_sequencer.spice

* arrival of each group's stepped inputs before its edges, moved by the search below
.param lead_masked=1n lead_zws=1n lead_address=1n lead_we=1n
* Bypass took 30 % off the CPU time at tt and ss and moved no setup there by more than 0.3 ps.
* At fs it moved WDATA's by one lead, 0.234 to 0.191 ns (design note on input setup).
.options klu bypass=1

* loads
.subckt precharge_gate G VPWR
xp VPWR G VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' $ precharge pfet of brz_sense
.ends precharge_gate
.subckt clamp_gate G VGND
xn VGND G VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' $ clamp nfet of brz_sense
.ends clamp_gate

* fifteen more cells of a word whose wordlines are checked, as in the other columns
* Their write bitlines hold a 0 and their read bitlines sit precharged.
.subckt word_cells WWL RWL0 NL VPWR VGND
x1 WWL VGND VPWR RWL0 VGND VPWR VPWR NL VPWR VGND brz_bitcell
x2 WWL VGND VPWR RWL0 VGND VPWR VPWR NL VPWR VGND brz_bitcell
x3 WWL VGND VPWR RWL0 VGND VPWR VPWR NL VPWR VGND brz_bitcell
x4 WWL VGND VPWR RWL0 VGND VPWR VPWR NL VPWR VGND brz_bitcell
x5 WWL VGND VPWR RWL0 VGND VPWR VPWR NL VPWR VGND brz_bitcell
x6 WWL VGND VPWR RWL0 VGND VPWR VPWR NL VPWR VGND brz_bitcell
x7 WWL VGND VPWR RWL0 VGND VPWR VPWR NL VPWR VGND brz_bitcell
x8 WWL VGND VPWR RWL0 VGND VPWR VPWR NL VPWR VGND brz_bitcell
x9 WWL VGND VPWR RWL0 VGND VPWR VPWR NL VPWR VGND brz_bitcell
x10 WWL VGND VPWR RWL0 VGND VPWR VPWR NL VPWR VGND brz_bitcell
x11 WWL VGND VPWR RWL0 VGND VPWR VPWR NL VPWR VGND brz_bitcell
x12 WWL VGND VPWR RWL0 VGND VPWR VPWR NL VPWR VGND brz_bitcell
x13 WWL VGND VPWR RWL0 VGND VPWR VPWR NL VPWR VGND brz_bitcell
x14 WWL VGND VPWR RWL0 VGND VPWR VPWR NL VPWR VGND brz_bitcell
x15 WWL VGND VPWR RWL0 VGND VPWR VPWR NL VPWR VGND brz_bitcell
.ends word_cells

* clock inverters of a dlxtp_1, the load that a latch off the tested paths puts on OPEN
.subckt latch_gate GATE VPWR VGND
xn1 gate_n GATE VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' $ the kit cell's sizes
xp1 gate_n GATE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' $ the kit cell's sizes
xn2 gate_p gate_n VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' $ the kit cell's sizes
xp2 gate_p gate_n VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' $ the kit cell's sizes
.ends latch_gate

* supply
vpwr vpwr 0 {vdd}

* clock, rising edges at 5 ns and every 10 ns after, into the harness's clock buffer and inverter
vclk clk_source 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
xclkbuf clk_source 0 0 vpwr vpwr clk sky130_fd_sc_hd__clkbuf_16
xclkinv clk 0 0 vpwr vpwr clk_n sky130_fd_sc_hd__clkinv_4
cclk_n clk_n 0 60f

* ZWS is high from the start, so the edge at 5 ns is a suppressed zero write and word 15 keeps
* the 0 of its clearing. The masked write of edge 1 follows it: ZERO falls only when the late
* WDATA arrives, and WR_EN's pull-up must open from the state that the suppressed write left,
* the order in which its wordline rose latest before brz_clock restored that state while CLK is low. Test edges 1 to 7 follow at 15 to 75 ns, in four
* groups that each have their own lead. A stepped input moves its group's lead before its edge,
* every other move comes 1 ns after an edge, as from a flip-flop.
*   edge 1: ZWS high, WDATA 0 to 1 writes a 1 over the 0 of word 15
*   edge 2: ZWS high, WDATA 1 to 0 is suppressed and word 15 keeps its 1
*   edge 3: ZWS falls and the 0 is written over that 1
*   edge 4: WADDR 0 to 15 and WDATA 0 to 1 write a 1 over the 0 of word 15, RADDR 0 to 15
*   edge 5: WADDR 15 to 0 and WDATA 1 to 0 write a 0 over the 1 of word 0, RADDR 15 to 0
*   edge 6: WE falls while WADDR 15 and WDATA 0 would overwrite the 1 of word 15
*   edge 7: WE rises and writes that 0
vraddr raddr_source 0 pwl(0 0 {45n-lead_address-50p} 0 {45n-lead_address+50p} {vdd}
+ {55n-lead_address-50p} {vdd} {55n-lead_address+50p} 0)
vwaddr waddr_source 0 pwl(0 {vdd} 35.95n {vdd} 36.05n 0 {45n-lead_address-50p} 0 {45n-lead_address+50p} {vdd}
+ {55n-lead_address-50p} {vdd} {55n-lead_address+50p} 0 55.95n 0 56.05n {vdd})
vwdata wdata_source 0 pwl(0 0 {15n-lead_masked-50p} 0 {15n-lead_masked+50p} {vdd}
+ {25n-lead_masked-50p} {vdd} {25n-lead_masked+50p} 0 {45n-lead_address-50p} 0 {45n-lead_address+50p} {vdd}
+ {55n-lead_address-50p} {vdd} {55n-lead_address+50p} 0)
vwe we_source 0 pwl(0 {vdd} {65n-lead_we-50p} {vdd} {65n-lead_we+50p} 0 {75n-lead_we-50p} 0 {75n-lead_we+50p} {vdd})
vzws zws_source 0 pwl(0 {vdd} {35n-lead_zws-50p} {vdd} {35n-lead_zws+50p} 0)

* word 0 of the column starts at 1, every other cell is cleared through its nullify line
.ic v(xcolumn.x0.q)={vdd} v(xcolumn.x0.qb)=0
vclear clear 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

* pins through kit buffers
xbuf_raddr0_0 raddr_source 0 0 vpwr vpwr raddr0_0 sky130_fd_sc_hd__buf_2
xbuf_raddr0_1 raddr_source 0 0 vpwr vpwr raddr0_1 sky130_fd_sc_hd__buf_2
xbuf_raddr0_2 raddr_source 0 0 vpwr vpwr raddr0_2 sky130_fd_sc_hd__buf_2
xbuf_raddr0_3 raddr_source 0 0 vpwr vpwr raddr0_3 sky130_fd_sc_hd__buf_2
xbuf_waddr_0 waddr_source 0 0 vpwr vpwr waddr_0 sky130_fd_sc_hd__buf_2
xbuf_waddr_1 waddr_source 0 0 vpwr vpwr waddr_1 sky130_fd_sc_hd__buf_2
xbuf_waddr_2 waddr_source 0 0 vpwr vpwr waddr_2 sky130_fd_sc_hd__buf_2
xbuf_waddr_3 waddr_source 0 0 vpwr vpwr waddr_3 sky130_fd_sc_hd__buf_2
xbuf_wdata_0 wdata_source 0 0 vpwr vpwr wdata_0 sky130_fd_sc_hd__buf_2
xbuf_we we_source 0 0 vpwr vpwr we sky130_fd_sc_hd__buf_2
xbuf_zws zws_source 0 0 vpwr vpwr zws sky130_fd_sc_hd__buf_2

* sequencer in normal running: PD low from the start resets the clamp flop
xsequencer clk 0 pre_en wl_en clamp_in ready vpwr 0 brz_sequencer

* clock phases
xclock clk pre_en wl_en we_l zero clamp_in pre_n rd_en wr_en clamp open vpwr 0 brz_clock

* input latches
xlat_raddr0_0 raddr0_0 open 0 0 vpwr vpwr ra0_0 sky130_fd_sc_hd__dlxtp_1
xlat_raddr0_1 raddr0_1 open 0 0 vpwr vpwr ra0_1 sky130_fd_sc_hd__dlxtp_1
xlat_raddr0_2 raddr0_2 open 0 0 vpwr vpwr ra0_2 sky130_fd_sc_hd__dlxtp_1
xlat_raddr0_3 raddr0_3 open 0 0 vpwr vpwr ra0_3 sky130_fd_sc_hd__dlxtp_1
xlat_waddr_0 waddr_0 open 0 0 vpwr vpwr wa_0 sky130_fd_sc_hd__dlxtp_1
xlat_waddr_1 waddr_1 open 0 0 vpwr vpwr wa_1 sky130_fd_sc_hd__dlxtp_1
xlat_waddr_2 waddr_2 open 0 0 vpwr vpwr wa_2 sky130_fd_sc_hd__dlxtp_1
xlat_waddr_3 waddr_3 open 0 0 vpwr vpwr wa_3 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_0 wdata_0 open 0 0 vpwr vpwr wd_0 sky130_fd_sc_hd__dlxtp_1
xlat_we we open 0 0 vpwr vpwr we_l sky130_fd_sc_hd__dlxtp_1
xlat_zws zws open 0 0 vpwr vpwr zws_l sky130_fd_sc_hd__dlxtp_1

* WDATA 1 to 15 held at 0, so the zero detect sees bit 0 alone
xlat_wdata_1 0 open 0 0 vpwr vpwr wd_1 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_2 0 open 0 0 vpwr vpwr wd_2 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_3 0 open 0 0 vpwr vpwr wd_3 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_4 0 open 0 0 vpwr vpwr wd_4 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_5 0 open 0 0 vpwr vpwr wd_5 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_6 0 open 0 0 vpwr vpwr wd_6 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_7 0 open 0 0 vpwr vpwr wd_7 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_8 0 open 0 0 vpwr vpwr wd_8 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_9 0 open 0 0 vpwr vpwr wd_9 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_10 0 open 0 0 vpwr vpwr wd_10 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_11 0 open 0 0 vpwr vpwr wd_11 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_12 0 open 0 0 vpwr vpwr wd_12 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_13 0 open 0 0 vpwr vpwr wd_13 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_14 0 open 0 0 vpwr vpwr wd_14 sky130_fd_sc_hd__dlxtp_1
xlat_wdata_15 0 open 0 0 vpwr vpwr wd_15 sky130_fd_sc_hd__dlxtp_1

* zero detect, and the wire of its flag
xzero wd_0 wd_1 wd_2 wd_3 wd_4 wd_5 wd_6 wd_7 wd_8 wd_9 wd_10 wd_11 wd_12 wd_13 wd_14 wd_15
+ zws_l zero vpwr 0 brz_zero_detect
cw_zero zero 0 10f

* the other 4 latches on OPEN, RADDR1
xlatch_gate1 open vpwr 0 latch_gate
xlatch_gate2 open vpwr 0 latch_gate
xlatch_gate3 open vpwr 0 latch_gate
xlatch_gate4 open vpwr 0 latch_gate

* read port 0 and write predecoders
xdec_read0 ra0_0 ra0_1 ra0_2 ra0_3 r0_pa_0 r0_pa_1 r0_pa_2 r0_pa_3 r0_pb_0 r0_pb_1 r0_pb_2 r0_pb_3
+ vpwr 0 brz_decoder
xdec_write wa_0 wa_1 wa_2 wa_3 w_pa_0 w_pa_1 w_pa_2 w_pa_3 w_pb_0 w_pb_1 w_pb_2 w_pb_3 vpwr 0
+ brz_decoder

* Row slices. Port 1 is idle, so its drivers load RD_EN alone. Word 0 keeps its 1 and every
* other word's nullify driver clears it.
xrow0 r0_pa_0 r0_pb_0 0 0 w_pa_0 w_pb_0 rd_en wr_en 0 clear
+ rwl0_0 rwl1_0 wwl_0 nl_0 vpwr 0 brz_row
xrow1 r0_pa_1 r0_pb_0 0 0 w_pa_1 w_pb_0 rd_en wr_en vpwr clear
+ rwl0_1 rwl1_1 wwl_1 nl_1 vpwr 0 brz_row
xrow2 r0_pa_2 r0_pb_0 0 0 w_pa_2 w_pb_0 rd_en wr_en vpwr clear
+ rwl0_2 rwl1_2 wwl_2 nl_2 vpwr 0 brz_row
xrow3 r0_pa_3 r0_pb_0 0 0 w_pa_3 w_pb_0 rd_en wr_en vpwr clear
+ rwl0_3 rwl1_3 wwl_3 nl_3 vpwr 0 brz_row
xrow4 r0_pa_0 r0_pb_1 0 0 w_pa_0 w_pb_1 rd_en wr_en vpwr clear
+ rwl0_4 rwl1_4 wwl_4 nl_4 vpwr 0 brz_row
xrow5 r0_pa_1 r0_pb_1 0 0 w_pa_1 w_pb_1 rd_en wr_en vpwr clear
+ rwl0_5 rwl1_5 wwl_5 nl_5 vpwr 0 brz_row
xrow6 r0_pa_2 r0_pb_1 0 0 w_pa_2 w_pb_1 rd_en wr_en vpwr clear
+ rwl0_6 rwl1_6 wwl_6 nl_6 vpwr 0 brz_row
xrow7 r0_pa_3 r0_pb_1 0 0 w_pa_3 w_pb_1 rd_en wr_en vpwr clear
+ rwl0_7 rwl1_7 wwl_7 nl_7 vpwr 0 brz_row
xrow8 r0_pa_0 r0_pb_2 0 0 w_pa_0 w_pb_2 rd_en wr_en vpwr clear
+ rwl0_8 rwl1_8 wwl_8 nl_8 vpwr 0 brz_row
xrow9 r0_pa_1 r0_pb_2 0 0 w_pa_1 w_pb_2 rd_en wr_en vpwr clear
+ rwl0_9 rwl1_9 wwl_9 nl_9 vpwr 0 brz_row
xrow10 r0_pa_2 r0_pb_2 0 0 w_pa_2 w_pb_2 rd_en wr_en vpwr clear
+ rwl0_10 rwl1_10 wwl_10 nl_10 vpwr 0 brz_row
xrow11 r0_pa_3 r0_pb_2 0 0 w_pa_3 w_pb_2 rd_en wr_en vpwr clear
+ rwl0_11 rwl1_11 wwl_11 nl_11 vpwr 0 brz_row
xrow12 r0_pa_0 r0_pb_3 0 0 w_pa_0 w_pb_3 rd_en wr_en vpwr clear
+ rwl0_12 rwl1_12 wwl_12 nl_12 vpwr 0 brz_row
xrow13 r0_pa_1 r0_pb_3 0 0 w_pa_1 w_pb_3 rd_en wr_en vpwr clear
+ rwl0_13 rwl1_13 wwl_13 nl_13 vpwr 0 brz_row
xrow14 r0_pa_2 r0_pb_3 0 0 w_pa_2 w_pb_3 rd_en wr_en vpwr clear
+ rwl0_14 rwl1_14 wwl_14 nl_14 vpwr 0 brz_row
xrow15 r0_pa_3 r0_pb_3 0 0 w_pa_3 w_pb_3 rd_en wr_en vpwr clear
+ rwl0_15 rwl1_15 wwl_15 nl_15 vpwr 0 brz_row

* write driver and one column, VPRE tied to VPWR as in the macro
xwrite0 wd_0 wbl_0 wblb_0 vpwr 0 brz_write_driver
xcolumn wwl_0 wwl_1 wwl_2 wwl_3 wwl_4 wwl_5 wwl_6 wwl_7 wwl_8 wwl_9 wwl_10 wwl_11 wwl_12 wwl_13 wwl_14 wwl_15
+ rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15
+ rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15
+ nl_0 nl_1 nl_2 nl_3 nl_4 nl_5 nl_6 nl_7 nl_8 nl_9 nl_10 nl_11 nl_12 nl_13 nl_14 nl_15
+ wbl_0 wblb_0 pre_n clamp rbl0_0 rbl1_0 dout0_0 dout1_0 vpwr vpwr 0 brz_column
cw_dout0_0 dout0_0 0 10f
cw_dout1_0 dout1_0 0 10f

* the other fifteen columns, as cells on words 0 and 15 and as gate capacitance on the rest
* The estimate is that of the access and read gates below threshold, the least they
* offer, so a glitch on those words is if anything overstated.
xword0 wwl_0 rwl0_0 clear vpwr 0 word_cells
xword15 wwl_15 rwl0_15 clear vpwr 0 word_cells
cg_wwl_1 wwl_1 0 11f
cg_wwl_2 wwl_2 0 11f
cg_wwl_3 wwl_3 0 11f
cg_wwl_4 wwl_4 0 11f
cg_wwl_5 wwl_5 0 11f
cg_wwl_6 wwl_6 0 11f
cg_wwl_7 wwl_7 0 11f
cg_wwl_8 wwl_8 0 11f
cg_wwl_9 wwl_9 0 11f
cg_wwl_10 wwl_10 0 11f
cg_wwl_11 wwl_11 0 11f
cg_wwl_12 wwl_12 0 11f
cg_wwl_13 wwl_13 0 11f
cg_wwl_14 wwl_14 0 11f
cg_rwl0_1 rwl0_1 0 5f
cg_rwl0_2 rwl0_2 0 5f
cg_rwl0_3 rwl0_3 0 5f
cg_rwl0_4 rwl0_4 0 5f
cg_rwl0_5 rwl0_5 0 5f
cg_rwl0_6 rwl0_6 0 5f
cg_rwl0_7 rwl0_7 0 5f
cg_rwl0_8 rwl0_8 0 5f
cg_rwl0_9 rwl0_9 0 5f
cg_rwl0_10 rwl0_10 0 5f
cg_rwl0_11 rwl0_11 0 5f
cg_rwl0_12 rwl0_12 0 5f
cg_rwl0_13 rwl0_13 0 5f
cg_rwl0_14 rwl0_14 0 5f

* wordline wire of the array
cw_wwl_0 wwl_0 0 12f
cw_wwl_1 wwl_1 0 12f
cw_wwl_2 wwl_2 0 12f
cw_wwl_3 wwl_3 0 12f
cw_wwl_4 wwl_4 0 12f
cw_wwl_5 wwl_5 0 12f
cw_wwl_6 wwl_6 0 12f
cw_wwl_7 wwl_7 0 12f
cw_wwl_8 wwl_8 0 12f
cw_wwl_9 wwl_9 0 12f
cw_wwl_10 wwl_10 0 12f
cw_wwl_11 wwl_11 0 12f
cw_wwl_12 wwl_12 0 12f
cw_wwl_13 wwl_13 0 12f
cw_wwl_14 wwl_14 0 12f
cw_wwl_15 wwl_15 0 12f
cw_rwl0_0 rwl0_0 0 12f
cw_rwl0_1 rwl0_1 0 12f
cw_rwl0_2 rwl0_2 0 12f
cw_rwl0_3 rwl0_3 0 12f
cw_rwl0_4 rwl0_4 0 12f
cw_rwl0_5 rwl0_5 0 12f
cw_rwl0_6 rwl0_6 0 12f
cw_rwl0_7 rwl0_7 0 12f
cw_rwl0_8 rwl0_8 0 12f
cw_rwl0_9 rwl0_9 0 12f
cw_rwl0_10 rwl0_10 0 12f
cw_rwl0_11 rwl0_11 0 12f
cw_rwl0_12 rwl0_12 0 12f
cw_rwl0_13 rwl0_13 0 12f
cw_rwl0_14 rwl0_14 0 12f
cw_rwl0_15 rwl0_15 0 12f

* the other thirty senses on PRE_N and CLAMP
xprecharge1 pre_n vpwr precharge_gate
xprecharge2 pre_n vpwr precharge_gate
xprecharge3 pre_n vpwr precharge_gate
xprecharge4 pre_n vpwr precharge_gate
xprecharge5 pre_n vpwr precharge_gate
xprecharge6 pre_n vpwr precharge_gate
xprecharge7 pre_n vpwr precharge_gate
xprecharge8 pre_n vpwr precharge_gate
xprecharge9 pre_n vpwr precharge_gate
xprecharge10 pre_n vpwr precharge_gate
xprecharge11 pre_n vpwr precharge_gate
xprecharge12 pre_n vpwr precharge_gate
xprecharge13 pre_n vpwr precharge_gate
xprecharge14 pre_n vpwr precharge_gate
xprecharge15 pre_n vpwr precharge_gate
xprecharge16 pre_n vpwr precharge_gate
xprecharge17 pre_n vpwr precharge_gate
xprecharge18 pre_n vpwr precharge_gate
xprecharge19 pre_n vpwr precharge_gate
xprecharge20 pre_n vpwr precharge_gate
xprecharge21 pre_n vpwr precharge_gate
xprecharge22 pre_n vpwr precharge_gate
xprecharge23 pre_n vpwr precharge_gate
xprecharge24 pre_n vpwr precharge_gate
xprecharge25 pre_n vpwr precharge_gate
xprecharge26 pre_n vpwr precharge_gate
xprecharge27 pre_n vpwr precharge_gate
xprecharge28 pre_n vpwr precharge_gate
xprecharge29 pre_n vpwr precharge_gate
xprecharge30 pre_n vpwr precharge_gate
xclamp1 clamp 0 clamp_gate
xclamp2 clamp 0 clamp_gate
xclamp3 clamp 0 clamp_gate
xclamp4 clamp 0 clamp_gate
xclamp5 clamp 0 clamp_gate
xclamp6 clamp 0 clamp_gate
xclamp7 clamp 0 clamp_gate
xclamp8 clamp 0 clamp_gate
xclamp9 clamp 0 clamp_gate
xclamp10 clamp 0 clamp_gate
xclamp11 clamp 0 clamp_gate
xclamp12 clamp 0 clamp_gate
xclamp13 clamp 0 clamp_gate
xclamp14 clamp 0 clamp_gate
xclamp15 clamp 0 clamp_gate
xclamp16 clamp 0 clamp_gate
xclamp17 clamp 0 clamp_gate
xclamp18 clamp 0 clamp_gate
xclamp19 clamp 0 clamp_gate
xclamp20 clamp 0 clamp_gate
xclamp21 clamp 0 clamp_gate
xclamp22 clamp 0 clamp_gate
xclamp23 clamp 0 clamp_gate
xclamp24 clamp 0 clamp_gate
xclamp25 clamp 0 clamp_gate
xclamp26 clamp 0 clamp_gate
xclamp27 clamp 0 clamp_gate
xclamp28 clamp 0 clamp_gate
xclamp29 clamp 0 clamp_gate
xclamp30 clamp 0 clamp_gate

* wire of the phase lines, as in the macro
cw_pre_n pre_n 0 60f
cw_clamp clamp 0 60f
cw_rd_en rd_en 0 60f
cw_wr_en wr_en 0 40f
cw_open open 0 60f

.control
set num_threads=1
option seed=1

* Results are kept in the constants plot, which the plot of every run can see.
* Checks are numbered 0 RADDR, 1 WADDR, 2 WDATA at the address edges, 3 WE, 4 ZWS and
* 5 WDATA with ZWS high. Groups are numbered 0 masked WDATA (edges 1 and 2), 1 ZWS (edge 3),
* 2 address (edges 4 and 5) and 3 WE (edges 6 and 7). Edge n is at 10n + 5 ns.
setplot const

* per edge from 1: whether the read port is checked, the read and write wordlines that fire (99
* for none), the data written, the check charged with a wrong wordline or a disturbed word, the
* check charged with a word left unwritten and the group; per check from 0: the group
compose read_checked values 0 0 0 0 1 1 0 0
compose read_line values 99 99 99 99 15 0 99 99
compose write_line values 99 15 99 15 15 0 99 15
compose write_data values 0 1 0 0 1 0 0 0
compose line_check values 0 5 5 4 1 1 3 3
compose data_check values 0 5 5 4 2 2 3 3
compose edge_group values 0 0 0 1 2 2 3 3
compose check_group values 2 2 2 3 1 0
* a run ends 7 ns after the last edge of the last group it tries
compose group_stop values 32e-9 42e-9 62e-9 82e-9

* The masked WDATA group is tried at 0.15 ns first, the others at 0.1 ns, nearest to where
* their figures lie at most corners.
compose first_probe values 5 6 6 6
* The leads of the fixed list, earliest first, the first being the reference of the wordline
* delays. Outcomes are kept per check and lead: -1 not run, 0 failed, 1 passed.
compose leads values 1e-9 0.4e-9 0.3e-9 0.25e-9 0.2e-9 0.15e-9 0.1e-9
let outcome = vector(42) * 0 - 1
let arrived = vector(42) * 0
let read_reference = vector(8) * 0
let write_reference = vector(8) * 0
let clock_buffer_lag_ns = 0
* A new wordline may reach 90 % of VDD up to 50 ps later than with the earliest arrival.
let push = 50e-12
* the reference run and at most eight runs of the search
let most_runs = 9
let run_index = 0
let open_checks = 6
let first_failing = vector(6) * 0 + 7
let last_passing = vector(6) * 0 - 1

while open_checks > 0 and run_index < most_runs
  * the reference run tries every group at 1.0 ns
  let group_probe = vector(4) * 0
  let stop_at = 82e-9

  * After it, each open check lies between its latest pass P and its first failure F (7 for
  * none yet). A group starts at its first lead. While F is 7 or 6 (0.1 ns), the lead just
  * before F is tried, otherwise the middle of the gap, rounded toward 0.1 ns.
  if run_index > 0
    let group_probe = vector(4) * 0 - 1
    let stop_at = 0
    let check = 0
    while check < 6
      let group = check_group[check]
      let last_pass = last_passing[check]
      let first_fail = first_failing[check]
      if first_fail - last_pass > 1 and group_probe[group] < 0
        if last_pass = 0 and first_fail = 7
          let group_probe[group] = first_probe[group]
        else
          if first_fail > 5
            let group_probe[group] = first_fail - 1
          else
            let group_probe[group] = ceil((last_pass + first_fail) / 2)
          end
        end
        if group_stop[group] > stop_at
          let stop_at = group_stop[group]
        end
      end
      let check = check + 1
    end
  end

  let group_lead = vector(4) * 0 + 1e-9
  let group = 0
  while group < 4
    if group_probe[group] > -1
      let probe = group_probe[group]
      let group_lead[group] = leads[probe]
    end
    let group = group + 1
  end
  let lead_masked_now = group_lead[0]
  let lead_zws_now = group_lead[1]
  let lead_address_now = group_lead[2]
  let lead_we_now = group_lead[3]
  alterparam lead_masked=$&lead_masked_now
  alterparam lead_zws=$&lead_zws_now
  alterparam lead_address=$&lead_address_now
  alterparam lead_we=$&lead_we_now
  reset
  * A reset drops the save list, and every node (some 6000 vectors) would be kept, which makes
  * the run and each command after it slower.
  save v(vpwr) v(clk) v(raddr0_0) v(waddr_0) v(wdata_0) v(we) v(zws) v(zero) v(wr_en) v(xcolumn.x0.q) v(xcolumn.x15.q)
+ v(rwl0_0) v(rwl0_1) v(rwl0_2) v(rwl0_3) v(rwl0_4) v(rwl0_5) v(rwl0_6) v(rwl0_7)
+ v(rwl0_8) v(rwl0_9) v(rwl0_10) v(rwl0_11) v(rwl0_12) v(rwl0_13) v(rwl0_14) v(rwl0_15)
+ v(wwl_0) v(wwl_1) v(wwl_2) v(wwl_3) v(wwl_4) v(wwl_5) v(wwl_6) v(wwl_7)
+ v(wwl_8) v(wwl_9) v(wwl_10) v(wwl_11) v(wwl_12) v(wwl_13) v(wwl_14) v(wwl_15)
  tran 20p $&stop_at 0 100p

  * thresholds from the supply
  let supply = 0
  meas tran supply find v(vpwr) at=1n
  let low = 0.1 * supply
  let half = 0.5 * supply
  let high = 0.9 * supply

  * Each measure is preset to a failing value, so one that finds nothing fails the point.
  * A wordline that never rises can still be given a time past the end of the run.
  let passed = vector(6) * 0 - 1
  let arrival = vector(6) * 0 - 10e-9
  let check = 0
  while check < 6
    let group = check_group[check]
    if group_probe[group] > -1
      let passed[check] = 1
    end
    let check = check + 1
  end

  let edge = 1
  while edge < 8
    let group = edge_group[edge]
    if group_probe[group] > -1
      let edge_at = edge * 10e-9 + 5e-9
      let window_from = edge_at - 1e-9
      let window_to = edge_at + 7e-9
      let pin_from = edge_at - 4.5e-9
      let line_fails = line_check[edge]
      let data_fails = data_check[edge]
      let clk_at = -1
      meas tran clk_at when v(clk)=$&half rise=1 from=$&window_from
      if clk_at < 0
        let passed[line_fails] = 0
        let passed[data_fails] = 0
      end

      * arrivals of the stepped pins
      if group = 0
        let pin_at = -1
        meas tran pin_at when v(wdata_0)=$&half cross=1 from=$&pin_from
        if clk_at < 0 or pin_at < 0
          let passed[5] = 0
        else
          if clk_at - pin_at > arrival[5]
            let arrival[5] = clk_at - pin_at
          end
        end
      end
      if group = 1
        let pin_at = -1
        meas tran pin_at when v(zws)=$&half cross=1 from=$&pin_from
        if clk_at < 0 or pin_at < 0
          let passed[4] = 0
        else
          if clk_at - pin_at > arrival[4]
            let arrival[4] = clk_at - pin_at
          end
        end
      end
      if group = 2
        let pin_at = -1
        meas tran pin_at when v(raddr0_0)=$&half cross=1 from=$&pin_from
        if clk_at < 0 or pin_at < 0
          let passed[0] = 0
        else
          if clk_at - pin_at > arrival[0]
            let arrival[0] = clk_at - pin_at
          end
        end
        let pin_at = -1
        meas tran pin_at when v(waddr_0)=$&half cross=1 from=$&pin_from
        if clk_at < 0 or pin_at < 0
          let passed[1] = 0
        else
          if clk_at - pin_at > arrival[1]
            let arrival[1] = clk_at - pin_at
          end
        end
        let pin_at = -1
        meas tran pin_at when v(wdata_0)=$&half cross=1 from=$&pin_from
        if clk_at < 0 or pin_at < 0
          let passed[2] = 0
        else
          if clk_at - pin_at > arrival[2]
            let arrival[2] = clk_at - pin_at
          end
        end
      end
      if group = 3
        let pin_at = -1
        meas tran pin_at when v(we)=$&half cross=1 from=$&pin_from
        if clk_at < 0 or pin_at < 0
          let passed[3] = 0
        else
          if clk_at - pin_at > arrival[3]
            let arrival[3] = clk_at - pin_at
          end
        end
      end

      * read port 0 at the address edges
      if read_checked[edge] > 0
        let expected = read_line[edge]
        let line = 0
        while line < 16
          if line = expected
            let wordline_at = -1
            meas tran wordline_at when v(rwl0_$&line)=$&high rise=1 from=$&window_from
            if wordline_at < 0 or wordline_at > window_to or clk_at < 0
              let passed[0] = 0
            else
              if run_index = 0
                let read_reference[edge] = wordline_at - clk_at
              end
              if wordline_at - clk_at > read_reference[edge] + push
                let passed[0] = 0
              end
            end
          else
            let peak = supply
            meas tran peak max v(rwl0_$&line) from=$&window_from to=$&window_to
            if peak > low
              let passed[0] = 0
            end
          end
          let line = line + 1
        end
      end

      * the selected write wordline rises in time, every other one stays low
      let expected = write_line[edge]
      let line = 0
      while line < 16
        if line = expected
          let wordline_at = -1
          meas tran wordline_at when v(wwl_$&line)=$&high rise=1 from=$&window_from
          if wordline_at < 0 or wordline_at > window_to or clk_at < 0
            let passed[line_fails] = 0
          else
            if run_index = 0
              let write_reference[edge] = wordline_at - clk_at
            end
            if wordline_at - clk_at > write_reference[edge] + push
              let passed[line_fails] = 0
            end
          end
        else
          let peak = supply
          meas tran peak max v(wwl_$&line) from=$&window_from to=$&window_to
          if peak > low
            let passed[line_fails] = 0
          end
        end
        let line = line + 1
      end

      * The written word takes the data, the other keeps what it held a cycle before.
      let sample = edge_at + 7e-9
      let previous = sample - 10e-9
      let q0_before = -1
      let q15_before = -1
      let q0_after = -1
      let q15_after = -1
      meas tran q0_before find v(xcolumn.x0.q) at=$&previous
      meas tran q15_before find v(xcolumn.x15.q) at=$&previous
      meas tran q0_after find v(xcolumn.x0.q) at=$&sample
      meas tran q15_after find v(xcolumn.x15.q) at=$&sample
      let target0 = 0
      let target15 = 0
      let word0_fails = line_fails
      let word15_fails = line_fails
      if q0_before > half
        let target0 = 1
      end
      if q15_before > half
        let target15 = 1
      end
      if expected = 0
        let target0 = write_data[edge]
        let word0_fails = data_fails
      end
      if expected = 15
        let target15 = write_data[edge]
        let word15_fails = data_fails
      end
      if target0 > 0.5
        if q0_after < high
          let passed[word0_fails] = 0
        end
      else
        if q0_after > low or q0_after < 0 - low
          let passed[word0_fails] = 0
        end
      end
      if target15 > 0.5
        if q15_after < high
          let passed[word15_fails] = 0
        end
      else
        if q15_after > low or q15_after < 0 - low
          let passed[word15_fails] = 0
        end
      end
    end
    let edge = edge + 1
  end

  * outcomes of the groups tried, each check's P and F, and how many checks are still open
  let check = 0
  while check < 6
    let group = check_group[check]
    if group_probe[group] > -1
      let cell = check * 7 + group_probe[group]
      let outcome[cell] = passed[check]
      let arrived[cell] = arrival[check]
    end
    let check = check + 1
  end
  let open_checks = 0
  let check = 0
  while check < 6
    let first_fail = 7
    let last_pass = -1
    let index = 0
    while index < 7
      let cell = check * 7 + index
      if outcome[cell] = 0 and first_fail > 6
        let first_fail = index
      end
      if outcome[cell] = 1 and first_fail > 6
        let last_pass = index
      end
      let index = index + 1
    end
    let first_failing[check] = first_fail
    let last_passing[check] = last_pass
    if first_fail - last_pass > 1
      let open_checks = open_checks + 1
    end
    let check = check + 1
  end

  * how much later the clock buffer switches than the input buffers, for the setup launch
  if run_index = 0
    let clock_buffer_lag_ns = (vecmax(arrival) - 1e-9) * 1e9
  end

  let run_index = run_index + 1
  let masked_ns = lead_masked_now * 1e9
  let zws_ns = lead_zws_now * 1e9
  let address_ns = lead_address_now * 1e9
  let we_ns = lead_we_now * 1e9
  let raddr_ok = passed[0]
  let waddr_ok = passed[1]
  let wdata_ok = passed[2]
  let we_ok = passed[3]
  let zws_ok = passed[4]
  let masked_ok = passed[5]
  echo "run $&run_index to $&stop_at s, leads in ns and pass (-1 not tried): masked WDATA $&masked_ns $&masked_ok, ZWS $&zws_ns $&zws_ok, address $&address_ns RADDR $&raddr_ok WADDR $&waddr_ok WDATA $&wdata_ok, WE $&we_ns $&we_ok"
end

* the write wordline's delay after a suppressed zero write, with ZWS high, at the published setup
* Edge 1 is run again on its own at 0.4 ns and compared with its own reference.
alterparam lead_masked=0.4e-9
alterparam lead_zws=1e-9
alterparam lead_address=1e-9
alterparam lead_we=1e-9
reset
save v(vpwr) v(clk) v(wwl_15)
tran 20p 22n 0 100p
let zws_delay_ns = -1
let supply = 0
meas tran supply find v(vpwr) at=1n
let half = 0.5 * supply
let high = 0.9 * supply
let clk_at = -1
let wordline_at = -1
meas tran clk_at when v(clk)=$&half rise=1 from=14n
meas tran wordline_at when v(wwl_15)=$&high rise=1 from=14n
if clk_at > 0 and wordline_at > 0 and wordline_at < 22e-9
  let zws_delay_ns = (wordline_at - clk_at - write_reference[1]) * 1e9
end

* setup as the latest arrival of the run of passing leads from the earliest, and the leads
* failing from there on; a check still open after the last run fails
let setup = vector(6) * 0 + 10e-9
let check = 0
while check < 6
  let last_pass = last_passing[check]
  if first_failing[check] - last_pass > 1
    let first_failing[check] = 0
  else
    if last_pass > -1
      let cell = check * 7 + last_pass
      let setup[check] = arrived[cell]
    end
  end
  let check = check + 1
end

* WDATA fails where either of its groups fails first.
let wdata_setup = setup[2]
let wdata_fail = first_failing[2]
if first_failing[5] < wdata_fail
  let wdata_setup = setup[5]
  let wdata_fail = first_failing[5]
else
  if first_failing[5] = wdata_fail and setup[5] > wdata_setup
    let wdata_setup = setup[5]
  end
end
let failing_points = 35 - first_failing[0] - first_failing[1] - wdata_fail - first_failing[3] - first_failing[4]

* figures in ns before the rising edge at the CLK pin
let setup_raddr_ns = setup[0] * 1e9
let setup_waddr_ns = setup[1] * 1e9
let setup_addr_ns = setup_raddr_ns
if setup_waddr_ns > setup_addr_ns
  let setup_addr_ns = setup_waddr_ns
end
let setup_wdata_ns = wdata_setup * 1e9
let setup_we_ns = setup[3] * 1e9
let setup_zws_ns = setup[4] * 1e9
print setup_raddr_ns setup_waddr_ns setup_addr_ns setup_wdata_ns setup_we_ns setup_zws_ns failing_points clock_buffer_lag_ns
print zws_delay_ns
.endc

.end
