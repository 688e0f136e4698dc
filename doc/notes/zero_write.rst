Zero-write suppression
======================

A nullified word holds zero, so a zero written into it changes nothing. With ZWS high the macro
drops such a write: the write wordline, the final stage of the write decoder and WR_EN do not
switch for that cycle. The technique follows the low-leakage register file paper (Section III.C),
which found that above a quarter of the values written are zeros.

Circuit
-------

ZWS enters through a thirtieth input latch, a sky130_fd_sc_hd__dlxtp_1 on OPEN like WE. The new
leaf brz_zero_detect takes the sixteen latched WDATA bits and the latched ZWS and drives ZERO,
which is high only for a zero word with ZWS high. It is a static tree of two-input gates:

.. list-table::
   :header-rows: 1

   * - Stage
     - Gates
     - Output
   * - 1
     - eight NOR2, one per bit pair
     - high when the pair is zero
   * - 2
     - four NAND2
     - low when four bits are zero
   * - 3
     - two NOR2
     - high when eight bits are zero
   * - 4
     - NAND3 of both bytes and ZWS
     - low to suppress
   * - 5
     - inverter, 6 um hvt pfet and 3 um nfet
     - ZERO

ZERO is a further input of the gate in brz_clock that drives WR_EN, and stays off the WE path.
WR_EN was a NOR2 of the shared wordline enable and WE inverted. It is now a NOR3: the new pfet
MWRP3 (8 um, gate ZERO) sits at the VPWR end of the pull-up stack, above the WE pfet, and the new
nfet MWRN3 (1 um) holds WR_EN low beside the other two pull-downs. With ZWS low, ZERO stays low,
MWRP3 is fully on and the WE path passes the same gates as before. MWRP3 is wider than the 6 um
pair, so that the pull-up loses little strength. The pfets that are off in idle with ZWS low, or
for a zero word, are pfet_01v8_hvt, as in the rest of the periphery. Only the first stage uses
plain pfets, in series pairs.

Timing
------

The detect works while CLK is low, when the input latches are transparent, so ZERO settles
before the rising edge unless WDATA arrives late. A late flag has two effects. A zero word
followed late by a non-zero word holds ZERO high too long and delays WR_EN, so the write of the
non-zero word opens late within the high phase (the release). A non-zero word followed late by a
zero word lets WR_EN start to rise before ZERO cuts it off (the engage). The setup bench covers
both with WDATA arriving at each stepped lead, and it holds the write wordline to the same 50 ps
bound as every other input (design note on input setup):

- edge 5, with ZWS high, writes a 1 over the 0 of word 15 after a zero word,
- edge 6, with ZWS high, writes a zero word into word 15, which holds 1 and must keep it,
- edge 7 lets ZWS fall at the stepped lead, and the zero is then written over that 1.

Edge 6 is harder than the rules ask, since with ZWS high a zero goes only to a nullified word,
where a brief opening writes zero over zero.

The block bench ``benches/zero_detect.sp`` drives the detect through sixteen kit latches with the
macro's load on ZERO and on WDATA, and applies the zero word and every one-hot word with ZWS high
and low. It prints the worst delay from a latched input to ZERO in each direction. It runs in the
sign-off at every corner, in 25 to 30 s of CPU time a corner (``signoff sim``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Engage, input to ZERO rising
     - Release, input to ZERO falling
   * - tt_1v80_27C
     - 0.443 ns
     - 0.330 ns
   * - ss_1v62_0C
     - 0.707 ns
     - 0.501 ns
   * - ff_1v98_100C
     - 0.339 ns
     - 0.283 ns
   * - fs_1v62_0C
     - 0.580 ns
     - 0.443 ns
   * - sf_1v98_100C
     - 0.393 ns
     - 0.328 ns

First detect, too slow
----------------------

The first brz_zero_detect was four NOR4 gates, a NAND4 and a NOR2 with ZWS inverted, and MWRP3
was 12 um. In the setup bench at ss_1v62_0C the written word took its data, but the write
wordline of edge 5 rose 0.18 ns later than with an early arrival when WDATA arrived 0.45 ns
before CLK, against the 50 ps bound, so input_setup_wdata failed. The latch put WD_0 up 0.36 ns
after CLK, and ZERO fell 0.68 ns after that, while the wordline enable falls 0.65 ns after CLK.
The release ran through a 0.42 um nfet, a 0.65 um hvt pfet and a 1 um nfet into 30 fF, and the
block bench showed 1.0 ns at ss for the worst bit. The fix was the tree above, whose every
release transition passes a single device, sized up along the release path, with MWRP3 at 8 um to
lighten ZERO. The worst release at ss fell to 0.50 ns, and the setup bench then passed WDATA down
to an arrival of 0.297 ns before CLK at ss. A masked write right after a suppressed zero write
needed WR_EN's inner nodes restored in the low phase, and passes down to 0.352 ns there (design
note on a write right after a suppressed zero write).

