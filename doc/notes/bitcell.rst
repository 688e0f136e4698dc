Bit cell notes
==============

Read stack leakage after a nullify
----------------------------------

The first cut of the leakage bench nullified a column of ones and averaged the VPRE current over
the next 40 ns. At ff_1v98_100C it read 18 nA for the zeros against 5.9 nA for the ones, a ratio
of 3.05 against the limit of 0.35 (leakage bench, schematic).

When Q falls, the gate of the lower read device pulls the stack node about 80 mV below VSS. The
upper device then has a positive gate-source voltage and conducts from the read bitline until the
node has charged back to its balance near 60 mV. At 100 C this takes well over 100 ns, so any
leakage figure taken soon after a cell falls from 1 to 0 reads high.

The bench now takes the zeros from the operating point, with the nullify lines held high from the
start, and writes the ones afterwards. Settled this way, the ratio was 0.25 with both read devices
at L 0.15. The lower device was then lengthened to L 0.18, which lifts the stack node of a stored 0
and brings the ratio to 0.13 at ff_1v98_100C (leakage bench, schematic). The cost is a slower read
of a 1 at ss, 1.62 V, 0 C, from 0.42 ns to 0.44 ns between the read wordline and the sense trip
(sense block bench, schematic).

Pull-up of QB
-------------

The two pull-ups were drawn alike at W 0.42, L 0.5, weak enough for a minimum access device to
write the cell at fs. A nullify, though, pulls Q down against the pull-up of Q, which stays on
until QB has risen through the pull-up of QB, and that fight is two thirds of the energy of a
nullify. The pull-up of QB is now L 0.35. It lifts QB sooner, which took the cells' share of a
nullify at ff_1v98_100C from 344.5 to 299.2 fJ, and made a write of 1 about 25 mV harder. Below
L 0.35 the off pull-up of a stored 1 leaks visibly more. The variants and their figures are in
the leakage model note (attempts at the breakeven), and the margins over mismatch in the margins
note.
