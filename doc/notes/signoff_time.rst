Sign-off time
=============

The whole sign-off aims at 170 core-minutes (user plus system time of ``make signoff``), faults
and the column's configuration included, and must never take more than 200, so that CI finishes
in 120 minutes on 2 cores.
With the model bench, the logic bench, the flow and the fourth fault in place it took 196.5 and
then 221.4 core-minutes in ``.ci/run`` on clean clones of c1f36fc and fc38346. Patterns and
nullify, at five corners each, take about three quarters of that, so that is where we looked.

Where the time goes
-------------------

Both benches run the whole macro, with 194 kit transistors in each of the sixteen drawn columns
and the periphery besides, each a subcircuit with its own model card. The time step is set by
the circuit, not by the 200 ps cap (a larger cap gave no shorter run). We did not profile the
runs, but the gain from bypass below says that device evaluation is a large share. At
tt_1v80_27C the nullify bench takes about 4600 time points, 110 to 135 in each 10 ns cycle. The operating point is found by dynamic gmin stepping, and a run stopped after
0.5 ns takes about 33 s at ss_1v62_0C, loading included.

Device bypass
-------------

``.options bypass=1`` makes ngspice skip a device whose terminal voltages have not moved since
its last evaluation. Most of the array is quiet in any cycle, so this pays. The harness
(``benches/stimulus.py``) sets it for the patterns and nullify sequences alone. Wake keeps the
plain options because it was not compared. Powerdown was compared later and keeps them too,
because bypass moved its nanoampere currents at tt (design note on idle and power-down leakage).

We compared every printed figure with a run without the option, on the extracted column, each a
``signoff sim`` with five runs side by side on the 8-core machine.

.. list-table:: patterns, without and with bypass
   :header-rows: 1

   * - Corner
     - CPU time
     - access_ns
     - idd_ma
     - clk_to_rd_en_ns
     - rd_en_to_wordline_ns
     - wordline_to_precharge_ns
     - rdata_hold_ns
     - capture_hold_ns
   * - tt_1v80_27C
     - 916 s, 758 s
     - 1.2364, 1.2355
     - 0.49575, 0.4957
     - 0.4851, 0.4851
     - 0.1941, 0.1941
     - 0.2998, 0.2997
     - 1.3131, 1.3131
     - 1.2299, 1.2298
   * - ss_1v62_0C
     - 882 s, 719 s
     - 1.8693, 1.8688
     - 0.43235, 0.43234
     - 0.7115, 0.7115
     - 0.2805, 0.2804
     - 0.3999, 0.3999
     - 1.9381, 1.9376
     - 1.8096, 1.8091
   * - ff_1v98_100C
     - 846 s, 708 s
     - 0.9387, 0.9388
     - 0.63052, 0.63056
     - 0.3802, 0.3802
     - 0.1476, 0.1475
     - 0.2771, 0.2771
     - 1.0185, 1.0184
     - 0.9494, 0.9494

Both variants read 1632 bits with no error at each of the three corners. At fs_1v62_0C and
sf_1v98_100C only the bypass run was made (731 s and 763 s), and its figures agree with those of
the datasheet's run of c1f36fc to the three digits printed there (fs: access 1.545 ns, supply
0.441 mA, capture hold 1.488 against 1.489 ns; sf: access 1.088 ns, supply 0.577 against
0.576 mA), with no bit wrong.

.. list-table:: nullify, without and with bypass
   :header-rows: 1

   * - Corner
     - CPU time
     - time_ns
     - errors, bits_checked
   * - tt_1v80_27C
     - 670 s, 587 s
     - 0.3550, 0.3550
     - 0 of 640, 0 of 640
   * - ss_1v62_0C
     - 649 s, 568 s
     - 0.5389, 0.5393
     - 0 of 640, 0 of 640
   * - ff_1v98_100C
     - bypass only, 585 s
     - 0.3044 (0.304 in the datasheet)
     - 0 of 640
   * - fs_1v62_0C
     - bypass only, 577 s
     - 0.5084 (0.508)
     - 0 of 640
   * - sf_1v98_100C
     - bypass only, 597 s
     - 0.3330 (0.333)
     - 0 of 640

