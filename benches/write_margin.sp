Brinz bit cell: static write trip in both directions, one instance

.param ramp_time = 8u
.param settle = 20n
.param edge = 1n
.param fall_from = {2 * settle}
.param fall_to = {fall_from + ramp_time}
.param rise_from = {fall_to + settle}
.param rise_to = {rise_from + ramp_time}
.param stop = {rise_to + settle}
.csparam fall_from = {fall_from}
.csparam fall_to = {fall_to}
.csparam rise_from = {rise_from}
.csparam rise_to = {rise_to}
.csparam settle = {settle}

* supplies and write wordline
vpwr vpwr 0 {vdd}
vwwl wwl 0 {vdd}

* The trips come from a slow ramp, not a DC sweep. In a DC sweep of this cell, with WWL high,
* Newton failed at single points of the sweep well before the trip, and the gmin stepping that
* restarted them landed on either state or on the metastable point.
* WBLB low writes a 1, WBL falls to 0 over ramp_time (1 to 0 trip), returns to VDD with the 0
* held, then WBLB falls to 0 (0 to 1 trip). A ramp four times slower moves the trips up by
* under 1 mV, and one four times faster moves them down by 2 mV.
vwbl wbl 0 pwl(0 {vdd} {fall_from} {vdd} {fall_to} 0 {fall_to + edge} 0 {fall_to + 2 * edge} {vdd})
vwblb wblb 0 pwl(0 0 {settle} 0 {settle + edge} {vdd} {rise_from} {vdd} {rise_to} 0)

* read wordlines and the nullify line low, read bitlines high
xcell wwl wbl wblb 0 0 vpwr vpwr 0 vpwr 0 brz_bitcell

* The trapezoidal rule rang at the flip of some samples at sf (Q and QB swapping order on
* alternate steps), so the deck integrates with Gear.
.options method=gear
.save v(xcell.q) v(xcell.qb) v(wbl) v(wblb) v(vpwr)
.tran 0.1n {stop} 0 1n

.control
run
let supply = v(vpwr)[0]

* Near the trip some samples rest in a third state, with Q and QB close to each other or on
* the new side by a few hundred millivolts, before they fall through to the written state.
* The cell counts as written once Q - QB is past a tenth of VDD on the new side, and as
* flipped back if it then passes a tenth of VDD on the old side, so a trip is at or below
* the first crossing of Q and QB.
let split = v(xcell.q) - v(xcell.qb)
let at_zero = split lt -0.1 * supply
let at_one = split gt 0.1 * supply

* A cell that loses its start state while both write bitlines are at VDD flips with the swept
* bitline still at VDD, so its trip is VDD. The macro's write drivers never hold both bitlines
* high, so such a cell is counted in state_lost and not failed. A leg that never writes or
* that flips back gets a trip of -VDD, so that one such sample pulls mean minus three sigma
* far below zero.

let state_lost = 0

* one to zero
let held = (time gt fall_from - settle) * (time le fall_from)
let leg = (time gt fall_from) * (time le fall_to)
let lost = vecmax((split le 0) * held)
let written = vecmax(at_zero * leg)
let trip = vecmax(v(wbl) * at_zero * leg)
let back = vecmax(at_one * leg * (v(wbl) lt trip))
let trip_one_to_zero = -supply
if lost > 0
  echo "one_to_zero: Q did not stay above QB with both bitlines at VDD"
  let state_lost = state_lost + 1
  let trip_one_to_zero = supply
else
  if written = 0
    echo "one_to_zero failed: never written"
  else
    if back > 0
      echo "one_to_zero failed: flipped back"
    else
      let trip_one_to_zero = trip
    end
  end
end

* zero to one, then the 1 held to the end
let held = (time gt rise_from - settle) * (time le rise_from)
let leg = (time gt rise_from) * (time le rise_to)
let lost = vecmax((split ge 0) * held)
let written = vecmax(at_one * leg)
let trip = vecmax(v(wblb) * at_one * leg)
let back = vecmax(at_zero * leg * (v(wblb) lt trip)) + vecmax((split le 0) * (time gt rise_to))
let trip_zero_to_one = -supply
if lost > 0
  echo "zero_to_one: Q did not stay below QB with both bitlines at VDD"
  let state_lost = state_lost + 1
  let trip_zero_to_one = supply
else
  if written = 0
    echo "zero_to_one failed: never written"
  else
    if back > 0
      echo "zero_to_one failed: flipped back"
    else
      let trip_zero_to_one = trip
    end
  end
end

let one_to_zero_fraction = trip_one_to_zero / supply
let zero_to_one_fraction = trip_zero_to_one / supply
let margin = min(one_to_zero_fraction, zero_to_one_fraction)
echo "write_trip_one_to_zero_v = $&trip_one_to_zero"
echo "write_trip_zero_to_one_v = $&trip_zero_to_one"
echo "write_trip_one_to_zero_fraction = $&one_to_zero_fraction"
echo "write_trip_zero_to_one_fraction = $&zero_to_one_fraction"
echo "margin_fraction = $&margin"
echo "state_lost = $&state_lost"
.endc

.end
