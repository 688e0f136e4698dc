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
   * - ZWS
     - in
     - 1
     - zero-write suppression, latched at the rising edge. While high, a write of an all-zero
       WDATA opens no wordline.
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

The synchronous inputs (RADDR0, RADDR1, WADDR, WDATA, WE and ZWS) pass 30 input latches that are open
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
   * - Setup of RADDR0, RADDR1, WADDR, WDATA, WE and ZWS before the rising edge
     - 0.4 ns at least
   * - Hold of the same inputs after the rising edge
     - met by a sky130_fd_sc_hd flip-flop on the same clock, whose clock-to-output is at least
       0.1 ns longer than the hold the macro needs
   * - Read access, rising edge of CLK to RDATA valid, with 10 fF of wire and the input of a
       sky130_fd_sc_hd__dlxtn_1 (1.8 fF) on each RDATA bit
     - 2.55 ns at most
   * - RDATA held after CLK falls
     - 1.0 ns at least
   * - DEAD of a live word low before NULLIFY rises, and until NULLIFY has fallen
     - 0.5 ns at least
   * - PD release to the first rising edge of CLK (t_wake)
     - 2.0 ns at least
   * - NULLIFY pulse width, high
     - 0.6 ns at least

The setup is the worst measured at any corner (0.205 ns at ss_1v62_0C) with 0.1 ns of margin,
rounded up. The measurement is described in the design note on input setup. With ZWS high, the
setup of WDATA is set by the zero detect instead of the latch, 0.352 ns at ss_1v62_0C for a
non-zero write right after a suppressed zero write, and the published 0.4 ns still holds, with
48 ps to spare there (design note on a write right after a suppressed zero write). ZWS passed at
every lead of the setup bench down to its last, so its setup is 0.114 ns at most (``.ci/run``,
design note on zero-write suppression). The access and hold
are the worst of the five corners in the results below, with the RDATA load of the table. A
heavier load on RDATA lengthens the access. The shortest NULLIFY pulse that cleared
a word of ones was 0.238 ns at ss_1v62_0C with the driver's NULLIFY pull-up on the high
threshold (design note on NULLIFY held high; 0.260 ns before it and 0.415 ns before the breakeven
attempts, design note on the shortest NULLIFY pulse), and over mismatch one cell needs 0.227 ns
on average and 0.275 ns at mean plus three sigma there (row nullify_mismatch), so 0.6 ns is
published.

Rules of use:

- PD changes only while CLK is low, at least 2.0 ns before the next rising edge, and CLK
  stops low.
- After power-up, PD is held high for at least one rising edge of CLK.
- After every rise of PD, at least one rising edge of CLK comes before the clock stops. Without
  it the bitline clamp never engages.
- A word is not written while its nullify line (its DEAD bit and NULLIFY) is high.
- A NULLIFY pulse is high for at least 0.6 ns. A shorter one can leave a word partly at 1.
- A read of the word that is written in the same cycle returns undefined data. The core bypasses
  it.
- With ZWS high, a zero is written only to a word that has been nullified since its last write.
  After power-up every word is nullified before ZWS is first raised, because a word powers up
  holding arbitrary data.
- A zero write with ZWS high to a word that holds data leaves the data in place.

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
    words go on as usual. Nullify reaches every bit within 0.62 ns of NULLIFY rising at ss.
    NULLIFY may be held high. Holding it costs the sixteen nullify drivers 1.62 nA more than
    NULLIFY low at ff_1v98_100C with eight words dead, against the 48 nA that those eight words
    save, and at most 0.31 nA at the other corners. A dead word's driver draws 0.28 nA with
    NULLIFY high and 0.13 nA with it low, a live word's 0.12 nA and 0.07 nA (nullify_held bench,
    schematic drivers, design note on NULLIFY held high).

