Input setup
===========

The path
--------

The 30 input latches (sky130_fd_sc_hd__dlxtp_1) are open while CLK is low and close when OPEN
falls, which brz_clock drives from CLK about 0.15 ns after the edge. A read address then passes
its latch and brz_predecoder and reaches the final NAND3 of brz_wordline_driver, which RD_EN opens
0.4 ns (tt) to 0.6 ns (ss) after the edge. The write address takes the same path to the write
decoder, gated by WR_EN. WE passes its latch and the inverter in brz_clock that gates WR_EN, and
WDATA passes its latch and brz_write_driver onto the write bitline pair.

An input that comes too late does harm in one of two ways. If it misses the latch, the cycle runs
on the old value. If it passes the latch so late that the decoder settles after the enable, the
wordline of the previous address opens for a moment. On a read that can discharge a bitline that
should stay high, which the keeper cannot restore, and on a write it can overwrite a live word. A
late WE can open a write wordline that should stay shut or open one late, and a late WDATA writes
the old data.

How it is measured
------------------

The setup bench (``benches/setup.sp``, bench ``setup`` in ``signoff/brinz.toml``) holds
brz_clock with the synthesised brz_sequencer in normal running (PD low from the start), the
dlxtp_1 latches of RADDR0, WADDR, all sixteen WDATA bits, WE and ZWS, brz_zero_detect, one
read decoder and the write decoder,
one brz_write_driver and one brz_column. Words 0 and 15, whose wordlines are switched, carry
fifteen more bit cells on each wordline, as the other columns would. The other words carry the
gate capacitance of fifteen cells below threshold, the least those gates present, so a glitch on
them is if anything overstated. WDATA bits 1 to 15 are held at 0, so the zero detect sees bit 0
alone. The four RADDR1 latches load OPEN with their clock inverters. The loads of PRE_N, RD_EN, WR_EN, CLAMP and OPEN and their wire are those of brz_macro.
CLK comes through the harness's clkbuf_16 and clkinv_4, and every input through a buf_2 from a PWL
source with 100 ps edges.

Each run starts with a rising edge at 5 ns, a zero write into word 15 with ZWS high from the
start, so it is suppressed and word 15 keeps the 0 of its clearing. The seven test edges follow every 10 ns from 15 ns, in four groups that each
have their own lead: masked WDATA (edges 1 and 2), ZWS (edge 3), address (edges 4 and 5) and WE
(edges 6 and 7). A stepped input moves its group's lead ahead of its edge, and every other move
comes 1 ns after an edge, as from a flip-flop.

.. list-table::
   :header-rows: 1
   :widths: 8 34 58

   * - Edge
     - Stepped inputs
     - The cycle is right when
   * - 1
     - WDATA 0 to 1, with ZWS high
     - write wordline 15 fires and word 15 takes the 1
   * - 2
     - WDATA 1 to 0, with ZWS high
     - no write wordline opens and word 15 keeps its 1
   * - 3
     - ZWS 1 to 0, with WDATA 0 set early
     - write wordline 15 fires and word 15 takes the 0
   * - 4
     - WADDR 0 to 15, WDATA 0 to 1, RADDR0 0 to 15
     - word 15 takes the 1 and word 0 keeps its 1, read wordline 15 fires
   * - 5
     - WADDR 15 to 0, WDATA 1 to 0, RADDR0 15 to 0
     - word 0 takes the 0 and word 15 keeps its 1, read wordline 0 fires
   * - 6
     - WE 1 to 0, with WADDR 15 and WDATA 0 set early
     - no write wordline opens and word 15 keeps its 1
   * - 7
     - WE 0 to 1
     - write wordline 15 fires and word 15 takes the 0

