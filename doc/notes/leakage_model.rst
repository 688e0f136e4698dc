Leakage model
=============

The model gives the idle current of brz_array for any data pattern and dead mask from a handful
of leaf figures taken at the same corner. Each of the 256 bit cells is in one of three states:
storing 1 in a live word, storing 0 in a live word, or held at 0 by the nullify line of a dead
word, whatever was written to it. The array adds the 32 read senses. The current is kept apart
for the two supplies of the array, because VPRE feeds only the precharge and keeper devices and
so carries the read bitline leakage, which is what the discharge gate is there to cut.

.. code-block:: text

   I(s) = N_one I_one(s) + N_zero I_zero(s) + N_dead I_dead(s) + 32 I_sense(s)     s = VPWR, VPRE

   E    = E_driver + E_cells                   E_driver holds the line's wire C_line VDD^2
   P    = 16 (I_one - I_dead) VDD               I = I(VPWR) + I(VPRE) of one cell
   N    = E / (P t_cycle)                       t_cycle = 10 ns

N is the number of dead cycles after which the leakage saved by nullifying a word of ones repays
the energy drawn to nullify it. The equations are ``model/leakage.py``, and
``benches/array_leakage.py`` makes the decks, runs them and prints the figures. It is the
``model`` bench of ``signoff/brinz.toml``, a command bench run once at each corner.

Leaf characterisation
---------------------

One deck holds a bit cell in each state and one read sense, each on supplies of its own. A cell's
read bitlines are held at VDD by a source, as the precharge holds them in the array, and that
source's current is the cell's share of VPRE. The sense has its bitline to itself and its own
VPRE. Every input comes through a sky130_fd_sc_hd__buf_2 from a PWL source with 100 ps edges.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Leaf
     - State
   * - one
     - nullify line high at the operating point, released at 1 ns, a 1 written at 2.5 ns
   * - zero
     - nullify line high at the operating point, released at 1 ns, never written
   * - dead
     - nullify line high throughout, never written
   * - sense
     - precharge on, clamp off, bitline high, DOUT loaded with 10 fF

In every leakage deck the read wordlines, PRE_N and CLAMP are low, and the write bitlines idle
with WBL low and WBLB high, as after a write of 0. The write bitline state changes the cell's
current through the access devices, so the model holds only for this idle state.

The second deck drives one brz_nullify_driver with DEAD high into sixteen cells of ones and a
capacitor for the line's wire. The wire is read from the extraction of brz_column as the sum of the
capacitors on one word's NL net in one column, for the largest of the sixteen words, times sixteen
columns (18.9 fF). Coupling to other nets is counted as capacitance to ground. The cells supply the
gates of the sixteen discharge devices. NULLIFY rises at 10 ns and falls at 16 ns, and the charge
drawn from the driver's supply and from the cells' supplies between 9.5 and 22 ns gives E_driver
and E_cells. The deck checks that the word held ones before and zeros after.

Starting states and settling
----------------------------

Every leakage deck, leaves and array alike, follows one timeline. Every nullify line is high at
the operating point, so every cell starts at 0 with its stack nodes at their leakage balance.
Live lines are released at 1 ns, and ones are written from 0 to 1 in up to two write slots at 2
and 5 ns, one value to up to eight live words that hold it. The write bitlines return to idle at
8 ns.
The currents are averaged over 40 to 60 ns and 60 to 80 ns with a largest step of 2 ns, and the
bench stops when the two windows of an array figure, of the model figure made from each window's
leaves, or of the saved power differ by more than 3 %. Single leaf terms of a few fA come out of
the simulator with either sign and are judged through the sums they make.

Dead words are never written. A write of 1 into a word whose nullify line is high makes Q rise to
about 0.5 V against the discharge gate, and when the wordline closes Q falls back and kicks the
stack nodes to -0.12 V. At ff_1v98_100C such a cell then drew 1.6 nA and 1.0 nA from its read
bitlines in the windows 20 to 40 ns and 40 to 60 ns, against 42 pA settled, and still 0.2 nA
after 300 ns. This is the recharge of the architecture's review finding RV4, and the interface
forbids the write anyway. A dead word's data therefore reaches only the model, which must ignore
it.

