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

Each run has seven rising edges. The stepped inputs move the same time ahead of their edge, and
every other move comes 1 ns after an edge, as from a flip-flop. ZWS rises 1 ns after edge 4.

.. list-table::
   :header-rows: 1
   :widths: 8 34 58

   * - Edge
     - Stepped inputs
     - The cycle is right when
   * - 1
     - WADDR 0 to 15, WDATA 0 to 1, RADDR0 0 to 15
     - word 15 takes the 1 and word 0 keeps its 1, read wordline 15 fires
   * - 2
     - WADDR 15 to 0, WDATA 1 to 0, RADDR0 15 to 0
     - word 0 takes the 0 and word 15 keeps its 1, read wordline 0 fires
   * - 3
     - WE 1 to 0, with WADDR 15 and WDATA 0 set early
     - no write wordline opens and word 15 keeps its 1
   * - 4
     - WE 0 to 1
     - write wordline 15 fires and word 15 takes the 0
   * - 5
     - WDATA 0 to 1, with ZWS high
     - write wordline 15 fires and word 15 takes the 1
   * - 6
     - WDATA 1 to 0, with ZWS high
     - no write wordline opens and word 15 keeps its 1
   * - 7
     - ZWS 1 to 0, with WDATA 0 set early
     - write wordline 15 fires and word 15 takes the 0

All four address bits flip at once, so both the slow output of each predecoder (through the
inverted input) and the cross terms (words 3 and 12) are exercised. At every edge the selected
wordline must reach 90 % of VDD no more than 50 ps later than with the earliest arrival, and every
other wordline of that decoder must stay below 10 % of VDD from 1 ns before the edge to 7 ns after
it. The cells are sampled 7 ns after the edge, once the write wordline has closed, and must sit
within 10 % of a rail. A wrong wordline or a disturbed word counts against the address (edges 1
and 2), WE (edges 3 and 4), WDATA (edges 5 and 6) or ZWS (edge 7). A written word that misses its data counts against WDATA, and so a
late address also fails WDATA. A measure that finds nothing fails its point.

A ``.control`` loop steps the source ahead of the edge through a fixed list of seven values: 1.0 ns
(the reference of the wordline delays), 0.4, 0.3, 0.25, 0.2, 0.15 and 0.1 ns. Until zero-write
suppression the list went on to 0.05 and 0 ns. Those two were dropped to save sign-off time, so an
input that passes every point is now given the arrival of 0.1 ns, an upper bound. The arrival
is taken at the pins, from the input crossing half of VDD to CLK crossing it. The clock buffer
switches 28 ps (ff) to 48 ps (ss) later than the input buffers, so the pins see that much more than
the sources. An input's setup is the latest arrival of the run of passing points that starts at the
earliest, and the bench prints it as ``setup_raddr_ns``, ``setup_waddr_ns``, ``setup_addr_ns`` (the
larger of the two), ``setup_wdata_ns``, ``setup_we_ns`` and ``setup_zws_ns``, with the count of
failing points over the five inputs. It also prints ``zws_delay_ns``, how much later the write
wordline of edge 5 rises at 0.4 ns than at 1.0 ns. The deck runs with device bypass, which took
30 % off its CPU time at tt and ss and moved no setup there by more than 0.3 ps. At fs_1v62_0C,
which was not compared before bypass went in, ``.ci/run`` gave WDATA 0.191 ns against the 0.234 ns
of a ``signoff sim`` run without it: the point at a lead of 0.15 ns passed with bypass and failed
without, so near the 50 ps bound bypass can move a setup by one lead.

Results
-------

With zero-write suppression, the seven edges and the sixteen WDATA latches, ``signoff sim`` of
the setup bench at each corner, without bypass and with all nine leads, gave (extracted column,
schematic periphery):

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

WDATA is set by edge 5, where the zero detect's flag must fall before WR_EN rises. The figures
below are from the bench before the mode, with four edges.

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

Problems met
------------

When a write wordline never rose again before the end of the run, ngspice's ``meas ... when``
gave it a time past the end (46.3 ns in a 42 ns run) instead of failing. The bench now counts a
wordline time past the check window as a failure. A ``compose`` list with negative entries was
read as a shorter list, because ngspice joined ``0 -1`` into one expression, so the lists use 99
for an edge that selects no wordline.
