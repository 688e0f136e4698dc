Crossings of the operating range
================================

The five locked corners pair slow transistors with low supply and cold, and fast transistors with
high supply and hot. The crossings combine the ends that the lock does not. Each block's shortest
bench was run at the crossings below and at the locked corner beside it.

Every figure of this note comes from the schematic leaves before the leakage pass made the
idle-off pfets hvt, and the nullify driver and DEAD setup benches drove ideal edges then (design
note on the shortest NULLIFY pulse). The crossings were not run again after that, nor after the
breakeven attempts changed the bit cell's pull-up of QB, the nullify driver's output stage and the
drawn nullify line (leakage model note).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Locked corner compared
     - What it tests
   * - ss_1v98_0C (res and cap high)
     - ss_1v62_0C
     - slow and cold at high supply
   * - ff_1v62_100C (res and cap low)
     - ff_1v98_100C
     - fast and hot at low supply
   * - ss_1v62_0C_rc_low
     - ss_1v62_0C
     - passives at the fast end against slow transistors
   * - ff_1v98_100C_rc_high
     - ff_1v98_100C
     - passives at the slow end against fast transistors
   * - fs_1v62_100C
     - fs_1v62_0C
     - write and nullify fights (slow nfet against fast pull-up pfet), hot
   * - sf_1v62_100C
     - sf_1v98_100C
     - keeper (slow pfet) against sixteen leaking stacks (fast nfets), low supply

Running the crossings
---------------------

``make crossings`` runs the seven block benches in ``benches/blocks`` together with bitline_hold,
leakage and hold_snm at the five locked corners and the six crossings, two runs side by side,
through ``signoff sim`` on ``benches/crossings.toml``. That configuration includes the locked
rows and adds the crossings, the block benches and rows for the block budgets of the Brinz
architecture (section Budgets), so signoff prints every figure and judges each row at each
corner. The row model_hold holds the macro's input hold at its pins against HOLD of the
behavioural model (design note on the Verilog model). The configuration lies outside
``signoff/`` and is never run by CI. One bench at one corner is run as, for example,
``signoff sim benches/crossings.toml sense --corner ss_1v98_0C``.

The block benches used to carry their own model library, corner, temperature and supply. These
lines are gone, so signoff supplies them as it does for the column benches. In plain ngspice
before the change, and through signoff after it, every figure of the seven benches at
tt_1v80_27C was identical to the last printed digit, as were those of the bit cell bench at
fs_1v62_0C. The sense bench at ss_1v62_0C reads 0.432 ns from read wordline to sense trip
through signoff against 0.436 ns in plain ngspice. The deck that signoff generates gives
0.436 ns in plain ngspice too and 0.432 ns with signoff's ngspice settings (its ``.spiceinit``),
so the step comes from those settings and not from the deck.

Results
-------

