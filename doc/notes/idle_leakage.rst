Idle and power-down leakage
===========================

Nullify cuts the leakage of the read bitlines, so it only shows at the macro's pins if the rest
of the macro leaks less than the bitlines do. Before this pass it did not. At ff_1v98_100C the
32 read senses drew 6.4 uA of the array's 6.5 uA in idle, against 94 nA of read bitline leakage
with every cell at 1, and nullifying every word cut the array's idle current by 1.5 %. The rest
of the periphery was alike, and the macro drew 28 uA in idle and 26 uA powered down.

The cause was the same everywhere. A pfet_01v8 of 0.15 um length that is off leaks about 98 nA
per um of width at ff, 1.98 V and 100 C, against 0.26 nA for a pfet_01v8_hvt of the same length
and under 0.01 nA at 0.25 um. Every leaf drove its outputs with such devices.

How it is measured
------------------

The powerdown bench writes a checkerboard, stops the clock low with PD low (idle), then raises
PD, gives the one clamping edge, and stops the clock again (power-down). Each state gets 100 ns
to settle and two averaging windows of 50 ns, and the second window is printed. The bench
includes a copy of brz_macro and brz_core in which every block takes its VPWR through an
ammeter of its own (``benches/supply_split.py``, built by the Makefile), so the same transient
gives the current of each block. Since the core was drawn, the sixteen row slices, which hold
every wordline and nullify driver on one drawn supply rail, are one block (row_drivers), and the
tables below, from runs before it, keep the older split. The blocks add up to the macro's
supply current within 0.1 nA.
The array is split into VPRE, which feeds only the precharge and keeper devices and so carries
the read bitline leakage, and VPWR, which feeds the cells and the senses.

The bench runs at tt_1v80_27C and ff_1v98_100C only, since it is a whole-macro run. With the
clock stopped the solver's step grows to its cap, so the bench sets a cap of 1 ns instead of the
200 ps of the other macro benches. It then took 477 s of CPU time at tt, against 499 s for the
powerdown bench before the idle windows were added, each a ``signoff sim`` with five to seven
other runs on the 8-core machine. At 200 ps and with eight runs side by side, the new bench did
not finish within its time-out of 11 minutes. The comparison of the two caps is in the last
section.

At tt_1v80_27C the currents after the change are a few nanoamperes, which is the size of
ngspice's default gmin of 1 pS summed over the macro's nodes. The two halves of each window
differ by 6 % (idle) and 23 % (power-down) there, so the tt figures are an upper bound and not
a measurement of the devices. At ff they agree within 2 %.

Where the current went
----------------------

Idle and power-down current by block, in nA. Before: the design of commit ada542c, with the
bench of commit df4c570 at a 200 ps step cap. After: commit 7ec6674, the same bench at a 1 ns
cap. Each column is one ``signoff sim`` run of the powerdown bench (extracted column).

.. list-table::
   :header-rows: 1

   * - Block
     - Count
     - ff idle, before
     - ff idle, after
     - ff power-down, before
     - ff power-down, after
     - tt idle, before
     - tt idle, after
   * - brz_wordline_driver
     - 48
     - 11736
     - 4.26
     - 11736
     - 3.98
     - 23.6
     - 0.37
   * - read senses and cells (array VPWR)
     - 32 + 256
     - 6393
     - 28.1
     - 2041
     - 25.3
     - 23.0
     - 1.71
   * - brz_predecoder
     - 6
     - 2907
     - 4.98
     - 2907
     - 5.05
     - 9.34
     - 0.77
   * - brz_write_driver
     - 16
     - 2620
     - 7.11
     - 2620
     - 8.15
     - 7.40
     - 0.85
   * - brz_nullify_driver
     - 16
     - 2613
     - 1.11
     - 2613
     - 1.11
     - 6.82
     - 0.08
   * - brz_clock
     - 1
     - 1873
     - 1.69
     - 1111
     - 3.05
     - 5.37
     - 0.0
   * - read bitlines (array VPRE)
     - 32
     - 54.4
     - 59.9
     - 2871
     - 6.16
     - 1.27
     - 1.27
   * - input latches (dlxtp_1)
     - 29
     - 13.8
     - 15.8
     - 13.7
     - 15.3
     - 1.67
     - 1.28
   * - brz_sequencer
     - 1
     - 1.30
     - 1.35
     - 1.61
     - 1.33
     - 0.10
     - 0.12
   * - macro
     -
     - 28212
     - 124
     - 25914
     - 69.4
     - 78.6
     - 6.4

Powered down, the clamp holds the read bitlines at 0 V, so the precharge pfet, now off, had the
whole supply across it: 2.9 uA from VPRE before, 6 nA after.

