Core layout
===========

The core is the array and its line drivers: sixteen drawn columns side by side and, at the
array's left edge, one row slice for each word. A slice holds the word's four drivers, so each
of its lines is driven from one end. Both blocks are drawn by short Magic scripts
(``make layout``), the slice by ``layout/brz_row.tcl`` and the core by ``layout/brz_core.tcl``,
which places the saved column and slice cells and draws only the wiring between them.

Row slice
---------

The slice is drawn in the bit cell's frame: 4.98 um tall, VGND on its bottom edge and VPWR on
its top edge, with the nwell round the VPWR rail. Alternate slices are mirrored top to bottom,
as the cells are, so two neighbours share a rail, its tap and, on the VPWR side, the nwell. The
slice is 16.1 um wide and 93.1 um2 (``brz_row.area_um2``).

The four drivers sit side by side, from the left: the nullify driver, the write wordline
driver, and the two read wordline drivers, the port 1 driver mirrored left to right so that its
enable gate faces that of port 0. Each driver is one nfet strip above the VGND rail and one pfet
strip below the VPWR rail, with vertical gates 0.7 um apart and the gate contacts between the
strips. The inverters' wide devices are drawn as two fingers (the read and write drivers' pull-up
as two of 1.75 um, their pull-down as two of 1.0 um, the nullify driver's pull-up as two of
1.5 um), which LVS merges. The NAND output runs in li under the pfet strip to the inverter gate.

Each line leaves its driver at the height that it has in the bit cell (RWL1 0.525 um, RWL0
0.905 um, NL 2.275 um, WWL 3.40 um above the VGND rail), so nothing jogs. Because DEAD enters
from the left, the nullify driver is the leftmost, and NL crosses the other three drivers,
13.8 um at met1's least width. The model bench takes each nullify line's wire from the column's
extraction alone, so the breakeven leaves this stretch out, while the nullify bench, which holds
the extracted slices, includes it.

The slice has no met2. Each input ends in a met1 stub in one of two rows between the strips,
and no two stubs overlap in x, so a met2 track can cross the whole slice and drop a via1 onto
exactly one of them. A PA or PB stub is 1.6 um long, room for the four tracks of its predecoder
at a 0.4 um pitch, and RD_EN, WR_EN and NULLIFY each take one track.

Core
----

The columns sit at their drawn 5.2 um pitch, so the VGND tracks on their sides are shared and
the array is 83.46 um wide. Each slice is placed 0.5 um left of the array, and the core draws
the four lines and both rails across that gap in met1, and the nwell round each VPWR rail. A
slice's outputs are therefore wires of the core script, which is where the planted layout slip
leaves one out.

Twenty-seven met2 tracks run up over the slices, from the core's bottom edge, where they are
labelled, to the top word: the four PA and four PB lines of each of the three predecoders, RD_EN,
WR_EN and NULLIFY. Slice k drops a via1 onto PA k mod 4 and PB k div 4 of each predecoder and
onto the three enables. DEAD_k is labelled where slice k's DEAD stub meets the core's left
edge. The other ports are those of the columns: WBL and WBLB at the top edge, DOUT0 and DOUT1 at
the senses, and PRE_N, CLAMP and VPRE at the left edge of column 0.

The core is 8948.9 um2 by its drawn bounding box (``brz_core.area_um2``), 34.96 um2 a bit,
against 25.9 um2 a bit for the bit cell alone and 488.3 um2 for one column. It holds 3696
drawn devices (3584 in the schematic, where each finger pair is one device) and 4278 fF of
extracted wiring.

Extracted wire of the lines that leave the slices
-------------------------------------------------

The tracks over the slices are drawn only in brz_core, which no macro bench lists, so the macro
benches keep their wire as estimates outside brz_core. From the core's extraction (capacitance
to every other net, both ends counted, with the stubs and gate contacts in the slices):

============================  =========  ===============================
Net                           Extracted  Estimate in the macro benches
============================  =========  ===============================
a predecoded line (worst)     26.7 fF    27 fF in brz_decoder (was 15)
RD_EN                         33.0 fF    60 fF in brz_macro
WR_EN                         25.3 fF    40 fF in brz_macro
NULLIFY                       17.0 fF    18 fF in brz_macro (was none)
============================  =========  ===============================

RD_EN and WR_EN keep their larger estimates, which also cover the way from brz_clock to the
core.

Results
-------

``signoff run signoff/brz_row.toml`` and ``signoff run signoff/brz_core.toml`` each pass DRC in
the kit's KLayout deck and in Magic's full rules, netgen LVS and the extraction, by hand and in
``.ci/run`` on a clean clone of 122e4b5, which printed the figures below. The row of
each is the delay from RD_EN at half VDD to a read wordline at 90 % of VDD, at most 0.5 ns, the
wordline's share of the read access budget. The core's run drives RD_EN with a 0.2 ns ramp and
reads wordline 15 of port 0 on the extracted core. The slice's run loads wordline 0 with sixteen
read stack gates and the wire of sixteen columns (23.8 fF, 1.49 fF a column in the column's
extraction).

============================  ===========  ============  =============
Row                           tt_1v80_27C  ss_1v62_0C    ff_1v98_100C
============================  ===========  ============  =============
core_wordline_delay           0.302 ns     0.430 ns      0.259 ns
row_wordline_delay            0.303 ns     0.438 ns      0.258 ns
============================  ===========  ============  =============

The two agree within 2 %, so the lumped load of the slice's bench stands for the drawn line.
The extraction is capacitance only, so a line is one node from its slice to its far cell. Its
met1 resistance, about 44 ohm over 84 um against roughly 40 fF, would add about 1 ps.

Failures met while drawing
--------------------------

The slice's first rail contacts came within 0.18 um of the bit cell's VGND mcon on the array's
edge, against 0.19 um (mcon.2), when a slice and two mirrored cells were placed together in
Magic. The slice's tap and mcon cuts now start 0.6 um left of its edge.

The core script first read each port's place from the saved cells with Magic's ``findlabel``,
which moves no box without a window in a batch run, so every stub read as the same point. The
script now reads the labels from the .mag files as text.
