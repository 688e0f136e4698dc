Brinz register file, datasheet
==============================

Brinz is a 16-word by 16-bit register file macro on SKY130 (sky130A) with two read ports and one
write port, for the physical registers of a small out-of-order core. It runs from 1.62 to 1.98 V
and 0 to 100 C at 100 MHz, with no trim. Each bit cell carries a discharge gate on its true node,
so a word that the rename logic frees can be nullified to zero. Both low-threshold read stacks of
its cells then turn off, and the read bitlines stop leaking through that word. The macro also has
a power-down state that keeps its data with the read bitlines clamped to ground, and a defined
wake-up.

The read bitlines are precharged while CLK is low and evaluated while it is high. One read stack
of two nfet_01v8_lvt devices pulls a bitline down when its word is selected and its cell holds 1,
and a skewed inverter with a keeper senses it. Writes go through a differential write bitline pair
and two access devices a cell.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - Pin
     - Dir
     - Width
     - Function
   * - CLK
     - in
     - 1
     - 100 MHz, 50 % duty cycle. Low precharges, high reads and writes.
   * - RADDR0, RADDR1
     - in
     - 4 each
     - read addresses, latched at the rising edge
   * - RDATA0, RDATA1
     - out
     - 16 each
     - read data, valid from the access time after the rising edge until after CLK falls
   * - WADDR
     - in
     - 4
     - write address, latched at the rising edge
   * - WDATA
     - in
     - 16
     - write data, latched at the rising edge
   * - WE
     - in
     - 1
     - write enable, latched at the rising edge
   * - DEAD
     - in
     - 16
     - dead mask, one bit a word, asynchronous
   * - NULLIFY
     - in
     - 1
     - while high, the words marked dead are held at zero, asynchronous
   * - PD
     - in
     - 1
     - power-down request, also the reset of the sequencer
   * - READY
     - out
     - 1
     - high once a read at the current edge is valid
   * - VPWR, VGND
     - supply
     -
     - 1.62 to 1.98 V

Timing
------

The synchronous inputs (RADDR0, RADDR1, WADDR, WDATA and WE) pass 29 input latches that are open
while CLK is low and close just after the rising edge. They stay closed until the far end of a
replica wordline has fallen after the falling edge, so an input may change as soon as the core's
own flip-flops switch after the edge. During the high phase the read wordlines and, with WE, the
write wordline are open. RDATA rises within the access time for a bit that reads 1 and returns to
0 after CLK falls, when the precharge comes back. The core captures RDATA on the falling edge
(a latch transparent while CLK is high, such as sky130_fd_sc_hd__dlxtn_1).

.. list-table::
   :header-rows: 1
   :widths: 66 34

   * - Parameter
     - Value
   * - Setup of RADDR0, RADDR1, WADDR, WDATA and WE before the rising edge
     - 0.4 ns at least
   * - Hold of the same inputs after the rising edge
     - met by a sky130_fd_sc_hd flip-flop on the same clock, whose clock-to-output is at least
       0.1 ns longer than the hold the macro needs
   * - Read access, rising edge of CLK to RDATA valid
     - 1.87 ns at most
   * - RDATA held after CLK falls
     - 1.0 ns at least
   * - DEAD of a live word low before NULLIFY rises, and until NULLIFY has fallen
     - 0.5 ns at least
   * - PD release to the first rising edge of CLK (t_wake)
     - 2.0 ns at least

The setup is the worst measured at any corner (0.204 ns at ss_1v62_0C) with 0.1 ns of margin,
rounded up. The measurement is described in the design note on input setup. The access and hold
are the worst of the five corners in the results below.

Rules of use:

- PD changes only while CLK is low, at least 2.0 ns before the next rising edge, and CLK
  stops low.
- After power-up, PD is held high for at least one rising edge of CLK.
- After every rise of PD, at least one rising edge of CLK comes before the clock stops. Without
  it the bitline clamp never engages.
- A word is not written while its nullify line (its DEAD bit and NULLIFY) is high.
- A read of the word that is written in the same cycle returns undefined data. The core bypasses
  it.

Operating modes
---------------

Read
    Each port decodes its address while CLK is low. At the rising edge the precharge turns off,
    and then the selected read wordline opens for the high phase. A cell that holds 1 pulls its
    bitline down and the sense inverter drives RDATA high. A cell that holds 0 leaves the bitline
    high, and a keeper replaces the leakage of the unselected stacks. READY is high.

Write
    With WE high at the rising edge, the write drivers put the latched WDATA on the write
    bitline pairs and the write wordline of WADDR opens during the high phase. Both read ports
    may read other words in the same cycle.

Nullify
    The nullify line of word w is DEAD[w] and NULLIFY. While it is high the discharge gates pull
    every true node of the word to 0, so the word reads as zero and leaks little. The word keeps
    its zeros after NULLIFY falls, and it is used again by writing it. Reads and writes of other
    words go on as usual. Nullify reaches every bit within 0.54 ns of NULLIFY rising at ss.