Zero-write cases
----------------

The cases follow the nullify bench's own cycles, where every word but word 6 has just been
nullified, and print figures of their own (zero_write_errors, zero_write_bits and
zero_write_cases), so the locked nullify figures are taken over the same reads as before. The
inputs are launched one edge ahead, at a kit flip-flop's clock-to-output.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Write
     - Reads on both ports
     - Case
   * - zero_nonzero
     - ZWS high, word 4 with bit 15 alone
     - word 9
     - non-zero data into a nullified word is written
   * - zero_live_kept
     - ZWS high, zero into word 6, which holds ones
     - word 4
     - a zero into a live word keeps its data
   * - zero_live_cleared
     - ZWS low, zero into word 4
     - word 15
     - with ZWS low, a zero into a live word clears it
   * - zero_suppressed
     - ZWS high, zero into word 15
     - word 6
     - a zero into a nullified word, the one that the shortest NULLIFY pulse cleared
   * - zero_cleared_again
     - as zero_live_cleared
     - word 15
     -
   * - zero_written
     - ZWS low, zero into word 15
     - word 6
     -
   * - zero_cleared_last
     - as zero_live_cleared
     - word 15
     -
   * - zero_read
     - none
     - word 4
     -

Every read is checked on each bit, and every write wordline is checked in each of these cycles:
the written word's must rise above 90 % of VDD unless the write is suppressed, and every other
must stay under 10 %. A case counts as checked when its word is read on both ports before its
content changes.

Energy
------

zero_suppressed and zero_written are the same cycle with ZWS high and low. Each is preceded and
followed by the same write with ZWS low and reads word 6 (all ones) on both ports. Their window
runs from the falling edge before the cycle's rising edge to 1 ns after the next falling edge, so
it holds the cycle's own wordline closing, and the closing of the cycle before, which is the
same in both. The suppressed window also carries the rise and fall of ZWS and of the flag, so
every suppressed write is charged with entering and leaving the mode. The nullify bench prints the supply energy
of each block in both windows at every corner, and zero_write_saving holds the difference at
tt_1v80_27C. Since the core was drawn, the row slices' drivers are one block, row_drivers, and
the saving is 221.5 fJ (``.ci/run`` of 122e4b5, extracted columns and slices).

Supply energy of the two windows at tt_1v80_27C, in fJ, from the nullify bench in ``.ci/run``
on a clean clone of commit 73fed0b (extracted column):

.. list-table::
   :header-rows: 1

   * - Block
     - ZWS low, written
     - ZWS high, suppressed
     - Saved
   * - brz_clock, where WR_EN switches
     - 2533.0
     - 2320.7
     - 212.2
   * - write wordline drivers, with the write wordline
     - 258.5
     - 73.9
     - 184.6
   * - write predecoders
     - 446.9
     - 448.9
     - -2.0
   * - write drivers, with the write bitlines
     - 14.7
     - 14.7
     - 0.0
   * - brz_zero_detect
     - 0.3
     - 183.8
     - -183.4
   * - input latches
     - 814.3
     - 854.6
     - -40.3
   * - read predecoders and wordline drivers
     - 1273.1
     - 1285.0
     - -11.9
   * - array, VPRE and VPWR
     - 5926.3
     - 5911.4
     - 14.9
   * - sequencer and nullify drivers
     - 91.0
     - 90.8
     - 0.2
   * - macro
     - 11358.0
     - 11183.8
     - 174.2