Zero-write suppression
    A nullified word already holds zero, so a zero write to it can be dropped. With ZWS high at
    the rising edge and all sixteen latched WDATA bits at 0, brz_zero_detect holds WR_EN low for
    the cycle, and neither the write wordline nor its driver switches. Any other write with ZWS
    high is made as usual, and with ZWS low the macro writes exactly as without the mode. An out
    of order core that nullifies every register it frees can hold ZWS high. At tt_1v80_27C a
    suppressed zero write drew 221.5 fJ less than the same cycle with ZWS low, which also reads
    a word of ones on both ports (nullify bench, extracted columns and slices), and 144.4 fJ
    before the core was drawn, when the step error was about 50 fJ. An earlier run split its 174.2 fJ into the 397 fJ of WR_EN and the write wordline,
    less 224 fJ for raising and lowering ZWS and the detect's flag. With
    a share p of zero writes into nullified words, each write saves p times that on average
    (``model/zero_write.py``).

Power-down
    PD high turns off the precharge and the wordlines at once. At the next rising edge of CLK the
    sequencer clamps every read bitline to VGND, the sense outputs go high and turn the keepers
    off. The data is kept. READY is low. The clock may then stop low.

Wake
    PD low removes the clamp and turns the precharge back on at once. The first read at a rising
    edge t_wake or more after the release is valid, and READY rises after that edge.

Simulation model
----------------

``views/brz_macro.sv`` is a behavioural SystemVerilog model of the macro for a core's RTL
simulation, with the pins above (VPWR and VGND under ``USE_POWER_PINS``). It follows the
operating modes cycle by cycle with the timing of this datasheet as parameters, and a late input
makes unknown the words or the read port that it could disturb. The hold that it checks is
0.1 ns, the longest hold at the pins measured from the CLK pin (0.091 ns at ss_1v62_0C in the
latch hold bench on the schematic, commit 9d725a6), rounded up. It does not model analog timing
inside the cycle beyond the published figures, and every word powers up unknown until it is
nullified or written (design note on the Verilog model).

Results
-------

