# Brinz

Brinz is a 16-word by 16-bit register file macro on SKY130 with two read ports and one write
port. Each bit cell carries a discharge gate on its true node, so a dead register is forced to
zero and its low-threshold read stacks stop leaking from the read bitlines. With ZWS high, a zero
written into a word is dropped, since a nullified word already holds zero. The macro also has a
power-down state with clamped bitlines and a defined wake-up.

```
 RADDR0 RADDR1 WADDR WDATA WE ZWS   CLK   PD
   |      |      |     |    |  |     |     |
 [ input latches, 30 bits ]<--OPEN--[brz_clock]<--[brz_sequencer]--> READY
   |      |      |     |    |  |     | PRE_N CLAMP RD_EN WR_EN
   |      |      |     +--[brz_zero_detect]--ZERO-->|
 [pre R0][pre R1][pre W]   |                        |          DEAD[15:0] NULLIFY
   |  PA and PB lines      |                        |             |         |
 +-------------------------+------------------------+-------------+---------+--+
 | brz_core                                                                    |
 | [brz_row x16: read, write and nullify   [brz_array: 16 x brz_column,       |<--[brz_write_driver x16]
 |  line drivers of one word each]          16 x brz_bitcell + 2 x brz_sense] |
 +-----------------------------------------------------------------------------+
              |RDATA0[15:0]          |RDATA1[15:0]
```

## Headline results

Each figure is the worst over the corners that its row names, from `.ci/run` on a clean clone of
commit 122e4b5 with the drawn columns and row slices extracted, unless the line says otherwise.
The datasheet, `doc/datasheet.rst`, has every row, the figures at each corner, pins, timing and
the rules of use.

| Figure | Result | Corner | Limit |
|---|---|---|---|
| Pattern and nullify read-back errors, both ports | 0 of 1632 and 0 of 640 bits | all five | 0 |
| Read access, CLK to RDATA | 2.542 ns | ss_1v62_0C | 4.0 ns |
| Supply current at 100 MHz, two reads and a write | 0.518 mA | tt_1v80_27C | 1.5 mA |
| Nullify time, word of ones to zero | 0.555 ns | ss_1v62_0C | 5.0 ns |
| Wake time, power-down release to first read | 4.413 ns | ss_1v62_0C | 6.0 ns |
| Read bitline leakage, column of zeros over ones | 0.127 | ff_1v98_100C | 0.35 |
| Array idle current, every word dead over every word at ones | 0.231 | ff_1v98_100C | 0.35 (own row) |
| Power-down current | 0.0051 uA at tt, 0.075 uA at ff | tt, ff | 1.0 uA (stretch) |
| Hold noise margin, mean less 3 sigma at 1.62 V | 416 mV | sf_1v98_100C | at least 150 mV |
| Static write trip, mean less 3 sigma | 0.238 VDD | fs_1v62_0C | at least 0.1 VDD (own row) |
| Shortest clearing NULLIFY pulse of one cell, mean plus 3 sigma | 0.275 ns | ss_1v62_0C | 0.6 ns (own row) |
| Zero-write cases, bits and wordlines wrong | 0 of 256 bits, 0 wordlines | all five | 0 (own row) |
| Energy saved by a suppressed zero write, two reads of ones | 221.5 fJ, 1.83 % of the cycle, with the step error of `signoff/pending` | tt_1v80_27C | at least 1 fJ (own row), 10 % (stretch, unmet) |
| WDATA setup with ZWS high, right after a suppressed zero write | 0.352 ns | ss_1v62_0C | 0.4 ns (own row) |
| Nullify drivers' current with NULLIFY held high, over held low, eight words dead | 1.62 nA | ff_1v98_100C | 4.8 nA (own row) |
| Read wordline, RD_EN at the row slices to 90 % of VDD (`signoff/brz_core.toml`) | 0.430 ns | ss_1v62_0C | 0.5 ns (own row) |
| Area of the drawn column (`signoff run signoff/brz_column.toml`) | 488.3 um2 | | none |
| Area of the drawn core, array and row slices (`signoff run signoff/brz_core.toml`) | 8948.9 um2, 34.96 um2 a bit | | none |
| Nullify breakeven of a word of ones, model | 3655 cycles, unmet after three attempts, out of reach by the lock | ff_1v98_100C | 1000 cycles (stretch) |