ngspice adds its gmin of 1 pS beside every junction. At 0 C and 27 C that floor outweighs the
device leakage of the array (the crossings note measured it on the column), and the model would
sum it as faithfully as the transistors show it, so the comparison would test the simulator's
floor and not the cells. Every deck of the bench, leaves and array alike, sets ``gmin=1e-15``, so
both figures are device leakage. The decks integrate with Gear's method, because the trapezoidal
rule left errors of up to 16 pA in supply currents of a few fA at ss_1v62_0C.

Array bench
-----------

brz_array, with the drawn column's extraction, is driven by the same buffers, its VPWR and VPRE on
sources of their own. The array is read in once and its sources are altered between the three
patterns, each of which is a transient from its own operating point.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Pattern
     - Words
     - Cells one, zero, dead
   * - checkerboard
     - 0xAAAA and 0x5555 alternating, no word dead
     - 128, 128, 0
   * - all_ones
     - 0xFFFF in every word, no word dead
     - 256, 0, 0
   * - dead_ones
     - even words dead after holding 0xFFFF, odd words live with 0x0101
     - 16, 112, 128

leakage_error_pct is the largest of the errors of VPWR, VPRE and their sum over the three
patterns. The sense's own leakage is most of VPWR at every corner, so the sum alone would hide
the bitline leakage that the dead mask moves.

Results
-------

From one run of the bench at each corner with ``signoff sim signoff/brinz.toml model --corner C``,
the leaves from their schematics and the array with the extracted column.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst error (pattern, supply)
     - Worst error of the sum
     - VPRE all_ones (nA)
     - VPRE dead_ones (nA)
     - VPWR checkerboard (nA)
     - Breakeven (cycles)
   * - tt_1v80_27C
     - 3.38 % (dead_ones, VPRE)
     - 0.03 %
     - 0.486
     - 0.0671
     - 21.3
     - 749000
   * - ss_1v62_0C
     - 2.25 % (dead_ones, VPRE)
     - 1.82 %
     - 0.00589
     - 0.00176
     - 0.156
     - 6.3e7
   * - ff_1v98_100C
     - 0.70 % (checkerboard, VPRE)
     - 0.06 %
     - 93.8
     - 16.7
     - 6391
     - 4201
   * - fs_1v62_0C
     - 1.37 % (dead_ones, VPRE)
     - 0.02 %
     - 0.00388
     - 0.00139
     - 15.1
     - 1.0e8
   * - sf_1v98_100C
     - 1.50 % (dead_ones, VPRE)
     - 0.21 %
     - 196.1
     - 30.7
     - 307
     - 1941

model_agreement is met at every corner, worst 3.4 % at tt_1v80_27C against the limit of 20 %.
Where the model and the array part, the array is below the model in the dead and zero cells. The
leaves have the schematic's junction areas while the drawn column shares the diffusion of each read
stack, and the difference shows most where the double-off stacks leak least against their
junctions (see the temperature sweep).

The leaf figures, in pA:

.. list-table::
   :header-rows: 1

   * - Corner
     - one VPWR / VPRE
     - zero VPWR / VPRE
     - dead VPWR / VPRE
     - sense VPWR / VPRE
   * - tt_1v80_27C
     - 0.523 / 1.89
     - 0.450 / 0.139
     - 0.450 / 0.139
     - 662 / 0.038
   * - ss_1v62_0C
     - 0.153 / 0.0228
     - 0.151 / 0.0054
     - 0.151 / 0.0054
     - 3.58 / 0.0017
   * - ff_1v98_100C
     - 83.9 / 363
     - 30.4 / 41.6
     - 30.4 / 41.6
     - 199000 / 27.3
   * - fs_1v62_0C
     - 0.117 / 0.0149
     - 0.116 / 0.0045
     - 0.116 / 0.0045
     - 469 / 0.0017
   * - sf_1v98_100C
     - 127 / 761
     - 44.9 / 69.9
     - 44.9 / 69.9
     - 8910 / 41.7

