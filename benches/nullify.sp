* Brinz nullify: every word nullified alone under live all-ones words, a word released just before NULLIFY, then zero writes

.include ../spice/brz_column.spice
.include ../spice/brz_array.spice
.include ../spice/brz_row.spice
.include ../spice/brz_decoder.spice
.include ../build/benches/brz_macro_supplies.spice
.include ../build/seq/brz_sequencer.spice
.include ../build/benches/nullify_stim.spice

.control
* word 0's true nodes go by their names in the column's flat extraction, and each
* block's supply current is kept for the zero-write energy
save v(clk) v(clk_n) i(vmacro)
+ v(rdata0_0) v(rdata0_1) v(rdata0_2) v(rdata0_3) v(rdata0_4) v(rdata0_5) v(rdata0_6) v(rdata0_7)
+ v(rdata0_8) v(rdata0_9) v(rdata0_10) v(rdata0_11) v(rdata0_12) v(rdata0_13) v(rdata0_14)
+ v(rdata0_15) v(rdata1_0) v(rdata1_1) v(rdata1_2) v(rdata1_3) v(rdata1_4) v(rdata1_5)
+ v(rdata1_6) v(rdata1_7) v(rdata1_8) v(rdata1_9) v(rdata1_10) v(rdata1_11) v(rdata1_12)
+ v(rdata1_13) v(rdata1_14) v(rdata1_15)
+ v(nullify)
+ v.xmacro.vsupply_sequencer#branch v.xmacro.vsupply_clock#branch v.xmacro.vsupply_latches#branch
+ v.xmacro.vsupply_zero_detect#branch v.xmacro.vsupply_write_predecoders#branch
+ v.xmacro.vsupply_read_predecoders#branch v.xmacro.vsupply_row_drivers#branch
+ v.xmacro.vsupply_write_drivers#branch v.xmacro.vsupply_array_vpre#branch
+ v.xmacro.vsupply_array_vpwr#branch
+ v(xmacro.wr_en) v(xmacro.zero) v(xmacro.xcore.wwl_0) v(xmacro.xcore.wwl_1) v(xmacro.xcore.wwl_2) v(xmacro.xcore.wwl_3)
+ v(xmacro.xcore.wwl_4) v(xmacro.xcore.wwl_5) v(xmacro.xcore.wwl_6) v(xmacro.xcore.wwl_7) v(xmacro.xcore.wwl_8) v(xmacro.xcore.wwl_9)
+ v(xmacro.xcore.wwl_10) v(xmacro.xcore.wwl_11) v(xmacro.xcore.wwl_12) v(xmacro.xcore.wwl_13) v(xmacro.xcore.wwl_14)
+ v(xmacro.xcore.wwl_15)
+ v(xmacro.xcore.xarray.xcol0.x0_q) v(xmacro.xcore.xarray.xcol1.x0_q) v(xmacro.xcore.xarray.xcol2.x0_q)
+ v(xmacro.xcore.xarray.xcol3.x0_q) v(xmacro.xcore.xarray.xcol4.x0_q) v(xmacro.xcore.xarray.xcol5.x0_q)
+ v(xmacro.xcore.xarray.xcol6.x0_q) v(xmacro.xcore.xarray.xcol7.x0_q) v(xmacro.xcore.xarray.xcol8.x0_q)
+ v(xmacro.xcore.xarray.xcol9.x0_q) v(xmacro.xcore.xarray.xcol10.x0_q) v(xmacro.xcore.xarray.xcol11.x0_q)
+ v(xmacro.xcore.xarray.xcol12.x0_q) v(xmacro.xcore.xarray.xcol13.x0_q) v(xmacro.xcore.xarray.xcol14.x0_q)
+ v(xmacro.xcore.xarray.xcol15.x0_q)
run
set filetype=binary
write nullify.raw
.endc

.end
