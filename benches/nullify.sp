* Brinz nullify: every word nullified alone under live all-ones words, then a word released just before NULLIFY

.include ../spice/brz_column.spice
.include ../spice/brz_array.spice
.include ../spice/brz_decoder.spice
.include ../spice/brz_macro.spice
.include ../build/seq/brz_sequencer.spice
.include ../build/benches/nullify_stim.spice

.control
* word 0's true nodes go by their names in the column's flat extraction
save v(clk) i(vmacro)
+ v(cap0_0) v(cap0_1) v(cap0_2) v(cap0_3) v(cap0_4) v(cap0_5) v(cap0_6) v(cap0_7)
+ v(cap0_8) v(cap0_9) v(cap0_10) v(cap0_11) v(cap0_12) v(cap0_13) v(cap0_14) v(cap0_15)
+ v(cap1_0) v(cap1_1) v(cap1_2) v(cap1_3) v(cap1_4) v(cap1_5) v(cap1_6) v(cap1_7)
+ v(cap1_8) v(cap1_9) v(cap1_10) v(cap1_11) v(cap1_12) v(cap1_13) v(cap1_14) v(cap1_15)
+ v(rdata0_0) v(rdata0_1) v(rdata0_2) v(rdata0_3) v(rdata0_4) v(rdata0_5) v(rdata0_6) v(rdata0_7)
+ v(rdata0_8) v(rdata0_9) v(rdata0_10) v(rdata0_11) v(rdata0_12) v(rdata0_13) v(rdata0_14)
+ v(rdata0_15) v(rdata1_0) v(rdata1_1) v(rdata1_2) v(rdata1_3) v(rdata1_4) v(rdata1_5)
+ v(rdata1_6) v(rdata1_7) v(rdata1_8) v(rdata1_9) v(rdata1_10) v(rdata1_11) v(rdata1_12)
+ v(rdata1_13) v(rdata1_14) v(rdata1_15)
+ v(nullify)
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