A dead cell leaks from its bitlines 0.07 to 0.30 of what a cell of ones leaks, and as much as a live zero.
The read senses dominate the idle current of the array. At ff_1v98_100C each draws 199 nA from
VPWR in its idle state (bitline high, SN low, DOUT low), 6.4 uA for the 32 of them against 94 nA of
bitline leakage with every cell at 1. The figure follows the pfets: 8.9 nA at sf_1v98_100C, where
the pfets are slow, and 0.47 nA at fs_1v62_0C against 3.6 pA at ss_1v62_0C. The off pfets of the
sense inverter and the output driver are of minimum length (W 1.0 and 1.26 um, L 0.15 um), which
is the likely cause. The sense was not changed here.

Breakeven
---------

A nullify of a word of ones costs the wire of its line, the driver with the gates of the sixteen
discharge devices, and the cells' flip. While the discharge gate pulls Q down, the pull-up of Q
stays on until QB has risen through the pull-up of QB, so the two fight for the whole flip. The
figures below are for the design as it stands after the three attempts of the next section, from
the model bench at each corner (``signoff sim signoff/brinz.toml model``, leaves from their
schematics, the line's wire from the extracted column).

.. list-table::
   :header-rows: 1

   * - Corner
     - Line wire (fJ)
     - Driver and gates (fJ)
     - Cells (fJ)
     - Total (fJ)
     - Saved (nW)
     - Breakeven (cycles)
   * - ff_1v98_100C
     - 74.1
     - 80.6
     - 287.5
     - 442.1
     - 12.08
     - 3659
   * - sf_1v98_100C
     - 74.1
     - 79.4
     - 271.2
     - 424.7
     - 24.60
     - 1726
   * - tt_1v80_27C
     - 61.2
     - 62.3
     - 224.7
     - 348.2
     - 0.084
     - 417000

The stretch row (1000 dead cycles at ff_1v98_100C) is missed at 3659 cycles, 37 us of dead time.
The cells still draw two thirds of the energy, 18 fJ a cell, and on their own would need 2380
cycles. The line and the driver with its gates alone would need 1280. The architecture's first
estimate took only the line, about 90 fJ against 10 nW.

Attempts at the breakeven
-------------------------

Three changes were tried, one at a time. Every energy figure is from the model bench at
ff_1v98_100C, and the starting point was 4245 cycles, from 504.4 fJ (line 81.9, driver and gates
77.9, cells 344.5) against 11.88 nW (commit cd82a7b).

Attempt 1 was the cross-coupled pair. The fight ends when QB has risen, so a stronger pull-up of
QB shortens it, and a weaker pull-up of Q lowers the current of the fight. Each variant below was
netlisted from the schematic with the line at 20.89 fF and the driver of commit cd82a7b, and
"Stored 1" is the VPWR leakage of a cell holding 1, which the saved power also counts:

.. list-table::
   :header-rows: 1

   * - MPQ L / MPQB L, W (um)
     - Cells (fJ)
     - Total (fJ)
     - Stored 1, VPWR (pA)
     - Saved (nW)
     - Breakeven (cycles)
   * - 0.5 / 0.5, 0.42, before
     - 344.5
     - 504.4
     - 83.9
     - 11.88
     - 4245
   * - 0.5 / 0.5, 0.84
     - 405.8
     - 565.6
     - 84.7
     - 11.91
     - 4750
   * - 0.5 / 0.35, 0.42, kept
     - 299.2
     - 459.0
     - 90.2
     - 12.08
     - 3799
   * - 0.5 / 0.3, 0.42
     - 284.3
     - 444.1
     - 106.5
     - 12.60
     - 3525
   * - 0.5 / 0.25, 0.42
     - 270.9
     - 430.8
     - 189.0
     - 15.21
     - 2831
   * - 0.75 / 0.35, 0.42
     - 273.5
     - 433.3
     - 90.2
     - 12.06
     - 3592
   * - 1.0 / 0.35, 0.42
     - 266.3
     - 426.2
     - 90.2
     - 12.05
     - 3536
   * - 1.0 / 0.3, 0.42
     - 255.2
     - 415.0
     - 106.5
     - 12.57
     - 3303

A wider pull-up of QB costs more than it saves, since its gate hangs on Q. A shorter one helps,
but below L 0.35 the off pull-up of a stored 1 starts to leak: 27 % more at L 0.3 and more than
twice as much at L 0.25 (the kit's pfet bins change there), and part of the lower breakeven of
those variants is only this leakage, which the saved power counts as a gain. We kept MPQB at
L 0.35, which costs 6 pA a stored 1 at ff (1.6 nA over the array of ones, 1.3 % of the macro's
idle current of 0.127 uA there). A pull-up of Q at L 1.0 would save another 33 fJ, but the drawn
pull-up strip has 0.61 um between the contacts of Q and VPWR, so it would need the storage node
contacts moved. That was not drawn.

The kept pair moved the cell's other figures, each over 30 samples on the schematic cell
(margins note):

.. list-table::
   :header-rows: 1

   * - Figure
     - MPQB L 0.5
     - MPQB L 0.35
     - MPQB L 0.25
   * - hold_snm, worst corner (sf_1v98_100C)
     - 408.8 mV
     - 415.7 mV
     - 419.3 mV
   * - write of a 1, mean trip at fs_1v62_0C
     - 0.564 V
     - 0.537 V
     - 0.512 V
   * - write_margin, worst corner met (fs_1v62_0C)
     - 0.251 VDD
     - 0.238 VDD
     - 0.218 VDD
   * - shortest clearing pulse at ss_1v62_0C, mean
     - 0.400 ns
     -
     - 0.365 ns

The write of a 0 and the read path do not see MPQB. nullify_time and read_access of the whole
macro with all three changes are in the datasheet. The drawn cell narrows the gate of MPQB to
0.35 um, and the column stays DRC and LVS clean (``signoff run signoff/brz_column.toml``, SIGNOFF
PASS).

Attempt 2 was the driver's edge. A faster rise of NL turns the discharge gates on sooner and
shortens the fight in each cell, but a wider output pfet adds its own gate and drain to what the
driver charges. The output pfet stays pfet_01v8_hvt, since it is off in every live word. With the
line's wire at 20.89 fF:

.. list-table::
   :header-rows: 1

   * - Output pfet / pull-down (um)
     - NL rise, 10 to 90 %, ss / ff (ns)
     - NULLIFY to far end, ss / ff (ns)
     - NL fall at ss (ns)
     - Shortest clearing pulse at ss (ns)
     - Driver and gates (fJ)
     - Cells (fJ)
     - Total (fJ)
     - Breakeven (cycles)
   * - 2.0 / 1.0, before
     - 0.274 / 0.171
     - 0.205 / 0.120
     - 0.217
     - 0.415
     - 77.9
     - 344.5
     - 504.4
     - 4245
   * - 4.0 / 1.0
     - 0.150 / 0.118
     - 0.162 / 0.104
     - 0.271
     - 0.260
     - 93.9
     - 332.8
     - 508.6
     - 4281
   * - 1.0 / 1.0
     - 0.559 / 0.320
     - 0.333 / 0.184
     - 0.189
     - above 0.6
     - 69.7
     - 377.0
     - 528.6
     - 4449
   * - 3.0 / 0.5, kept
     - 0.185 / 0.120
     - 0.162 / 0.096
     - 0.323
     - 0.284
     - 80.7
     - 334.0
     - 496.6
     - 4179

The energy has a shallow minimum near today's edge. Doubling the pfet saved 11.7 fJ in the cells
and cost 16.0 fJ in the driver. Halving it cost 32.5 fJ in the cells, and no pulse of the width
bench's list, up to 0.6 ns at the source, cleared the word at ss. The kept variant widens the
pfet to 3.0 um and halves the pull-down, which takes load off clear_n and shortens the time both
output devices conduct as clear_n falls. It shortens the shortest clearing pulse at ss from 0.415
to 0.284 ns, and NL then falls 0.32 ns after NULLIFY at ss instead of 0.22 ns. The dead setup
bench (``signoff sim benches/crossings.toml dead_setup``, five locked corners) still keeps the
written 1 at every corner with DEAD 0.02 to 0.06 ns after NULLIFY at the pins, as before, and the
line's glitch there grew from 2.7 % to 5.1 % of VDD at sf_1v98_100C, the worst.

Attempt 3 was the line itself. NL was drawn 0.24 um wide, as the word lines are. At met1's least
width of 0.14 um, with a pad round its mcon, one column's NL wiring fell from 1.305 to 1.181 fF,
and a word's line across sixteen columns from 20.89 to 18.89 fF. Moving the narrowed line by 0.1
to 0.4 um up or down raised it again, to 18.96 to 20.12 fF, since it already sits midway between
the write bit line pads above and the read stacks' vias below, so nothing else was moved. The
column stays DRC and LVS clean (``signoff run signoff/brz_column.toml``, SIGNOFF PASS), and its
area is unchanged. The column's wiring fell from 232.1 to 230.4 fF, bitline_hold at ff_1v98_100C
moved from 0.99257 to 0.99254 VDD, and WWL, RWL0 and RWL1 of a word moved by under 0.3 % (23.45,
23.83 and 27.65 fF across sixteen columns).

.. list-table::
   :header-rows: 1

   * - Design
     - Line wire (fJ)
     - Driver and gates (fJ)
     - Cells (fJ)
     - Total (fJ)
     - Breakeven (cycles)
   * - before
     - 81.9
     - 77.9
     - 344.5
     - 504.4
     - 4245
   * - narrow line
     - 74.1
     - 77.9
     - 342.6
     - 494.6
     - 4163
   * - narrow line and the 3.0 / 0.5 driver
     - 74.1
     - 80.6
     - 332.6
     - 487.3
     - 4101

The two together, on the cell of attempt 1's baseline, take the breakeven from 4245 to 4101
cycles, 3.4 %, with the saved power unchanged at 11.88 nW.


All three together give the table of the previous section: 442.1 fJ and 3659 cycles at ff, 14 %
below the start. Each attempt took some energy off, and none came near 1000 cycles, since the
cells' flip alone needs about 2400. The row stays unmet and stands in ``signoff/pending`` with
its best figure.

Bench failure found by attempt 1
--------------------------------

With MPQB at L 0.25 the energy deck stopped with "the word of ones was not written", and with
MPQB at L 0.35 the array's all_ones pattern read as all dead at ff_1v98_100C (model_agreement
588 %). Both decks wrote many cells at once through one sky130_fd_sc_hd__buf_2 on a write
bitline, sixteen in the energy deck and sixteen words in the array deck, and a stronger pull-up
of QB held the buffer's low level above the cell's trip. The macro writes one word at a time
through a write driver per column, so this was the bench's fault. The energy deck now gives each
cell a pair of buffers of its own, and the array deck writes at most eight words a slot, so
all_ones takes both slots. On the old cell the energy deck's change left every printed figure as
it was (breakeven 4244.7 cycles, model_agreement 5.677 %). The array check did catch the failed
write, since it shows as a pattern that disagrees with the model, but the energy deck checks only
cell 0.

The array deck first drove its write bitlines with sky130_fd_sc_hd__buf_8 instead. That wrote
every word, but under the planted fault below it also drove the held live cells so far up against
their discharge gates that their read stacks were kicked and the array did not settle within 3 %
at ff_1v98_100C, so the bench stopped with an error and the fault's row never failed (``.ci/run``
of commit 097c59c). Eight words a slot on the buf_2 keep the fault's behaviour described below.