What changed
------------

Every pfet that is off in idle or in power-down on a path from VPWR became pfet_01v8_hvt, at
the same width and length, except the two of the WE path named below. Each device carries its reason beside it in its schematic.

- brz_wordline_driver: the output pfet (3.5 um), off while the wordline is low.
- brz_predecoder: every pfet, since which of them is off depends on the latched address.
- brz_write_driver: the input inverter's pfet and both output pfets, one of which is always off.
- brz_nullify_driver: the output pfet and the DEAD input's pfet.
- brz_clock: the PRE_N, RD_EN, WR_EN (enable side), REPL and CLAMP pull-ups, the clamp buffer's
  input pfet, the WL_EN and PRE_N inputs of the enable gate, and the two always-off pfets of the
  replica's NAND, which were already loads only. The replica's driver follows the wordline
  driver. The WE path (we_n inverter and the WE side of WR_EN) keeps its plain pfets, because WE
  has the least setup to spare. The bench holds WE low in idle. With WE latched high, the we_n
  inverter's pfet (0.84 um) is off instead, which by the kit's leakage table adds about 80 nA at
  ff. That case was not simulated.
- brz_sense: all five pfets. The sense and output pfets are off in idle and the precharge pfet
  in power-down. The keeper and the first driver pfet went hvt with them because the hvtp rules
  need 0.36 um between an hvt gate and a plain pfet gate, and both sit closer than that. In the
  drawn column the five gates are painted as hvt devices and Magic grows one HVTP area round
  them. brz_column passes DRC and LVS with its ten hvt devices (``signoff run
  signoff/brz_column.toml``, SIGNOFF PASS).

No header was needed. The input latches and the sequencer are kit cells, whose pfets are hvt
already.

What it cost
------------

Every figure below is from ``signoff sim`` on commit 7ec6674 or later with the extracted column.
Read access at ss_1v62_0C grew from 1.869 ns to 2.484 ns against 4.0 ns. Of the 0.615 ns, 0.189
ns is in the clock (CLK to RD_EN 0.712 to 0.901 ns) and 0.052 ns from RD_EN to the wordline,
and the rest comes after the wordline, in the read stack, the sense and its driver, which the
bench does not time apart. The input setup at ss stayed at 0.204 ns, the same for every input
as before. The wake time at ss grew from 3.787 ns to
4.383 ns against 6.0 ns. We take this to be the hvt precharge pfets recharging the clamped
bitlines more slowly, which was not measured apart. The nullify time at ss grew from 0.539 to 0.613 ns against 5.0 ns. RDATA holds longer
after the capture gate closes, 1.045 ns at ff against 0.949 ns. The supply current at tt fell
from 0.496 to 0.489 mA. The lowest read bitline of bitline_hold moved from 0.993 to 0.992 VDD,
and the column's leakage_ratio stayed at 0.127.

Array idle current with every word dead against every word holding ones
-----------------------------------------------------------------------

The model bench now runs an all_dead pattern beside all_ones. At ff_1v98_100C the array draws
29.4 nA with every word dead and 126.0 nA with every word holding ones, a ratio of 0.234 (the
model gives 0.238), against 0.985 before (model bench, ``signoff sim`` on the sources of commit
df4c570). The row array_dead_ratio holds it at 0.35 or less.

Step cap
--------

The 1 ns cap was compared with the 200 ps of the other macro benches on the design of commit
7ec6674, one ``signoff sim`` of each at each corner, four runs side by side.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 200 ps
     - ff, 1 ns
     - tt, 200 ps
     - tt, 1 ns
   * - CPU time
     - 524 s
     - 478 s
     - 534 s
     - 477 s
   * - idle current
     - 0.1243 uA
     - 0.1244 uA
     - 0.0069 uA
     - 0.0064 uA
   * - power-down current
     - 0.0693 uA
     - 0.0694 uA
     - 0.0052 uA
     - 0.0053 uA
   * - two halves of the idle window apart
     - 1.6 %
     - 1.7 %
     - 11.9 %
     - 6.4 %

At ff the macro's two currents moved by 0.2 % at most and the blocks above 10 nA by 3 % at most.
The blocks under 10 nA moved by up to 14 % (the write drivers, 8.1 against 7.1 nA in idle). At tt
every figure sits at the gmin floor, where the two halves of one window at 200 ps differ by
more than the two caps do. Device bypass, which saves time in patterns and nullify, was tried
here too on the design of commit ada542c and not taken. It left the ff currents within 0.01 %,
but at tt it moved the power-down current by 3.8 % and turned the VPRE current from +1.27 to
-1.29 nA, because a device that bypass skips keeps a leakage current that is no longer right.
