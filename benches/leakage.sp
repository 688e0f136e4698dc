Brinz read column: read bitline leakage of a column of ones and of zeros

* supplies
* VPRE feeds only the precharge and keeper devices, so its current is the read bitline leakage.
vpwr vpwr 0 {vdd}
vpre vpre 0 {vdd}

* stimuli, 100 ps edges
* The nullify lines hold every word at 0 from the operating point on, then release, and every word
* is written 1. Zeros come first because a cell that falls from 1 kicks its stack node below VSS,
* and the stack then takes some 100 ns at 100 C to settle back to its leakage balance.
vnullify nullify 0 pwl(0 {vdd} 11n {vdd} 11.1n 0)
vwrite write 0 pwl(0 0 13n 0 13.1n {vdd} 15n {vdd} 15.1n 0)
vdata data 0 {vdd}
vdata_n data_n 0 0
vidle idle 0 0

* input buffers
xbuf_wwl0 write 0 0 vpwr vpwr wwl_0 sky130_fd_sc_hd__buf_2
xbuf_wwl1 write 0 0 vpwr vpwr wwl_1 sky130_fd_sc_hd__buf_2
xbuf_wwl2 write 0 0 vpwr vpwr wwl_2 sky130_fd_sc_hd__buf_2
xbuf_wwl3 write 0 0 vpwr vpwr wwl_3 sky130_fd_sc_hd__buf_2
xbuf_wwl4 write 0 0 vpwr vpwr wwl_4 sky130_fd_sc_hd__buf_2
xbuf_wwl5 write 0 0 vpwr vpwr wwl_5 sky130_fd_sc_hd__buf_2
xbuf_wwl6 write 0 0 vpwr vpwr wwl_6 sky130_fd_sc_hd__buf_2
xbuf_wwl7 write 0 0 vpwr vpwr wwl_7 sky130_fd_sc_hd__buf_2
xbuf_wwl8 write 0 0 vpwr vpwr wwl_8 sky130_fd_sc_hd__buf_2
xbuf_wwl9 write 0 0 vpwr vpwr wwl_9 sky130_fd_sc_hd__buf_2
xbuf_wwl10 write 0 0 vpwr vpwr wwl_10 sky130_fd_sc_hd__buf_2
xbuf_wwl11 write 0 0 vpwr vpwr wwl_11 sky130_fd_sc_hd__buf_2
xbuf_wwl12 write 0 0 vpwr vpwr wwl_12 sky130_fd_sc_hd__buf_2
xbuf_wwl13 write 0 0 vpwr vpwr wwl_13 sky130_fd_sc_hd__buf_2
xbuf_wwl14 write 0 0 vpwr vpwr wwl_14 sky130_fd_sc_hd__buf_2
xbuf_wwl15 write 0 0 vpwr vpwr wwl_15 sky130_fd_sc_hd__buf_2
xbuf_rwl0_0 idle 0 0 vpwr vpwr rwl0_0 sky130_fd_sc_hd__buf_2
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
xbuf_nl0 nullify 0 0 vpwr vpwr nl_0 sky130_fd_sc_hd__buf_2
xbuf_nl1 nullify 0 0 vpwr vpwr nl_1 sky130_fd_sc_hd__buf_2
xbuf_nl2 nullify 0 0 vpwr vpwr nl_2 sky130_fd_sc_hd__buf_2
xbuf_nl3 nullify 0 0 vpwr vpwr nl_3 sky130_fd_sc_hd__buf_2
xbuf_nl4 nullify 0 0 vpwr vpwr nl_4 sky130_fd_sc_hd__buf_2
xbuf_nl5 nullify 0 0 vpwr vpwr nl_5 sky130_fd_sc_hd__buf_2
xbuf_nl6 nullify 0 0 vpwr vpwr nl_6 sky130_fd_sc_hd__buf_2
xbuf_nl7 nullify 0 0 vpwr vpwr nl_7 sky130_fd_sc_hd__buf_2
xbuf_nl8 nullify 0 0 vpwr vpwr nl_8 sky130_fd_sc_hd__buf_2
xbuf_nl9 nullify 0 0 vpwr vpwr nl_9 sky130_fd_sc_hd__buf_2
xbuf_nl10 nullify 0 0 vpwr vpwr nl_10 sky130_fd_sc_hd__buf_2
xbuf_nl11 nullify 0 0 vpwr vpwr nl_11 sky130_fd_sc_hd__buf_2
xbuf_nl12 nullify 0 0 vpwr vpwr nl_12 sky130_fd_sc_hd__buf_2
xbuf_nl13 nullify 0 0 vpwr vpwr nl_13 sky130_fd_sc_hd__buf_2
xbuf_nl14 nullify 0 0 vpwr vpwr nl_14 sky130_fd_sc_hd__buf_2
xbuf_nl15 nullify 0 0 vpwr vpwr nl_15 sky130_fd_sc_hd__buf_2
xbuf_wbl data 0 0 vpwr vpwr wbl sky130_fd_sc_hd__buf_2
xbuf_wblb data_n 0 0 vpwr vpwr wblb sky130_fd_sc_hd__buf_2
xbuf_pre idle 0 0 vpwr vpwr pre_n sky130_fd_sc_hd__buf_2
xbuf_clamp idle 0 0 vpwr vpwr clamp sky130_fd_sc_hd__buf_2

* column
.include ../spice/brz_column.spice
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

.save i(vpre) v(xcol.x0.q)
.tran 50p 40n

* stored data in each window
.meas tran q_zeros find v(xcol.x0.q) at=10n
.meas tran q_ones find v(xcol.x0.q) at=40n

* idle VPRE current
.meas tran i_zeros avg i(vpre) from=1n to=10n
.meas tran i_ones avg i(vpre) from=20n to=40n
.meas tran i_ones_na param='-i_ones*1e9'
.meas tran i_zeros_na param='-i_zeros*1e9'
.meas tran ratio param='i_zeros/i_ones'

.end