Planted fault
-------------

``tests/cases/rotated_nullify_lines.patch`` rotates the nullify lines of every column by one word
in brz_array.spice, so word k of each column is cleared by the line of word k+1 and word 15 by the
line of word 0. The bench still starts every word at 0, but the line of each dead even word now
holds the live odd word one address below it, whose ones are then held off, and the dead word it should hold
is released and, never written, stays at 0. The dead_ones pattern loses its live ones, and the
model, which follows the dead mask, is left above the transistors. The patch was applied with
``patch -p1`` to a copy of the project and the bench run there at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - dead_ones VPRE, array / model (nA)
     - leakage_error_pct
     - model_agreement
   * - tt_1v80_27C
     - 0.0394 / 0.0649
     - 64.5 %
     - missed
   * - ss_1v62_0C
     - 0.00148 / 0.00172
     - 15.7 %
     - met
   * - ff_1v98_100C
     - 11.6 / 16.7
     - 43.6 %
     - missed
   * - fs_1v62_0C
     - 0.00122 / 0.00137
     - 12.0 %
     - met
   * - sf_1v98_100C
     - 19.9 / 30.3
     - 52.5 %
     - missed

The row fails at three of five corners. At 0 C a cell of ones leaks only three to four times a zero
from its bitlines, so the sixteen lost ones move VPRE by less than 20 %. The held live cells are written
against their discharge gate, the case described above, but with eight of them on one write
bitline the buffer droops and Q rises only to about 0.15 V, so their stacks are not kicked and the
figures settle.