The figures are from ``.ci/run`` on a clean clone of commit 122e4b5, with the margin benches and
the macro benches' inputs launched from sources at a flip-flop's clock-to-output, which ended
SIGNOFF PASS for all four configurations with every row met at every corner that it names, unless
a line names another run. brz_column and the row slice brz_row are simulated from the extractions
of their layouts (parasitics "c") in every bench that holds them, marked "extracted". The other
blocks, the input latches and the bench's kit cells are schematics with estimated wire loads,
marked "schematic". The rows of brz_row and brz_core are judged on their own extractions in their
own configurations. Against the run of 72a570d, before the core was drawn, the macro benches'
figures moved with the extracted slices in place: read access at ss from 2.489 to 2.542 ns,
supply current from 0.497 to 0.518 mA, the nullify time at ss from 0.458 to 0.555 ns, and the
zero-write saving from 144.4 to 221.5 fJ. Which part of the slice's wire moved each figure was
not isolated. A row's figure is its worst over the corners that the row names. The setup bench steps its inputs down to 0.1 ns before the edge, so an input that
passes every point is given that arrival, an upper bound.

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
     - 2.542 ns
     - ss_1v62_0C
     - 4.0 ns
     - patterns, extracted
   * - supply_current
     - 0.518 mA
     - tt_1v80_27C
     - 1.5 mA
     - patterns, extracted
   * - nullify_time
     - 0.555 ns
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
     - 0.992 VDD
     - ff_1v98_100C
     - at least 0.70 VDD
     - bitline_hold, extracted
   * - leakage_ratio
     - 0.127
     - ff_1v98_100C
     - 0.35
     - leakage, extracted
   * - wake_time
     - 4.413 ns
     - ss_1v62_0C
     - 6.0 ns
     - wake, extracted
   * - hold_snm
     - 416 mV, mean less 3 sigma of 30 samples at 1.62 V
     - sf_1v98_100C
     - at least 150 mV
     - hold_snm, schematic bit cell
   * - model_agreement
     - 5.68 %, worst pattern and supply (all_dead, VPRE)
     - ff_1v98_100C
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
     - 3655 cycles, unmet
     - ff_1v98_100C
     - 1000 cycles
     - model bench, model
   * - powerdown_current (stretch)
     - 0.0051 uA
     - tt_1v80_27C
     - 1.0 uA
     - powerdown, extracted
   * - column_area (stretch)
     - 488.3 um2
     - drawn column
     - none
     - brz_column layout, ``signoff run signoff/brz_column.toml``
   * - core_area
     - 8948.9 um2, 34.96 um2 a bit
     - drawn core, array and row slices
     - none
     - brz_core layout, ``signoff/brz_core.toml``
   * - core_wordline_delay (own row)
     - 0.430 ns, RD_EN at the slices to 90 % of VDD on read wordline 15
     - ss_1v62_0C
     - at most 0.5 ns
     - core_wordline, extracted core, ``signoff/brz_core.toml``
   * - row_wordline_delay (own row)
     - 0.438 ns, into sixteen read stack gates and 23.8 fF of wire
     - ss_1v62_0C
     - at most 0.5 ns
     - row_wordline, extracted slice, ``signoff/brz_row.toml``
   * - bitline_hold_sf (own row)
     - 0.992 VDD
     - sf_1v98_100C
     - at least 0.70 VDD
     - bitline_hold, extracted
   * - input_setup_addr, _we (own rows)
     - 0.205 ns
     - ss_1v62_0C
     - at most 0.4 ns
     - setup, extracted
   * - input_setup_wdata (own row)
     - 0.352 ns, with ZWS high, right after a suppressed zero write
     - ss_1v62_0C
     - at most 0.4 ns
     - setup, extracted
   * - input_setup_zws (own row)
     - 0.114 ns, every lead passed
     - fs_1v62_0C
     - at most 0.4 ns
     - setup, extracted
   * - rdata_hold (own row)
     - 1.045 ns after clk_n rises
     - ff_1v98_100C
     - at least 0.1 ns
     - patterns, extracted
   * - nullify_short_pulse (own row)
     - 0.493 ns, and its word reads zero
     - sf_1v98_100C
     - at most 0.6 ns
     - nullify, extracted
   * - array_dead_ratio (own row)
     - 0.231
     - ff_1v98_100C
     - at most 0.35
     - model bench, brz_array with the extracted column
   * - powerdown_current_ff (own stretch row)
     - 0.075 uA
     - ff_1v98_100C
     - 1.0 uA
     - powerdown, extracted
   * - zero_write_function (own row)
     - 0 errors at each corner
     - all five
     - 0
     - nullify, extracted
   * - zero_write_coverage (own row)
     - 5 cases
     - all five
     - at least 5
     - nullify, extracted
   * - zero_write_saving (own row)
     - 221.5 fJ, with the step error of ``signoff/pending``
     - tt_1v80_27C
     - at least 1 fJ
     - nullify, extracted
   * - zero_write_share (own stretch row)
     - 1.83 %, unmet
     - tt_1v80_27C
     - at least 10 %
     - nullify, extracted
   * - zero_detect_function (own row)
     - 0 wrong vectors at each corner
     - all five
     - 0
     - zero_detect, schematic
   * - zero_detect_coverage (own row)
     - 34 vectors
     - all five
     - at least 34
     - zero_detect, schematic
   * - write_margin (own row)
     - 0.238 VDD, mean less 3 sigma of 30 samples
     - fs_1v62_0C
     - at least 0.1 VDD
     - write_margin, schematic bit cell
   * - nullify_mismatch (own row)
     - 0.275 ns, mean plus 3 sigma of 30 samples
     - ss_1v62_0C
     - at most 0.6 ns
     - nullify_mismatch, schematic cells and driver
   * - idle_current (own stretch row)
     - 0.0083 uA at tt, 0.131 uA at ff
     - tt_1v80_27C, ff_1v98_100C
     - none
     - powerdown, extracted
   * - nullify_held_current (own row)
     - 1.62 nA, sixteen drivers with eight words dead, NULLIFY held high less held low
     - ff_1v98_100C
     - at most 4.8 nA
     - nullify_held, schematic drivers
   * - nullify_held_current_corners (own stretch row)
     - 0.052, 0.035, 0.036 and 0.310 nA at tt, ss, fs and sf
     - the four others
     - none
     - nullify_held, schematic drivers

Results by corner
~~~~~~~~~~~~~~~~~

