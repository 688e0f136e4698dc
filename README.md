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
as SPICE by OpenROAD. Supply nets are VPWR and VGND at every level. Benches are ngspice decks in
`benches/`, and the review of the plan with the run that covers each finding is in
`doc/design_review.rst`.

## Results

Every figure below is from one whole run of `signoff run -j 4 signoff/brinz.toml` on this
machine, on the schematic with estimated wire loads (no block is drawn yet), except the input
setup rows, which came later and were run with `signoff sim` at each corner. A row's figure is its
worst over the corners that the row names.

| Row | Figure | Corner of the figure | Limit | State |
|---|---|---|---|---|
| function_typical | 0 bit errors | tt_1v80_27C | 0 | met |
| function_corners | 0 bit errors at each of the five corners | all | 0 | met |
| function_coverage | 1632 bits | all | at least 1536 | met |
| read_access | 1.527 ns | ss_1v62_0C | 4.0 ns | met on the schematic, extracted column not drawn |
| supply_current | 0.390 mA | tt_1v80_27C | 1.5 mA | met |
| nullify_time | 0.425 ns | ss_1v62_0C | 5.0 ns | met |
| nullify_function | 0 bit errors at each of the five corners | all | 0 | met |
| nullify_coverage | 768 bits | all | at least 512 | met |
| bitline_hold | 0.970 VDD | ff_1v98_100C | at least 0.70 VDD | met on the schematic, extracted column not drawn |
| bitline_hold_sf (own row) | 0.970 VDD | sf_1v98_100C | at least 0.70 VDD | met |
| leakage_ratio | 0.134 | ff_1v98_100C | 0.35 | met on the schematic, extracted column not drawn |
| wake_time | 3.460 ns | ss_1v62_0C | 6.0 ns | met |
| hold_snm | 409 mV, mean less 3 sigma of 30 samples | sf_1v98_100C at 1.62 V | at least 150 mV | met |
| powerdown_current (stretch) | 0.077 uA | tt_1v80_27C | 1.0 uA | met |
| input_setup_addr, input_setup_wdata, input_setup_we (own rows) | 0.204 ns each | ss_1v62_0C | 0.4 ns | met, from `signoff sim` at each corner |
| model_agreement, breakeven | no figure | | | model not built |
| logic and flow rows | no figure | | | not built |

The patterns bench also prints the stage delays of a read and the supply current window.

| Corner | Access | CLK to RD_EN | RD_EN to wordline | Wordline fall to precharge | Supply |
|---|---|---|---|---|---|
| tt_1v80_27C | 1.007 ns | 0.412 ns | 0.159 ns | 0.261 ns | 0.390 mA |
| ss_1v62_0C | 1.527 ns | 0.599 ns | 0.233 ns | 0.352 ns | 0.342 mA |
| ff_1v98_100C | 0.780 ns | 0.327 ns | 0.123 ns | 0.236 ns | 0.505 mA |
| fs_1v62_0C | 1.252 ns | 0.494 ns | 0.195 ns | 0.303 ns | 0.350 mA |
| sf_1v98_100C | 0.898 ns | 0.370 ns | 0.147 ns | 0.245 ns | 0.452 mA |

Open items, with their reasons, are listed in `signoff/pending`, which CI prints. The rows that
the specification holds on the extracted column are met here on the schematic only, and stand
in that list until the column is drawn.

## Run time

CPU time of one run of each bench, one ngspice thread, measured with `signoff sim` and
`/usr/bin/time` while four runs shared the machine. A whole-macro run peaks at 3.9 GB.

| Bench | tt_1v80_27C | fs_1v62_0C | `minutes` |
|---|---|---|---|
| patterns | 14.9 min | 13.9 min | 25 |
| nullify | 11.2 min | 10.9 min | 18 |
| wake | 1.7 min | 1.8 min | 4 |
| powerdown | 0.9 min | 0.9 min | 3 |
| bitline_hold | 10 s | 9 s | 1 |
| leakage | 6 s | 6 s | 1 |
| hold_snm, 30 samples | 24 s | 24 s | 1 |
| setup, nine arrivals | 2.7 min | 2.2 min | 4 |

The whole sign-off, `signoff run -j 4`, took 35 minutes of wall time and 128 core-minutes (user
plus system time), with 3.9 GB in its largest process. The setup bench came later and adds
12.3 core-minutes over the five corners, at 1.1 GB a run. CI runs it with `-j` set to the smaller of
the cores and the free memory over 4.5 GB. On this 8-core machine with 23 GB free that gave
`-j 5`, and `.ci/run` on a clean clone took 28 minutes for the sign-off, 135 core-minutes, with
the same figures to the last printed digit.

## Use

The project needs `signoff`, the sign-off command installed on this machine, with xschem,
ngspice, Yosys, OpenROAD and the sky130A kit under `PDK_ROOT`. On a fresh machine:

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