Sweeps
------

Two sweeps run outside CI and write CSV files under ``build/model_sweeps``, each row a pattern and
a supply with the array's figure beside the model's. ``make model-sweep-dead`` runs the array with
every word written 0xFFFF and the lowest k words dead, k from 0 to 16 in steps of 2, at
ff_1v98_100C (``benches/model_sweeps.toml``). ``make model-sweep-temperature`` runs the model bench
at typical process and 1.8 V from 0 to 100 C. ``make model-sweeps`` runs both. The dead-word
sweep took 1.8 core-minutes and the temperature sweep 4.5.

Dead words at ff_1v98_100C:

.. list-table::
   :header-rows: 1

   * - Dead words
     - VPRE array (nA)
     - VPRE model (nA)
     - Error
     - Total array (nA)
   * - 0
     - 93.84
     - 93.85
     - 0.01 %
     - 6491
   * - 4
     - 73.11
     - 73.27
     - 0.22 %
     - 6467
   * - 8
     - 52.38
     - 52.69
     - 0.60 %
     - 6443
   * - 12
     - 31.64
     - 32.11
     - 1.47 %
     - 6419
   * - 16
     - 10.91
     - 11.53
     - 5.68 %
     - 6395

Each dead word takes 5.18 nA off the bitline leakage, linear in the count, while the total falls by
only 1.5 % from none dead to all dead because of the senses. The model's error grows with the dead
count to 5.7 % with every word dead, where the array's dead cells leak 39.2 pA from their bitlines
against the leaf's 41.6 pA.

