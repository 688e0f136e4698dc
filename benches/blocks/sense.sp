Brinz read sense: read a 1 against the keeper, then precharge restore

.include ../../spice/brz_column.spice

* supplies
vpwr vpwr 0 {vdd}
vpre vpre 0 {vdd}

* stimuli, 100 ps edges
* Word 0 is written 1 and words 1 to 15 are written 0, so one stack pulls against the keeper.
* After the restore the precharge turns off and the clamp comes on, as in power-down.
vwrite_one write_one 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
vwrite_zero write_zero 0 pwl(0 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0)
vdata data 0 pwl(0 0 0.5n 0 0.6n {vdd} 3.5n {vdd} 3.6n 0)
vdata_n data_n 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
vprecharge_n precharge_n 0 pwl(0 0 7n 0 7.1n {vdd} 12.4n {vdd} 12.5n 0 14n 0 14.1n {vdd})
vclamp clamp_in 0 pwl(0 0 14.3n 0 14.4n {vdd})
vread read 0 pwl(0 0 7.2n 0 7.3n {vdd} 11.9n {vdd} 12n 0)
vidle idle 0 0

* input buffers
xbuf_wwl0 write_one 0 0 vpwr vpwr wwl_0 sky130_fd_sc_hd__buf_2
xbuf_wwl1 write_zero 0 0 vpwr vpwr wwl_1 sky130_fd_sc_hd__buf_2
xbuf_wwl2 write_zero 0 0 vpwr vpwr wwl_2 sky130_fd_sc_hd__buf_2
xbuf_wwl3 write_zero 0 0 vpwr vpwr wwl_3 sky130_fd_sc_hd__buf_2
xbuf_wwl4 write_zero 0 0 vpwr vpwr wwl_4 sky130_fd_sc_hd__buf_2
xbuf_wwl5 write_zero 0 0 vpwr vpwr wwl_5 sky130_fd_sc_hd__buf_2
xbuf_wwl6 write_zero 0 0 vpwr vpwr wwl_6 sky130_fd_sc_hd__buf_2
xbuf_wwl7 write_zero 0 0 vpwr vpwr wwl_7 sky130_fd_sc_hd__buf_2
xbuf_wwl8 write_zero 0 0 vpwr vpwr wwl_8 sky130_fd_sc_hd__buf_2
xbuf_wwl9 write_zero 0 0 vpwr vpwr wwl_9 sky130_fd_sc_hd__buf_2
xbuf_wwl10 write_zero 0 0 vpwr vpwr wwl_10 sky130_fd_sc_hd__buf_2
xbuf_wwl11 write_zero 0 0 vpwr vpwr wwl_11 sky130_fd_sc_hd__buf_2
xbuf_wwl12 write_zero 0 0 vpwr vpwr wwl_12 sky130_fd_sc_hd__buf_2
xbuf_wwl13 write_zero 0 0 vpwr vpwr wwl_13 sky130_fd_sc_hd__buf_2
xbuf_wwl14 write_zero 0 0 vpwr vpwr wwl_14 sky130_fd_sc_hd__buf_2
xbuf_wwl15 write_zero 0 0 vpwr vpwr wwl_15 sky130_fd_sc_hd__buf_2
xbuf_rwl0_0 read 0 0 vpwr vpwr rwl0_0 sky130_fd_sc_hd__buf_2
xbuf_rwl0_1 idle 0 0 vpwr vpwr rwl0_1 sky130_fd_sc_hd__buf_2
xbuf_rwl0_2 idle 0 0 vpwr vpwr rwl0_2 sky130_fd_sc_hd__buf_2
xbuf_rwl0_3 idle 0 0 vpwr vpwr rwl0_3 sky130_fd_sc_hd__buf_2
xbuf_rwl0_4 idle 0 0 vpwr vpwr rwl0_4 sky130_fd_sc_hd__buf_2
xbuf_rwl0_5 idle 0 0 vpwr vpwr rwl0_5 sky130_fd_sc_hd__buf_2
xbuf_rwl0_6 idle 0 0 vpwr vpwr rwl0_6 sky130_fd_sc_hd__buf_2
xbuf_rwl0_7 idle 0 0 vpwr vpwr rwl0_7 sky130_fd_sc_hd__buf_2
xbuf_rwl0_8 idle 0 0 vpwr vpwr rwl0_8 sky130_fd_sc_hd__buf_2
xbuf_rwl0_9 idle 0 0 vpwr vpwr rwl0_9 sky130_fd_sc_hd__buf_2
xbuf_rwl0_10 idle 0 0 vpwr vpwr rwl0_10 sky130_fd_sc_hd__buf_2
xbuf_rwl0_11 idle 0 0 vpwr vpwr rwl0_11 sky130_fd_sc_hd__buf_2
xbuf_rwl0_12 idle 0 0 vpwr vpwr rwl0_12 sky130_fd_sc_hd__buf_2
xbuf_rwl0_13 idle 0 0 vpwr vpwr rwl0_13 sky130_fd_sc_hd__buf_2
xbuf_rwl0_14 idle 0 0 vpwr vpwr rwl0_14 sky130_fd_sc_hd__buf_2
xbuf_rwl0_15 idle 0 0 vpwr vpwr rwl0_15 sky130_fd_sc_hd__buf_2
xbuf_rwl1_0 idle 0 0 vpwr vpwr rwl1_0 sky130_fd_sc_hd__buf_2
xbuf_rwl1_1 idle 0 0 vpwr vpwr rwl1_1 sky130_fd_sc_hd__buf_2
xbuf_rwl1_2 idle 0 0 vpwr vpwr rwl1_2 sky130_fd_sc_hd__buf_2
xbuf_rwl1_3 idle 0 0 vpwr vpwr rwl1_3 sky130_fd_sc_hd__buf_2
xbuf_rwl1_4 idle 0 0 vpwr vpwr rwl1_4 sky130_fd_sc_hd__buf_2
xbuf_rwl1_5 idle 0 0 vpwr vpwr rwl1_5 sky130_fd_sc_hd__buf_2
xbuf_rwl1_6 idle 0 0 vpwr vpwr rwl1_6 sky130_fd_sc_hd__buf_2
xbuf_rwl1_7 idle 0 0 vpwr vpwr rwl1_7 sky130_fd_sc_hd__buf_2
xbuf_rwl1_8 idle 0 0 vpwr vpwr rwl1_8 sky130_fd_sc_hd__buf_2
xbuf_rwl1_9 idle 0 0 vpwr vpwr rwl1_9 sky130_fd_sc_hd__buf_2
xbuf_rwl1_10 idle 0 0 vpwr vpwr rwl1_10 sky130_fd_sc_hd__buf_2
xbuf_rwl1_11 idle 0 0 vpwr vpwr rwl1_11 sky130_fd_sc_hd__buf_2
xbuf_rwl1_12 idle 0 0 vpwr vpwr rwl1_12 sky130_fd_sc_hd__buf_2
xbuf_rwl1_13 idle 0 0 vpwr vpwr rwl1_13 sky130_fd_sc_hd__buf_2
xbuf_rwl1_14 idle 0 0 vpwr vpwr rwl1_14 sky130_fd_sc_hd__buf_2
xbuf_rwl1_15 idle 0 0 vpwr vpwr rwl1_15 sky130_fd_sc_hd__buf_2
xbuf_nl0 idle 0 0 vpwr vpwr nl_0 sky130_fd_sc_hd__buf_2
xbuf_nl1 idle 0 0 vpwr vpwr nl_1 sky130_fd_sc_hd__buf_2
xbuf_nl2 idle 0 0 vpwr vpwr nl_2 sky130_fd_sc_hd__buf_2
xbuf_nl3 idle 0 0 vpwr vpwr nl_3 sky130_fd_sc_hd__buf_2
xbuf_nl4 idle 0 0 vpwr vpwr nl_4 sky130_fd_sc_hd__buf_2
xbuf_nl5 idle 0 0 vpwr vpwr nl_5 sky130_fd_sc_hd__buf_2
xbuf_nl6 idle 0 0 vpwr vpwr nl_6 sky130_fd_sc_hd__buf_2
xbuf_nl7 idle 0 0 vpwr vpwr nl_7 sky130_fd_sc_hd__buf_2
xbuf_nl8 idle 0 0 vpwr vpwr nl_8 sky130_fd_sc_hd__buf_2
xbuf_nl9 idle 0 0 vpwr vpwr nl_9 sky130_fd_sc_hd__buf_2
xbuf_nl10 idle 0 0 vpwr vpwr nl_10 sky130_fd_sc_hd__buf_2
xbuf_nl11 idle 0 0 vpwr vpwr nl_11 sky130_fd_sc_hd__buf_2
xbuf_nl12 idle 0 0 vpwr vpwr nl_12 sky130_fd_sc_hd__buf_2
xbuf_nl13 idle 0 0 vpwr vpwr nl_13 sky130_fd_sc_hd__buf_2
xbuf_nl14 idle 0 0 vpwr vpwr nl_14 sky130_fd_sc_hd__buf_2
xbuf_nl15 idle 0 0 vpwr vpwr nl_15 sky130_fd_sc_hd__buf_2
xbuf_wbl data 0 0 vpwr vpwr wbl sky130_fd_sc_hd__buf_2
xbuf_wblb data_n 0 0 vpwr vpwr wblb sky130_fd_sc_hd__buf_2
xbuf_pre precharge_n 0 0 vpwr vpwr pre_n sky130_fd_sc_hd__buf_2
xbuf_clamp clamp_in 0 0 vpwr vpwr clamp sky130_fd_sc_hd__buf_2

