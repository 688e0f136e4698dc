# Brinz

Brinz is a 16-word by 16-bit register file macro on SKY130 with two read ports and one write
port. Each bit cell carries a discharge gate on its true node, so a dead register is forced to
zero and its low-threshold read stacks stop leaking from the read bitlines. The macro also has a
power-down state with clamped bitlines and a defined wake-up.

```
 RADDR0 RADDR1 WADDR WDATA WE      CLK     PD        DEAD[15:0] NULLIFY
   |      |      |     |    |       |       |            |        |
 [ input latches, 29 bits ]<-OPEN-[brz_clock]<-[brz_sequencer]  [brz_nullify_driver x16]
   |      |      |     |    |       |PRE_N CLAMP RD_EN WR_EN  |READY   |NL
 [dec R0][dec R1][dec W]    |       |                                   |
   +-------+-------+--------+-------+-----------------------------------+
   |   brz_array: 16 x brz_column (16 x brz_bitcell + 2 x brz_sense)      |<- [brz_write_driver x16]
   +----------------------------------------------------------------------+
              |RDATA0[15:0]          |RDATA1[15:0]
```

Leaf cells are xschem schematics in `xschem/`, the levels above are SPICE in `spice/`, the
sequencer is SystemVerilog in `rtl/`, synthesised by Yosys to sky130_fd_sc_hd cells and written
as SPICE by OpenROAD. One read column, brz_column, is drawn by a Magic script in `layout/`
(picture in `doc/brz_column.png`), and every bench that holds the column simulates its
extraction. Supply nets are VPWR and VGND at every level. Benches are ngspice decks in
`benches/`, design notes are in `doc/notes/`, and the review of the plan with the run that
covers each finding is in `doc/design_review.rst`.

## Interface

CLK runs at 100 MHz with a 50 % duty cycle. Low precharges the read bitlines, high reads and
writes. The synchronous inputs (RADDR0, RADDR1, WADDR, WDATA, WE) are latched at the rising edge.
RDATA is captured on the falling edge.

| Rule | Value |
|---|---|
| Setup of RADDR0, RADDR1, WADDR, WDATA and WE before the rising edge | 0.4 ns |
| Hold after the rising edge | shorter than a sky130_fd_sc_hd flip-flop's clock-to-output by at least 0.1 ns |
| RDATA valid after the rising edge (read access) | 1.87 ns at most |
| RDATA held after CLK falls | 1.0 ns at least |
| A live word's DEAD bit low before NULLIFY rises, and until NULLIFY has fallen | 0.5 ns at least |
| A word is not written while its nullify line (DEAD and NULLIFY) is high | |
| PD changes only while CLK is low, and CLK stops low | |
| PD, rising or falling, before the next rising edge of CLK | 2.0 ns at least |
| After every rise of PD, rising CLK edges before the clock stops | at least one |
| After power-up, PD held high for rising CLK edges | at least one |
| PD release to the first rising edge (t_wake) | 2.0 ns at least |

The setup is the worst measured (0.204 ns at ss_1v62_0C) with 0.1 ns of margin, rounded up
(`doc/notes/input_setup.rst`). A live word keeps its data at every corner when its DEAD bit
falls anywhere from 0 to 0.5 ns before NULLIFY rises, and loses it when the bit falls 0.2 ns
after, so the 0.5 ns rule leaves room for skew in the core's wiring (`doc/notes/crossings.rst`).
Without a rising edge after PD rises, the bitline clamp never engages.

## Results

The figures below are from `.ci/run` on a clean clone of commit 572359a, that is
`signoff run -j 5` on each configuration, which reproduced the figures of the single-bench runs
made while designing. brz_column is simulated from the extraction of its layout (parasitics "c")
in every bench that holds it. The other blocks, the input latches and the bench's kit cells are
schematics with estimated wire loads, which signoff reports as "met on the schematic". A row's
figure is its worst over the corners that the row names.

