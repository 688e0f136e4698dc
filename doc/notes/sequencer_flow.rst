Sequencer place and route
=========================

The design
----------

brz_sequencer has two registers with asynchronous reset from PD and two gates. CLAMP_IN is
set at a rising edge of CLK and cleared while PD is low, READY is set at a rising edge and
cleared while PD is high, and WL_EN and PRE_EN are decoded from PD and CLAMP_IN. We take the
RTL through the stock OpenROAD-flow-scripts on sky130hd, unchanged, to show that it places,
routes and closes timing at the slow and fast corners with a 5 % derate.

``flow/sequencer_flow.py`` runs the flow with ``flow/config.mk`` and ``flow/sequencer.sdc``.
Yosys reads the RTL with its built-in read_slang, and the flow goes on to floorplan,
placement, clock tree, global and detailed routing, fill and the final report, on one thread.
Everything is written under ``build/flow``, which the script empties first, so no figure can
come from an earlier run. OpenSTA then loads the final database with the SPEF that OpenRCX
extracted from the routing, and the script prints three figures.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``setup_slack_ns``
     - worst setup or recovery slack at the slow corner
   * - ``hold_slack_ns``
     - worst hold or removal slack at the fast corner
   * - ``route_violations``
     - violations left by the detailed router after its last iteration

The bench ``flow`` in ``signoff/brinz.toml`` runs the same script, and ``make flow`` runs it
outside sign-off. The full paths are kept in ``build/flow/slow_setup.rpt`` and
``build/flow/fast_hold.rpt``.

Constraints
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Constraint
     - Value
     - Reason
   * - CLK period
     - 10 ns
     - 100 MHz
   * - PD input delay from the falling edge of CLK
     - 0 to 3.0 ns
     - PD changes only while CLK is low, and at least 2.0 ns (t_wake) before the next
       rising edge
   * - PD driver
     - sky130_fd_sc_hd__inv_2
     - a small gate in the core
   * - Output delay against the rising edge of CLK
     - 0.5 ns max, 0 ns min
     - each output passes one gate of brz_clock before the edge that uses it
   * - Output load
     - 10 fF
     - the gate inputs of brz_clock and their wire
   * - Derate
     - 0.95 early, 1.05 late
     - on-chip variation, at both corners

Launching PD from the falling edge is what makes the asynchronous pins meaningful to OpenSTA.
The release of either reset is timed for recovery against the next rising edge and for
removal against the previous one, and the path from PD through the gates to WL_EN and PRE_EN
must settle before the rising edge. Both registers take a constant D from a conb_1, so they
have no data setup or hold. The only hold checks on data are at the outputs.

The window is set by the release, and the datasheet applies it to both edges of PD: PD
changes only while CLK is low and at least 2.0 ns before the next rising edge. A rise later in
the low phase would leave too little time, because WL_EN must fall before the rising edge and
the PD to WL_EN path takes about 1.1 ns at the slow corner. Every transistor bench moves PD
2.0 ns or more before an edge.

Corners
-------

The flow repairs and times both corners in one session (``CORNERS = slow fast``). The kit has
no Liberty at 1.98 V, so the corners of the specification can't be matched exactly, and we
use the nearest bounding files.

.. list-table::
   :header-rows: 1
   :widths: 15 35 50

   * - Corner
     - Liberty
     - Use
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v60
     - setup and recovery. At 1.6 V the cells are slower cold than hot, so this file is
       slower than the slow corner of the specification (ss, 1.62 V, 0 C).
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - hold and removal, the fastest sky130_fd_sc_hd Liberty in the kit

Synthesis maps to the typical Liberty (tt_025C_1v80), as the platform does by default. The
hold margin of the repair is 0.1 ns (``HOLD_SLACK_MARGIN``).

Results
-------

``make flow`` on this machine, routed with OpenRCX parasitics:

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Check
     - Slack
     - Worst path
   * - Setup, slow corner
     - 0.283 ns
     - PD to the PRE_EN output
   * - Recovery, slow corner
     - 2.232 ns
     - PD to the reset pin of READY
   * - Hold, fast corner
     - 0.462 ns
     - READY register to the READY output
   * - Removal, fast corner
     - 4.792 ns
     - PD to the reset pin of CLAMP_IN

The detailed router left one violation after its first iteration and none after the second,
so ``route_violations`` is 0. The same figures were printed by
``signoff sim signoff/brinz.toml flow --corner tt_1v80_27C``, and the three rows (flow_setup_slack,
flow_hold_slack, flow_violations) are met.

.. list-table::
   :header-rows: 1
   :widths: 40 10 50

   * - Cell
     - Count
     - Use
   * - sky130_fd_sc_hd__dfrtp_1
     - 2
     - CLAMP_IN and READY
   * - sky130_fd_sc_hd__inv_1
     - 1
     - WL_EN and the reset of READY
   * - sky130_fd_sc_hd__nor2_1
     - 1
     - PRE_EN
   * - sky130_fd_sc_hd__conb_1
     - 2
     - constant D of each register
   * - sky130_fd_sc_hd__clkdlybuf4s15_1
     - 5
     - port buffers
   * - sky130_fd_sc_hd__clkbuf_8
     - 3
     - clock tree

The 14 cells cover 156.4 um2, and 30 tap cells add 37.5 um2. The die is 60 um by 60 um and
the core 50 um by 50 um, set by hand because a utilisation target would give so few cells a
core narrower than the 27.2 um pitch of the met5 straps, where the power grid generator stops.

The run took 66 s of CPU time (54 s user and 12 s system) and 65 s of wall time on one core,
with 0.6 GB in its largest process. Two runs under ``signoff sim`` took 74 s and 64 s of CPU
time, and the bench's ``minutes`` is 2.

Special cases
-------------

Port buffering in the flow chose sky130_fd_sc_hd__clkdlybuf4s15_1, a delay cell, for every
port. On the worst setup path the two port buffers take 0.97 ns of the 1.22 ns from PD to
PRE_EN at the slow corner. This is the flow's default choice and we leave it, since the slack
stays positive.

The sequencer in the transistor benches is not this netlist. It comes from ``flow/synth.tcl``
(Yosys alone, no port buffers or clock tree) and is written as SPICE by OpenROAD. The flow
result shows that the RTL closes timing through placement and routing, and the wake and
powerdown benches judge the simulated netlist.

Not run here: DRC and LVS of the flow's GDS (the flow's ``make lvs`` fails as installed),
and timing at the other Liberty corners of the kit.
