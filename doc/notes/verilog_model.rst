Verilog model
=============

A core that uses Brinz simulates it in RTL, so the macro has a behavioural SystemVerilog model,
``views/brz_macro.sv``, with brz_macro's pins (VPWR and VGND under ``USE_POWER_PINS``). It is a
simulation model and not meant for synthesis. The published figures are its parameters:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - SETUP
     - 0.4 ns
     - setup of RADDR0, RADDR1, WADDR, WDATA, WE and ZWS before the rising edge
   * - HOLD
     - 0.1 ns
     - hold of the same inputs after the edge
   * - ACCESS
     - 2.55 ns
     - rising edge to RDATA valid
   * - RDATA_HOLD
     - 1.0 ns
     - RDATA held after CLK falls
   * - NULLIFY_WIDTH
     - 0.6 ns
     - shortest NULLIFY pulse
   * - DEAD_SETUP
     - 0.5 ns
     - DEAD of a live word low before NULLIFY rises
   * - T_WAKE
     - 2.0 ns
     - PD release to the first valid read

The datasheet publishes the hold as met by a kit flip-flop on the same clock. The model needs a
number, which is the hold at the macro's pins measured from the CLK pin. The latch hold bench
(``benches/blocks/latch_hold.sp``, schematic) finds it with two pin probes, each driven by a
sky130_fd_sc_hd__buf_1 with no wire as in the macro benches, and prints it as input_hold. In
``signoff sim benches/crossings.toml latch_hold`` at the five locked corners and the six
crossings on commit 9d725a6 it was 0.091 ns at worst, at ss_1v62_0C, so HOLD is 0.1 ns. The row
model_hold of that configuration holds the figure against HOLD at each corner. The bench's CLK
comes through a buf_4, whose slower edge than the macro benches' clkbuf_16 lengthens the hold
measured from the CLK pin.

The latch's own hold, from OPEN falling, leaves out the 60 to 110 ps from the CLK pin to OPEN,
and 10 fF of wire on a probe slows its edge enough to shorten the hold by about 45 ps at ss, so
neither stands in for the hold at the pins.

Operation
---------

The inputs are taken at the rising edge. A write with WE high stores WDATA in word WADDR, unless
ZWS is high and WDATA is zero. In the high phase each port reads its word: a bit that reads 1 is
unknown from the edge until the access time and then 1, a bit that reads 0 stays low, since the
sense output only rises. RDATA holds for RDATA_HOLD after CLK falls and then goes low with the
precharge. While a word's DEAD bit and NULLIFY are both high the word is held at zero.

With PD high no wordline opens and READY is low at once. At the next rising edge the clamp
engages and both RDATA buses go high, as the senses drive them with the bitlines at VGND. When PD
falls RDATA is unknown until T_WAKE later and then low. A read at an edge less than T_WAKE after
the release is unknown, and READY rises at the first edge after it.

Every word powers up unknown, and the rules of use ask for every word to be nullified before ZWS
is first raised.

Timing checks
-------------

The installed Icarus ignores specify blocks, and with ``-gspecify`` it reports that timing checks
are not supported, so the model keeps, for each synchronous input, when it last moved, its value
before that, and which bits moved in the last burst of changes. At an edge it checks these on
``$realtime``:

- A change in the edge's own time step belongs to the next cycle and meets hold, whether the core
  updated the input before or after the model saw the edge.
- An input that moved less than SETUP before the edge, or within HOLD after it, is late.
- A late WADDR or WE, with a write enabled, makes unknown every word that matches the address on
  the bits that did not move. With WE alone late that is the addressed word.
- A late WDATA, or a late ZWS on a zero write, makes the addressed word unknown.
- A late RADDR makes that port's RDATA unknown for the cycle.

The asynchronous rules are checked the same way. A NULLIFY pulse shorter than NULLIFY_WIDTH leaves
the bits of its words that held 1 unknown, a live word whose DEAD fell less than DEAD_SETUP
before NULLIFY rose gets the same, and a write to a word held by its nullify line makes it
unknown. A read of the word written in the same cycle is unknown. Analog timing inside the cycle
beyond these figures is not modelled.

Testbench
---------

``tb/run_macro.py`` (bench ``macro_model`` in ``signoff/brinz.toml``) writes one event file with
``tb/macro_vectors.py`` and runs two testbenches in Icarus. ``tb/brz_macro_tb.sv`` applies the
events and counts the checks:

- The cycle lists of the patterns, nullify and wake benches (``benches/sequence.py``), with the
  synchronous inputs changing 0.25 ns after the edge and the asynchronous pins where the
  transistor benches' sources start to move. Every checked read is compared, 0.5 ns before CLK
  falls, with the expected data that the transistor benches use, and each list's last words
  with what it should leave. The nullify bench's shortest pulse is 0.55 ns at its source, since
  its buffer widens it. The model sees the source, so that pulse is replayed at the published
  0.6 ns.
- Twelve input timing cases, two for each synchronous input, each after a clear and a write of
  every word. In one the input arrives 0.3 ns before the edge, 0.1 ns inside the setup, and the
  words or the port predicted above must be unknown with every other word intact. In the other it
  arrives 0.4 ns ahead and the data must be right.
- One cycle whose inputs change in the edge's own time step, which must write and read with the
  values from before it.

``tb/brz_macro_reset.sv`` drives the pins from time zero with PD high and every word dead, and
samples READY, the words and RDATA every 0.25 ns. Nothing may be unknown except RDATA before the
first read.

The rows macro_model_failures, macro_model_checks (448, the count that the event file gives) and
macro_model_reset judge the bench. A planted patch, ``tests/cases/model_without_setup.patch``,
sets the setup to zero, and the late-input cases catch it: in a run of the bench on the patched
model outside signoff, nine checks failed (both late reads and the late WADDR, WDATA, WE and ZWS
words). In ``.ci/run`` on a clean clone of commit fe2e0f6 the fault was caught the
same way, with 9 failed checks.