| Row | Figure | Corner of the figure | Limit | State |
|---|---|---|---|---|
| function_typical | 0 bit errors | tt_1v80_27C | 0 | met |
| function_corners | 0 bit errors at each of the five corners | all | 0 | met |
| function_coverage | 1632 bits | all | at least 1536 | met |
| read_access | 1.869 ns | ss_1v62_0C | 4.0 ns | met, extracted column |
| supply_current | 0.496 mA | tt_1v80_27C | 1.5 mA | met, extracted column |
| nullify_time | 0.539 ns | ss_1v62_0C | 5.0 ns | met |
| nullify_function | 0 bit errors at each of the five corners | all | 0 | met |
| nullify_coverage | 640 bits | all | at least 512 | met |
| bitline_hold | 0.993 VDD | ff_1v98_100C | at least 0.70 VDD | met, extracted column |
| leakage_ratio | 0.127 | ff_1v98_100C | 0.35 | met, extracted column |
| wake_time | 3.787 ns | ss_1v62_0C | 6.0 ns | met, extracted column |
| hold_snm | 409 mV, mean less 3 sigma of 30 samples | sf_1v98_100C at 1.62 V | at least 150 mV | met, schematic bit cell |
| powerdown_current (stretch) | 0.073 uA | tt_1v80_27C | 1.0 uA | met |
| column_area (stretch) | 488.3 um2 | drawn column | none | measured |
| model_agreement | 3.38 %, worst pattern and supply (dead_ones, VPRE) | tt_1v80_27C | at most 20 % | met in `signoff sim` runs, not yet in a `.ci/run`; model against the array with the extracted column |
| breakeven (stretch) | 4201 dead cycles | ff_1v98_100C | at most 1000 cycles | missed in `signoff sim` runs, model |
| logic_bench | 0 failed checks | RTL in Icarus, no corners | 0 | met |
| logic_checks | 33625 checks | RTL in Icarus, no corners | at least 1000 | met |
| logic_reset | 0 unknown outputs | RTL in Icarus, no corners | 0 | met |
| flow_setup_slack | 0.283 ns | ss_n40C_1v60 Liberty, 5 % derate | at least 0 | met, routed |
| flow_hold_slack | 0.462 ns | ff_n40C_1v95 Liberty, 5 % derate | at least 0 | met, routed |
| flow_violations | 0 | detailed route | 0 | met |
| bitline_hold_sf (own row) | 0.993 VDD | sf_1v98_100C | at least 0.70 VDD | met, extracted column |
| input_setup_addr, _wdata, _we (own rows) | 0.204 ns | ss_1v62_0C | at most 0.4 ns | met |
| rdata_hold (own row) | 0.949 ns after the capture gate closes | ff_1v98_100C | at least 0.1 ns | met |

The logic rows come from `signoff sim signoff/brinz.toml logic` on the sequencer RTL, not from
the clean-clone run. The bench (`tb/run.py`, `make logic` outside signoff) runs a self-checking
testbench against a reference of the sequencer table and a reset test in Icarus Verilog, in
1.5 s of CPU time (`doc/notes/sequencer_bench.rst`). Its planted fault, the clamp register
clocked on the falling edge of CLK, fails logic_bench with 402 failed checks.

The flow rows come from `make flow`, which takes brz_sequencer from its RTL through the stock
OpenROAD-flow-scripts on sky130hd in 66 s of CPU time, with the slow and fast corners timed on
the routed layout. The kit has no Liberty at 1.98 V, so setup is timed at ss_n40C_1v60, which
is slower than the slow corner, and hold at ff_n40C_1v95 (`doc/notes/sequencer_flow.rst`).

brz_column on its own (`signoff/brz_column.toml`, kind analog) passes DRC in the kit's KLayout
deck and in Magic's full rules, netgen LVS of all 194 devices, and bitline_hold at 0.993 VDD on
its extraction at ff_1v98_100C, with SIGNOFF PASS. Its planted layout fault (a via1 left out of
the read stacks) fails LVS, and the planted bit cell fault of `signoff/brinz.toml` (a gate label
of the Q-side pull-down reading Q) fails hold_snm, as they must.

The patterns bench also prints the stages of a read, the supply current of its checkerboard
window, and how long RDATA holds after CLK falls, from the CLK pin and from the capture latch's
gate.

| Corner | Access | CLK to RD_EN | RD_EN to wordline | Wordline fall to precharge | Supply | RDATA hold after CLK | after the capture gate |
|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 1.236 ns | 0.485 ns | 0.194 ns | 0.300 ns | 0.496 mA | 1.313 ns | 1.230 ns |
| ss_1v62_0C | 1.869 ns | 0.712 ns | 0.281 ns | 0.400 ns | 0.432 mA | 1.938 ns | 1.810 ns |
| ff_1v98_100C | 0.939 ns | 0.380 ns | 0.148 ns | 0.277 ns | 0.631 mA | 1.019 ns | 0.949 ns |
| fs_1v62_0C | 1.545 ns | 0.585 ns | 0.235 ns | 0.351 ns | 0.441 mA | 1.578 ns | 1.489 ns |
| sf_1v98_100C | 1.088 ns | 0.431 ns | 0.171 ns | 0.287 ns | 0.576 mA | 1.126 ns | 1.049 ns |

