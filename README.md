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
as SPICE by OpenROAD. Benches are ngspice decks in `benches/`.

## Results

Every figure below is from the schematic (no layout is drawn yet), from one `signoff sim` run of
the named bench at the named corner.

| Row | Bench, corner | Figure | Limit | State |
|---|---|---|---|---|
| powerdown_current | powerdown, tt_1v80_27C | 0.055 uA | 1.0 uA | met |
| nullify_time | nullify, tt_1v80_27C | 0.22 ns | 5.0 ns (at ss) | ss not run |
| nullify_function | nullify, tt_1v80_27C | 640 of 768 bits wrong | 0 | missed |
| wake_time | wake, fs_1v62_0C | 32 of 64 bits wrong, no figure | 6.0 ns (at ss) | missed |
| bitline_hold | bitline_hold, ff_1v98_100C | 0.970 VDD | 0.70 VDD | met on the schematic |
| leakage_ratio | leakage, ff_1v98_100C | 0.134 | 0.35 | met on the schematic |
| hold_snm | hold_snm, each corner | 409 mV worst (sf) | 150 mV | met |
| function_typical | patterns, tt_1v80_27C | not yet measured | 0 errors | open |

Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## CPU time a run (one thread)

| Bench | tt_1v80_27C | fs_1v62_0C |
|---|---|---|
| powerdown | 49 s | not run |
| wake | not run | 95 s |
| nullify | 552 s | not run |
| patterns | not finished (over 30 min with the default solver) | not run |
| bitline_hold | about 8 s | not run |
| leakage | about 6 s | not run |
| hold_snm | about 24 s for 30 samples | not run |

## Use

The project needs `signoff`, the sign-off command of this machine, with xschem, ngspice, Yosys,
OpenROAD and the sky130A kit under `PDK_ROOT`. On a fresh machine:

```
.ci/run                 # build from source, unit tests, then signoff run on every configuration
make test               # unit tests of the measurement scripts
```

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that rows
stand in `signoff/pending`.
