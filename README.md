# Brinz

Brinz is a 16-word by 16-bit register file macro on SKY130 with two read ports and one write
port. Each bit cell carries a discharge gate on its true node, so a dead register is forced to
zero and its low-threshold read stacks stop leaking from the read bitlines. With ZWS high, a zero
written into a word is dropped, since a nullified word already holds zero. The macro also has a
power-down state with clamped bitlines and a defined wake-up.

```
 RADDR0 RADDR1 WADDR WDATA WE ZWS  CLK     PD        DEAD[15:0] NULLIFY
   |      |      |     |    |  |    |       |            |        |
 [ input latches, 30 bits ]<-OPEN-[brz_clock]<-[brz_sequencer]  [brz_nullify_driver x16]
   |      |      |     |    |  |    |PRE_N CLAMP RD_EN WR_EN  |READY   |NL
   |      |      |     +-->[brz_zero_detect]-ZERO->|                    |
 [dec R0][dec R1][dec W]    |       |                                   |
   +-------+-------+--------+-------+-----------------------------------+
   |   brz_array: 16 x brz_column (16 x brz_bitcell + 2 x brz_sense)      |<- [brz_write_driver x16]
   +----------------------------------------------------------------------+
              |RDATA0[15:0]          |RDATA1[15:0]
```

## Headline results

Each figure is the worst over the corners that its row names, from `.ci/run` on a clean clone of
commit 55c1ed6 with the drawn column extracted, unless the line says otherwise.
The datasheet, `doc/datasheet.rst`, has every row, the figures at each corner, pins, timing and
the rules of use.

| Figure | Result | Corner | Limit |
|---|---|---|---|
| Pattern and nullify read-back errors, both ports | 0 of 1632 and 0 of 640 bits | all five | 0 |
| Read access, CLK to RDATA | 2.482 ns | ss_1v62_0C | 4.0 ns |
| Supply current at 100 MHz, two reads and a write | 0.496 mA | tt_1v80_27C | 1.5 mA |
| Nullify time, word of ones to zero | 0.617 ns | ss_1v62_0C | 5.0 ns |
| Wake time, power-down release to first read | 4.344 ns | ss_1v62_0C | 6.0 ns |
| Read bitline leakage, column of zeros over ones | 0.127 | ff_1v98_100C | 0.35 |
| Array idle current, every word dead over every word at ones | 0.234 | ff_1v98_100C | 0.35 (own row) |
| Power-down current | 0.0063 uA at tt, 0.071 uA at ff | tt, ff | 1.0 uA (stretch) |
| Hold noise margin, mean less 3 sigma at 1.62 V | 409 mV | sf_1v98_100C | at least 150 mV |
| Zero-write cases, bits and wordlines wrong | 0 of 256 bits, 0 wordlines | all five | 0 (own row) |
| Energy saved by a suppressed zero write, two reads of ones | 174.2 fJ, 1.53 % of the cycle | tt_1v80_27C | at least 1 fJ (own row), 10 % (stretch, unmet) |
| WDATA setup with ZWS high | 0.297 ns | ss_1v62_0C | 0.4 ns (own row) |
| Area of the drawn column (`signoff run signoff/brz_column.toml`) | 488.3 um2 | | none |
| Nullify breakeven of a word of ones, model | 4245 cycles, unmet | ff_1v98_100C | 1000 cycles (stretch) |

## Sources

Leaf cells are xschem schematics in `xschem/`, the levels above are SPICE in `spice/`, the
sequencer is SystemVerilog in `rtl/`, synthesised by Yosys to sky130_fd_sc_hd cells and written
as SPICE by OpenROAD. One read column, brz_column, is drawn by a Magic script in `layout/`
(pictures in `doc/brz_column.png` and, closer, `doc/brz_column_cells.png`), and every bench that holds the column simulates its
extraction. Supply nets are VPWR and VGND at every level. Benches are ngspice decks in
`benches/`, design notes are in `doc/notes/`, and the review of the plan with the run that
covers each finding is in `doc/design_review.rst`.

## Datasheet and results

Pins, timing, the rules of use, the operating modes and the results of every row, each figure
with the run that made it, are in the datasheet, `doc/datasheet.rst`. In `.ci/run` on a clean
clone of commit 55c1ed6, `signoff/brinz.toml` ended SIGNOFF PASS, with every row met at every
corner that it names, and `signoff/brz_column.toml` ended SIGNOFF PASS. Its row figures are the
datasheet's to the last digit printed. brz_column is simulated from the extraction of its layout
in every bench that holds it. The stretch row breakeven is unmet at 4245 cycles against 1000 at
ff_1v98_100C and stands in `signoff/pending` with its cause, as does the stretch row
zero_write_share at 1.53 % against 10 %.