The 74 fJ of the wordline drivers in the suppressed window is the closing of the write before
it. Both windows hold one.

The saving is in brz_clock, where WR_EN does not switch, and in the write wordline drivers,
397 fJ together. The write predecoders and write drivers switch as before, because the address
and data are latched either way. The suppressed window pays 224 fJ for the rise and fall of ZWS
and of ZERO, in brz_zero_detect and the ZWS latch, so the net saving is 174.2 fJ, 1.53 % of the
cycle with ZWS low. With ZWS held high the latch does not switch, and ZERO switches only when the
data changes between zero and non-zero.

Reading a word of ones on both ports makes the cycle the dearest read, so the share is the
smallest. The model turns the figures into a saving per write (``model/zero_write.py``): with a
share p of zero writes into nullified words and ZWS held high, each write saves
p (E_written - E_suppressed) on average. Since the suppressed window carries the rise and fall of ZWS
and of the flag, this is a floor. ``python3 -m model.zero_write`` on the same run gives, for the paper's
share of a quarter:

.. list-table::
   :header-rows: 1

   * - Corner
     - E_written (fJ)
     - E_suppressed (fJ)
     - Saved per write, p = 0.25 (fJ)
     - Share of E_written
   * - tt_1v80_27C
     - 11358.0
     - 11183.8
     - 43.6
     - 0.38 %
   * - ss_1v62_0C
     - 9786.8
     - 9659.4
     - 31.9
     - 0.33 %
   * - ff_1v98_100C
     - 15013.0
     - 14846.6
     - 41.6
     - 0.28 %
   * - fs_1v62_0C
     - 9184.3
     - 9074.4
     - 27.5
     - 0.30 %
   * - sf_1v98_100C
     - 14387.1
     - 14313.6
     - 18.4
     - 0.13 %

Integration
-----------

The block supply currents that these energies integrate ring from one time point to the next in
the trapezoidal rule. In the high phase before zero_nonzero at tt_1v80_27C the input latches'
current steps by a median 0.52 mA from point to point and dips to -0.30 mA, and ZERO peaks at
1.869 V in the low phase before it, 0.07 V above VDD. We ran the nullify bench at tt_1v80_27C
twice more outside CI, each on commit cd82a7b: once with the trapezoidal rule damped
(``.options xmu=0.45``, where 0.5 is the plain rule) and once with the step capped at 20 ps in
place of 200 ps over the whole run. Beside them is the same bench in ``.ci/run`` on a clean clone
of commit a17ba2c, whose nullify bench is the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - As run in sign-off
     - xmu 0.45
     - 20 ps step cap
   * - zero_write_saving (fJ)
     - 174.22
     - 175.21
     - 142.06
   * - zero_write_saving_pct
     - 1.53
     - 1.54
     - 1.26
   * - ZWS low, whole macro (fJ)
     - 11358.04
     - 11363.55
     - 11318.35
   * - ZWS high, whole macro (fJ)
     - 11183.83
     - 11188.34
     - 11176.29
   * - input latches, ZWS high (fJ)
     - 854.64
     - 865.08
     - 863.85
   * - brz_zero_detect, ZWS high (fJ)
     - 183.77
     - 187.86
     - 186.29
   * - nullify time (ns)
     - 0.4150
     - 0.4070
     - 0.3703
   * - latch current, median step between points (mA)
     - 0.52
     - 0.012
     - 0.0097
   * - ZERO peak before zero_nonzero (V)
     - 1.869
     - 1.778
     - 1.830
   * - run time (min)
     - 14.5
     - 14.1
     - 37.8