* column
xcol wwl_0 wwl_1 wwl_2 wwl_3 wwl_4 wwl_5 wwl_6 wwl_7 wwl_8 wwl_9 wwl_10 wwl_11 wwl_12 wwl_13 wwl_14 wwl_15
+ rwl0_0 rwl0_1 rwl0_2 rwl0_3 rwl0_4 rwl0_5 rwl0_6 rwl0_7 rwl0_8 rwl0_9 rwl0_10 rwl0_11 rwl0_12 rwl0_13 rwl0_14 rwl0_15
+ rwl1_0 rwl1_1 rwl1_2 rwl1_3 rwl1_4 rwl1_5 rwl1_6 rwl1_7 rwl1_8 rwl1_9 rwl1_10 rwl1_11 rwl1_12 rwl1_13 rwl1_14 rwl1_15
+ nl_0 nl_1 nl_2 nl_3 nl_4 nl_5 nl_6 nl_7 nl_8 nl_9 nl_10 nl_11 nl_12 nl_13 nl_14 nl_15
+ wbl wblb pre_n clamp rbl0 rbl1 dout0 dout1 vpre vpwr 0 brz_column

* RDATA pin loads
xlatch0 dout0 vpwr 0 0 vpwr vpwr latch0 sky130_fd_sc_hd__dlxtn_1
xlatch1 dout1 vpwr 0 0 vpwr vpwr latch1 sky130_fd_sc_hd__dlxtn_1
cwire_dout0 dout0 0 10f
cwire_dout1 dout1 0 10f