Five planted faults, each a patch that signoff applies to a copy of the project, were caught in
that run:

| Fault | Patch | Row | Caught |
|---|---|---|---|
| Q-side pull-down of the bit cell with its gate on Q | `tests/cases/bitcell_pulldown_gate.patch` | hold_snm | -48 mV at ff_1v98_100C against at least 150 mV |
| nullify lines of every column rotated by one word in brz_array | `tests/cases/rotated_nullify_lines.patch` | model_agreement | 64.5 % at tt_1v80_27C against at most 20 %, and over 20 % at two more corners |
| sequencer's clamp register clocked on the falling edge | `tests/cases/clamp_on_falling_edge.patch` | logic_bench | 402 failed checks |
| one WDATA input of the zero detect tied to VGND | `tests/cases/zero_detect_input_tied_low.patch` | zero_detect_function | 1 wrong vector at each of the five corners |
| via1 of the read stacks left out of the drawn column | `tests/cases/open_read_bitline.patch` (`signoff/brz_column.toml`) | LVS | sixteen stacks missing on each read bitline |

The logic bench (`tb/run.py`, `make logic` outside signoff) runs a self-checking testbench of
the sequencer RTL against a reference of its table, and a reset test, in Icarus Verilog
(`doc/notes/sequencer_bench.rst`). The flow bench (`make flow` outside signoff) takes
brz_sequencer through the stock OpenROAD-flow-scripts on sky130hd (`doc/notes/sequencer_flow.rst`).
The model bench compares the leakage model of `model/` with brz_array at every corner
(`doc/notes/leakage_model.rst`). The powerdown bench measures the idle and powered-down current
of every block at tt and ff (`doc/notes/idle_leakage.rst`).

Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Run time

CPU time of one run of each bench on one ngspice thread, with the extracted column, measured
with `signoff sim` and `/usr/bin/time` while four to nine other runs shared the machine. Patterns,
setup, powerdown, wake and zero_detect are from the sources of this release, the rest from those
of commit 607f0dc. A whole-macro run peaks at 3.9 GB. Each bench's `minutes` is its time-out.

| Bench | tt_1v80_27C | ss_1v62_0C | ff_1v98_100C | `minutes` |
|---|---|---|---|---|
| patterns | 13.4 min (607f0dc) | 13.4 min | 14.1 min | 25 |
| nullify, before the zero-write cycles | 12.2 min | 9.5 min | 9.8 min | 18 |
| setup, with bypass | 5.0 min | 4.7 min | | 8 |
| powerdown | 4.4 min | | 4.4 min | 12 |
| zero_detect | 25 s | 24 s | | 1 |
| model | 50 s | 52 s | | 2 |
| wake | | 2.4 min | | 4 |
| flow (before the leakage pass) | 1.1 min | | | 2 |
| logic | 1.5 s | | | 1 |
| bitline_hold, leakage | under 15 s | under 15 s | | 1 |
| hold_snm, 30 samples | under 30 s | under 30 s | | 1 |

`.ci/run` on a clean clone, with an empty HOME, runs the whole sign-off of both configurations,
planted faults included, with `-j 5` on this 8-core machine with 23 GB free. On commit 73fed0b it
took 46.3 minutes of wall time and 202.5 core-minutes (user plus system time), and on commit
55c1ed6, after the setup bench lost two leads, 47.8 minutes and 214.5 core-minutes, with 3.9 GB in
its largest process. Both are over the ceiling of 200 core-minutes that CI's 120 minutes on 2
cores leave, and over the aim of 170, and this stands in `signoff/pending`. The same sign-off
took 193.8 core-minutes on commit 5a9c177, before zero-write suppression. The mode added eight
cycles to every corner of the nullify bench, three edges, sixteen latches and the detect to the
setup bench, and the zero_detect bench with its fault. The powerdown bench now holds its
checkerboard by initial conditions, and the setup bench uses bypass. The second run did a little
less work than the first and took 6 % more, so the figure moves with the load of the machine by
more than the changes between them (`doc/notes/signoff_time.rst`). `-j` is the smaller of the cores and the free
memory over 4.5 GB.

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
are in the crossings note under `doc/notes`. `make model-sweeps` runs the leakage model beside brz_array
over the number of dead words and over temperature, writing CSV files under
`build/model_sweeps`. `make logic` and `make flow` run the logic and flow benches outside
signoff. `make plots` remakes the datasheet's plots from the last `make signoff` and
`make model-sweep-dead`.