All four address bits flip at once, so both the slow output of each predecoder (through the
inverted input) and the cross terms (words 3 and 12) are exercised. At every edge the selected
wordline must reach 90 % of VDD no more than 50 ps later than with the earliest arrival, and every
other wordline of that decoder must stay below 10 % of VDD from 1 ns before the edge to 7 ns after
it. The cells are sampled 7 ns after the edge, once the write wordline has closed, and must sit
within 10 % of a rail. A wrong wordline or a disturbed word counts against WDATA (edges 1 and 2),
ZWS (edge 3), the address (edges 4 and 5) or WE (edges 6 and 7). A written word that misses its
data counts against WDATA, and so a late address also fails WDATA. A measure that finds nothing
fails its point.

A late WDATA delays WR_EN by an amount that depends on the cycle before, so the masked write of
edge 1 follows the suppressed zero write at 5 ns, the order in which it rose latest. Until the
fix of WR_EN's pull-up the bench's masked edges followed a written word: at ss_1v62_0C, with the
source of WDATA 0.25 ns ahead, the write wordline of edge 1 then rose 48 ps later than at 1.0 ns,
but 65 ps later (a failure) when edge 1 was the first edge of its run, and after a suppressed
zero write it rose 50.3 ps late already at 0.35 ns. These figures are from plain ngspice runs of
the deck that ``signoff sim`` wrote at the corner (extracted column), with the stimulus cut down
to the edges named. The cause, the fix and the figures in the new order are in the design note
on a write right after a suppressed zero write.

The ``.control`` loop first runs all seven edges with every source 1.0 ns ahead, the reference of
the wordline delays. It then searches each group's lead over the list 0.4, 0.3, 0.25, 0.2, 0.15
and 0.1 ns. A group is tried at 0.1 ns first, or at 0.15 ns for masked WDATA, whose setup lies
above 0.1 ns at four corners of five. While a group has found no failure, or its only failure is at
0.1 ns, the lead just before its first failure is tried next, and otherwise the middle of the gap
between its latest pass and its first failure, rounded toward 0.1 ns. Each run holds every group
that still has an open check, at its own lead, with the groups already settled at 1.0 ns, and it
ends 7 ns after the last edge of the last open group (32, 42, 62 or 82 ns). A check still open
after eight runs of the search fails. The search assumes that an input passing at some lead also
passes at every earlier one, which holds while the latch decides: a late input either misses the
latch or passes it so late that the decoder settles after the enable. Until zero-write
suppression the list went on to 0.05 and 0 ns. Those two were dropped to save sign-off time, so an
input that passes every point is given the arrival of 0.1 ns, an upper bound.

At tt the bench makes three runs (82, 82 and 32 ns) and at ss four (82, 82, 82 and 32 ns), with one
of 22 ns for the ZWS delay below, where the fixed list made seven runs of 73 ns with every input
stepped together. Stepped together, the WE edge just before the masked WDATA edges came late by
the same lead. At ss and 0.25 ns that made the masked write wordline 43.6 ps late, against 49.5 ps
with the earlier edges at 1.0 ns, so the pass there now holds by less than 2 ps.

The arrival is taken at the pins, from the input crossing half of VDD to CLK crossing it. The clock
buffer switches 28 ps (ff) to 48 ps (ss) later than the input buffers, so the pins see that much
more than the sources. An input's setup is the latest arrival of the run of passing points that
starts at the earliest, and the bench prints it as ``setup_raddr_ns``, ``setup_waddr_ns``,
``setup_addr_ns`` (the larger of the two), ``setup_wdata_ns``, ``setup_we_ns`` and
``setup_zws_ns``. WDATA fails at the first lead where either of its groups fails. The bench also
prints ``failing_points``, the leads from each input's first failure on, summed over the five
inputs, and ``clock_buffer_lag_ns``. It prints ``zws_delay_ns``, how much later the write wordline
of edge 1 rises at 0.4 ns than at 1.0 ns, from a run of the first two edges alone. The same masked
write placed after edge 7 gave -14 ps at ss, where edge 1 gives -2 ps, so the delay is taken only
against edge 1's own reference. The deck runs with device bypass, which took 30 % off its CPU time
at tt and ss and moved no setup there by more than 0.3 ps. At fs_1v62_0C, which was not compared
before bypass went in, ``.ci/run`` gave WDATA 0.191 ns against the 0.234 ns of a ``signoff sim``
run without it: the point at a lead of 0.15 ns passed with bypass and failed without, so near the
50 ps bound bypass can move a setup by one lead.