The patterns bench also prints the stages of a read, the supply current of its checkerboard
window, and how long RDATA holds after CLK falls, from the CLK pin and from clk_n rising, where a
capture latch would close.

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
     - 1.459 ns
     - 0.597 ns
     - 0.216 ns
     - 0.283 ns
     - 0.518 mA
     - 1.425 ns
     - 1.318 ns
   * - ss_1v62_0C
     - 2.542 ns
     - 0.921 ns
     - 0.373 ns
     - 0.366 ns
     - 0.476 mA
     - 2.162 ns
     - 1.983 ns
   * - ff_1v98_100C
     - 1.176 ns
     - 0.508 ns
     - 0.193 ns
     - 0.271 ns
     - 0.615 mA
     - 1.129 ns
     - 1.045 ns
   * - fs_1v62_0C
     - 1.820 ns
     - 0.709 ns
     - 0.273 ns
     - 0.321 ns
     - 0.459 mA
     - 1.710 ns
     - 1.596 ns
   * - sf_1v98_100C
     - 1.261 ns
     - 0.522 ns
     - 0.187 ns
     - 0.270 ns
     - 0.596 mA
     - 1.266 ns
     - 1.170 ns

.. list-table::
   :header-rows: 1

   * - Corner
     - Input setup, addresses and WE
     - WDATA, with ZWS high
     - Nullify time
     - Shortest NULLIFY pulse at the pin
     - Nullify and zero-write errors
   * - tt_1v80_27C
     - 0.135 ns
     - 0.184 ns
     - 0.428 ns
     - 0.483 ns
     - 0 of 640 bits, 0
   * - ss_1v62_0C
     - 0.205 ns
     - 0.352 ns
     - 0.555 ns
     - 0.375 ns
     - 0 of 640 bits, 0
   * - ff_1v98_100C
     - 0.129 ns
     - 0.129 ns
     - 0.342 ns
     - 0.483 ns
     - 0 of 640 bits, 0
   * - fs_1v62_0C
     - 0.139 ns
     - 0.190 ns
     - 0.562 ns
     - 0.480 ns
     - 0 of 640 bits, 0
   * - sf_1v98_100C
     - 0.132 ns
     - 0.183 ns
     - 0.335 ns
     - 0.493 ns
     - 0 of 640 bits, 0

Leakage
~~~~~~~

In idle (CLK stopped low, PD low) and in power-down, every pfet of the periphery that is off is
pfet_01v8_hvt, except the two of the WE path in the clock block, so at tt_1v80_27C and
ff_1v98_100C, where it was measured, the macro's standby current is mostly that of the read
stacks of the array and of the kit cells. At ss this does not hold in power-down. The clamped
bitlines leave each of the 32 keepers (pfet_01v8_hvt, W 0.42 um, L 0.5 um) off with the whole
supply across it, and the kit's ss model of exactly that size leaks far more in that state
than its tt and ff models, so the keepers set the power-down current at ss. The powerdown bench
does not run at ss, so no figure is given. The bench holds WE low. With WE latched high the WE
path's inverter pfet is off, which by the kit's device leakage would add about 80 nA at
ff_1v98_100C (an estimate, not simulated). The powerdown bench measures both states with the
current of each block, at tt_1v80_27C and ff_1v98_100C (see the design note on idle and
power-down leakage). Before: the design of commit
ada542c, with the bench of commit df4c570 at a 200 ps step cap. After: the sources of commit
607f0dc. Each figure is from one ``signoff sim`` of the powerdown bench, in nA. At tt the
figures after the pass are at the floor that ngspice's default gmin sets, and are an upper bound.

.. list-table::
   :header-rows: 1

   * - Block
     - ff idle, before
     - ff idle, after
     - ff power-down, before
     - ff power-down, after
     - tt idle, before
     - tt idle, after
     - tt power-down, after
   * - 48 wordline drivers
     - 11736
     - 4.26
     - 11736
     - 3.98
     - 23.6
     - 0.37
     - 0.33
   * - 32 senses and 256 cells (array VPWR)
     - 6393
     - 28.1
     - 2041
     - 25.3
     - 23.0
     - 1.71
     - 2.17
   * - 6 predecoders
     - 2907
     - 4.98
     - 2907
     - 5.05
     - 9.34
     - 0.77
     - 0.32
   * - 16 write drivers
     - 2620
     - 7.11
     - 2620
     - 8.15
     - 7.40
     - 0.85
     - 0.63
   * - 16 nullify drivers
     - 2613
     - 1.11
     - 2613
     - 1.11
     - 6.82
     - 0.08
     - 0.08
   * - clock
     - 1873
     - 1.69
     - 1111
     - 3.05
     - 5.37
     - 0.0
     - 0.33
   * - read bitlines (array VPRE)
     - 54.4
     - 59.9
     - 2871
     - 6.16
     - 1.27
     - 1.27
     - 0.01
   * - 29 input latches
     - 13.8
     - 15.8
     - 13.7
     - 15.3
     - 1.67
     - 1.28
     - 0.99
   * - sequencer
     - 1.30
     - 1.35
     - 1.61
     - 1.33
     - 0.10
     - 0.12
     - 0.44
   * - macro
     - 28212
     - 124
     - 25914
     - 69.4
     - 78.6
     - 6.4
     - 5.3

