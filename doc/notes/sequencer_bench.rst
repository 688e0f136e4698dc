Sequencer logic bench
=====================

The sequencer
-------------

brz_sequencer holds two registers. The clamp register (CLAMP_IN) is set by a rising CLK edge
while PD is high and cleared at once when PD falls. The ready register (READY) is set by a
rising edge while PD is low and cleared at once when PD rises. WL_EN is PD inverted, and
PRE_EN is high only while PD and CLAMP_IN are both low. The testbench holds these
expectations, written from the sequencer table of the architecture rather than from the RTL:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Event
     - PRE_EN
     - WL_EN
     - CLAMP_IN
     - READY
   * - PD rises
     - 0
     - 0
     - held
     - 0
   * - rising edge with PD high
     - 0
     - 0
     - 1
     - 0
   * - PD falls
     - 1
     - 1
     - 0
     - 0
   * - rising edge with PD low
     - 1
     - 1
     - 0
     - 1

A falling edge changes nothing. CLAMP_IN is unknown after power-up until the first rising edge,
so the testbench compares it only from then on.

Testbench
---------

``tb/brz_sequencer_tb.sv`` runs the RTL in Icarus with a 10 ns clock and moves PD only while CLK
is low. After every event (a clock edge, a PD change, or one period of a stopped clock) it waits
0.5 ns and compares all four outputs with the reference. Every such sample also checks that PRE_EN
and CLAMP_IN are not both 1 and that WL_EN is 0 whenever PD is 1. In addition, PRE_EN and CLAMP_IN
are watched at every change of either, so an overlap of zero width inside one time step is a
failure too. Any comparison with an unknown output fails.

The sequence is, in order:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Step
     - What is driven
   * - Power-up
     - PD from unknown to high with CLK low, then three periods with PD high
   * - Release and running
     - PD falls 2.0 ns before a rising edge (t_wake), then 20 periods
   * - Power-down with its clamping edge
     - PD rises 1.5 ns after a falling edge, four periods, then PD falls 0.5 ns after a falling
       edge
   * - Clock stopped before PD rises
     - CLK held low, PD raised, six periods with no edge. CLAMP_IN must stay 0
   * - The required edge
     - one period, after which CLAMP_IN must be 1, then the clock stops for eight periods
   * - Release with no edge
     - PD falls with the clock stopped, six more periods with no edge, then six periods running
   * - PD pulse
     - PD rises and falls within one low phase, so no edge sees it high
   * - Release after a clamping edge
     - PD rises, one period, then PD falls 1.5 ns before the next edge
   * - Random
     - 2000 periods from seed 1867, each low phase with no PD change (5 in 8), one change (2 in 8)
       or a pulse (1 in 8) at a random time, and the clock stopped for 1 to 4 periods (1 in 32)

In the random part the clock stops only after a rising edge has followed the last PD rise, as the
interface requires. The directed step with the clock stopped before PD rises is the one sequence
that breaks that rule, kept to show that the clamp then never engages.

The testbench prints ``failures`` and ``checks`` and ends after its last period.

Reset test
----------

``tb/brz_sequencer_reset.sv`` starts with PD already high at time zero, so no PD edge resets
either register. After one rising edge it samples every output in both clock phases and after
each PD change through release, running, a power-down with its edge, a release, and a PD rise and
fall with the clock stopped. Each unknown output in a sample counts once, and it prints
``reset_unknowns`` with the number of samples (29).

Running it
----------

``tb/run.py`` compiles both with ``iverilog -g2012``, runs them with ``vvp`` and prints
``failures``, ``checks`` and ``reset_unknowns``, which signoff reads as logic.failures,
logic.checks and logic.reset_unknowns. It exits non-zero and prints no figure when a compile or a
simulation fails, when a count is missing, garbled or printed twice, or when the reset test took
no sample. ``make logic`` runs it outside signoff, with its logs in ``build/logic``.

Results
-------

``signoff sim signoff/brinz.toml logic --corner tt_1v80_27C --out /tmp/runs/logic/x`` on the RTL,
with Icarus Verilog 13.0:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Row
     - Figure
     - Limit
     - State
   * - logic_bench
     - 0 failures
     - 0
     - met
   * - logic_checks
     - 33625 checks
     - at least 1000
     - met
   * - logic_reset
     - 0 unknowns
     - 0
     - met

The whole ``signoff sim`` run took 1.5 s of CPU time (1.3 s user, 0.2 s system), and
``tb/run.py`` alone 0.3 s. Icarus 12.0 gives the same figures.

Planted fault
-------------

The planted fault clocks the clamp register on the falling edge of CLK
(``tests/cases/clamp_on_falling_edge.patch``). After PD rises the clamp then engages half a
cycle late, and the check at every rising edge with PD high finds CLAMP_IN at 0. In a patched
copy, with the sequencer netlist remade from the patched RTL as the fault's build does, the bench
printed 402 failures out of 33625 checks and one unknown output in the reset test, and
logic_bench went from met to missed.

Other slips were tried by hand in copies of the RTL. The first is caught only by the watch on
PRE_EN and CLAMP_IN, which sees an overlap of zero width at each release, and the others by the
sampled checks:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Slip
     - Failures
   * - PRE_EN taken from PD alone, so the precharge no longer waits for the clamp to release
     - 401
   * - clamp cleared at the next rising edge rather than at once
     - 993
   * - READY cleared at the next rising edge rather than at once
     - 533
   * - WL_EN taken from CLAMP_IN inverted rather than from PD
     - 1082