Power-down
    PD high turns off the precharge and the wordlines at once. At the next rising edge of CLK the
    sequencer clamps every read bitline to VGND, the sense outputs go high and turn the keepers
    off. The data is kept. READY is low. The clock may then stop low.

Wake
    PD low removes the clamp and turns the precharge back on at once. The first read at a rising
    edge t_wake or more after the release is valid, and READY rises after that edge.

Results
-------

The figures are from ``.ci/run`` on a clean clone of commit c1f36fc, that is ``signoff run`` on
each configuration in ``signoff/``, unless a line names another run. brz_column is simulated from
the extraction of its layout (parasitics "c") in every bench that holds it, marked "extracted".
The other blocks, the input latches and the bench's kit cells are schematics with estimated wire
loads, marked "schematic". A row's figure is its worst over the corners that the row names.

.. list-table::
   :header-rows: 1
   :widths: 20 22 16 14 28

   * - Row
     - Figure
     - Corner
     - Limit
     - Source
   * - function_typical
     - 0 bit errors
     - tt_1v80_27C
     - 0
     - patterns, extracted
   * - function_corners
     - 0 bit errors at each corner
     - all five
     - 0
     - patterns, extracted
   * - function_coverage
     - 1632 bits
     - all five
     - at least 1536
     - patterns, extracted
   * - read_access
     - 1.869 ns
     - ss_1v62_0C
     - 4.0 ns
     - patterns, extracted
   * - supply_current
     - 0.496 mA
     - tt_1v80_27C
     - 1.5 mA
     - patterns, extracted
   * - nullify_time
     - 0.539 ns
     - ss_1v62_0C
     - 5.0 ns
     - nullify, extracted
   * - nullify_function
     - 0 bit errors at each corner
     - all five
     - 0
     - nullify, extracted
   * - nullify_coverage
     - 640 bits
     - all five
     - at least 512
     - nullify, extracted
   * - bitline_hold
     - 0.993 VDD
     - ff_1v98_100C
     - at least 0.70 VDD
     - bitline_hold, extracted
   * - leakage_ratio
     - 0.127
     - ff_1v98_100C
     - 0.35
     - leakage, extracted
   * - wake_time
     - 3.787 ns
     - ss_1v62_0C
     - 6.0 ns
     - wake, extracted
   * - hold_snm
     - 409 mV, mean less 3 sigma of 30 samples at 1.62 V
     - sf_1v98_100C
     - at least 150 mV
     - hold_snm, schematic bit cell
   * - model_agreement
     - 3.38 %, worst pattern and supply (dead_ones, VPRE)
     - tt_1v80_27C
     - 20 %
     - model bench, model against brz_array with the extracted column
   * - logic_bench
     - 0 failed checks
     - no corners
     - 0
     - logic bench, sequencer RTL in Icarus
   * - logic_checks
     - 33625 checks
     - no corners
     - at least 1000
     - logic bench
   * - logic_reset
     - 0 unknown outputs
     - no corners
     - 0
     - logic bench
   * - flow_setup_slack
     - 0.283 ns
     - ss_n40C_1v60 Liberty, 5 % derate
     - at least 0
     - flow bench, routed sequencer
   * - flow_hold_slack
     - 0.462 ns
     - ff_n40C_1v95 Liberty, 5 % derate
     - at least 0
     - flow bench, routed sequencer
   * - flow_violations
     - 0
     - detailed route
     - 0
     - flow bench
   * - breakeven (stretch)
     - 4201 cycles, unmet
     - ff_1v98_100C
     - 1000 cycles
     - model bench, model
   * - powerdown_current (stretch)
     - 0.073 uA
     - tt_1v80_27C
     - 1.0 uA
     - powerdown, extracted
   * - column_area (stretch)
     - 488.3 um2
     - drawn column
     - none
     - brz_column layout
   * - bitline_hold_sf (own row)
     - 0.993 VDD
     - sf_1v98_100C
     - at least 0.70 VDD
     - bitline_hold, extracted
   * - input_setup_addr, _wdata, _we (own rows)
     - 0.204 ns
     - ss_1v62_0C
     - at most 0.4 ns
     - setup, extracted
   * - rdata_hold (own row)
     - 0.949 ns after the capture gate closes
     - ff_1v98_100C
     - at least 0.1 ns
     - patterns, extracted

Results by corner
~~~~~~~~~~~~~~~~~

The patterns bench also prints the stages of a read, the supply current of its checkerboard
window, and how long RDATA holds after CLK falls, from the CLK pin and from the capture latch's
gate.

