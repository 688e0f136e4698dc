* Brinz patterns: checkerboard, inverse and walking one, read back on both ports

.include ../spice/brz_column.spice
.include ../spice/brz_array.spice
.include ../spice/brz_row.spice
.include ../spice/brz_core.spice
.include ../spice/brz_decoder.spice
.include ../spice/brz_macro.spice
.include ../build/seq/brz_sequencer.spice
.include ../build/benches/patterns_stim.spice

.control
save v(clk) i(vmacro)
+ v(rdata0_0) v(rdata0_1) v(rdata0_2) v(rdata0_3) v(rdata0_4) v(rdata0_5) v(rdata0_6) v(rdata0_7)
+ v(rdata0_8) v(rdata0_9) v(rdata0_10) v(rdata0_11) v(rdata0_12) v(rdata0_13) v(rdata0_14)
+ v(rdata0_15) v(rdata1_0) v(rdata1_1) v(rdata1_2) v(rdata1_3) v(rdata1_4) v(rdata1_5)
+ v(rdata1_6) v(rdata1_7) v(rdata1_8) v(rdata1_9) v(rdata1_10) v(rdata1_11) v(rdata1_12)
+ v(rdata1_13) v(rdata1_14) v(rdata1_15)
+ v(xmacro.rd_en) v(xmacro.pre_n) v(xmacro.xcore.rwl0_9) v(xmacro.xcore.rwl0_10) v(clk_n)
+ v(xmacro.xcore.xarray.rbl0_0) v(xmacro.xcore.xarray.rbl0_1)
run
set filetype=binary
write patterns.raw
.endc

.end
