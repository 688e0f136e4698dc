Design review
=============

The plan was reviewed against the specification before design work, the first landed circuit
was reviewed by running it, and the revised plan was read again. Each finding is listed below
with its failing case, its severity, the fix, and the test or run that covers it. Unless a line
says otherwise, the runs are the whole sign-off that ``.ci/run`` made on a clean clone of commit
572359a, whose figures the later runs up to commit c1f36fc reproduced to the last digit (the
datasheet holds them). brz_column is simulated there from the extraction of
its layout, and the other blocks from their schematics with estimated wire loads. A finding whose
run has not been made says so.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR1
     - Inputs held only until the falling edge change WDATA while the write wordline is still
       open (it closes up to 1.1 ns after the edge at ss), and a WE that changes at the edge can
       glitch WR_EN onto a live word.
     - blocker
     - 29 input latches close at the rising edge and reopen only after the replica far wordline
       has fallen. The interface is setup before the rising edge and a hold shorter than a kit
       flip-flop's clock-to-output.
     - patterns at every corner with inputs launched at a dfxtp_1 flip-flop's clock-to-output
       (from flip-flops until the bench's flip-flops were left out), whose last two cycles hold
       WE low with WADDR on live word 5 and read word 5 back. Outside CI, ``make falling-edge``
       with every synchronous input changing at the falling edge.
     - 0 of 1632 bits wrong at all five corners. With inputs changing at the falling edge,
       0 of 1632 bits wrong at tt_1v80_27C and at ss_1v62_0C (``signoff sim``). The setup
       bench measured an input setup of 0.204 ns at worst (ss), 0.4 ns is published, and with
       every input arriving 0.4 ns before the edge 0 of 1632 bits were wrong at ss_1v62_0C
       (``make setup-patterns``).
   * - DR2
     - A falling neighbour bitline couples about 4.5 fF into a 20 fF read bitline and takes a
       bitline that reads 0 to about 0.5 VDD. No netlist held the coupling.
     - major
     - VGND tracks between the read bitlines and at the column edges, drawn with the column.
       Every read bitline has VGND on both sides, and the extraction gives 0.13 fF between the
       two read bitlines of a column.
     - bitline_hold, reading the 0 on port 0 while port 1 reads a 1 and falls beside it.
     - 0.993 VDD at ff_1v98_100C on the extracted column, with the neighbour falling to
       -0.03 V (0.970 VDD on the schematic with its 1 fF estimate).
   * - DR3
     - Reading a 0 under fifteen 1s leaves sixteen single-off stacks, and sf leaks about twice ff
       with a weaker keeper. Only ff was checked.
     - major
     - Keeper checked at sf. The nullify bench reads one dead word under fifteen 1s on the whole
       macro at every corner.
     - Own row bitline_hold_sf. nullify_function at every corner.
     - 0.993 VDD at sf_1v98_100C on the extracted column. nullify read 0 of 640 bits wrong at
       all five corners.
   * - DR4
     - The non-overlap was set at brz_clock, but the far wordline falls later, so precharge
       fought an open stack for 0.1 to 0.25 ns.
     - minor
     - Precharge and latch reopening wait for the replica far wordline.
     - patterns prints the gap from the read wordline falling to precharge on.
     - 0.277 ns at ff_1v98_100C, 0.400 ns at ss_1v62_0C, positive at every corner.
   * - DR5
     - supply_current averaged over the whole run, walking one included, reads about 15 % low.
     - minor
     - Average over the checkerboard and inverse cycles only, from the macro's own supply.
     - ``tests/test_post.py`` holds 1 mA inside the window and 5 mA outside it and expects 1 mA.
       supply_current.
     - The test passes. 0.496 mA at tt_1v80_27C.
   * - DR6
     - A planted fault aimed at a patterns row would need about 90 minutes against signoff's
       60-minute limit for a fault.
     - major
     - No fault aims at patterns or nullify.
     - The time of the whole run, in the README.
     - On commit c1f36fc the four faults (hold_snm, model_agreement, logic_bench and LVS of
       brz_column) were planted and caught in 318 s of wall time for the three of brinz, each
       far inside the 60 minutes.
   * - DR7
     - One bench a pattern breaks the locked rows that name patterns and its 1536 bits.
     - major
     - patterns stays one bench, shortened if needed by overlapping patterns, fewer saved nodes
       and a careful step.
     - function_coverage at every corner.
     - 1632 bits at all five corners. 16.8 minutes of CPU time at tt_1v80_27C on the
       extracted column, against the 15-minute aim.
   * - DR8
     - A sampled row with no corners runs at the typical corner alone.
     - major
     - The locked hold_snm row names all five corners.
     - hold_snm, 30 samples at 1.62 V at each corner.
     - Worst 409 mV at sf_1v98_100C, best 610 mV at fs_1v62_0C.
   * - DR9
     - CLK to RD_EN cannot fit 0.5 ns at ss once it holds the non-overlap.
     - minor
     - Budget 1.0 ns for that stage, taken from the wordline and bitline stages.
     - patterns prints CLK to RD_EN and RD_EN to the wordline.
     - 0.712 ns and 0.281 ns at ss_1v62_0C, 0.585 ns and 0.235 ns at fs_1v62_0C.
   * - DR10
     - On wake-up the precharge came on before the clamp let go at ss.
     - minor
     - PRE_EN is not PD and not CLAMP_IN. Wake is budgeted at 0.7 ns to precharge on and
       1.3 ns of precharge.
     - wake prints the clamp and precharge overlap and the bitline when the first wordline
       fires. logic_bench checks the sequencer RTL at every event and at every change of
       PRE_EN or CLAMP_IN.
     - At ss_1v62_0C the clamp is off 0.16 ns before the precharge turns on (no overlap), and
       the bitline is at VDD when the wordline fires. wake_time 3.79 ns. logic_bench found
       PRE_EN and CLAMP_IN never both 1 (0 failures in 33625 checks).

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - The SPICE levels named the supply net VDD, and the simulation header defines
       ``.param vdd``. ngspice replaced the word, brz_array ran unpowered and every stored 1
       read as 0.
     - blocker
     - Supply nets VPWR and VGND at every level, xschem pins, the sequencer's cell netlist and
       the bench decks included. Done with the first circuit; the note on macro read-back has
       the cause.
     - patterns, nullify and wake at every corner that their rows name.
       ``tests/test_netnames.py`` fails when an own netlist names a net after a parameter.
     - 0 bit errors in patterns and nullify at all five corners, wake 3.79 ns at ss_1v62_0C.
       The test flags 22 netlists of the first cut and none now.
   * - R2
     - read_access printed 0 ns and counted as met from a run in which no 1 was read.
     - major
     - The patterns post exits non-zero when no read of a 1 was timed. Done with the first
       circuit. The wake post already failed on a wrong first read.
     - ``tests/test_post.py`` runs the post on a run with no 1 read.
     - The post exits non-zero and prints no access. The README's figures are all from runs
       after R1's fix.
   * - R3
     - The powerdown bench powers down an array cleared to zeros and gives its clamping edge
       before the clock stops.
     - minor
     - Write a checkerboard, raise PD, give one rising CLK edge, then stop the clock low.
     - powerdown at tt_1v80_27C.
     - 0.073 uA at tt_1v80_27C with a checkerboard stored, CLAMP at VDD once the clock has
       stopped, and the two 50 ns averaging windows within 2.3 % of each other. With the clock
       stopped before PD rises (``make powerdown-stopped``, schematic column) the clamp stays
       off and the macro draws 0.079 uA.
   * - R4
     - A whole-macro run takes about 3.8 GB, and five side by side filled the machine.
     - major
     - ``-j`` from the cores and the free memory at 4.5 GB a run.
     - The whole run's core-minutes and largest process, in the README.
     - 167.5 core-minutes and 36.8 minutes of wall time for both configurations, faults
       included, at ``-j 5``, largest process 3.9 GB. The nullify bench now nullifies each word
       alone in 37 cycles, against 41 before, and takes 12.3 minutes of CPU time at
       tt_1v80_27C. patterns takes 16.8 minutes at tt_1v80_27C against the
       15-minute aim. A 100 ps step cap (18.9 minutes) and Gear integration (22.6 minutes)
       were both slower, and each moved RD_EN to wordline by 7 to 9 %, so the harness keeps
       KLU with its 200 ps cap.
   * - R5
     - RDATA returns to zero when precharge comes back after CLK falls, and nothing states
       how long it stays valid.
     - minor
     - patterns prints RDATA's hold after CLK falls, and an own row holds it against the
       capture latch's hold time.
     - patterns at every corner prints rdata_hold_ns (from the CLK pin) and capture_hold_ns
       (from the capture latch's gate). The own row rdata_hold holds the second at 0.1 ns or
       more, because the kit gives that latch a hold of 0 ns or less at these slews.
       ``tests/test_reads.py`` checks both figures on known waves, the shortest in either order,
       and a missing gate or an RDATA that never falls.
     - The shortest hold is at ff_1v98_100C: 1.02 ns after CLK falls and 0.949 ns after the
       capture gate closes (1.94 and 1.81 ns at ss_1v62_0C).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - RV1
     - Rows, faults and the column's configuration together exceed what 2 cores give in
       120 minutes.
     - blocker
     - The whole sign-off stays within 170 core-minutes, measured.
     - The whole run's user plus system time, in the README.
     - 149.8 core-minutes and 35.3 minutes of wall time on a clean clone of commit 0c4e272,
       with every bench and all four faults, at ``-j 5`` on 8 cores, largest process 3.9 GB.
       Before it, 196.5 on c1f36fc and 221.4 on fc38346. The patterns and nullify decks set
       ``.options bypass=1``, which took 16 to 19 % off patterns and 12.5 % off nullify and
       moved no printed figure by more than 1 ps (``doc/notes/signoff_time.rst``). patterns
       now takes 12.6 minutes at tt_1v80_27C, under the 15-minute aim.
   * - RV2
     - ``-j`` from free memory alone gives 4 runs on a 2-core machine.
     - major
     - N is the smaller of the cores and the free memory over 4.5 GB. Each bench's
       ``minutes`` is about 1.5 times its one-core time.
     - ``make signoff`` (called by ``.ci/run``) and the benches' ``minutes``.
     - Done. Measured again on the extracted column at tt_1v80_27C: patterns 16.8 minutes
       (``minutes`` 25), nullify 12.3 (18), powerdown 7.6 (11), setup 3.3 (5).
   * - RV3
     - Once the column is extracted, a circuit fault planted in brz_column, brz_sense or
       brz_bitcell moves no simulated figure.
     - major
     - The circuit fault aims at a block still simulated as a schematic, and the model-moving
       fault goes into brz_array.spice.
     - The fault entries and their catches.
     - The circuit fault is a gate label in brz_bitcell that reads Q where it should read QB
       (``tests/cases/bitcell_pulldown_gate.patch``), aimed at hold_snm. Run by hand at
       tt_1v80_27C it gave 5.3 mV against the 150 mV limit. The layout fault leaves out the
       via1 of the read stacks in the drawn bit cell and LVS of brz_column reports sixteen
       stacks missing on each read bitline. In the whole run both were planted and caught.
       The model-moving fault rotates the nullify lines of every column by one word in
       brz_array.spice (``tests/cases/rotated_nullify_lines.patch``). Run by hand in a copy,
       model_agreement read 64.5, 43.6 and 52.5 % at tt, ff and sf against the 20 % limit.
   * - RV4
     - Leakage taken after a nullify measures the recharge of the stack nodes, not the leakage.
     - major
     - Every state starts from the operating point. Zeros are held by the nullify lines from
       time zero and ones are written from 0 to 1.
     - The leakage bench and the model bench.
     - The leakage bench starts that way: ratio 0.127 at ff_1v98_100C on the extracted column.
       So do the model bench's leaves and array, which never write a dead word, since a write
       against the discharge gate kicks the stacks too. It stops when two averaging windows
       differ by more than 3 %, and met model_agreement at every corner, worst 3.4 %.
   * - RV5
     - A late-falling DEAD bit on a live word is never simulated.
     - minor
     - A word marked dead, rewritten with ones and released exactly the published setup before
       NULLIFY rises for another word reads back as all ones.
     - nullify at every corner.
     - 0 of 640 bits wrong at all five corners, and the released word read as all ones on
       both ports at each.

Second review of the plan
-------------------------

These cases were found by reading the plan. Each was then run on the shortest bench that shows
it, and the fix is exercised by a bench that runs at every corner that its rows name.

.. list-table::
   :header-rows: 1
   :widths: 5 27 22 23 23

   * - Case
     - Failing case
     - Run that shows it
     - Fix
     - Test or run and result
   * - S1
     - Input setup had no figure. The bench's flip-flops launch every input just after the
       previous edge, so a slow latch and decode path would pass every row while a core that
       sends an address shortly before the edge opens the previous word.
     - The setup bench (``benches/setup.sp``: brz_clock with the sequencer, the input latches,
       a read and the write decoder, a write driver and the column) steps each input's arrival
       through nine points from 1.0 ns before the edge to 0 ns. At ss_1v62_0C, extra arrivals
       run by hand between the last passing and first failing point showed the race: at 0.159 ns
       the address latch resolved late, the old read wordline rose to 27 % of VDD and the new one
       fired 0.15 ns late.
     - Setup measured at every corner and published as 0.4 ns for addresses, WDATA and WE (the
       worst, 0.204 ns at ss, with 0.1 ns of margin for wiring and mismatch, rounded up). The
       latch's capture window sets it, not the decode. Own rows input_setup_addr,
       input_setup_wdata and input_setup_we hold each figure to 0.4 ns at every corner.
     - setup at every corner: 0.134 ns (tt), 0.204 ns (ss), 0.077 ns (ff), 0.089 ns (fs),
       0.131 ns (sf), with WE passing one point sooner at tt and sf (0.082 and 0.080 ns). ``make setup-patterns`` at ss_1v62_0C with every input arriving 0.4 ns
       before the edge read 1632 bits with 0 errors (schematic column, before the column was
       drawn).
   * - S2
     - NULLIFY and DEAD changing together can pulse the nullify line of a live word. The old
       bench set the mask before it raised NULLIFY, so it never saw the race.
     - ``benches/blocks/dead_setup.sp`` (nullify driver, its line load and one written cell) at
       ff_1v98_100C and ss_1v62_0C, with the live word's DEAD bit falling 0.5, 0.2 and 0 ns
       before NULLIFY rises and 0.2 and 0.5 ns after it. With DEAD 0.2 ns late the line reaches
       0.99 VDD (ff) and 0.88 VDD (ss) and the stored 1 is lost at both corners. With DEAD
       first by any of the three setups the line stays under 0.002 VDD and the cell keeps
       its 1. The same holds at all eleven corners of ``benches/crossings.toml``.
     - Interface rule: a live word's DEAD bit is low at least 0.5 ns before NULLIFY rises and
       stays low until NULLIFY has fallen. The nullify bench drops NULLIFY between words and
       moves DEAD exactly 0.5 ns before it rises again, and RV5's word is released with the same
       setup.
     - nullify at every corner (nullify_function). 0 of 640 bits wrong at all five corners,
       and the released word read as all ones on both ports at each.
   * - S3
     - Two dead masks sort the sixteen words into at most four groups, so two crossed nullify
       lines in one group are invisible, and nullify_function still passes.
     - ``tests/test_sequence.py`` replays the old two masks and the new sequence with every pair
       of DEAD bits crossed. The old masks leave crossed pairs unseen (8 and 9 among them); the
       new sequence changes a checked read for all 120 pairs.
     - The nullify bench fills every word with ones and then nullifies each word alone in
       address order, reading it on port 0 and the next, still live, word on port 1. Word 0
       goes first, under fifteen 1s. The bench is 37 cycles against 41 before.
     - nullify at every corner. 0 of 640 bits wrong at all five corners, and the released
       word read as all ones on both ports at each.
   * - S4
     - With the clock stopped low as PD rises, no rising edge reaches the sequencer, CLAMP_IN
       stays 0 and the bitlines are never clamped, so the keepers feed the read stacks'
       leakage through the whole power-down.
     - ``make powerdown-stopped``, a checkerboard stored and the clock stopped before PD rises:
       CLAMP stays at 0 V through the power-down. The macro draws 0.079 uA against 0.073 uA
       with the clamp engaged at tt_1v80_27C (schematic column), and 28.8 uA against 25.9 uA
       at ff_1v98_100C (extracted column), where the read stacks leak most.
     - Interface rule: after every rise of PD, at least one rising CLK edge comes before the
       clock stops. The powerdown bench uses exactly that sequence (R3).
     - powerdown at tt_1v80_27C: CLAMP at VDD once the clock has stopped. 0.073 uA.
       logic_bench stops the clock low before PD rises and finds CLAMP_IN at 0, then gives the
       one rising edge and finds it at 1, with 0 failures.

Review of the landed circuit and of the leakage pass
----------------------------------------------------

These findings came from running the landed macro (commit fc38346) and from reading the plan of
the leakage pass and of zero-write suppression. Each run named below is a ``signoff sim`` on the
extracted column unless the line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - T0
     - At ff_1v98_100C the 32 read senses drew 6.4 uA of the array's 6.5 uA in idle, so
       nullifying every word cut the array's idle current by 1.5 %. The macro drew 28.2 uA in
       idle and 25.9 uA powered down there, through off pfet_01v8 devices of 0.15 um.
     - major
     - Every pfet that is off in idle or in power-down became pfet_01v8_hvt, except the two of
       the WE path in brz_clock, the sense's five
       pfets under one HVTP area in the drawn column (design note on idle and power-down
       leakage).
     - The model bench's all_dead beside all_ones at every corner, with the row
       array_dead_ratio at ff. The powerdown bench, now with an idle window and the current of
       each block, at tt and ff, with the stretch row powerdown_current_ff.
     - array_dead_ratio 0.234 at ff (the model 0.238), against 0.985 before. At ff the macro
       draws 0.124 uA in idle and 0.069 uA powered down. read_access 2.484 ns at ss, setup
       0.204 ns, wake_time 4.383 ns and rdata_hold 1.045 ns at ff, all met.
   * - T1
     - No shortest NULLIFY pulse was published, and a short pulse can leave a word half
       flipped.
     - minor
     - The nullify width block bench measures it at five corners, 0.415 ns at worst (ss), and
       0.6 ns is published.
     - ``benches/blocks/nullify_width.sp`` at the five corners. The nullify bench clears word
       15 with one pulse of the published width less 50 ps, held by the row
       nullify_short_pulse.
     - 0.523 ns at the pin at ss and 0.534 ns at ff, with 0 of 640 bits wrong at both (design
       note on the shortest NULLIFY pulse).
   * - T2
     - The README sent a new user to the datasheet for every result.
     - minor
     - The README opens with what the macro is, its block diagram and a table of the headline
       results, each with its run.
     - The README.
     - In place.
   * - T3
     - The planted fault patches sat in tests/faults, where the project keeps its own test
       inputs in tests/cases.
     - minor
     - Moved to tests/cases, and both configurations point there.
     - ``.ci/run``.
     - All four faults applied from tests/cases and caught in ``.ci/run`` on a clean clone of
       commit 5a9c177.
   * - T4
     - The picture of the column was a 2400 by 166 strip in which no device could be seen.
     - minor
     - ``make picture`` also draws two mirrored bit cells and one sense with a legend and a
       scale bar (``doc/brz_column_cells.png``).
     - The datasheet's figure.
     - Gates, contacts, the three metals and the HVTP area of the sense can be told apart.
   * - Z1
     - A separate zero-write bench at five corners, or the powered-down current at every corner,
       would break the sign-off's ceiling.
     - blocker
     - Idle and power-down share one bench at tt and ff only, with a 1 ns step cap once the
       clock stops, and now hold their checkerboard by initial conditions. The zero-write cases
       follow the nullify bench's last cycles with figures of their own. The setup bench uses
       bypass.
     - ``.ci/run`` on a clean clone, twice beside other work and once with nothing else
       running.
     - 202.5 core-minutes on commit 73fed0b and 214.5 on 55c1ed6 beside other work. On commit
       a17ba2c, which simulates the same circuits as 55c1ed6, with nothing else running, 193.4
       core-minutes and 43.5 minutes of wall time at ``-j 5``, both configurations SIGNOFF PASS:
       within the ceiling of 200, over the aim of 170, which stays open in ``signoff/pending``.
   * - Z2
     - A zero write suppressed into a word that was never nullified leaves its data, and a
       NULLIFY pulse that is too short leaves a word half flipped.
     - major
     - The datasheet's rules: with ZWS high a zero goes only to a word nullified since its last
       write, every word is nullified after power-up before ZWS is first raised, and NULLIFY
       stays high for the published 0.6 ns (T1).
     - The nullify bench at every corner: zero_suppressed writes zero with ZWS high into word
       15, which the bench cleared from ones with its shortest NULLIFY pulse, and the next
       cycle reads word 15 on both ports.
     - Word 15 read zero on both ports, and its write wordline stayed shut, at each of the five
       corners (``.ci/run`` on a clean clone of commit 55c1ed6, zero_write_function 0). The short
       pulse was 0.52 to 0.55 ns at the pin.
   * - Z3
     - A zero detect in series with WE would eat the setup that WE has to spare.
     - major
     - ZERO enters the gate that drives WR_EN as a third input beside WE, so with ZWS low the
       WE path passes the same gates. The setup bench gains brz_zero_detect, the sixteen WDATA
       latches, a ZWS latch and three edges: with ZWS high WDATA from zero to non-zero and back,
       and ZWS falling at the stepped lead.
     - The setup bench at every corner, ``.ci/run`` on a clean clone of commit 55c1ed6.
     - input_setup_wdata 0.184 ns at tt, 0.297 at ss, 0.129 at ff, 0.191 at fs and 0.183 at
       sf. input_setup_we 0.204 ns at ss, as before the mode, and ZWS passed at every lead
       (0.113 ns at most). The first detect failed WDATA at ss and was replaced (design note on
       zero-write suppression).
   * - Z4
     - The sense sits in the drawn column, so a schematic change alone fails LVS, and the hvtp
       rules need 0.36 um between an hvt gate and a plain pfet gate.
     - major
     - Schematic and ``layout/brz_column.tcl`` changed together, with all five sense pfets hvt
       under one HVTP area.
     - ``signoff run signoff/brz_column.toml``, and the model bench at every corner.
     - SIGNOFF PASS, DRC clean, LVS of every device with ten hvt pfets. model_agreement 5.7 %
       at worst (ff), within 20 % at every corner.

Review of the fourth landing
----------------------------

These findings came from a whole ``.ci/run`` of commit a17ba2c and from runs of the nullify bench
at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - W1
     - The block supply currents of the macro benches ring point to point in the trapezoidal
       rule, and ZERO peaks 0.22 V above VDD at ss in the low phase, drawn by three time points.
       The zero-write energies integrate these currents.
     - minor
     - One nullify run at tt with a finer step cap over the compared windows, or with the
       trapezoidal damping option ``xmu``, beside the run as it is.
     - The nullify bench at tt_1v80_27C on commit cd82a7b with ``xmu=0.45`` and with a 20 ps
       step cap over the whole run, beside the nullify bench of the clean-clone run of a17ba2c
       (zero-write note).
     - The latches' ringing goes with either. The whole-macro energies moved by 0.05 % (xmu) and
       0.35 % (20 ps), but the saving moved from 174.2 to 175.2 and 142.1 fJ, 18 % with the fine
       step, more than a few percent. The 20 ps cap took 2.6 times the run time, so the sign-off
       keeps its 200 ps cap and the item stands open in ``signoff/pending``, with the saving's
       error of about 30 fJ in the datasheet. zero_write_saving holds either way. The damping
       was later taken into the nullify bench, after the plain rule stopped on a time step too
       small at ff with the cell and driver of the breakeven attempts.
   * - W2
     - The sign-off was said to be over its ceiling from runs that shared the machine with other
       work, which moves the figure by up to 15 %.
     - minor
     - Every core-minute figure in the README and ``signoff/pending`` comes from ``.ci/run`` on a
       clean clone with nothing else running, and says so.
     - ``.ci/run`` on clean clones of commits a17ba2c and 6c12c77, each with nothing else
       running.
     - 193.4 core-minutes and 43.5 minutes of wall time at ``-j 5`` for a17ba2c, and 186.7
       core-minutes and 47.0 minutes for 6c12c77, both configurations SIGNOFF PASS in each,
       within the ceiling of 200 and over the aim of 170 (design note on the sign-off time). The
       README and ``signoff/pending`` give the second run and say that nothing else was running.
       ``.ci/run`` of fe2e0f6, with the model bench, took 182.5 core-minutes the same way.
   * - W3
     - The breakeven stands unmet at 4245 cycles with no design change tried.
     - minor
     - Three attempts, each a change to the bit cell pair, the nullify driver's edge or the
       nullify line, each with its figure.
     - The model bench at ff_1v98_100C for every variant of the three attempts, the margin
       benches and the driver's block benches for the kept ones, and the drawn column's
       configuration after each layout change (leakage model note).
     - All three kept: the pull-up of QB at L 0.35 (3799 cycles alone), the driver's output pfet
       at 3.0 um with its pull-down at 0.5 um (4179 alone) and the nullify line at 0.14 um (4163
       alone). Together 442.1 fJ and 3659 cycles, still unmet, so the row stays in
       ``signoff/pending`` with its best figure. The cells' flip alone needs about 2400 cycles.

Review of the plan for the drawn core, margins, the Verilog model and the budget
--------------------------------------------------------------------------------

These findings came from reading the plan for the next steps. C1, C2 and C5 were closed with the
drawn core (commit 122e4b5), and their results come from ``.ci/run`` on a clean clone of it with
nothing else running, which ended SIGNOFF PASS for all four configurations.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - C1
     - Listing the drawn core in place of the column leaves every bench that holds the column
       alone on the SPICE column, with no wire capacitors, and stops the model bench.
     - serious
     - Leaves only are listed with their layouts (brz_column and brz_row), the macro benches
       include the core's SPICE, and the core is judged in a configuration of its own.
     - The model bench at five corners, and bitline_hold equal to the column configuration's
       figure with the core in place.
     - Done. ``signoff/brinz.toml`` lists brz_column and brz_row with their layouts. patterns and
       wake include ``spice/brz_core.spice``, and nullify and powerdown the copy with an ammeter
       in each block's supply that ``benches/supply_split.py`` writes from it. brz_core is judged
       in ``signoff/brz_core.toml``. The model bench met model_agreement at all five corners,
       worst 5.68 % at ff_1v98_100C against at most 20 %, with brz_array on the extracted column.
       bitline_hold read 0.99246 VDD in ``signoff/brinz.toml`` and 0.99254 VDD in
       ``signoff/brz_column.toml`` at ff_1v98_100C, 0.01 % apart.
   * - C2
     - The first sign-off levers could not bring the sign-off under its aim.
     - serious
     - The baseline is a clean-clone run with nothing else running, the drawn core enters the
       macro benches only through brz_row's parasitics, and each new bench lands with its cost.
     - ``.ci/run`` on a clean clone with nothing else running.
     - Baseline 193.4 core-minutes on commit a17ba2c. The margin benches then took the run over
       the ceiling. With the capture latches and the input flip-flops left out of the macro
       benches and the setup leads searched, commit 6c12c77 took 186.7 core-minutes, with
       patterns at 65.2 and nullify at 59.8 minutes over five corners. That is within the
       ceiling and over the aim of 170, which stands in ``signoff/pending``. The zero-write
       cases are not yet folded into the nullify cycles. With the core drawn (122e4b5) the run
       took 176.1 core-minutes (10,389 s user and 180 s system, 42.6 minutes at ``-j 5``), and
       the same run of ea76a48, with every figure the same, 168.4 (9,926 and 178 s). The
       core enters the macro benches only through brz_row's extraction. That extraction first
       took nullify to 990 s and powerdown to 1350 s at tt_1v80_27C in Newton iterations, and
       KLU's pivot threshold at 1e-2 in the macro benches brought both back, with the printed
       figures unmoved (design note on sign-off time). ``signoff/brz_row.toml`` costs about
       10 CPU-seconds and ``signoff/brz_core.toml`` about 3.5 core-minutes.
   * - C3
     - nullify_mismatch as a flip time would fail a working cell, and write_margin took its
       open time from another bench.
     - serious
     - The shortest clearing pulse of each sample by a bounded bisection, and the static write
       trip in both directions.
     - Both rows at five corners, 30 samples (``signoff sim`` of write_margin and
       nullify_mismatch on the schematic cell, margins note).
     - write_margin met at every corner, 0.238 of VDD at worst (fs), against at least 0.1.
       nullify_mismatch met at every corner, mean plus three sigma 0.300 ns at worst (ss),
       against at most 0.6. Its mean at ss is 0.255 ns, beside the width bench's 0.415 ns for the
       cell and driver before the breakeven attempts and 0.260 ns for the same cell and
       driver.
   * - C4
     - Icarus ignores specify blocks, so $setup and $hold in a Verilog model never fire.
     - serious
     - Procedural checks on $realtime, with unknowns on the predicted words.
     - Model bench cases 0.1 ns inside the setup and at 0.4 ns for each synchronous input
       (``signoff sim signoff/brinz.toml macro_model``, and ``.ci/run`` on a clean clone of
       commit fe2e0f6 with the planted zero setup as a fault).
     - 448 checks and no failure, with the unknowns on exactly the predicted words and ports in
       the six late cases and data in the six cases at 0.4 ns, and no unknown in the reset
       test. With the setup at zero nine checks failed, every late case among them, and the fault
       was caught in ``.ci/run`` by macro_model_failures at 9 (design note on the Verilog model).
   * - C5
     - Columns placed at their bounding box leave gaps in the word lines and the nwells.
     - minor
     - Columns at the drawn 5.2 um pitch with their edge tracks shared.
     - DRC and LVS of the core, its area printed.
     - Done. ``layout/brz_core.tcl`` places the columns at 5.2 um with their edge tracks shared,
       an array 83.46 um wide. ``signoff/brz_core.toml`` passed DRC in the kit's KLayout deck and
       in Magic's full rules and netgen LVS, and printed brz_core.area_um2 = 8948.9 um2, 34.96 um2
       a bit with the row slices (design note on the core layout).

Review of the fifth landing
---------------------------

The landed tree at f2876c7 was run at review: a whole ``.ci/run`` on a clean clone, a one-driver
transient of brz_nullify_driver at ff_1v98_100C in its four input states, held-out random mixes
with zero-write suppression, and held-out replays through the Verilog model.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - V1
     - With DEAD and NULLIFY held high, M2 of brz_nullify_driver (pfet_01v8, L 0.15, gate on
       NULLIFY) is off with VDD across it, and a dead word's driver draws 32.2 nA at ff, five
       times what the dead word saves.
     - serious
     - M2 as pfet_01v8_hvt, so every pfet of the driver is high-threshold and none of L 0.15 is
       left off with VDD across it in any state of DEAD and NULLIFY.
     - The block bench nullify_held at five corners (``signoff sim signoff/brinz.toml
       nullify_held``, schematic driver) before and after, own row nullify_held_current; the
       planted patch that puts the pfet_01v8 back, in ``.ci/run``; nullify_driver, nullify_width,
       dead_setup and nullify_mismatch at five corners before and after (design note on NULLIFY
       held high).
     - Per dead driver at ff 32.19 nA before, 0.282 nA after. nullify_held_current at ff
       256.9 nA before, 1.622 nA after against at most 4.8 nA, and at most 0.310 nA at the other
       four corners. Every nullify figure kept or improved: the shortest clearing pulse at ss
       0.260 to 0.238 ns, nullify_mismatch at ss 0.300 to 0.275 ns. In ``.ci/run`` on a clean
       clone of 72a570d the planted patch was caught by nullify_held_current at 256.9 nA,
       nullify_time went from 0.479 to 0.458 ns at ss and the nullify of a word of ones from
       442.1 to 441.6 fJ at ff.
   * - V2
     - A masked write with ZWS high right after a suppressed zero write opens its wordline late,
       which put WDATA's setup near 0.45 ns at ss against the published 0.4 ns, and no bench held
       that order.
     - serious
     - The setup bench's masked write follows a suppressed zero write at every corner. Two hvt
       pfets on CLK restore WR_EN's inner nodes wr_t and wr_s in the low phase, which the
       suppressed write had left near |Vtp|.
     - The setup bench at five corners before and after (``signoff sim signoff/brinz.toml
       setup``, extracted column); ``make setup-patterns`` at ss_1v62_0C with writes right after
       suppressed zero writes (design note on a write right after a suppressed zero write).
     - In the new order with the landed circuit, input_setup_wdata missed at 0.448 ns at ss.
       With the fix it is met at every corner, 0.352 ns at ss (0.297 ns in the landed order),
       0.135 to 0.190 ns elsewhere. ``make setup-patterns`` at ss_1v62_0C read 1824 bits with 0 errors, two of the writes right
       after suppressed zero writes, without bypass (extracted column).
   * - V3
     - The breakeven had three recorded attempts and an analysis, but the lock did not mark it
       out of reach.
     - minor
     - The lock is copied with its out_of_reach record, and the pending row keeps the best
       figure.
     - ``signoff lock`` and ``signoff run`` in ``.ci/run``.
     - ``signoff lock`` passed on the copied lock, and in ``.ci/run`` on a clean clone of
       72a570d the breakeven row printed 3655 cycles, unmet and out of reach, with SIGNOFF PASS;
       the pending row keeps the figure and the attempts.

Review of the plan for nullify held high, the sign-off budget and the drawn periphery
--------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - P1
     - The budget counted cuts from holding stored words by ``.nodeset`` or ``.ic``, which had
       already failed.
     - blocker
     - Count only cuts that a run has shown; each drawn block lands with its measured cost.
     - ``.ci/run`` on a clean clone after each drawn block.
     - Not run yet: no block was drawn in this step. The cost of the step is in the README.
   * - P2
     - The sequencer's routed layout holds buffers that its simulated netlist lacks, and its
       delay cells would break the wake budget.
     - blocker
     - The control block's script places the synthesised cells that the benches simulate.
     - LVS of brz_control; the wake bench at ss.
     - Not run yet: brz_control is not drawn.
   * - P3
     - Removing the estimated wire of the nets between drawn blocks would leave the macro benches
       without it.
     - serious
     - Those nets keep their wire as capacitors outside the netlist that LVS reads, from the
       macro's extraction and never below it.
     - The macro benches and the setup bench with the wire.
     - Not run yet: the periphery is not drawn.
   * - P4
     - A held cost taken from idle windows after a NULLIFY pulse measures the read stacks'
       recharge, not the drivers.
     - serious
     - The sixteen drivers' own supply current, eight words dead, each state held from its own
       operating point.
     - The block bench nullify_held at five corners, own row nullify_held_current.
     - Each state's two windows agreed within 2 % at every corner (no unsettled state). With
       NULLIFY high and DEAD low a driver drew 0.119 nA at ff held, where a transient after DEAD
       fell had shown 2.75 nA. Figures as in V1.
   * - P5
     - A longer published WDATA setup is barred, and the drawn zero detect lengthens ZERO.
     - serious
     - Meet 0.4 ns in the circuit after a suppressed write, with ZERO's wire from the drawn write
       row.
     - The setup bench at five corners with the order held; the same bench at ss with 30 fF on
       ZERO in place of 10 fF.
     - Met at every corner, 0.352 ns at worst (ss). With 30 fF on ZERO the same figures. ZERO's
       wire from the drawn write row is not in the bench yet: the write row is not drawn, and
       the estimate of 10 fF stands until its extraction.

Review of the landed core
-------------------------

These findings came from runs of the landed tree at fe17f45.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 22 18 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - H1
     - The model's HOLD of 0.05 ns passes inputs that the macro latches a cycle early.
     - serious
     - HOLD from pin probes without wire, rounded up to 0.1 ns.
     - latch_hold, row model_hold, eleven corners.
     - Met, 0.091 ns at worst (ss).
   * - H2
     - The datasheet's standby sentence covered ss, where it was not measured, and its access
       named no RDATA load.
     - minor
     - Standby narrowed to tt and ff, with the keepers at ss; the access names its load.
     - None, a change to the datasheet alone.
     - Changed.
