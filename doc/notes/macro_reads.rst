Macro read-back of ones
=======================

The first runs of the whole macro at tt_1v80_27C used the default sparse solver with the step
capped at the 50 ps print step. The patterns and nullify benches did not finish in 30 minutes,
and the wake bench read every stored 1 as a 0, with CLAMP never rising in power-down.

The same wake deck with `.options klu` and a 200 ps step cap ran 34 ns in 52 s and showed a
correct write of word 5 and a correct read of a 1 on port 0 (schematic, run by hand outside
signoff). The harness now uses both settings. The cause of the wrong power-down state under the
default solver was not isolated.

With the new settings the nullify bench at tt_1v80_27C still read 640 of 768 bits wrong, nearly
all of them ones read as zeros, and the wake bench at fs_1v62_0C read the 16 ones of its two
checkerboard reads as zeros. The capture of a 1 by the bench's falling-edge latches has not been
traced yet, so both rows stay open.
