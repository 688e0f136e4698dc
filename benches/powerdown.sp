* Brinz power-down current, clock stopped low

.include ../spice/brz_column.spice
.include ../spice/brz_array.spice
.include ../spice/brz_decoder.spice
.include ../spice/brz_macro.spice
.include ../build/seq/brz_sequencer.spice
.include ../build/benches/powerdown_stim.spice

.control
save i(vmacro) v(clk) v(pd)
run
meas tran idd_avg avg i(vmacro) from=40n to=80n
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
