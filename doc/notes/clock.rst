brz_clock design notes
======================

Input latch hold
----------------

The first OPEN gate was a NOR2 with a 2 um pull-down on CLK. In the
latch_hold bench at tt, 1.8 V, 27 C (schematic) the core flop switched 227 ps
after CLK and OPEN fell 147 ps after CLK, with a latch hold near zero. That
left about 80 ps against the 0.1 ns floor, because the pull-down was too weak
for 29 latch gates and 60 fF of wire. The CLK pull-down is now 6 um and the REPL
pull-down, which never switches first, is 1 um. The same bench then printed
195 ps at tt, 143 ps at ff, 1.98 V, 100 C and 337 ps at ss, 1.62 V, 0 C.

Wake-up
-------

PRE_N was first made by an inverter on PRE_EN, a NOR3 with a stack of three
pfets and a driver. The clock bench at ss, 1.62 V, 0 C (schematic) printed
0.93 ns from PD release to PRE_N low, against the 0.7 ns that the wake-up
budget allows. The rising edge of the NOR3 was the slow step. PRE_N now comes
from one NAND3 of PRE_EN, CLK inverted and REPL inverted, with PRE_EN at the
top of the stack, so the wake-up passes through a single gate in brz_clock.
The bench then printed 0.68 ns at ss.

Write enable and the replica
----------------------------

WR_EN taken from RD_EN through an AND gate would fall one gate later than
RD_EN, while the replica wordline follows RD_EN. The write wordline could
then close after the replica, and the input latches would reopen on a word
that was still being written. WR_EN is therefore a NOR2 of the shared
wordline enable and WE inverted, a sibling of RD_EN with a strong pull-down
for its load. The clock bench prints the time from the write
wordline falling to REPL falling, 85 ps at ss, 1.62 V, 0 C (schematic).
With zero-write suppression the gate became a NOR3, with ZERO as its third input (design note
on zero-write suppression). The clock bench at ss then passed all its rows, but the time from
the write wordline falling to REPL falling was not read from it again.