## Sources

Leaf cells are xschem schematics in `xschem/`, the levels above are SPICE in `spice/`, the
sequencer is SystemVerilog in `rtl/`, synthesised by Yosys to sky130_fd_sc_hd cells and written
as SPICE by OpenROAD. The core, brz_core, is drawn by short Magic scripts in `layout/`: the
read column brz_column, the row slice brz_row with the four line drivers of one word, and the
core itself, which places sixteen of each and draws the tracks and wires between them (pictures
in `doc/brz_column.png`, `doc/brz_core.png` and, closer, `doc/brz_column_cells.png` and
`doc/brz_core_slices.png`; design note on the core layout). Every bench that holds the column or
the slice simulates its extraction. Supply nets are VPWR and VGND at every level. Benches are ngspice decks in
`benches/`, design notes are in `doc/notes/`, and the review of the plan with the run that
covers each finding is in `doc/design_review.rst`.

## Datasheet and results

Pins, timing, the rules of use, the operating modes and the results of every row, each figure
with the run that made it, are in the datasheet, `doc/datasheet.rst`. In `.ci/run` on a clean
clone of commit 122e4b5, `signoff/brinz.toml` ended SIGNOFF PASS, with every row met at every
corner that it names, and `signoff/brz_column.toml`, `signoff/brz_row.toml` and
`signoff/brz_core.toml` each ended SIGNOFF PASS. Its row figures are the datasheet's to the last
digit printed. brz_column and brz_row are simulated from the extractions of their layouts in every
bench that holds them, and brz_core, which holds both, is judged in its own configuration. The
stretch row breakeven is unmet at 3655 cycles against 1000 at ff_1v98_100C, which the lock marks
out of reach, and stands in `signoff/pending` with its cause, as does the stretch row
zero_write_share at 1.83 % against 10 %.

Seven planted faults, each a patch that signoff applies to a copy of the project, were caught in
that run:

| Fault | Patch | Row | Caught |
|---|---|---|---|
| Q-side pull-down of the bit cell with its gate on Q | `tests/cases/bitcell_pulldown_gate.patch` | hold_snm | -67.8 mV at ff_1v98_100C against at least 150 mV |
| nullify lines of every column rotated by one word in brz_array | `tests/cases/rotated_nullify_lines.patch` | model_agreement | 64.9 % at tt_1v80_27C against at most 20 %, and over 20 % at two more corners |
| sequencer's clamp register clocked on the falling edge | `tests/cases/clamp_on_falling_edge.patch` | logic_bench | 402 failed checks |
| one WDATA input of the zero detect tied to VGND | `tests/cases/zero_detect_input_tied_low.patch` | zero_detect_function | 1 wrong vector at each of the five corners |
| pull-up on NULLIFY of the nullify driver back to pfet_01v8 | `tests/cases/nullify_driver_standard_pfet.patch` | nullify_held_current | 256.9 nA at ff_1v98_100C against at most 4.8 nA |
| via1 of the read stacks left out of the drawn column | `tests/cases/open_read_bitline.patch` (`signoff/brz_column.toml`) | LVS | sixteen stacks missing on each read bitline |
| read wordline 0 of slice 5 left off its line across the array | `tests/cases/core_wordline_open.patch` (`signoff/brz_core.toml`) | LVS | a driver output and sixteen read stack gates on nets of their own |