So bypass takes 16 to 19 % off patterns and 12.5 % off nullify, and no printed figure moved by
more than 1 ps or 0.01 %. The operating point converged at all five corners in both benches.
``make falling-edge`` and ``make setup-patterns`` run the patterns sequence and so get the option
too; they were not rerun with it.

Stored ones by initial conditions, tried and not taken
------------------------------------------------------

The nullify bench spends 16 of its 37 cycles writing ones into every word. We tried setting every
cell's true and complement nodes with ``.ic`` instead (by their names in the column's flat
extraction), starting from PD high with the nullify lines low. The bench then has 21 cycles and
39 % fewer time points, and it read 640 bits with no error at tt_1v80_27C and ss_1v62_0C (nullify
time 0.360 and 0.5378 ns). But the CPU time fell only from 670 to 495 s at tt and from 649 to
564 s at ss, because the operating point with 512 nodes held took 69 s at tt and 299 s at ss,
against about 33 s without them (each measured from a run stopped after 0.5 ns). Two further
variants failed outright:

- With ``.nodeset`` in place of ``.ic`` the operating point at ss_1v62_0C came out with every
  true and complement node at 0.686 V, the metastable point of the cell, so the bench would have
  started from undefined data. At tt it found the ones.
- With ``.ic`` and bypass together the operating point at tt_1v80_27C went into gmin stepping and
  had not finished when signoff stopped it after 18 minutes, while at ss it converged and the
  bench took 443 s.

A saving that depends on how one corner's operating point happens to converge is not one we can
rely on in CI, so the nullify bench keeps its write cycles and takes bypass alone.

After the leakage pass
----------------------

``.ci/run`` on a clean clone of commit 5a9c177 took 193.8 core-minutes at ``-j 5`` on the 8-core
machine, against 149.8 before the pass. That is within the ceiling of 200 but over the aim of
170. Two things were added on purpose: the powerdown bench now runs at ff_1v98_100C as well as
at tt, about 8 minutes, and it measures idle before power-down, which its 1 ns step cap paid for
(design note on idle and power-down leakage). The rest is patterns and nullify. In ``signoff
sim`` runs at comparable load, patterns took 6 to 26 % more CPU time on the hvt periphery than
before. We did not find out how much of that is the circuit and how much is the machine's load,
because every run was made beside four to seven others. The aim stays open in
``signoff/pending``. Not yet tried: storing the powerdown bench's checkerboard by initial
conditions, shorter idle windows, and one sign-off at ``-j 2``.

With zero-write suppression
---------------------------

The powerdown bench then held its checkerboard by initial conditions (design note on zero-write
suppression), until the breakeven attempts made that operating point fail at tt (below). Its operating point, with PD high and 512 nodes held, converged at tt_1v80_27C and
ff_1v98_100C, and the bench took 262 and 264 s against 477 s before. The nullify bench holds its
ones the same way no longer: with the eight zero-write cycles its operating point at ss_1v62_0C
was still in gmin stepping after 7 minutes, and the whole run took 954 s against the 572 s of
its write cycles before the mode, so it writes its sixteen words as before. The setup bench runs
with bypass, which took 30 % off at tt and ss (design note on input setup).

``.ci/run`` on a clean clone of commit 73fed0b took 202.5 core-minutes, and on commit 55c1ed6,
whose setup bench steps seven leads instead of nine and whose zero_detect vectors are 2.5 ns
instead of 4 ns, 214.5. Both are over the ceiling of 200. The second run did less work and took
6 % more, so one run is not enough to tell a saving of a few core-minutes from the load of the
machine. The overrun stands in ``signoff/pending`` with what is left to try.

Measured with nothing else running
----------------------------------