Results
-------

With zero-write suppression, the seven edges and the sixteen WDATA latches, ``signoff sim`` of
the setup bench at each corner, without bypass and with all nine leads, gave (extracted column,
schematic periphery) the figures below, with edge 1 after a written word. The figures with edge
1 after a suppressed zero write, and the fix that they needed, are in the design note on a write
right after a suppressed zero write; WDATA is 0.352 ns at ss there.

.. list-table::
   :header-rows: 1

   * - Corner
     - RADDR0 and WADDR (ns)
     - WDATA (ns)
     - WE (ns)
     - ZWS (ns)
   * - tt_1v80_27C
     - 0.082
     - 0.183
     - 0.082
     - 0.005
   * - ss_1v62_0C
     - 0.204
     - 0.297
     - 0.204
     - -0.010
   * - ff_1v98_100C
     - 0.077
     - 0.129
     - 0.077
     - 0.006
   * - fs_1v62_0C
     - 0.089
     - 0.234
     - 0.089
     - 0.014
   * - sf_1v98_100C
     - 0.080
     - 0.183
     - 0.080
     - 0.000

WDATA is set by the masked write (edge 5 of that bench, edge 1 now), where the zero detect's flag
must fall before WR_EN rises.

The search of the leads against the fixed list of seven, both with bypass, gave the figures below
(``signoff sim`` of the setup bench, extracted column, schematic periphery). Each pair ran back to
back, one run at a time on the 8-core machine with nothing else running. The CPU time is the user
and system time of the command.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 10 10 10 10 12 12

   * - Corner
     - Leads
     - RADDR0 and WADDR (ns)
     - WDATA (ns)
     - WE (ns)
     - ZWS (ns)
     - Failing points
     - ZWS delay (ps)
     - CPU time (s)
   * - tt_1v80_27C
     - fixed
     - 0.134
     - 0.184
     - 0.134
     - 0.107
     - 1
     - -6.0
     - 222
   * - tt_1v80_27C
     - search
     - 0.134
     - 0.184
     - 0.134
     - 0.107
     - 1
     - -5.1
     - 81
   * - ss_1v62_0C
     - fixed
     - 0.204
     - 0.297
     - 0.204
     - 0.097
     - 6
     - -4.4
     - 206
   * - ss_1v62_0C
     - search
     - 0.204
     - 0.297
     - 0.204
     - 0.099
     - 6
     - -2.0
     - 108
   * - ff_1v98_100C
     - search
     - 0.129
     - 0.129
     - 0.129
     - 0.109
     - 0
     - 2.3
     - 91
   * - fs_1v62_0C
     - search
     - 0.137
     - 0.189
     - 0.137
     - 0.113
     - 1
     - 8.5
     - 107
   * - sf_1v98_100C
     - search
     - 0.131
     - 0.183
     - 0.131
     - 0.099
     - 1
     - 6.4
     - 78

At tt and ss the two agree to 2 ps. At ff, fs and sf the search agrees with the first table within
one lead. The address, WE and ZWS figures that the nine leads put below 0.1 ns read as the 0.1 ns
bound, and WDATA at fs is the 0.191 ns that bypass gives. The same command varied by up to 25 %
from run to run (the fixed list took 162 to 222 s at tt). Plain ngspice on the two ss decks, run
alternately, took 222 and 217 s for the fixed list and 112 and 103 s for the search. The fixed
list with its save list restored after each reset (see Problems met) took 175 s, so about 40 % of
the saving comes from that and the rest from the search.

The figures below are from the bench before the mode, with four edges.