| Corner | Input setup (addresses, WDATA, WE) | Nullify time | Nullify bits, errors |
|---|---|---|---|
| tt_1v80_27C | 0.134 ns (WE 0.082 ns) | 0.355 ns | 640, 0 |
| ss_1v62_0C | 0.204 ns | 0.539 ns | 640, 0 |
| ff_1v98_100C | 0.077 ns | 0.304 ns | 640, 0 |
| fs_1v62_0C | 0.089 ns | 0.508 ns | 640, 0 |
| sf_1v98_100C | 0.131 ns (WE 0.080 ns) | 0.333 ns | 640, 0 |

Against the schematic column with estimated wire loads, the extracted column reads 0.34 ns
slower at ss (1.53 ns before) and the supply rises from 0.39 to 0.50 mA at tt, because each read
bitline carries 21 fF of wire rather than the 10 fF estimated (`doc/notes/column_layout.rst`).

Outside CI, `make setup-patterns` at ss_1v62_0C read 1632 bits with 0 errors with every input
arriving 0.4 ns before the edge, `make falling-edge` read 1632 bits with 0 errors at tt and ss
(both on the schematic column, before it was drawn), and `make crossings` ran each block's
shortest bench at six crossings of process, supply, temperature and passives, with every block
working (`doc/notes/crossings.rst`).

Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Run time

CPU time of one run of each bench on one ngspice thread, with the extracted column, measured
with `signoff sim` and `/usr/bin/time` while other runs shared the machine. A whole-macro run
peaks at 3.9 GB. Each bench's `minutes` is about 1.5 times its time.

| Bench | tt_1v80_27C | ss_1v62_0C | `minutes` |
|---|---|---|---|
| patterns | 16.8 min | 15.7 min | 25 |
| nullify | 12.3 min | 11.8 min | 18 |
| setup | 3.3 min | | 5 |
| wake | | 2.3 min | 4 |
| powerdown | 7.6 min | | 11 |
| bitline_hold, leakage | under 15 s | under 15 s | 1 |
| hold_snm, 30 samples | under 30 s | under 30 s | 1 |

`.ci/run` on a clean clone of commit 572359a ran the whole sign-off of both configurations,
planted faults included, with `-j 5` on this 8-core machine with 23 GB free. It took 36.8 minutes
of wall time and 167.5 core-minutes (user plus system time), with 3.9 GB in its largest process.
That is inside the 170 core-minutes that CI's 120 minutes on 2 cores allow, with little to spare:
patterns takes 81 and nullify 60 of them. A second `.ci/run`, on a clean clone of commit 3519a39,
printed the same figures to the last digit in 36.0 minutes and 163.0 core-minutes. `-j` is the
smaller of the cores and the free memory over 4.5 GB.

## Use

The project needs `signoff`, the sign-off command installed on this machine, with xschem,
ngspice, Icarus Verilog, Yosys, OpenROAD and the sky130A kit under `PDK_ROOT`. On a fresh machine:

```
make signoff            # build from source, then signoff run on every configuration in signoff/
make test               # build from source, then the unit tests of the measurement scripts
```

`.ci/run` runs both and prints `signoff/pending`. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that every failed item stands in
`signoff/pending`.

Outside CI, `make sim BENCH=NAME CORNER=NAME` runs one bench at one corner,
`make falling-edge CORNER=NAME` runs the patterns bench with its synchronous inputs changing
exactly at the falling edge of CLK instead of from flip-flops, and `make setup-patterns` runs it
with every synchronous input arriving the published setup (0.4 ns) before the rising edge, at
ss_1v62_0C unless CORNER is given. The input setup and that run are described in
`doc/notes/input_setup.rst`. `make crossings` runs each block's
shortest bench, with bitline_hold, leakage and hold_snm, at the locked corners and at the
crossings of process, supply, temperature and passives in `benches/crossings.toml`. Its results
are in the crossings note under `doc/notes`.