``.ci/run`` on a clean clone of commit a17ba2c, with an empty HOME and nothing else running on the
8-core machine, took 43.5 minutes of wall time and 193.4 core-minutes at ``-j 5`` (11,426 s user and
179 s system in ``make signoff``). Both configurations ended SIGNOFF PASS, with all five faults
caught, and each of its figures, rounded as the datasheet prints it, stands in the datasheet, which
was written from the run of 55c1ed6. So the tree is within the ceiling of 200 and over the aim of
170. The run of 55c1ed6 simulated the same circuits, since the commits between change no circuit or
stimulus, and took 214.5 beside other work, so that load and not the circuit put it over the
ceiling.

The run folders' file times give each run's time, and with five runs on eight cores each run had
a core of its own, so these are close to CPU times. Patterns took 76.0 minutes over its five
corners (14.4 to 16.3 a run), nullify 69.0 (13.4 to 14.5), setup 18.4, powerdown 6.8, the model
bench 4.7, wake 2.6, zero_detect 1.3 and the flow 1.3. Patterns and nullify are thus three
quarters of the sign-off, as before, and a cut worth having must come from their cycles. The
nullify bench at tt, 14.5 minutes, had outgrown its 18-minute time-out's margin since the
zero-write cycles were added, so its ``minutes`` is now 22, about 1.5 times that.

Capture latches left out
------------------------

The margin benches added about 13 core-minutes (2.3 for write_margin and 10.6 for
nullify_mismatch over five corners), which the sign-off of a17ba2c could not take within its
ceiling. So the macro benches now load each RDATA pin with the D input of the kit's
sky130_fd_sc_hd__dlxtn_1 (1.8 fF, beside its 10 fF of wire) and clk_n with the gates of 32
latches (56 fF), and leave the latches out. A clocked kit cell switches its internal clock
inverters at every edge, so no device bypass skips it. A read is now right when its RDATA pin
holds the expected level, above 0.8 or below 0.2 of VDD, for the 0.5 ns before clk_n rises,
which is where the latch would close. That is longer than the latch's setup in the kit's Liberty
for the slews seen here, and a glitch anywhere in it fails the read, where a latch would have
missed all but the last of it. rdata_hold is timed from the same clk_n edge as before.

Every printed figure of the four benches was compared with the harness as it was, on the circuits
of commit cd82a7b (``signoff sim`` of patterns, nullify, wake and powerdown, four runs side by side
beside other work), against ``.ci/run`` of commit a17ba2c, which holds the same circuits:

.. list-table::
   :header-rows: 1

   * - Figure
     - With latches, tt / ss / ff / fs / sf
     - Without, tt / ss / ff / fs / sf
   * - read_access (ns)
     - 1.437 / 2.482 / 1.171 / 1.830 / 1.255
     - 1.447 / 2.488 / 1.172 / 1.802 / 1.252
   * - supply_current (mA)
     - 0.4957 / 0.4593 / 0.6001 / 0.4442 / 0.5795
     - 0.5016 / 0.4631 / 0.5990 / 0.4455 / 0.5853
   * - RD_EN to wordline (ns)
     - 0.210 / 0.334 / 0.180 / 0.282 / 0.183
     - 0.227 / 0.338 / 0.188 / 0.266 / 0.197
   * - rdata_hold from clk_n (ns)
     - 1.323 / 2.007 / 1.051 / 1.611 / 1.167
     - 1.304 / 1.977 / 1.051 / 1.589 / 1.156
   * - nullify_time (ns)
     - 0.415 / 0.617 / 0.360 / 0.565 / 0.379
     - 0.415 / 0.617 / 0.360 / 0.570 / 0.380
   * - nullify_short_pulse (ns)
     - 0.540 / 0.523 / 0.534 / 0.536 / 0.547
     - 0.540 / 0.524 / 0.534 / 0.535 / 0.547
   * - zero_write_saving (fJ)
     - 174.2 / 127.4 / 166.4 / 110.0 / 73.5
     - 157.0 / 123.1 / -15.0 / 91.3 / 157.4
   * - wake_time at ss (ns)
     - 4.344
     - 4.376
   * - idle and power-down current at tt, ff (nA)
     - 9.48, 126.7 and 6.26, 71.5
     - 10.19, 123.6 and 6.07, 72.1

