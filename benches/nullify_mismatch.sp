Brinz nullify: shortest NULLIFY pulse that clears one cell, over mismatch

.csparam top={vdd}

vsupply VPWR 0 {vdd}

* NULLIFY pulse, DEAD held high
* ngspice ignores the case of node names, so the source drives a node named apart from NULLIFY.
* Each trial alters the pulse in place, which costs a quarter less than alterparam and reset.
vnullify nullify_source 0 pulse(0 {vdd} 0.3n 50p 50p 0.8n 1)
xbuf_nullify nullify_source 0 0 VPWR VPWR NULLIFY sky130_fd_sc_hd__buf_4

xdut VPWR NULLIFY NL VPWR 0 brz_nullify_driver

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

* the word and its wire, every cell holding 1
* The 1s are set by initial conditions with the write wordline low. Writing them through the
* wordline on the width bench's timeline gave the same figure at ss in 1.5 times the CPU time.
cw_nl NL 0 21f
xcell0 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell1 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell2 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell3 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell4 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell5 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell6 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell7 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell8 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell9 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell10 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell11 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell12 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell13 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell14 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell
xcell15 0 VPWR 0 0 0 VPWR VPWR NL VPWR 0 brz_bitcell

.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)={vdd} v(xcell2.qb)=0
+ v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)={vdd} v(xcell5.qb)=0
+ v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)={vdd} v(xcell8.qb)=0
+ v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)={vdd} v(xcell11.qb)=0
+ v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)={vdd} v(xcell14.qb)=0
+ v(xcell15.q)={vdd} v(xcell15.qb)=0

* device bypass moved the nominal figure at ss by 0.04 ps
.options bypass=1

.control
save v(VPWR) v(NULLIFY) v(xcell0.q)

* flat top of the source pulse, bisected between bounds that give about 0.08 and 0.63 ns at the pin
* A width clears when the true node of xcell0 stays below 10 % of VDD from 1 ns to 5 ns after
* NULLIFY falls at its pin. A sample that clears at no width of the bisection, or at every one,
* prints 99 ns, which fails the row however the other samples fall.
let clearing = 550e-12
let failing = 30e-12
let trials = 7
let trial = 0
let pulse_ns = -1
let failing_ns = -1
let bracketed = 1
while trial < trials
  let trial_width = (clearing + failing) / 2
  alter @vnullify[pulse] = [ 0 $&top 0.3e-9 50e-12 50e-12 $&trial_width 1 ]
  let stop = 0.3e-9 + trial_width + 5.7e-9
  tran 5p $&stop 0 20p

  let supply = -1
  let held = -1
  let peak = -1
  let null_up = -1
  let null_down = -1
  let left = -1
  meas tran supply find v(VPWR) at=0.2n
  meas tran held min v(xcell0.q) from=0 to=0.3n
  meas tran peak max v(NULLIFY) from=0.3n to=$&stop
  let half = supply / 2

  * A pulse too short to reach half supply at the pin has no width there, so its window
  * follows the source.
  let width_ns = 0
  let fall = 0.3e-9 + trial_width + 75e-12
  if peak > half
    meas tran null_up when v(NULLIFY)=$&half rise=1
    meas tran null_down when v(NULLIFY)=$&half fall=1
    let width_ns = (null_down - null_up) * 1e9
    let fall = null_down
  end
  let settled = fall + 1e-9
  let after = fall + 5e-9
  meas tran left max v(xcell0.q) from=$&settled to=$&after
  let left_fraction = left / supply
  let cleared = left_fraction lt 0.1
  echo "trial $&trial: source_s = $&trial_width pulse_ns = $&width_ns left_fraction = $&left_fraction"

  * A cell that lost its 1 before the pulse, or a window past the run, voids the run.
  if held < 0.9 * supply
    echo "Error: the measured cell held $&held V before the pulse"
    let bracketed = 0
    break
  end
  if after > stop
    echo "Error: the settling window ends after the transient"
    let bracketed = 0
    break
  end

  if cleared = 1 and width_ns = 0
    echo "the cell cleared under a pulse that stayed below half supply at the pin"
    let bracketed = 0
    break
  end
  if cleared = 1
    let clearing = trial_width
    let pulse_ns = width_ns
  else
    let failing = trial_width
    let failing_ns = width_ns
  end
  let trial = trial + 1
end

let nullify_pulse_ns = pulse_ns
if bracketed = 0 or pulse_ns = -1 or failing_ns = -1
  let nullify_pulse_ns = 99
end
let bisection_steps = trial
let failing_pulse_ns = failing_ns
print nullify_pulse_ns bisection_steps failing_pulse_ns
.endc

.end
