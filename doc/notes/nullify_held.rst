NULLIFY held high
=================

The interface lets NULLIFY stay high, and a core that frees registers will hold it. Then every
nullify driver sits in a state that no idle or power-down window of the sign-off measured: DEAD
and NULLIFY high in a dead word, NULLIFY high with DEAD low in a live one.

Failure
-------

brz_nullify_driver is a NAND2 of DEAD and NULLIFY into clear_n and an inverter onto the nullify
line. Its pull-up M2, gate on NULLIFY, was a pfet_01v8 of W 0.65 um and L 0.15 um. With DEAD and
NULLIFY high, clear_n is low and M2 is off with VDD across it, and a standard-threshold pfet of
that length leaks about 98 nA a micrometre at ff_1v98_100C. A dead word's driver then drew
32.2 nA, about five times the 6 nA that the dead word saves there, for as long as NULLIFY stayed
high. The leakage pass had moved every device that is off in idle to the high threshold, but it
measured idle with NULLIFY low, where M2 is on.

Fix
---

M2 is a pfet_01v8_hvt of the same size. Every pfet of the driver is now a high-threshold one (M1
on DEAD, M2 on NULLIFY, M5 at the output), so no state of DEAD and NULLIFY leaves a pfet_01v8 of
L 0.15 off with VDD across it. The nfets keep the standard threshold: they leak about a thousand
times less at the same length.

Bench
-----

``benches/nullify_held.sp`` holds the sixteen drivers with their lines' load (sixteen discharge
gates and 19 fF of wire each), words 0 to 7 dead and 8 to 15 live, DEAD and NULLIFY from kit
buffers. The dead and the live drivers each have a supply of their own. Each NULLIFY level is its
own run from its own operating point, so that no inner node is still charging from an earlier
state: a transient of one driver first gave 2.75 nA with NULLIFY high and DEAD low, which was the
NAND stack's inner node charging after DEAD fell, against 0.119 nA held. The current is averaged
over 10 to 25 ns and 25 to 40 ns, and a state whose two windows differ by more than 2 % (or
1 pA) prints no figure. The row nullify_held_current is the sixteen drivers' current with NULLIFY
high less that with NULLIFY low, at most 4.8 nA at ff_1v98_100C, a tenth of the 48 nA that eight
dead words save there. A window of the whole macro after a NULLIFY pulse would not measure this:
a cell that falls from 1 kicks its read stack's inner node below VGND, and the recharge dominates
for over 100 ns at 100 C.

The planted patch ``tests/cases/nullify_driver_standard_pfet.patch`` puts M2 back to pfet_01v8,
and the sign-off's fault run expects nullify_held_current to fail with it.

Results
-------

``signoff sim signoff/brinz.toml nullify_held --corner C`` on the schematic driver, before the
fix (M2 pfet_01v8) and after it. Per driver, at ff_1v98_100C:

.. list-table::
   :header-rows: 1

   * - DEAD, NULLIFY
     - Before
     - After
   * - 0, 0
     - 0.0717 nA
     - 0.0717 nA
   * - 0, 1
     - 0.119 nA
     - 0.119 nA
   * - 1, 0
     - 0.126 nA
     - 0.126 nA
   * - 1, 1
     - 32.19 nA
     - 0.282 nA

nullify_held_current, the sixteen drivers with eight words dead:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt_1v80_27C
     - 1.076 nA
     - 0.052 nA
   * - ss_1v62_0C
     - 0.042 nA
     - 0.035 nA
   * - ff_1v98_100C
     - 256.9 nA
     - 1.622 nA
   * - fs_1v62_0C
     - 1.383 nA
     - 0.036 nA
   * - sf_1v98_100C
     - 9.10 nA
     - 0.310 nA

The bench takes 3 to 5 s of CPU time a corner (18 s for the five).

Nullify figures before and after
--------------------------------

A high-threshold M2 turns off earlier when NULLIFY rises, so it fights the NAND's pull-down for
less of the edge, and the nullify figures moved the right way or not at all. Each was run with
``signoff sim`` at the five corners, before and after, on the extracted column where the bench
includes it:

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Corner
     - Before
     - After
   * - NULLIFY to the line at half VDD, nullify_line (nullify_driver)
     - ss_1v62_0C
     - 0.1620 ns
     - 0.1618 ns
   * - the same
     - tt_1v80_27C
     - 0.1102 ns
     - 0.1102 ns
   * - shortest pulse that clears a word (nullify_width)
     - ss_1v62_0C
     - 0.260 ns
     - 0.238 ns
   * - the same
     - tt_1v80_27C
     - 0.170 ns
     - 0.146 ns
   * - the same
     - fs_1v62_0C
     - 0.213 ns
     - 0.189 ns
   * - the same
     - ff_1v98_100C
     - 0.148 ns
     - 0.147 ns
   * - nullify_mismatch, mean plus three sigma (nullify_mismatch)
     - ss_1v62_0C
     - 0.300 ns
     - 0.275 ns
   * - nullify_mismatch, mean
     - ss_1v62_0C
     - 0.255 ns
     - 0.227 ns
   * - nullify_mismatch, mean plus three sigma
     - ff_1v98_100C
     - 0.145 ns
     - 0.132 ns
   * - a live word's line during its neighbour's nullify, peak (dead_setup)
     - ss_1v62_0C
     - 1.87 mV
     - 1.93 mV

dead_setup kept every cell at every corner before and after. The figures of the whole macro
come from ``.ci/run`` on clean clones, before of commit 6c12c77 (the datasheet of that commit)
and after of commit 72a570d, which also holds the restored WR_EN stack of brz_clock (design
note on a write right after a suppressed zero write), all on the extracted column:

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Corner
     - Before
     - After
   * - nullify_time (nullify)
     - ss_1v62_0C
     - 0.479 ns
     - 0.458 ns
   * - the same
     - fs_1v62_0C
     - 0.443 ns
     - 0.429 ns
   * - nullify_short_pulse, the word reads zero after it (nullify)
     - sf_1v98_100C
     - 0.546 ns
     - 0.546 ns
   * - nullify of a word of ones (model)
     - ff_1v98_100C
     - 442.1 fJ
     - 441.6 fJ
   * - of it, the driver and the discharge gates
     - ff_1v98_100C
     - 80.6 fJ
     - 80.1 fJ
   * - breakeven (model)
     - ff_1v98_100C
     - 3659 cycles
     - 3655 cycles