Read-back, nullify and zero-write cases were right at every corner in both, with the same counts
of bits. Access, supply current, the holds and the nullify figures moved by 1.5 % at most, the
short stage delays by up to 8 %, which is the size of the move that any change of the time points
gives them (tool notes), and the nanoampere currents by up to 7.5 %. The zero-write saving moved
by 10 to 180 fJ, and at ff_1v98_100C it turned negative. Most of that is in the input latches'
supply and the array's VPWR in the suppressed window, which the trapezoidal rule makes ring (the
zero-write note's section on integration). At tt the saving carries about 30 fJ of uncertainty,
and at ff the noise is as large as the saving. Only its tt figure is a row.

By the run folders, patterns took 65.5 minutes over its five corners against 76.0, nullify 55.9
against 69.0, wake 2.0 against 2.6 and powerdown 4.7 against 6.8, about 26 minutes less, though
these runs shared the machine and the earlier ones did not.

Three failures of the first sign-off with the margins
-----------------------------------------------------

``.ci/run`` on a clean clone of commit 097c59c, the first with the breakeven attempts, the margin
benches and the capture latches left out, ended SIGNOFF FAIL on three items, none of them a row
missed by the circuit:

- The nullify bench stopped at ff_1v98_100C on a time step too small 15 ns into the run, at the
  first falling edge of the clock with every nullify line high. The same deck ran through with
  ``xmu=0.45`` and without device bypass. It now runs with the damping, which costs nothing (the
  zero-write note's section on integration).
- The powerdown bench at tt_1v80_27C was still in dynamic gmin stepping of its operating point,
  with its checkerboard held by initial conditions, when its 12-minute time-out ended. The
  nullify bench had met the same with its ones held that way before. The bench writes its
  checkerboard again, as it did before the zero-write cases, which costs about 1.5 minutes a
  corner.
- The planted fault of rotated nullify lines was not caught, because the model bench stopped
  with an error at ff_1v98_100C instead of printing a failing figure. The array deck's
  sky130_fd_sc_hd__buf_8 on the write bitlines had driven the held live cells so hard that they
  did not settle (leakage model note). The deck now writes at most eight words a slot through
  the buf_2, and the fault is caught at tt, ff and sf as before.

That run took 168.7 core-minutes (9,944 s user and 176 s system in ``make signoff``), but the
nullify run at ff stopped after 15 ns and the powerdown run at tt ran 12 minutes to its time-out,
so the figure does not stand for the whole sign-off.

Input flip-flops left out
-------------------------

The macro benches launched their 30 synchronous inputs from sky130_fd_sc_hd__dfxtp_1 flip-flops
on CLK. Each flip-flop switches its clock inverters and its master and slave at every edge, which
device bypass cannot skip, and in the powerdown bench they held the time step down while the clock
was stopped. The pins are now driven by a buf_1 from a source that switches where the flip-flop's
Q would have crossed half of VDD, and CLK carries the flip-flops' clock pins as 54 fF.

The block bench ``benches/blocks/input_launch.sp`` (``signoff sim benches/crossings.toml
input_launch``) puts the harness's clock buffer and inverter, 30 flip-flops and the input
latch's D pin together and gives the delay from the clock source to the flip-flop's Q at the pin,
less the buf_1's own delay from its source, in ps:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising pin
     - Falling pin
   * - tt_1v80_27C
     - 266.8
     - 232.6
   * - ss_1v62_0C
     - 434.9
     - 377.3
   * - ff_1v98_100C
     - 196.7
     - 183.8
   * - fs_1v62_0C
     - 321.0
     - 303.4
   * - sf_1v98_100C
     - 218.9
     - 196.3

A deck holds one stimulus for every corner and knows the corner only by its supply, so each
supply takes the earlier of its two corners: fs at 1.62 V and ff at 1.98 V. At ss the inputs thus
change 74 to 114 ps earlier than from a flip-flop and at sf 12 to 22 ps earlier, which only makes
the input latches' hold harder.

Side by side at tt_1v80_27C, each a ``signoff sim`` beside two to four other runs on the 8-core
machine:

.. list-table::
   :header-rows: 1

   * - Figure
     - With flip-flops
     - With launched sources
   * - patterns run time
     - 750 s
     - 681 s
   * - read_access, supply current
     - 1.4454 ns, 0.50068 mA
     - 1.4251 ns, 0.4944 mA
   * - CLK to RD_EN, RD_EN to wordline, wordline to precharge
     - 0.577, 0.227, 0.294 ns
     - 0.583, 0.208, 0.296 ns
   * - RDATA hold after CLK, after clk_n
     - 1.407, 1.303 ns
     - 1.415, 1.309 ns
   * - powerdown run time
     - 808 s
     - 385 s
   * - idle and power-down current
     - 6.81, 5.45 nA
     - 7.73, 4.48 nA

Both patterns runs read 1632 bits with no error. The nullify bench with launched sources read its
640 bits and 256 zero-write bits with no error in 629 s, with a nullify time of 0.319 ns and a
shortest pulse of 0.540 ns (0.319 and 0.539 ns in the sign-off of 711ae81), and a zero-write
saving of 158.1 fJ against 112.9 fJ there. The saving carries the step error of the zero-write
note's section on integration, which this move exceeds, so it stays a figure with an error of
about 50 fJ at tt. The powerdown bench at ff_1v98_100C took 491 s and gave 0.1266 uA in idle and
0.0715 uA powered down, against 0.127 and 0.071 uA before. At tt the nanoampere figures moved by up
to 18 %, as they did for every change of the harness, and the two halves of the power-down window
differed by 47 % (2.39 against 4.48 nA), so at tt they say little beyond their order.

The powerdown bench was also tried with the trapezoidal damping of the nullify bench
(``xmu=0.45``) at tt. It was slower: the run had used 10.8 CPU-minutes, against 6.4 for the whole
run without it, when it was stopped, so powerdown keeps the plain rule.

These runs used launch delays 1 to 2 ps shorter than those of the table, which the bench gave
afterwards. ``.ci/run`` on a clean clone of commit 6c12c77, which has the table's delays and the
setup bench's search, gave at every corner, against the run of 711ae81 before the flip-flops were
left out (read access, supply current, the three read stages, RDATA hold after CLK and after
clk_n, nullify time, shortest pulse, zero-write saving):

.. list-table::
   :header-rows: 1

   * - Corner
     - 711ae81
     - 6c12c77
   * - tt_1v80_27C
     - 1.445, 0.501, 0.577, 0.227, 0.294, 1.407, 1.303, 0.319, 0.539, 112.9
     - 1.450, 0.495, 0.585, 0.214, 0.296, 1.415, 1.309, 0.319, 0.540, 121.2
   * - ss_1v62_0C
     - 2.485, 0.462, 0.892, 0.338, 0.387, 2.143, 1.971, 0.479, 0.520
     - 2.489, 0.460, 0.900, 0.341, 0.396, 2.158, 1.979, 0.479, 0.518, 118.9
   * - ff_1v98_100C
     - 1.169, 0.599, 0.495, 0.188, 0.270, 1.134, 1.051, 0.283, 0.533
     - 1.165, 0.597, 0.496, 0.192, 0.273, 1.111, 1.027, 0.283, 0.533, 154.8
   * - fs_1v62_0C
     - 1.797, 0.445, 0.701, 0.266, 0.343, 1.701, 1.587, 0.418, 0.531
     - 1.786, 0.446, 0.693, 0.265, 0.341, 1.688, 1.574, 0.443, 0.535, 112.7
   * - sf_1v98_100C
     - 1.252, 0.584, 0.515, 0.197, 0.280, 1.249, 1.155, 0.300, 0.546
     - 1.248, 0.586, 0.510, 0.182, 0.279, 1.255, 1.159, 0.300, 0.546, 32.5

Times are in ns, the supply current in mA and the saving in fJ. The zero-write savings of 711ae81
away from tt were not kept. Every read, nullify and zero-write case was right at every corner in
both runs. Access, supply, the holds, the nullify time and the shortest pulse moved by 2.3 % at
most, except the nullify time at fs, which rose by 6 % to 0.443 ns, still far under its 5 ns
limit. The short read stages moved by up to 8 %, as before. The wake time at ss went from 4.372
to 4.398 ns, and the powerdown bench gave 0.0067 and 0.0046 uA at tt and 0.1266 and 0.0715 uA at
ff for idle and power-down. The zero-write saving at tt was 121.2 fJ here against 158.1 fJ in the
``signoff sim`` run above, whose inputs moved by 1 to 2 ps, so its step error is nearer 50 fJ
than 30. The setup figures are those of the setup bench's search (design note on input setup).

``make signoff`` in that run took 186.7 core-minutes (10,998 s user and 207 s system) and 47.0
minutes of wall time at ``-j 5``, against 265.9 for 711ae81, and ended SIGNOFF PASS for both
configurations. By the run folders patterns took 65.2 minutes over its five corners against 81.2,
nullify 59.8 against 85.2, setup 7.1 against 25.1, powerdown 17.1 against 30.1 and wake 1.9
against 2.6. The run of 711ae81 was on a slower machine, so these differences are not all the
harness's. The sign-off is within its ceiling of 200 and over the aim of 170.

``.ci/run`` on a clean clone of commit fe2e0f6, which adds the macro model's Icarus bench and its
planted fault, took 182.5 core-minutes (10,763 s user and 190 s system) and 46.0 minutes of wall
time, with nothing else running. The bench itself takes about a second, so the 4 core-minutes
less than 6c12c77 are the run-to-run spread of the machine. Folding the zero-write cases into
the nullify cycles, about 10 core-minutes over five corners, is the cut not yet made.

The operating point at ss with bypass
-------------------------------------

``make setup-patterns`` at ss_1v62_0C failed its post script with CLK rising 59 times for 58
edges: the run began with CLK at 0.796 V, just under half of VDD, which then crossed it. The
operating point had ended in true gmin stepping after dynamic gmin stepping failed, with every
kit buffer's output near mid-rail although every source is at 0. Plain ngspice runs of the
decks that ``signoff sim`` wrote, cut to 1 ns, gave the same state for the sign-off's patterns
and nullify harnesses at ss_1v62_0C, both with bypass=1, and a clean one (CLK at a few nV)
without bypass, and with bypass at tt_1v80_27C, ff_1v98_100C and fs_1v62_0C. The transient
leaves that state within the first cycle, which holds PD high and clears every word, so no read,
energy window or figure of the sign-off falls in it, and the flop-launched patterns harness
never crossed half of VDD on CLK at the start. The variant ``make setup-patterns`` now runs
without bypass (``--no-bypass`` of ``benches/stimulus.py``). For the sign-off the clean start is
left to the trial of ``uic`` with PD high for a few cycles, and it stands in ``signoff/pending``.

NULLIFY held high and the write after a suppressed zero write
-------------------------------------------------------------

The nullify_held bench and its planted patch, and the restored WR_EN stack of brz_clock, were
measured with ``.ci/run`` on clean clones, each with nothing else running on the 8-core machine
at ``-j 5``, on the same day and machine:

.. list-table::
   :header-rows: 1

   * - Commit
     - make signoff, wall
     - user + system
     - core-minutes
   * - f2876c7, the landed tree, lock copied
     - 46.9 min
     - 11,138 + 194 s
     - 188.9
   * - 72a570d, this design
     - 49.5 min
     - 12,045 + 219 s
     - 204.4
   * - 1375e12, the same circuits, benches and configurations, new documents
     - 45.1 min
     - 10,716 + 194 s
     - 181.8

Both runs scheduled the benches in the same order and side by side in the same way. By the run
folders the nullify bench took 13.6 % longer in the run of 72a570d at every corner (3928 s
against 3458 s over its five corners), nullify_mismatch 15 % and setup 20 %, while the patterns
bench, which ran first, took the same time (4077 s against 4093 s). The new bench, nullify_held,
took 18 s over its five corners and its planted patch 4 s. To tell the design from the machine,
the nullify bench at tt_1v80_27C of both commits then ran side by side, two ngspice runs alone
on the machine (``signoff sim``): 741 s of CPU time for f2876c7 and 765 s for 72a570d, 3.3 %
more, about 2 core-minutes over the five corners. The rest of the difference between the two
whole runs is the machine's speed during the run: the run of 1375e12, the same design an hour and
a half later, took 181.8 core-minutes with every figure the same to the last digit, and its
nullify bench 3505 s over the five corners. The sign-off is within the ceiling of 200 on that run
and over it on the first, so one clean run on a busy host can cross it; the aim of 170 stays open.

The drawn row slices and KLU's pivot threshold
----------------------------------------------

With brz_row simulated from its extraction, the first runs of the macro benches at tt_1v80_27C
(``signoff sim``, five runs side by side) took 695 s for patterns, 990 s for nullify and
1350 s for powerdown, against 760, 714 and 482 s in the clean-clone run of 1375e12. Run again
with the slice as its schematic and everything else the same, nullify took 643 s and powerdown
317 s, so the extraction itself cost the time. The number of time points hardly moved (5858
against 5735 for nullify), but the Newton iterations did. Plain ngspice runs of the powerdown
deck to 330 ns, with ``rusage all``:

.. list-table::
   :header-rows: 1

   * - Row slice in the deck
     - Newton iterations
     - time points
     - CPU time
   * - schematic
     - 10,911
     - 2,205
     - 223 s
   * - extraction as signoff gives it
     - 28,354
     - 2,576
     - 733 s
   * - extraction with every coupling capacitor split into two to VGND
     - 9,588
     - 2,134
     - 196 s
   * - extraction with no capacitor
     - 17,892
     - 2,444
     - 382 s
   * - extraction, only the couplings between inputs kept, the rest to VGND
     - not finished after 868 s
     -
     -
   * - extraction, ``pivrel=1e-2``
     - 9,645
     - 2,155
     - 287 s

The iterations come and go with small changes of the coupling network, and the clock-stopped
stretch of the idle window is where they pile up (146 time points in 20 ns there against 20
with the schematic). A larger relative pivot threshold makes KLU choose pivots that keep its
factors accurate, and with it Newton converges as it did before. ``method=gear`` and
``xmu=0.45`` made the same run slower, and ``bypass=1`` helped in the 330 ns run but not over
the whole deck (912 s). The whole powerdown deck with ``pivrel=1e-2`` took 304 s, with the
powered-down current 0.00508 uA against 0.00505 uA without it. Its idle current moved from
0.00759 to 0.00834 uA, since the run without it ended its first idle window in trapezoidal
ringing (idle_settle_pct 3328 %) and the one with it did not (2.9 %). The macro benches' harness
now sets ``pivrel=1e-2`` (``benches/stimulus.py``).

``.ci/run`` on a clean clone of commit 122e4b5, with the core drawn, ``pivrel=1e-2`` in the
macro benches and nothing else running on the 8-core machine, ended SIGNOFF PASS for all four
configurations at ``-j 5``. ``make signoff`` took 42.6 minutes of wall time and 176.1
core-minutes (10,389 s user and 180 s system), against 181.8 for 1375e12 before the core was
drawn. The same run of ea76a48, which changed only documents, the model's published access and
the layout scripts' shared helper, took 40.4 minutes and 168.4 core-minutes (9,926 s user and
178 s system) with every figure the same to the last digit. By the run folders of 122e4b5,
patterns took 12.4 to 13.2 minutes a corner, nullify 11.7 to 12.2
and powerdown 5.4 and 5.5 minutes at tt and ff, against 7.8 to 8.0 before. The new benches,
core_wordline and row_wordline, take about 42 s and under a second a corner.
