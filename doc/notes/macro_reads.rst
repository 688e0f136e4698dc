Macro read-back of ones
=======================

Symptom
-------

The first runs of the whole macro read every stored 1 as a 0. At tt_1v80_27C the nullify bench
read 640 of 768 bits wrong, nearly all of them ones, and the wake bench at fs_1v62_0C read the 16
ones of its two checkerboard reads as zeros. The column benches, which instantiate brz_column
directly, read correctly.

Cause
-----

The SPICE levels named their supply nets VDD and VSS, and every signoff deck defines
``.param vdd`` ahead of the cells. ngspice substituted the parameter for the net name on the
instance lines inside brz_macro, so the VDD that brz_macro passed into brz_array was no longer
the supply. The whole array floated: at the operating point Q and QB sat at 0 V in every cell
and the read bitlines were at 0 V with PRE_N low. A cell written to 1 had no pull-up to hold it,
and the captured data was 0. The column benches were one level deep and their supply was a
top-level net, which is why they hid the fault.

Fix
---

Supply nets are VPWR and VGND at every level, xschem pins included, as in the kit's cells. The
sequencer's cell netlist is written with the same names. The bench decks name their supply nets
vpwr (the macro harness uses vddb and vddm), so no net anywhere shares a name with a parameter.
The unit test ``tests/test_netnames.py`` reads every own netlist, committed and built, and fails
when a net carries the name of a header parameter or of a parameter of its own deck. It flags
22 netlists of the first cut.

With the nets renamed, the patterns bench read 1632 of 1632 bits correctly at tt_1v80_27C and
fs_1v62_0C, the nullify bench 768 of 768 at both corners, and the wake bench met 2.94 ns at
tt_1v80_27C and 3.21 ns at fs_1v62_0C (``signoff sim``, schematic).

Solver settings
---------------

Before the cause was found, the harness moved to ``.options klu`` with a 200 ps step cap,
because the default sparse solver did not finish the patterns bench in 30 minutes. Those
settings stay. With them the patterns bench takes 15 minutes of CPU time at tt_1v80_27C.
