* Brinz nullify: every word nullified alone under live all-ones words, a word released just before NULLIFY, then zero writes

.include ../spice/brz_column.spice
.include ../spice/brz_array.spice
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
+ v.xmacro.vsupply_write_wordline_drivers#branch v.xmacro.vsupply_read_predecoders#branch
+ v.xmacro.vsupply_read_wordline_drivers#branch v.xmacro.vsupply_write_drivers#branch
+ v.xmacro.vsupply_nullify_drivers#branch v.xmacro.vsupply_array_vpre#branch
+ v.xmacro.vsupply_array_vpwr#branch
+ v(xmacro.wr_en) v(xmacro.zero) v(xmacro.wwl_0) v(xmacro.wwl_1) v(xmacro.wwl_2) v(xmacro.wwl_3)
+ v(xmacro.wwl_4) v(xmacro.wwl_5) v(xmacro.wwl_6) v(xmacro.wwl_7) v(xmacro.wwl_8) v(xmacro.wwl_9)
+ v(xmacro.wwl_10) v(xmacro.wwl_11) v(xmacro.wwl_12) v(xmacro.wwl_13) v(xmacro.wwl_14)
+ v(xmacro.wwl_15)
+ v(xmacro.xarray.xcol0.x0_q) v(xmacro.xarray.xcol1.x0_q) v(xmacro.xarray.xcol2.x0_q)
+ v(xmacro.xarray.xcol3.x0_q) v(xmacro.xarray.xcol4.x0_q) v(xmacro.xarray.xcol5.x0_q)
+ v(xmacro.xarray.xcol6.x0_q) v(xmacro.xarray.xcol7.x0_q) v(xmacro.xarray.xcol8.x0_q)
+ v(xmacro.xarray.xcol9.x0_q) v(xmacro.xarray.xcol10.x0_q) v(xmacro.xarray.xcol11.x0_q)
+ v(xmacro.xarray.xcol12.x0_q) v(xmacro.xarray.xcol13.x0_q) v(xmacro.xarray.xcol14.x0_q)
+ v(xmacro.xarray.xcol15.x0_q)
run
set filetype=binary
write nullify.raw
.endc

.end
