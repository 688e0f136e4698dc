Margins over mismatch
=====================

Three figures of the bit cell depend on how well its devices match: the hold noise margin, the
static write trip and the shortest NULLIFY pulse that clears it. Each has a short bench on one
cell that runs 30 fixed-seed samples at every corner, with every device its own instance, so
that each draws its own mismatch. The rows take mean minus three sigma for a lower bound and mean
plus three sigma for an upper one. hold_snm is the specification's row. write_margin and
nullify_mismatch are our own.

Write trip
----------

``benches/write_margin.sp`` holds one brz_bitcell with its read wordlines and nullify line low and
its read bitlines at VDD. With WWL and WBLB at VDD, a cell holding 1 is written to 0 by WBL
falling, and the trip is the highest WBL at which it flips. The other direction is the same with
the roles of WBL and WBLB exchanged. The row takes the lower of the two as a fraction of VDD and
asks for at least 0.1 of VDD, which leaves room for the write driver's low level and the
bitline's drop.

A DC sweep was the first choice and failed. With WWL high, Newton failed at single points well
before the trip, and the gmin stepping that restarted them landed on either state or on the
metastable point, so one sweep of WBLB at tt flipped 145 times. The bench now ramps each bitline
from VDD to 0 over 8 us in a transient with Gear integration. A ramp four times slower moves the
trips by under 1 mV, and at fs_1v62_0C a cell held at fixed levels for 2 us flips at 0.575 V and
holds at 0.580 V, against 0.577 V from the ramp.

Near the trip some samples rest for a while in a third state, with Q and QB a few hundred
millivolts apart, before they fall through. A cell therefore counts as written once Q - QB is a
tenth of VDD past zero on the new side, which puts the trip at or below the first crossing of Q
and QB. A leg that never writes, or that flips back, prints a trip of -VDD and fails the row.

One sample in 30 at sf_1v98_100C loses its 1 as WBLB returns to VDD with WBL and WWL high, that
is, the cell is not stable with its write port open and both write bitlines high. Its trip for a
0 is then VDD, since it flips with WBL still at VDD, and the bench counts it in state_lost. The
write drivers always drive the pair apart while a write wordline is open, so the macro never
applies this state. The row write_port_state_lost prints the mean count without a limit (0.033 at
sf, none elsewhere), and the sample widens the sigma of that direction at sf.

Without mismatch (``--samples 0``) the cell of commit cd82a7b tripped at 0.577 V at fs_1v62_0C,
0.633 V at ss_1v62_0C and 0.833 V at tt_1v80_27C for a write of 0. A one-cell deck at the review
gave 0.515, 0.607 and 0.827 V. The fixed-level check above agrees with the bench, and we could
not find what the review's deck did differently.

Results with the pull-up of QB at L 0.35, 30 samples, schematic cell (``signoff sim
signoff/brinz.toml write_margin`` at each corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - Write 0, mean / sigma (V)
     - Write 1, mean / sigma (V)
     - write_margin (VDD)
   * - tt_1v80_27C
     - 0.815 / 0.059
     - 0.785 / 0.053
     - 0.356
   * - ss_1v62_0C
     - 0.623 / 0.052
     - 0.597 / 0.055
     - 0.278
   * - ff_1v98_100C
     - 1.035 / 0.081
     - 1.001 / 0.065
     - 0.414
   * - fs_1v62_0C
     - 0.566 / 0.052
     - 0.537 / 0.057
     - 0.238
   * - sf_1v98_100C
     - 1.120 / 0.185
     - 1.070 / 0.075
     - 0.428

The row is mean minus three sigma of each sample's lower fraction, so it can sit a little above
the lower of the two columns. fs, where the pfets are strong against the access devices, is the
worst corner at 0.238 of VDD. The pull-up of QB at L 0.35 made the write of a 1 about 25 mV
harder than at L 0.5 (0.251 of VDD at fs before), as the breakeven attempts in the leakage model
note record.

Shortest clearing pulse
-----------------------

A NULLIFY pulse must last until the discharge gate has pulled Q below the cell's trip, after which
the cell finishes falling on its own. The flip time is therefore not the figure. A cell at ss
takes longer to fall below 10 % of VDD than the shortest pulse that clears it (design review,
finding C3).

``benches/nullify_mismatch.sp`` drives NULLIFY through a sky130_fd_sc_hd__buf_4 into one
brz_nullify_driver with DEAD high and fifteen more drivers of live words, as at the macro's pin.
Its line carries sixteen brz_bitcell instances and 21 fF of wire, and the cells start at 1 from
initial conditions. The cell judged is xcell0. The flat top of the source pulse is bisected seven
times between bounds that give about 0.08 and 0.63 ns at the pin, each trial a transient that
runs 5 ns past the pulse, and a width clears when Q stays below 10 % of VDD from 1 to 5 ns after
NULLIFY falls at the pin. The figure is the shortest clearing width at the pin at half supply,
within about 5 ps of the longest failing one. A sample that clears at every trial or at none
prints 99 ns and fails the row, and one whose cell lost its 1 before the pulse voids the run. The
row asks for mean plus three sigma of at most the published 0.6 ns.

The other cells and drivers are real instances because cheaper loads moved the figure. At ss
without mismatch, 19 fF in place of the fifteen drivers moved it by 8.7 ps, and the other fifteen
cells reduced to their discharge gates by 13 ps. Altering the pulse in place of alterparam and
reset, and device bypass, moved it by under 0.1 ps and took a third off the time.

Results, 30 samples, schematic cells, with the pull-up of QB at L 0.35 and the nullify driver's
3.0 um output pfet (``signoff sim signoff/brinz.toml nullify_mismatch`` at each corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (ns)
     - Sigma (ps)
     - Mean plus three sigma (ns)
   * - tt_1v80_27C
     - 0.152
     - 7.9
     - 0.176
   * - ss_1v62_0C
     - 0.255
     - 14.8
     - 0.300
   * - ff_1v98_100C
     - 0.125
     - 6.6
     - 0.145
   * - fs_1v62_0C
     - 0.209
     - 13.9
     - 0.251
   * - sf_1v98_100C
     - 0.118
     - 5.8
     - 0.135

The bisection's step of about 5 ps is close to the sigma at ff and sf, so the sigma there is
coarse, which matters little against a limit four times the figure. The mean at ss_1v62_0C,
0.255 ns, stands beside the width bench's 0.415 ns for the cell and driver before the breakeven
attempts. On the same cell and driver as this table the width bench gives 0.260 ns. The width
bench steps a 20 ps ladder and takes the worst of its sixteen cells, so its figure sits above this
bench's nominal one. On the earlier cell and driver this bench gave 0.401 ns at ss without
mismatch, inside the width bench's step between 0.395 ns (failed) and 0.415 ns (cleared), and a
mean of 0.400 ns over the samples.

Run time
--------

From the times of the run folders of one ``signoff sim`` of the three benches at five corners,
three runs side by side: hold_snm took 26 to 32 s a corner, write_margin 25 to 30 s and
nullify_mismatch 122 to 130 s, 2.3, 2.3 and 10.6 minutes over the five corners.