With zero-write suppression the powerdown bench held its checkerboard by initial conditions and
wrote word 15 once more before the clock stopped, with ZWS low. It writes the whole checkerboard
again since the pull-up of QB changed (design note on sign-off time). ``signoff sim`` of this design gave
0.127 uA in idle and 0.071 uA powered down at ff_1v98_100C, and 0.0095 and 0.0063 uA at
tt_1v80_27C, near the figures above. brz_zero_detect drew 1.5 nA in idle at ff and the thirty
input latches 16.2 nA.

The model bench also runs brz_array with every word dead beside every word holding ones. The
ratio of the two is the row array_dead_ratio at ff_1v98_100C. At the cold corners the array's
currents are picoamperes, mostly the simulator's gmin, and the ratio there says little.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst model error
     - Array, all ones (VPWR + VPRE)
     - Array, all dead
     - Dead over ones (model)
     - Array VPRE, dead_ones
     - Nullify energy of a word of ones
     - Breakeven
   * - tt_1v80_27C
     - 3.24 %
     - 0.991 nA
     - 0.247 nA
     - 0.249 (0.250)
     - 0.067 nA
     - 348 fJ
     - 416,530 cycles
   * - ss_1v62_0C
     - 4.66 %
     - 0.152 nA
     - 0.0564 nA
     - 0.372 (0.386)
     - 0.00174 nA
     - 275 fJ
     - 2.9e6 cycles
   * - ff_1v98_100C
     - 5.68 %
     - 127.6 nA
     - 29.4 nA
     - 0.231 (0.235)
     - 16.7 nA
     - 442 fJ
     - 3,655 cycles
   * - fs_1v62_0C
     - 1.40 %
     - 0.133 nA
     - 0.0559 nA
     - 0.420 (0.420)
     - 0.00138 nA
     - 291 fJ
     - 3.7e6 cycles
   * - sf_1v98_100C
     - 3.45 %
     - 231.3 nA
     - 31.9 nA
     - 0.138 (0.141)
     - 30.7 nA
     - 424 fJ
     - 1,725 cycles