The sweep above is from before the leakage pass. Run again after it (``make model-sweep-dead`` on
the sources of commit 607f0dc), the VPRE figures are the same to the digits shown and the worst
error is again 5.68 %, but the total falls from 126.0 nA with no word dead to 29.4 nA with every
word dead, since the hvt senses draw 0.36 nA each in idle instead of 199 nA in the model
bench's leaves (design note on idle and power-down leakage).

Temperature at tt, 1.8 V:

.. list-table::
   :header-rows: 1

   * - Temperature
     - VPRE checkerboard, array (nA)
     - VPRE dead_ones, array / model (nA)
     - Worst error
     - Total checkerboard (nA)
   * - 0 C
     - 0.0399
     - 0.0101 / 0.0097
     - 3.72 %
     - 3.30
   * - 25 C
     - 0.232
     - 0.0587 / 0.0567
     - 3.45 %
     - 19.0
   * - 50 C
     - 1.04
     - 0.284 / 0.278
     - 1.93 %
     - 82.1
   * - 75 C
     - 3.82
     - 1.15 / 1.17
     - 2.04 %
     - 280
   * - 100 C
     - 12.0
     - 4.21 / 4.63
     - 9.84 %
     - 802

Every point meets 20 %. The worst is dead_ones at 100 C, where the array's zero and dead cells leak
about 10 % less from their bitlines than the schematic leaf. At ff, 100 C the same cells agree
within 6 %, as the stacks' subthreshold leakage is larger there against the junctions. The
breakeven at tt falls from 4.9 million cycles at 0 C to 19,000 at 100 C.

Run time
--------

CPU time (user plus system) of ``signoff sim`` for the bench, two runs side by side, was 47 to
57 s a corner (55 s at tt_1v80_27C). The array's one ngspice run takes about 46 s of it, 12 s of
which go to reading the kit's models and expanding the array, and peaks at 2.4 GB. ``minutes`` is
2, since a whole sign-off runs the bench beside the macro benches. The five corners and the
fault's rerun at five corners add about 9 core-minutes to the sign-off.

Not run
-------

The bench and its planted fault ran inside the whole sign-off of ``.ci/run`` on a clean clone of
commit c1f36fc and printed the figures above, and the fault failed model_agreement at
tt, ff and sf as it did by hand.

- The model was not run at the crossings of the crossings note.
- The write bitlines were held in one idle state. Other states were not characterised.
- The leakage of the drivers outside brz_array (write, wordline and nullify drivers) is not in the
  model or the array figure.
