Read column layout
==================

The read column is drawn by a Magic Tcl script (``make layout``) with plain boxes. The bit cell is
5.20 um wide and 4.98 um tall, 25.9 um2 a bit. It holds three horizontal diffusion strips: the two
read stacks at the bottom, the write pair with its access devices in the middle and the pull-ups
at the top. The cross-coupled pair is symmetric about the centre of the cell. Cells are placed in
pairs mirrored top to bottom only, so every cell keeps the same left-to-right order. Two mirrored
cells share the VGND rail and substrate tap on their read side, and the nwell, its tap and the
VPWR rail on their pull-up side.

The discharge device hangs below the write pair as a branch of the Q diffusion, crossed by the NL
poly. The Q gate of the write pair runs on down as the lower gate of the port 1 read stack, and a
poly bridge over the stack strip carries it to the port 0 stack.

The two senses sit at the foot. The port 1 sense is the port 0 sense turned by 180 degrees, and the
two share the nwell and the VPRE rail between them. Their PRE_N and CLAMP lines are joined by met2
straps on the write bit line tracks, which end at the last bit cell. The column is 88.8 um between
the outer rail centres, and its bounding box, which includes the shared edge tracks and the implant
margins, gives brz_column.area_um2 = 488.3 um2 (``signoff run signoff/brz_column.toml``).

Tracks
------

Every vertical track is met2, 0.26 um wide. The pattern is symmetric about the column centre, which
is what lets the turned sense land each of its tracks on its own net.

======  ==========  ================================================================
Track   x (um)      Net
======  ==========  ================================================================
1       0.00        VGND, shared with the column on the left
2       0.53        WBL
3       0.93        VGND
4       1.61        RBL0
5       2.20        VGND
6       2.60        VPWR
7       3.00        VGND
8       3.59        RBL1
9       4.27        VGND
10      4.67        WBLB
11      5.20        VGND, shared with the column on the right
======  ==========  ================================================================

Each word has four met1 lines across the column (RWL1, RWL0, NL and WWL, bottom to top in an
unmirrored cell), so columns abut into the array with their word lines joined. The word lines are
0.24 um wide and NL is 0.14 um, met1's least width, because every nullify charges its wire (design
note on the leakage model, "Attempts at the breakeven"). Every read bit line has VGND on both
sides. The tracks between the two read bit lines keep a falling neighbour from
pulling down a bit line that reads 0, and the edge tracks do the same for the next column. The
tracks between each read and write bit line are there because the write bit lines follow the input
latches and can switch close to the rising edge, when the precharge has just turned off.

Extracted capacitance
---------------------

The figures are Magic's wiring capacitance for one column (``signoff extract``, parasitics "c").
Gate and junction capacitance are in the device models.

============================  =========  ==================
Net                           Extracted  Schematic estimate
============================  =========  ==================
RBL0, total                   21.1 fF    10 fF
RBL1, total                   19.8 fF    10 fF
RBL0 to RBL1                  0.13 fF    1.0 fF
RBL0 to WBL                   0.15 fF
WBL, total                    24.1 fF    10 fF
RWL0_k, RWL1_k                1.5 fF
WWL_k                         1.5 fF
NL_k                          1.2 fF
============================  =========  ==================

The read bit lines carry twice the estimate, because they run 89 um rather than 55 um and 15 fF
of their load is to the VGND tracks beside them. The coupling between them is a seventh of the
estimate. Read access was met at 1.53 ns at ss on the schematic column against the 4.0 ns limit,
and it has not been rerun on the extracted column.

Results on the extracted column
-------------------------------

Each figure comes from ``signoff sim signoff/brinz.toml BENCH --corner C``, with the extracted
column and the bench's kit cells as their schematics.

==========================  ============  =========  =========  ===========
Figure                      Corner        Extracted  Schematic  Limit
==========================  ============  =========  =========  ===========
bitline_hold.hold_fraction  ff_1v98_100C  0.993 VDD  0.970 VDD  0.70 VDD min
bitline_hold.hold_fraction  sf_1v98_100C  0.993 VDD  0.970 VDD  0.70 VDD min
leakage.ratio               ff_1v98_100C  0.127      0.134      0.35 max
wake.time_ns                ss_1v62_0C    3.82 ns    3.46 ns    6.0 ns max
==========================  ============  =========  =========  ===========

The lowest port 0 bit line while port 1 falls beside it is 15 mV under VDD, against 59 mV on the
schematic column with its 1 fF coupling estimate. The leakage bench reads 5.93 nA for a column of
ones and 0.754 nA for a column of zeros. Wake-up takes 0.36 ns longer, as the precharge now
recharges about twice the bit line load. The column's own configuration gives 0.993 VDD for
bitline_hold at ff_1v98_100C as well. The wake run was made once, before the edge tracks moved onto
the column sides (last section), a change that left the read bit line capacitance as it was.

DRC is clean in the kit's KLayout deck and in Magic's full rules, and netgen matches all 194
devices. The planted layout fault leaves out the via1 of the read stack contact in the bit cell,
and LVS reports 16 stacks missing on each read bit line.

Failures met while drawing
--------------------------

The first draw placed each write bit line beside its read bit line, 0.27 um apart. The extraction
gave 7.2 fF between them, a third of the read bit line's load, so a write bit line falling as a
read starts could couple a third of its swing onto a read bit line held high. We moved the write
bit lines out next to the edge tracks and put a VGND track between, which cut the coupling to
0.15 fF.

With the edge tracks drawn inside the column, three abutted columns failed Magic's DRC, because the
via1 contacts of neighbouring edge tracks touched and their mcon contacts were 0.09 um apart. The
edge tracks now sit on the column sides and are shared, and their contacts overlap exactly. Three
abutted columns, one of them mirrored, are clean in Magic's full rules.

The RWL1 and CLAMP poly contacts were first 0.21 um from the substrate tap, where the kit asks
0.235 um to p+ diffusion (licon.9), and were moved up.