A core simulates the macro in RTL with the behavioural SystemVerilog model `views/brz_macro.sv`,
which has brz_macro's pins (VPWR and VGND under `USE_POWER_PINS`) and follows the datasheet's
operating modes cycle by cycle, with the published setup, hold, access, RDATA hold, NULLIFY
width, DEAD setup and t_wake. Inputs that arrive late make unknown what the circuit could
disturb. It does not model analog timing inside the cycle beyond those figures
(`doc/notes/verilog_model.rst`). Its bench, `macro_model` (`tb/run_macro.py`), replays the cycle
lists of the patterns, nullify and wake benches and the late-input cases in Icarus Verilog, with
a reset test, and the planted patch `tests/cases/model_without_setup.patch`, which sets its
setup to zero, is caught by its failed checks (9 in `.ci/run` of fe2e0f6, of 72a570d and of 122e4b5).

The logic bench (`tb/run.py`, `make logic` outside signoff) runs a self-checking testbench of
the sequencer RTL against a reference of its table, and a reset test, in Icarus Verilog
(`doc/notes/sequencer_bench.rst`). The flow bench (`make flow` outside signoff) takes
brz_sequencer through the stock OpenROAD-flow-scripts on sky130hd (`doc/notes/sequencer_flow.rst`).
The model bench compares the leakage model of `model/` with brz_array at every corner
(`doc/notes/leakage_model.rst`). The powerdown bench measures the idle and powered-down current
of every block at tt and ff (`doc/notes/idle_leakage.rst`). The nullify_held bench holds the
sixteen nullify drivers with eight words dead, NULLIFY high and low each from its own operating
point, and takes the difference of their supply current (`doc/notes/nullify_held.rst`). The
setup bench's masked write follows a suppressed zero write (`doc/notes/write_after_suppressed.rst`).
The hold_snm, write_margin and
nullify_mismatch benches take the bit cell's margins over 30 fixed-seed mismatch samples at every
corner (`doc/notes/margins.rst`). The macro benches load RDATA with a capture latch's input and
check it where the latch would close, without simulating the 32 latches
(`doc/notes/signoff_time.rst`).

Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Run time

The time of each run in the `.ci/run` below, from the times of the files in its run folder,
with the extracted columns and row slices. Each run is one ngspice thread with a core of its own
(five side by side on 8 cores, nothing else running), so its wall time is close to its CPU time,
and it includes the run's post script. A whole-macro run peaks at 3.3 GB. Each bench's `minutes`
is its time-out.

| Bench | tt_1v80_27C | ss_1v62_0C | ff_1v98_100C | fs_1v62_0C | sf_1v98_100C | `minutes` |
|---|---|---|---|---|---|---|
| patterns | 12.6 min | 12.5 min | 12.6 min | 13.2 min | 12.4 min | 25 |
| nullify, with the zero-write cycles | 12.0 min | 11.8 min | 11.7 min | 12.2 min | 11.8 min | 30 |
| setup, with bypass, leads searched | 1.3 min | 1.7 min | 1.4 min | 1.5 min | 1.5 min | 5 |
| powerdown, writing its checkerboard | 5.4 min | | 5.5 min | | | 25 |
| wake | | 1.8 min | | | | 4 |
| model | 45 s | 46 s | 46 s | 46 s | 47 s | 2 |
| nullify_mismatch, 30 samples | 2.2 min | 2.0 min | 2.1 min | 2.1 min | 2.3 min | 1 a sample |
| write_margin, 30 samples | 26 s | 25 s | 24 s | 25 s | 24 s | 1 a sample |
| hold_snm, 30 samples | 26 s | 26 s | 22 s | 22 s | 24 s | 1 a sample |
| zero_detect | 14 s | 12 s | 15 s | 14 s | 14 s | 1 |
| nullify_held | 2 s | 3 s | 2 s | 2 s | 2 s | 1 |
| core_wordline (`signoff/brz_core.toml`) | 42 s | 43 s | 41 s | | | 2 |
| row_wordline (`signoff/brz_row.toml`) | under 1 s | 1 s | under 1 s | | | 1 |
| flow | 48 s | | | | | 2 |
| macro_model | under 1 s | | | | | 1 |