``signoff sim signoff/brinz.toml setup --corner C --out /tmp/runs/setup/C`` at each corner, on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14 12 12

   * - Corner
     - RADDR0 (ns)
     - WADDR (ns)
     - WDATA (ns)
     - WE (ns)
     - First failing arrival (ns)
     - Failing points
   * - tt_1v80_27C
     - 0.134
     - 0.134
     - 0.134
     - 0.134
     - 0.082
     - 8
   * - ss_1v62_0C
     - 0.204
     - 0.204
     - 0.204
     - 0.204
     - 0.153
     - 12
   * - ff_1v98_100C
     - 0.077
     - 0.077
     - 0.077
     - 0.077
     - 0.028
     - 4
   * - fs_1v62_0C
     - 0.089
     - 0.089
     - 0.089
     - 0.089
     - 0.036
     - 4
   * - sf_1v98_100C
     - 0.131
     - 0.131
     - 0.131
     - 0.080
     - 0.080 (WE 0.031)
     - 7

The inputs pass and fail at the same points, except WE at sf, which passes one point further.
The latch, not the decoder, sets the setup. An input that passes the latch at all is decoded well
before the enable rises, since CLK to RD_EN is 0.4 to 0.6 ns. At ss, four more arrivals between
the last passing and the first failing point (plain ngspice on the bench with the ss header
of signoff) found the narrow window in which the latch passes the new value late. At 0.159 ns the
read address latch resolved late, the old read wordline rose to 0.44 V (27 % of VDD) and the new
one reached 90 % of VDD 0.15 ns late, and the WE latch made the write wordline 64 ps late. At
0.172 ns every check passed, and at 0.153 ns every latch kept the old value.

Published setup
---------------

The setup of addresses, WDATA and WE is published as one figure, 0.4 ns before the rising edge at
the CLK pin. It is the worst figure, 0.204 ns at ss, with 0.1 ns of margin, rounded up to the next
0.1 ns. The margin stands for what the schematic leaves out: the wire from the pins to the latches,
the drawn OPEN line and the latches' mismatch. A core that launches these inputs from a
dfxtp_1 on the previous edge has about 9 ns to spare. The rows input_setup_addr,
input_setup_wdata and input_setup_we hold each figure to 0.4 ns at every corner.

Patterns at the published setup
--------------------------------

``make setup-patterns`` runs the patterns bench with every synchronous input driven by a buf_2
whose source moves 0.4 ns before the edge of the clock source, made 50 ps later to cover the lag of
the clock buffer (``--launch setup`` of ``benches/stimulus.py``). At the pins each input therefore
arrives at most 0.4 ns before CLK. At ss_1v62_0C (schematic, ``build/setup-patterns``) it read 1632
bits with 0 errors, and the read access was 1.514 ns, against 1.527 ns with the inputs from flip-
flops.

The patterns are now followed by six cycles with ZWS high: a zero write into word 3, suppressed,
then a one-hot write into word 7, a second suppressed zero write into word 3, then bit 15 into
word 12, a zero into word 3 with ZWS low, and reads of each word on both ports after it
(``patterns_zero_writes`` in ``benches/sequence.py``). The variant runs without bypass (design
note on sign-off time). At ss_1v62_0C with the extracted column it read 1824 bits with 0 errors,
the read access was 2.469 ns, and the run took 14.9 CPU-minutes.

Problems met
------------

An ngspice ``reset`` drops the deck's ``save`` list, so each run of the fixed list after its
reset kept every node, some 6000 vectors, and each control command after it ran about 25 times
slower (the check of the sixteen write wordlines of one edge took 0.2 s instead of 0.008 s). That
cost 3 to 4.5 s of evaluation a run at ss. The bench gives its save list again after
each reset. The fixed list also measured ZWS at its pin without saving it, and only the lost save
list made that work.

When a write wordline never rose again before the end of the run, ngspice's ``meas ... when``
gave it a time past the end (46.3 ns in a 42 ns run) instead of failing. The bench now counts a
wordline time past the check window as a failure. A ``compose`` list with negative entries was
read as a shorter list, because ngspice joined ``0 -1`` into one expression, so the lists use 99
for an edge that selects no wordline.