At ff_1v98_100C a nullify of a word of ones draws 441.6 fJ: 74 fJ for the wire of the nullify
line (18.9 fF), 80 fJ for the driver and the gates of the sixteen discharge devices, and 288 fJ in
the cells, where the pull-up of Q fights the discharge gate until QB has risen (442.1 fJ and
80.6 fJ before the driver's NULLIFY pull-up went to the high threshold). A dead word saves
12.1 nW, so the nullify pays for itself after 3655 cycles of 10 ns, against the stretch limit of
1000. Three design changes took it there from 4245 cycles: the pull-up of QB at L 0.35, a nullify
driver with a 3.0 um output pfet and a 0.5 um pull-down, and the nullify line at 0.14 um (design
note on the leakage model). The cells' flip alone needs about 2400 cycles.

Margins over mismatch
~~~~~~~~~~~~~~~~~~~~~

Each margin is taken over 30 mismatch samples of one schematic bit cell at every corner, mean
less three sigma for a lower bound and mean plus three sigma for an upper one (design note on
margins over mismatch). write_margin is the static write trip, the lower of a write of 0 and a
write of 1, as a fraction of VDD. nullify_mismatch is the shortest NULLIFY pulse at the pin after
which the cell stays under 10 % of VDD, with the driver and the word's load on its line.

.. list-table::
   :header-rows: 1

   * - Corner
     - hold_snm at 1.62 V
     - Write of 0, mean / sigma
     - Write of 1, mean / sigma
     - write_margin
     - nullify_mismatch, mean / mean plus three sigma
   * - tt_1v80_27C
     - 517 mV
     - 0.815 / 0.059 V
     - 0.785 / 0.053 V
     - 0.356 VDD
     - 0.139 / 0.164 ns
   * - ss_1v62_0C
     - 552 mV
     - 0.623 / 0.052 V
     - 0.597 / 0.055 V
     - 0.278 VDD
     - 0.227 / 0.275 ns
   * - ff_1v98_100C
     - 470 mV
     - 1.035 / 0.081 V
     - 1.001 / 0.065 V
     - 0.414 VDD
     - 0.113 / 0.132 ns
   * - fs_1v62_0C
     - 617 mV
     - 0.566 / 0.052 V
     - 0.537 / 0.057 V
     - 0.238 VDD
     - 0.194 / 0.239 ns
   * - sf_1v98_100C
     - 416 mV
     - 1.120 / 0.185 V
     - 1.070 / 0.075 V
     - 0.428 VDD
     - 0.106 / 0.124 ns

At sf one sample in 30 does not hold a 1 with its write wordline open and both write bitlines
high, a state that the write drivers never apply. Its write of 0 counts as a trip at VDD, which
widens that column's sigma there.

Other runs
~~~~~~~~~~

Outside CI, ``make setup-patterns`` at ss_1v62_0C read 1824 bits with 0 errors with every input
arriving 0.4 ns before the edge, the patterns followed by two writes with ZWS high right after
suppressed zero writes, on the extracted column with the sources of commit 72a570d, before the
core was drawn, and it was not run again with the extracted slices. Before it,
``make setup-patterns`` without those writes read 1632 bits with 0 errors, and ``make falling-edge``
read 1632 bits with 0 errors at tt and ss, both on the schematic column before it was drawn. ``make crossings`` ran each block's shortest
bench at six crossings of process, supply, temperature and passives, with every block working
(design note on the crossings), before the leakage pass. None of these was run again after it.
``make model-sweep-dead`` ran the model beside brz_array over the number of dead words at
ff_1v98_100C after the leakage pass, within 5.7 %, and ``make model-sweep-temperature`` from 0 to
100 C at tt before it, within 9.8 % (design note on the leakage model). brz_column on its own
(``signoff/brz_column.toml``) passes DRC in the kit's KLayout deck and in Magic's full rules,
netgen LVS of its 194 devices, ten of them pfet_01v8_hvt, and bitline_hold on its extraction,
with SIGNOFF PASS (``signoff run`` on the sources of commit 7ec6674, and again in ``.ci/run`` of
122e4b5). In that run ``signoff/brz_row.toml`` passed DRC in both decks, netgen LVS (circuits
matched uniquely) and its row, and ``signoff/brz_core.toml`` passed DRC in both decks, netgen LVS,
its row at three corners, and caught its planted slip by LVS (design note on the core layout).

Plots
-----

``make plots`` makes the first three from the last sign-off run and the dead-word sweep. The
first two below come from the clean-clone run of commit 122e4b5, made by the functions of
``benches/plots.py`` that ``make plots`` calls, and the third from ``make model-sweep-dead`` on
the sources of commit 607f0dc, after the leakage pass.

.. figure:: read_ss.png

   A read of word 9 on port 0 at ss_1v62_0C (patterns bench, extracted columns and slices). Bit 0 reads 1,
   bit 1 reads 0.

.. figure:: access_corners.png

   Read access at the five corners (patterns bench, extracted columns and slices).

.. figure:: leakage_dead_words.png

   Read bitline leakage (VPRE) of brz_array against the number of dead words at ff_1v98_100C,
   the model beside the transistors (extracted column).

.. figure:: brz_column.png

   The drawn read column, brz_column, lying on its side with the sense blocks on the right.

.. figure:: brz_column_cells.png

   Two mirrored bit cells and the port 1 sense of brz_column, turned as above. The sense's five
   pfets lie under the HVTP area.

.. figure:: brz_core.png

   The drawn core, brz_core: sixteen row slices on the left, under the 27 met2 tracks of the
   predecoded lines and enables, beside the sixteen columns, with the senses at the foot.

.. figure:: brz_core_slices.png

   Two mirrored row slices, words 2 and 3, beside the cells of column 0. From the left, each
   slice holds the nullify driver, the write wordline driver and the two read wordline drivers.