These are from the run folders of `.ci/run` on a clean clone of commit 122e4b5. The macro benches
launch their synchronous inputs from sources at a flip-flop's clock-to-output instead of from
flip-flops, the setup bench searches its leads instead of running a fixed list, and the macro
benches raise KLU's pivot threshold, without which the extracted row slices took nullify to 990 s
and powerdown to 1350 s at tt (`doc/notes/signoff_time.rst`, `doc/notes/input_setup.rst`).

| Configuration | What it runs | Cost |
|---|---|---|
| `signoff/brinz.toml` | every locked and own row, six planted faults | nearly all of it |
| `signoff/brz_column.toml` | DRC, LVS, extraction, bitline_hold at ff, one fault | about 20 s |
| `signoff/brz_row.toml` | DRC, LVS, extraction, row_wordline at three corners | 10 CPU-seconds |
| `signoff/brz_core.toml` | DRC, LVS, extraction, core_wordline at three corners, one fault | 3.5 core-minutes |

The costs of the two new configurations are `/usr/bin/time` of `signoff run` on the sources of
122e4b5, with macro runs beside them.

`.ci/run` on a clean clone of commit 122e4b5, with an empty HOME and nothing else running on this
8-core machine, ended SIGNOFF PASS for all four configurations at `-j 5`. `make signoff` took
42.6 minutes of wall time and 176.1 core-minutes (10,389 s user and 180 s system), within the
ceiling of 200 and over the aim of 170. The same run of ea76a48, which changed only documents,
the model's published access and the layout scripts' shared helper (same GDS), took 40.4
minutes and 168.4 core-minutes (9,926 s user and 178 s system), every figure the same to the last
digit, so the aim is met in one of the two and stands in `signoff/pending`. The same run of
1375e12, before the core was drawn, took 181.8 core-minutes (10,716 s user and 194 s system) and
45.1 minutes, and of 72a570d, with the same circuits as 1375e12, 204.4 on the same machine an
hour and a half earlier, so the spread from run to run is large. Earlier clean runs: 188.9
core-minutes for f2876c7, 186.7 for 6c12c77 and 182.5 for fe2e0f6. The same run of d4dbc7e,
with the circuits and benches of ea76a48 and only the behavioural model's HOLD changed, printed
every figure the same to the last digit and took 49.7 minutes and 205.1 core-minutes (12,068 s
user and 239 s system), over the ceiling of 200. Patterns ran 15 to 18 %, nullify 2 to 6 % and
powerdown 10 to 24 % longer than in the run folders of 122e4b5, and the setup bench at
tt_1v80_27C alone afterwards took 106 s against 1.3 min there, which points to a slower machine
that day rather than a larger sign-off.
`-j` is the smaller of the cores and the free memory over 4.5 GB.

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
exactly at the falling edge of CLK instead of at a flip-flop's clock-to-output, and `make setup-patterns` runs it
with every synchronous input arriving the published setup (0.4 ns) before the rising edge, and
with writes of ZWS high right after suppressed zero writes after the patterns, at ss_1v62_0C
unless CORNER is given. The input setup and that run are described in
`doc/notes/input_setup.rst` and `doc/notes/write_after_suppressed.rst`. `make crossings` runs each block's
shortest bench, with bitline_hold, leakage and hold_snm, at the locked corners and at the
crossings of process, supply, temperature and passives in `benches/crossings.toml`. Its results
are in the crossings note under `doc/notes`. `make model-sweeps` runs the leakage model beside brz_array
over the number of dead words and over temperature, writing CSV files under
`build/model_sweeps`. `make logic` and `make flow` run the logic and flow benches outside
signoff. `make plots` remakes the datasheet's plots from the last `make signoff` and
`make model-sweep-dead`.
