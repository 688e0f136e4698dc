Shortest NULLIFY pulse
======================

A NULLIFY pulse that ends before the discharge gates have pulled every true node below the trip
point of its cell leaves the word half flipped, and a cell whose QB has not risen far enough
recovers to 1. Nothing stopped a core from giving such a pulse, since no shortest width was
published, so we measured it and put it in the datasheet.

Block bench
-----------

``benches/blocks/nullify_width.sp`` drives one brz_nullify_driver with DEAD high, sixteen
brz_bitcell instances on its line and 21 fF of wire, the largest nullify line capacitance of the
extracted array. NULLIFY comes from a kit buf_4 and is loaded by fifteen more drivers, whose
words are live, as at the macro's pin. The cells are written to 1 through the write wordline,
DEAD rises 1.5 ns before NULLIFY, and then one pulse is given per transient, from 600 ps at the
source down to 140 ps in steps of 20 ps. A width counts when every cell held 1 just before the
pulse and every true node stays under 10 % of VDD from 1 ns to 5 ns after NULLIFY falls. The
loop stops at the first width that fails, and the bench prints the last width that cleared,
measured at the NULLIFY pin at half supply. It runs with ``signoff sim benches/crossings.toml
nullify_width`` in 20 to 42 s of CPU time a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shortest width that cleared
     - Next width, which did not
   * - tt_1v80_27C
     - 0.239 ns
     - 0.217 ns
   * - ss_1v62_0C
     - 0.415 ns
     - 0.395 ns
   * - ff_1v98_100C
     - 0.194 ns
     - 0.172 ns
   * - fs_1v62_0C
     - 0.322 ns
     - 0.302 ns
   * - sf_1v98_100C
     - 0.193 ns
     - 0.170 ns

The table above is for the cell and driver before the breakeven attempts (leakage model note).
With the pull-up of QB at L 0.35 and the driver's 3.0 um output pfet, the same bench
(``signoff sim benches/crossings.toml nullify_width``, schematic) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Shortest width that cleared
   * - tt_1v80_27C
     - 0.170 ns
   * - ss_1v62_0C
     - 0.260 ns
   * - ff_1v98_100C
     - 0.148 ns or less
   * - fs_1v62_0C
     - 0.213 ns
   * - sf_1v98_100C
     - 0.146 ns or less

At ff and sf every width of the list cleared the word, so the last one bounds the figure. The
published 0.6 ns now holds more than twice the worst width. The shortest pulse of each cell over
mismatch is the margins note's nullify_mismatch.

The settling window starts 1 ns after the fall on purpose. At 0.395 ns at ss one cell hung near
0.4 VDD for about 4 ns before it fell, and a check 5 ns after the pulse alone would have passed
it.

We publish 0.6 ns, the worst (ss) with about 45 % of margin. The nullify bench clears its last
word, word 15, with one pulse of that width less 50 ps at the source, and reads the word on both
ports at its own edge and again one cycle later. At the pin the pulse measured 0.523 ns at
ss_1v62_0C and 0.534 ns at ff_1v98_100C, and the word read zero with 0 of 640 bits wrong at both
(``signoff sim`` of the nullify bench on the extracted column). The row nullify_short_pulse holds
that pulse at 0.6 ns or less at every corner, so the bench cannot drift to a longer one.

Two older block benches drove a short
---------------------------------------

Writing the width bench turned up a fault in ``benches/blocks/nullify_driver.sp`` and
``benches/blocks/dead_setup.sp``. Their PWL sources drove nodes named ``nullify`` and ``dead``, and
the kit buffers that should have shaped those edges drove ``NULLIFY`` and ``DEAD``. ngspice does
not tell node names apart by case, so every buffer drove its output straight into an ideal
source, and both benches saw ideal ramps. The sources now drive ``nullify_source`` and
``dead_source``. Rerun at the five corners on the hvt driver (``signoff sim benches/crossings.toml
nullify_driver dead_setup``), NULLIFY to the far end of the line takes 0.120 to 0.205 ns (ss
slowest, against a budget of 0.5 ns), and the written cell keeps its 1 with DEAD falling 0.44 ns
or more before NULLIFY at the pins, and still with DEAD up to 0.02 ns after it. With DEAD 0.22 ns late or
more the line rises to 0.86 VDD or more and the 1 is lost at every corner. The published DEAD
setup of 0.5 ns stands. The crossings note's figures for these two benches are from before the
fix.
