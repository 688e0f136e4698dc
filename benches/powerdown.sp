* Brinz power-down current: checkerboard stored, one clamping edge, clock stopped low

.include ../spice/brz_column.spice
.include ../spice/brz_array.spice
.include ../spice/brz_decoder.spice
.include ../spice/brz_macro.spice
.include ../build/seq/brz_sequencer.spice
.include ../build/benches/powerdown_stim.spice

.control
save i(vmacro) v(clk) v(pd) v(xmacro.clamp)
run
meas tran idd_first avg i(vmacro) from=$&idle_from to=$&idle_mid
meas tran idd_second avg i(vmacro) from=$&idle_mid to=$&idle_to
meas tran clamp_level find v(xmacro.clamp) at=$&idle_to
let idd_ua = -idd_second * 1e6
let settle_pct = 100 * abs(idd_second - idd_first) / abs(idd_second)
echo "idd_ua = $&idd_ua"
echo "settle_pct = $&settle_pct"
echo "clamp_v = $&clamp_level"
.endc

.end
