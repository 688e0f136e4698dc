* Brinz nullify driver: shortest NULLIFY pulse that clears a word of ones

.param tr=0.1n
.param width=0.4n

vsupply VPWR 0 {vdd}

* write ones, raise DEAD, then pulse NULLIFY
* ngspice ignores the case of node names, so the sources drive nodes named apart from the pins
* that their buffers drive. A source on node nullify would drive NULLIFY itself.
vwwl wordline 0 pwl 0 0 0.5n 0 {0.5n+tr} {vdd} 2n {vdd} {2n+tr} 0
vdead dead_source 0 pwl 0 0 2.5n 0 {2.5n+tr} {vdd}
vnullify nullify_source 0 pwl 0 0 4n 0 {4n+tr} {vdd} {4n+width} {vdd} {4n+width+tr} 0

xbuf_wwl wordline 0 0 VPWR VPWR WWL sky130_fd_sc_hd__buf_4
xbuf_wbl VPWR 0 0 VPWR VPWR WBL sky130_fd_sc_hd__buf_2
xbuf_wblb 0 0 0 VPWR VPWR WBLB sky130_fd_sc_hd__buf_2
xbuf_dead dead_source 0 0 VPWR VPWR DEAD sky130_fd_sc_hd__buf_1
xbuf_nullify nullify_source 0 0 VPWR VPWR NULLIFY sky130_fd_sc_hd__buf_4

xdut DEAD NULLIFY NL VPWR 0 brz_nullify_driver

* fifteen live words on NULLIFY
xother1 0 NULLIFY other1 VPWR 0 brz_nullify_driver
xother2 0 NULLIFY other2 VPWR 0 brz_nullify_driver
xother3 0 NULLIFY other3 VPWR 0 brz_nullify_driver
xother4 0 NULLIFY other4 VPWR 0 brz_nullify_driver
xother5 0 NULLIFY other5 VPWR 0 brz_nullify_driver
xother6 0 NULLIFY other6 VPWR 0 brz_nullify_driver
xother7 0 NULLIFY other7 VPWR 0 brz_nullify_driver
xother8 0 NULLIFY other8 VPWR 0 brz_nullify_driver
xother9 0 NULLIFY other9 VPWR 0 brz_nullify_driver
xother10 0 NULLIFY other10 VPWR 0 brz_nullify_driver
xother11 0 NULLIFY other11 VPWR 0 brz_nullify_driver
xother12 0 NULLIFY other12 VPWR 0 brz_nullify_driver
xother13 0 NULLIFY other13 VPWR 0 brz_nullify_driver
xother14 0 NULLIFY other14 VPWR 0 brz_nullify_driver
xother15 0 NULLIFY other15 VPWR 0 brz_nullify_driver

* the word and its wires
cw_nl NL 0 21f
cw_wwl WWL 0 21f
xcell0 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell1 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell2 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell3 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell4 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell5 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell6 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell7 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell8 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell9 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell10 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell11 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell12 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell13 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell14 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell15 WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell

.control
set num_threads=1
option seed=1
save v(VPWR) v(NULLIFY) v(NL) v(xcell0.q) v(xcell1.q) v(xcell2.q) v(xcell3.q) v(xcell4.q) v(xcell5.q)
+ v(xcell6.q) v(xcell7.q) v(xcell8.q) v(xcell9.q) v(xcell10.q) v(xcell11.q) v(xcell12.q) v(xcell13.q)
+ v(xcell14.q) v(xcell15.q)

* widths at the source, longest first
* A word counts as cleared when every true node stays below 10 % of VDD from 1 ns to 5 ns after
* NULLIFY falls. A cell that hangs near its trip point for nanoseconds before it falls does not count.
* The loop stops at the first width that leaves a cell at 1, since a shorter one counts only
* below an unbroken run of clearing widths. The ramps of the source need widths above tr.
let errors = 0
let point = 0
let best_ns = -1
foreach width 600e-12 580e-12 560e-12 540e-12 520e-12 500e-12 480e-12 460e-12 440e-12 420e-12 400e-12 380e-12 360e-12 340e-12 320e-12 300e-12 280e-12 260e-12 240e-12 220e-12 200e-12 180e-12 160e-12 140e-12
  alterparam width = $width
  reset
  tran 5p 10.5n 0 20p

  * highest and lowest true node
  let highest = v(xcell0.q)
  let lowest = v(xcell0.q)
  foreach cell 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let highest = (highest + v(xcell{$cell}.q) + abs(highest - v(xcell{$cell}.q))) / 2
    let lowest = (lowest + v(xcell{$cell}.q) - abs(lowest - v(xcell{$cell}.q))) / 2
  end

  let supply = -1
  let null_up = -1
  let null_down = -1
  let held = -1
  let left = -1
  meas tran supply find v(VPWR) at=1n
  let half = supply / 2
  meas tran null_up when v(NULLIFY)=$&half rise=1
  meas tran null_down when v(NULLIFY)=$&half fall=1
  let before = null_up - 0.1e-9
  let settled = null_down + 1e-9
  let after = null_down + 5e-9
  meas tran held find lowest at=$&before
  meas tran left max highest from=$&settled to=$&after

  let source_ns = $width * 1e9
  let pulse_ns = (null_down - null_up) * 1e9
  let held_fraction = held / supply
  let left_fraction = left / supply
  echo "point $&point: source_ns = $&source_ns pulse_ns = $&pulse_ns held_fraction = $&held_fraction left_fraction = $&left_fraction"
  let point = point + 1
  if supply = -1 or null_up = -1 or null_down = -1 or held = -1 or left = -1 or held < 0.9 * supply
    let errors = errors + 1
    break
  end
  if left >= 0.1 * supply
    break
  end
  let best_ns = pulse_ns
end

if best_ns = -1
  let errors = errors + 1
end
if point = 24 and errors = 0 and left < 0.1 * supply
  echo "every width in the list cleared the word"
end
let nullify_min_width_ns = best_ns
let nullify_width_errors = errors
print nullify_min_width_ns nullify_width_errors
.endc

.end