.. list-table::
   :header-rows: 1

   * - Corner
     - Access
     - CLK to RD_EN
     - RD_EN to wordline
     - Wordline fall to precharge
     - Supply
     - RDATA hold after CLK
     - after the capture gate
   * - tt_1v80_27C
     - 1.236 ns
     - 0.485 ns
     - 0.194 ns
     - 0.300 ns
     - 0.496 mA
     - 1.313 ns
     - 1.230 ns
   * - ss_1v62_0C
     - 1.869 ns
     - 0.712 ns
     - 0.281 ns
     - 0.400 ns
     - 0.432 mA
     - 1.938 ns
     - 1.810 ns
   * - ff_1v98_100C
     - 0.939 ns
     - 0.380 ns
     - 0.148 ns
     - 0.277 ns
     - 0.631 mA
     - 1.019 ns
     - 0.949 ns
   * - fs_1v62_0C
     - 1.545 ns
     - 0.585 ns
     - 0.235 ns
     - 0.351 ns
     - 0.441 mA
     - 1.578 ns
     - 1.489 ns
   * - sf_1v98_100C
     - 1.088 ns
     - 0.431 ns
     - 0.171 ns
     - 0.287 ns
     - 0.576 mA
     - 1.126 ns
     - 1.049 ns

.. list-table::
   :header-rows: 1

   * - Corner
     - Input setup (addresses, WDATA, WE)
     - Nullify time
     - Nullify bits, errors
   * - tt_1v80_27C
     - 0.134 ns (WE 0.082 ns)
     - 0.355 ns
     - 640, 0
   * - ss_1v62_0C
     - 0.204 ns
     - 0.539 ns
     - 640, 0
   * - ff_1v98_100C
     - 0.077 ns
     - 0.304 ns
     - 640, 0
   * - fs_1v62_0C
     - 0.089 ns
     - 0.508 ns
     - 640, 0
   * - sf_1v98_100C
     - 0.131 ns (WE 0.080 ns)
     - 0.333 ns
     - 640, 0

Leakage and nullify energy
~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench compares the leakage model with brz_array (extracted column) for three data
patterns at each corner (see the design note on the leakage model). The array's idle current is
mostly the leakage of the 32 read senses from VPWR. The read bitline leakage from VPRE is what the
dead words cut: with even words dead and odd words holding 0x0101, it falls to 18 % of that of an
array of ones at ff_1v98_100C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst model error
     - Array VPWR, all ones
     - Array VPRE, all ones
     - Array VPRE, dead_ones
     - Nullify energy of a word of ones
     - Breakeven
   * - tt_1v80_27C
     - 3.38 %
     - 21.3 nA
     - 0.486 nA
     - 0.067 nA
     - 394 fJ
     - 749,000 cycles
   * - ss_1v62_0C
     - 2.25 %
     - 0.157 nA
     - 0.0059 nA
     - 0.0018 nA
     - 312 fJ
     - 6.3e7 cycles
   * - ff_1v98_100C
     - 0.70 %
     - 6398 nA
     - 93.8 nA
     - 16.7 nA
     - 499 fJ
     - 4201 cycles
   * - fs_1v62_0C
     - 1.37 %
     - 15.1 nA
     - 0.0039 nA
     - 0.0014 nA
     - 333 fJ
     - 1.0e8 cycles
   * - sf_1v98_100C
     - 1.50 %
     - 318 nA
     - 196 nA
     - 30.7 nA
     - 475 fJ
     - 1941 cycles

At ff_1v98_100C a nullify of a word of ones draws 499 fJ: 82 fJ for the wire of the nullify line
(20.9 fF), 81 fJ for the driver and the gates of the sixteen discharge devices, and 337 fJ in the
cells, where each pull-up fights its discharge gate until QB has risen. A dead word saves 11.9 nW,
so the nullify pays for itself after 4201 cycles of 10 ns, against the stretch limit of 1000.
The wire and the gates alone would take 1370 cycles.

Other runs
~~~~~~~~~~

Outside CI, ``make setup-patterns`` at ss_1v62_0C read 1632 bits with 0 errors with every input
arriving 0.4 ns before the edge, and ``make falling-edge`` read 1632 bits with 0 errors at tt and
ss, both on the schematic column before it was drawn. ``make crossings`` ran each block's shortest
bench at six crossings of process, supply, temperature and passives, with every block working
(design note on the crossings). ``make model-sweep-dead`` and ``make model-sweep-temperature`` ran
the model beside brz_array over the number of dead words at ff_1v98_100C and from 0 to 100 C at
tt, within 5.7 % and 9.8 % (design note on the leakage model). brz_column on its own
(``signoff/brz_column.toml``) passes DRC in the kit's KLayout deck and in Magic's full rules,
netgen LVS of its 194 devices and bitline_hold on its extraction, with SIGNOFF PASS.

Plots
-----

``make plots`` makes the first three from the last sign-off run and the dead-word sweep. Those
below come from the clean-clone run of commit c1f36fc and from ``make model-sweep-dead``.

.. figure:: read_ss.png

   A read of word 9 on port 0 at ss_1v62_0C (patterns bench, extracted column). Bit 0 reads 1,
   bit 1 reads 0.

.. figure:: access_corners.png

   Read access at the five corners (patterns bench, extracted column).

.. figure:: leakage_dead_words.png

   Read bitline leakage (VPRE) of brz_array against the number of dead words at ff_1v98_100C,
   the model beside the transistors (extracted column).

.. figure:: brz_column.png

   The drawn read column, brz_column, lying on its side with the sense blocks on the right.
