* Brinz idle and power-down current: checkerboard stored, clock stopped low, then PD high and one clamping edge

.include ../spice/brz_column.spice
.include ../spice/brz_array.spice
.include ../spice/brz_row.spice
.include ../spice/brz_decoder.spice
.include ../build/benches/brz_macro_supplies.spice
.include ../build/seq/brz_sequencer.spice
.include ../build/benches/powerdown_stim.spice

.control
save i(vmacro) v(clk) v(pd) v(xmacro.clamp)
+ v.xmacro.vsupply_sequencer#branch v.xmacro.vsupply_clock#branch v.xmacro.vsupply_latches#branch
+ v.xmacro.vsupply_zero_detect#branch
+ v.xmacro.vsupply_read_predecoders#branch v.xmacro.vsupply_write_predecoders#branch
+ v.xmacro.vsupply_row_drivers#branch v.xmacro.vsupply_write_drivers#branch
+ v.xmacro.vsupply_array_vpre#branch v.xmacro.vsupply_array_vpwr#branch
run

* whole macro, each window in two halves
meas tran idle_first avg i(vmacro) from=$&idle_from to=$&idle_mid
meas tran idle_second avg i(vmacro) from=$&idle_mid to=$&idle_to
meas tran down_first avg i(vmacro) from=$&down_from to=$&down_mid
meas tran down_second avg i(vmacro) from=$&down_mid to=$&down_to
meas tran clamp_idle find v(xmacro.clamp) at=$&idle_to
meas tran clamp_level find v(xmacro.clamp) at=$&down_to
let idle_ua = -idle_second * 1e6
let idd_ua = -down_second * 1e6
let idle_settle_pct = 100 * abs(idle_second - idle_first) / abs(idle_second)
let settle_pct = 100 * abs(down_second - down_first) / abs(down_second)
echo "idle_ua = $&idle_ua"
echo "idd_ua = $&idd_ua"
echo "idle_settle_pct = $&idle_settle_pct"
echo "settle_pct = $&settle_pct"
echo "clamp_idle_v = $&clamp_idle"
echo "clamp_v = $&clamp_level"

* each block over the second half, and what the blocks leave unaccounted
foreach window idle down
  let from = {$window}_mid
  let to = {$window}_to
  let blocks = 0
  foreach block sequencer clock latches zero_detect read_predecoders write_predecoders row_drivers write_drivers array_vpre array_vpwr
    meas tran block_current avg i(v.xmacro.vsupply_$block) from=$&from to=$&to
    let block_na = block_current * 1e9
    let blocks = blocks + block_current
    echo "{$window}_{$block}_na = $&block_na"
  end
  meas tran total avg i(vmacro) from=$&from to=$&to
  let rest_na = (-total - blocks) * 1e9
  echo "{$window}_unaccounted_na = $&rest_na"
end
.endc

.end