All figures are from one run of ``make crossings`` on the schematic with estimated wire loads.
Each cell gives the crossing first and the locked corner of its column second. Times are in ns.
A limit is the specification's row, a budget is the block's share of the architecture's budgets,
and "above 0" is an ordering that the block needs.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figure
     - Limit or budget
     - ss_1v98_0C / ss_1v62_0C
     - ff_1v62_100C / ff_1v98_100C
     - fs_1v62_100C / fs_1v62_0C
     - sf_1v62_100C / sf_1v98_100C
     - Result
   * - brz_bitcell
     - bitcell
     - write of a 1
     - none
     - 0.289 / 0.458
     - 0.300 / 0.220
     - 0.374 / 0.372
     - 0.351 / 0.248
     - written
   * - brz_bitcell
     - bitcell
     - write of a 0
     - none
     - 0.218 / 0.334
     - 0.222 / 0.167
     - 0.294 / 0.282
     - 0.254 / 0.185
     - written
   * - brz_bitcell
     - bitcell
     - nullify line to a cleared cell
     - budget 2.0
     - 0.337 / 0.525
     - 0.351 / 0.261
     - 0.410 / 0.414
     - 0.436 / 0.308
     - met
   * - brz_clock
     - clock
     - CLK to RD_EN
     - budget 1.0
     - 0.406 / 0.605
     - 0.442 / 0.335
     - 0.492 / 0.496
     - 0.513 / 0.376
     - met
   * - brz_clock
     - clock
     - PD release to PRE_N low
     - budget 0.7
     - 0.428 / 0.678
     - 0.448 / 0.334
     - 0.489 / 0.479
     - 0.561 / 0.393
     - met
   * - brz_clock
     - clock
     - REPL falling to PRE_N low
     - above 0
     - 0.221 / 0.315
     - 0.270 / 0.207
     - 0.292 / 0.268
     - 0.284 / 0.214
     - met
   * - brz_clock
     - clock
     - write wordline falling to REPL falling
     - above 0
     - 0.065 / 0.085
     - 0.071 / 0.060
     - 0.080 / 0.075
     - 0.081 / 0.067
     - met
   * - brz_clock
     - clock
     - sequence errors
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - met
   * - decoder
     - decoder
     - EN to the far end of a wordline
     - budget 0.5
     - 0.153 / 0.229
     - 0.168 / 0.127
     - 0.195 / 0.188
     - 0.195 / 0.143
     - met
   * - decoder
     - decoder
     - wordline errors
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - met
   * - input latch
     - latch_hold
     - flop clock-to-output less latch hold
     - at least 0.1
     - 0.222 / 0.338
     - 0.188 / 0.145
     - 0.292 / 0.281
     - 0.208 / 0.159
     - met
   * - input latch
     - latch_hold
     - hold errors
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - met
   * - brz_nullify_driver
     - nullify_driver
     - NULLIFY to the far end of NL
     - budget 0.5
     - 0.126 / 0.174
     - 0.132 / 0.106
     - 0.147 / 0.146
     - 0.152 / 0.118
     - met
   * - brz_nullify_driver
     - nullify_driver
     - NL to Q falling in the far cell
     - none
     - 0.073 / 0.112
     - 0.065 / 0.048
     - 0.106 / 0.103
     - 0.066 / 0.048
     - cleared
   * - brz_nullify_driver
     - nullify_driver
     - nullify errors
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - met
   * - brz_sense
     - sense
     - read wordline to sense trip
     - budget 0.8
     - 0.305 / 0.432
     - 0.250 / 0.206
     - 0.364 / 0.353
     - 0.302 / 0.242
     - met
   * - brz_sense
     - sense
     - sense trip to DOUT
     - budget 0.7
     - 0.124 / 0.180
     - 0.119 / 0.092
     - 0.152 / 0.150
     - 0.137 / 0.103
     - met
   * - brz_sense
     - sense
     - bitline restore from 0 to 0.95 VDD
     - budget 1.3
     - 0.341 / 0.471
     - 0.321 / 0.261
     - 0.352 / 0.366
     - 0.389 / 0.305
     - met
   * - brz_write_driver
     - write_driver
     - WWL to the far cell flipping
     - none
     - 0.113 / 0.196
     - 0.107 / 0.072
     - 0.162 / 0.167
     - 0.114 / 0.078
     - written
   * - brz_write_driver
     - write_driver
     - write errors
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - met
   * - brz_column
     - bitline_hold
     - lowest read bitline, share of VDD
     - at least 0.70
     - 0.971 / 0.970
     - 0.970 / 0.970
     - 0.974 / 0.972
     - 0.969 / 0.970
     - met
   * - brz_column
     - leakage
     - zeros over ones
     - at most 0.35 at ff, 1.98 V, 100 C
     - 0.999 / 0.999
     - 0.155 / 0.134
     - 0.654 / 1.000
     - 0.128 / 0.103
     - met where the row applies, see below
   * - brz_bitcell
     - hold_snm
     - hold margin at 1.62 V, mean less 3 sigma of 30 samples (mV)
     - at least 150
     - 546 / 546
     - 465 / 465
     - 585 / 610
     - 409 / 409
     - met

Every block works at every crossing and no budget is exceeded. The low-supply crossings take
the largest steps, with delays 20 to 50 % longer than at 1.98 V of the same process and
temperature, and stay well inside their budgets. ss_1v62_0C remains the slowest corner for every
delay and ff_1v98_100C the tightest for the latch hold. The closest figure to its budget is still
PD release to PRE_N low at the locked ss_1v62_0C, 0.678 ns against 0.7 ns. The lowest read
bitline moves to sf_1v62_100C, 0.969 VDD against 0.970 VDD at sf_1v98_100C.

The two passives crossings printed every figure identical to the last digit to ss_1v62_0C and
ff_1v98_100C, so they have no columns of their own. None of these blocks contains a kit resistor
or capacitor, and the kit's nfet_01v8, nfet_01v8_lvt and pfet_01v8 take nothing from the
resistor and capacitor corner. The wire loads are fixed capacitors in brz_column and in the decks.

