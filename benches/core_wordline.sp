Brinz core: RD_EN at the row slices to read wordline 15 of port 0

.include ../spice/brz_core.spice

vpwr vpwr 0 {vdd}

* word 15 selected on port 0, every other predecoded line low
vpa3 r0_pa_3 0 {vdd}
vpb3 r0_pb_3 0 {vdd}
vrd_en rd_en 0 pwl(0 0 1n 0 1.2n {vdd})

* Write side idle with its bitline pair driven, precharge off, clamp open
vwbl wbl 0 0
vwblb wblb vpwr 0
xcore 0 0 0 r0_pa_3 0 0 0 r0_pb_3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rd_en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl
+ wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb
+ vpwr 0
+ dout0_0 dout0_1 dout0_2 dout0_3 dout0_4 dout0_5 dout0_6 dout0_7
+ dout0_8 dout0_9 dout0_10 dout0_11 dout0_12 dout0_13 dout0_14 dout0_15
+ dout1_0 dout1_1 dout1_2 dout1_3 dout1_4 dout1_5 dout1_6 dout1_7
+ dout1_8 dout1_9 dout1_10 dout1_11 dout1_12 dout1_13 dout1_14 dout1_15
+ vpwr vpwr 0 brz_core

.options klu
.save v(rd_en) v(xcore.rwl0_15) v(xcore.rwl0_14) v(xcore.rwl1_15)
.tran 5p 3n

* The extraction is capacitance only, so the line is one node from slice to far cell.
.meas tran enable_at when v(rd_en)='0.5*vdd' rise=1
.meas tran line_at when v(xcore.rwl0_15)='0.9*vdd' rise=1
.meas tran delay_ns param='(line_at - enable_at) * 1e9'
.meas tran other_word_max max v(xcore.rwl0_14) from=1n to=3n
.meas tran other_port_max max v(xcore.rwl1_15) from=1n to=3n

.end