.control
set num_threads=1
.endc

.save v(rwl0_0) v(pre_n) v(rbl0) v(xcol.xsense0.sn) v(dout0)
.tran 5p 16n

* read of a 1, from the read wordline at the cell
.meas tran bitline_s trig v(rwl0_0) val='vdd/2' rise=1 targ v(xcol.xsense0.sn) val='vdd/2' rise=1
.meas tran output_s trig v(xcol.xsense0.sn) val='vdd/2' rise=1 targ v(dout0) val='vdd/2' rise=1
.meas tran read_s trig v(rwl0_0) val='vdd/2' rise=1 targ v(dout0) val='vdd/2' rise=1
.meas tran bitline_ns param='bitline_s*1e9'
.meas tran output_ns param='output_s*1e9'
.meas tran read_ns param='read_s*1e9'

* precharge from a discharged bitline
.meas tran rbl_low min v(rbl0) from=11.5n to=12.4n
.meas tran restore_s trig v(pre_n) val='vdd/2' td=12n fall=1 targ v(rbl0) val='0.95*vdd' td=12n rise=1
.meas tran restore_ns param='restore_s*1e9'

* power-down, RBL clamped low and DOUT high with the keeper off
.meas tran clamp_rbl find v(rbl0) at=16n
.meas tran clamp_dout find v(dout0) at=16n

.end