hold_snm runs at 1.62 V at every corner, as its row says, so at ss_1v98_0C and ff_1v62_100C it
repeats the locked corner of its column.

Leakage ratio away from the fast corner
---------------------------------------

The specification states the leakage ratio at fast, 1.98 V, 100 C. Its crossings at fast and
hot, ff_1v62_100C (0.155) and ff_1v98_100C_rc_high (0.134), meet 0.35. Elsewhere the ratio is
printed as missed, because ``make crossings`` judges every row at every corner, and the target
exits with an error for that reason.

At 0 C both columns draw 55 pA from VPRE at 1.62 V and 68 pA at 1.98 V, in proportion to the
supply and independent of the data. This is ngspice's gmin of 1 pS beside each of the 34 nfet
drain junctions on the two read bitlines, not device leakage. We reran the generated leakage
decks in ngspice with signoff's settings and ``.option gmin=1e-15`` added.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ones (nA)
     - Zeros (nA)
     - Ratio
     - Ratio with the default gmin
   * - ss_1v62_0C
     - 0.00037
     - 0.00009
     - 0.24
     - 0.999
   * - tt_1v80_27C
     - 0.030
     - 0.0023
     - 0.076
     - 0.73
   * - ff_1v98_100C
     - 5.87
     - 0.72
     - 0.123
     - 0.134
   * - ff_1v62_100C
     - 4.79
     - 0.69
     - 0.144
     - 0.155
   * - fs_1v62_100C
     - 0.163
     - 0.087
     - 0.53
     - 0.654

At fs_1v62_100C the ratio stays above 0.35 with gmin lowered. The single-off stacks of a column
of ones leak about 30 times less than at ff_1v62_100C, while the current of a column of zeros
falls only about 8 times, so it is half of the ones. We did not break it down further. The column of
ones there draws 0.22 nA, under 4 % of the 5.9 nA at the fast corner where the row is stated, so
no block was changed.

The same floor matters for the leakage model. At 0 C and 27 C the transistor figure of array
leakage is mostly gmin, so model agreement at those corners compares simulator floors unless the
model bench lowers gmin. At ff_1v98_100C gmin adds about 70 pA to the zeros and moves the locked
figure from 0.123 to 0.134.

Drawn column and DEAD setup
---------------------------

Once brz_column was drawn, ``benches/crossings.toml`` takes its extraction as
``signoff/brinz.toml`` does, and the column benches were run again at all eleven corners with
``signoff sim benches/crossings.toml bitline_hold leakage dead_setup``. The DEAD setup deck of the
nullify driver (``benches/blocks/dead_setup.sp``) joined the block benches at the same time.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v98_0C / ss_1v62_0C
     - ff_1v62_100C / ff_1v98_100C
     - fs_1v62_100C / fs_1v62_0C
     - sf_1v62_100C / sf_1v98_100C
   * - lowest read bitline, share of VDD (extracted)
     - 0.993 / 0.993
     - 0.993 / 0.993
     - 0.993 / 0.993
     - 0.993 / 0.993
   * - leakage, zeros over ones (extracted)
     - 0.993 / 0.994
     - 0.147 / 0.127
     - 0.559 / 0.995
     - 0.124 / 0.100

The lowest bitline lies between 0.9925 and 0.9930 VDD at every corner, because the drawn VGND
tracks leave 0.13 fF between the two read bitlines. The leakage ratio keeps the pattern of the
schematic, with the same gmin floor at 0 C. In the DEAD setup deck the stored 1 is kept at
every corner whenever DEAD falls 0 to 0.5 ns before NULLIFY rises (the nullify line stays under
0.002 VDD), and it is lost at every corner when DEAD falls 0.2 or 0.5 ns after it. The rule
that a live word's DEAD bit falls at least 0.5 ns before NULLIFY rises holds at every crossing.

What was not run
----------------

- The whole-macro benches (patterns, nullify, wake, powerdown) were run at no crossing.
- The model, logic and flow benches do not exist yet.
- hold_snm was not run at 1.98 V.
- Fast and cold at high supply (ff_1v98_0C) and the other fs and sf combinations (fs at 1.98 V,
  sf at 0 C) were not run.
- The table of results above is from the schematic with estimated wire loads. Only the column
  benches of the last section ran on the extracted column.

The run took 27 minutes of wall time and 53 core-minutes with two runs side by side, on a machine
shared with other simulations.