Damping takes the ringing out, and the whole-macro energies move by 0.05 %, the saving by 0.6 %
and the block figures by 2.2 % at most. The finer step also takes the ringing out, and it moves
the whole-macro energies by 0.35 % at most, but the saving, a difference of two of them, falls
from 174.2 to 142.1 fJ, 18 %. Most of that is in the input latches (the suppressed write's extra
cost there grows from 40.3 to 57.7 fJ), where the ringing was, and in the array's VPWR (13.7 fJ
apart between the two cycles with the 200 ps cap, 1.3 fJ with the 20 ps cap, for the same two
reads). So the saving that the sign-off prints carries an error of about 30 fJ from the step, and
142 fJ is the better figure. The row zero_write_saving holds either way. The sign-off keeps the
200 ps cap, because the 20 ps cap took 2.6 times the run time and the nullify bench runs at five
corners, and the open item stands in ``signoff/pending``.

We first kept the plain rule as well. With the bit cell and nullify driver of the breakeven
attempts, though, the nullify bench stopped at ff_1v98_100C on a time step too small 15 ns into
the run (``.ci/run`` of commit 097c59c), and it ran through with the damping and also without
device bypass. The bench now runs with ``xmu=0.45``, which costs nothing and takes out the
ringing. ``make nullify-plain`` runs it with the plain rule and ``make nullify-fine-step`` with the
20 ps cap, each at tt_1v80_27C unless CORNER is given. The run times are wall times with other
runs beside them. The latch steps and the ZERO peak were read from the runs' waveforms with a
short script that is not part of the project.

The other corners are worse. When the bench's capture latches were replaced by their input loads,
which touches no circuit of the macro, the saving at ff_1v98_100C went from 166.4 to -15.0 fJ and
at sf_1v98_100C from 73.5 to 157.4 fJ, with the whole-macro energies within 1 % (design note on
sign-off time). The per-corner savings in the table above are therefore within their noise
everywhere but at tt.

Measurement failures
--------------------

Three first tries at the energy figure were wrong, each for a reason of the bench rather than
the circuit:

- The window ended at the falling edge after the cycle, and the cycles before the compared pair
  had ZWS high. That left the closing of the written cycle's wordline out and charged the rise
  of ZWS to the write with ZWS low, and it read a word with one bit set. It gave 380 fJ and
  10.2 %, in favour of the mode. The cycles were rearranged so that both compared cycles have the
  same neighbours with ZWS low, and both read ones.
- The window then ended 1 ns after the falling edge, in the middle of the precharge that follows
  a read of ones, and gave -902 fJ at ff_1v98_100C: the precharge of the two cycles crossed that
  point at slightly different times. By 2 ns after the edge the precharge has settled, so the
  window now ends 3 ns after it (163 to 167 fJ at ff for 2, 3 and 4 ns).
- The count of checked cases stopped at the next write to a case's word, even one that wrote the
  same zero again, so the case with ZWS low was not counted. It now stops where the word's
  content changes.

The setup bench, with three more edges and sixteen latches, ran out of its 5-minute time-out at
ss under load. Its time-out is now 8 minutes, about 1.5 times its CPU time at tt without bypass.

Sign-off time
-------------

The cases add eight cycles to the nullify bench, about 2.6 CPU-minutes over its five corners. To
keep the sign-off within its ceiling, the powerdown bench, which runs at tt and ff only, now holds
its checkerboard from the operating point by initial conditions on both nodes of every cell,
instead of writing sixteen words, and writes word 15 once more, so it idles with the inputs and
write bitlines of the last write. Its CPU time fell from 477 to 262 s at tt and to 264 s at ff
(``signoff sim`` beside other runs). At ff its idle and power-down currents, 0.127 and 0.071 uA,
are within 3 nA of the figures before the mode, which now include the detect and the ZWS latch. The nullify
bench was tried the same way, with its ones held by initial conditions, but its operating point
went into gmin stepping at ss_1v62_0C and took most of the run, 954 s in all, so it keeps its
sixteen write cycles, as the design note on sign-off time had found before. With the pull-up of
QB at L 0.35 the powerdown bench's operating point with every cell held no longer converged at
tt_1v80_27C either, so it writes its checkerboard again (design note on sign-off time).
