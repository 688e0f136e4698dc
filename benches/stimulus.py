#!/usr/bin/env python3
"""Writes the bench harness of a macro sequence: clock, sources, buffers and loads."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sequence as seq  # noqa: E402

EDGE_NS = 0.1
HD = "sky130_fd_sc_hd__"

# The synchronous inputs come from sources into a buf_1 that switch where a dfxtp_1 on CLK
# would: clock source to the flip-flop's Q at the pin, less the buf_1's own delay, in ps, for a
# rising and a falling pin (benches/blocks/input_launch.sp). A flip-flop toggles its clock
# inverters at every edge, which device bypass cannot skip. Each supply takes the earlier of its
# two corners (fs at 1.62 V, ff at 1.98 V), which only shortens the hold.
LAUNCH_PS = {1.62: (321, 303), 1.80: (267, 233), 1.98: (197, 184)}
# clock pins of the 30 flip-flops left out, 1.79 fF each in the kit's typical Liberty
FLOP_CLOCK_FF = 54

# Input setup published for addresses, WDATA and WE, and a bound on how much later the
# clock buffer switches than an input buffer (48 ps at ss in the setup bench, the most).
INPUT_SETUP_NS = 0.4
CLOCK_BUFFER_LAG_NS = 0.05

# Sequences whose devices are not evaluated again while their terminals stay put. In
# patterns and nullify this took 12 to 19 % off the CPU time and moved no printed figure
# by more than 1 ps or 0.01 % (doc/notes/signoff_time.rst). Wake was not compared. In
# powerdown it moved nanoampere currents at tt (doc/notes/idle_leakage.rst).
BYPASS = {"patterns", "nullify"}

# input capacitance of sky130_fd_sc_hd__dlxtn_1 in the kit's typical Liberty, fF
LATCH_D_FF = 1.8
LATCH_GATE_FF = 1.75

# Step cap of a sequence, in ps, where it is not 200. With the clock stopped the step grows to
# the cap, and at 1 ns the idle and power-down currents at ff moved by 0.2 % at most against
# 200 ps, for 10 % less CPU time (doc/notes/idle_leakage.rst).
MAX_STEP_PS = {"powerdown": 1000}

# Trapezoidal damping, 0.5 being the plain rule. The nullify bench stopped on a time step too
# small at ff_1v98_100C with the plain rule, and 0.45 moved its printed energies by 2.2 % at most.
XMU = {"nullify": 0.45}


def bus(name, width):
    return [f"{name}_{bit}" for bit in range(width)]


SYNC_PINS = (bus("raddr0", 4) + bus("raddr1", 4) + bus("waddr", 4) + bus("wdata", 16) + ["we", "zws"])
ASYNC_PINS = ["pd", "nullify"] + bus("dead", 16)
OUTPUTS = bus("rdata0", 16) + bus("rdata1", 16)
MACRO_PINS = (["clk"] + bus("raddr0", 4) + bus("raddr1", 4) + bus("waddr", 4) + bus("wdata", 16)
              + ["we", "zws"] + bus("dead", 16) + ["nullify", "pd", "ready"] + OUTPUTS)


def sync_values(cycle):
    values = {}
    for name, word in (("raddr0", cycle.raddr0), ("raddr1", cycle.raddr1), ("waddr", cycle.waddr)):
        for bit in range(4):
            values[f"{name}_{bit}"] = word >> bit & 1
    for bit in range(16):
        values[f"wdata_{bit}"] = cycle.wdata >> bit & 1
    values["we"] = int(cycle.we)
    values["zws"] = int(cycle.zws)
    return values


def async_values(pd, dead, nullify):
    values = {"pd": int(pd), "nullify": int(nullify)}
    for bit in range(16):
        values[f"dead_{bit}"] = dead >> bit & 1
    return values


def pwl(changes, launched=False):
    """changes: list of (time in ns, level 0 or 1), first at time 0.

    A launched source moves each change later by the parameter launch_rise or launch_fall.
    """
    points = []
    level = changes[0][1]
    points.append(f"0 {{{level}*vdd}}")
    for time, new in changes[1:]:
        if new == level:
            continue
        if launched:
            shift = "launch_rise" if new else "launch_fall"
            points.append(f"{{{time:.4f}n+{shift}}} {{{level}*vdd}}")
            points.append(f"{{{time + EDGE_NS:.4f}n+{shift}}} {{{new}*vdd}}")
        else:
            points.append(f"{time:.4f}n {{{level}*vdd}}")
            points.append(f"{time + EDGE_NS:.4f}n {{{new}*vdd}}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def launch_params():
    """The launch delays as parameters, chosen by the supply."""
    (low, typical, high) = sorted(LAUNCH_PS)
    lines = []
    for name, index in (("launch_rise", 0), ("launch_fall", 1)):
        lines.append(f".param {name}={{vdd < {(low + typical) / 2:g} ? {LAUNCH_PS[low][index]}p : "
                     f"vdd < {(typical + high) / 2:g} ? {LAUNCH_PS[typical][index]}p : "
                     f"{LAUNCH_PS[high][index]}p}}")
    return lines


def clock_changes(sequence):
    changes = [(0.0, 0)]
    for cycle in sequence.cycles:
        changes.append((cycle.edge_ns - EDGE_NS / 2, 1))
        changes.append((cycle.edge_ns + seq.PERIOD_NS / 2 - EDGE_NS / 2, 0))
    return changes


def sync_changes(sequence, pin, launch="flop"):
    """Source changes of a synchronous pin.

    With launch "flop" the pin takes cycle n's inputs a kit flip-flop's clock-to-output
    after edge n-1, and the source's ramp is centred on the edge before its launch
    delay (launch_params).  With launch "falling" the pin
    itself changes with the clock's falling edge of cycle n-1.  With launch
    "setup" it changes the published input setup before edge n.
    """
    cycles = sequence.cycles
    changes = [(0.0, sync_values(cycles[0])[pin])]
    for previous, cycle in zip(cycles, cycles[1:]):
        if launch == "flop":
            time = previous.edge_ns - EDGE_NS / 2
        elif launch == "falling":
            time = previous.edge_ns + seq.PERIOD_NS / 2 - EDGE_NS / 2
        else:
            time = setup_launch_ns(cycle.edge_ns)
        changes.append((time, sync_values(cycle)[pin]))
    return changes


def setup_launch_ns(edge_ns):
    """Start of the ramp of a source whose pin changes the published setup before CLK.

    The source's midpoint lies INPUT_SETUP_NS before the clock source's. The input
    buffer's delay makes the arrival at the pin later, and the clock buffer's delay,
    which exceeds it by less than CLOCK_BUFFER_LAG_NS, makes the edge later. The source
    is moved CLOCK_BUFFER_LAG_NS later as well, so at the pins the input arrives at most
    the published setup before CLK and the test is if anything harder.
    """
    return edge_ns - INPUT_SETUP_NS + CLOCK_BUFFER_LAG_NS - EDGE_NS / 2


def async_changes(sequence, pin):
    cycles = sequence.cycles
    first = cycles[0]
    changes = [(0.0, async_values(first.pd, first.dead, first.nullify)[pin])]
    for cycle in cycles[1:]:
        value = async_values(cycle.pd, cycle.dead, cycle.nullify)[pin]
        if pin.startswith("dead_"):
            changes.append((cycle.dead_time(), value))
            continue
        if pin == "nullify" and cycle.nullify_drop_ns is not None:
            changes.append((cycle.edge_ns - cycle.nullify_drop_ns, 0))
        changes.append((cycle.edge_ns - cycle.async_lead_ns, value))
        if pin == "nullify" and cycle.nullify_width_ns is not None:
            changes.append((cycle.edge_ns - cycle.async_lead_ns + cycle.nullify_width_ns, 0))
    if sequence.after:
        time, pd, dead, nullify = sequence.after
        changes.append((time, async_values(pd, dead, nullify)[pin]))
    return sorted(changes, key=lambda change: change[0])


def harness(sequence, launch="flop", step_ps=50, max_step_ps=None, xmu=None, bypass=None):
    lines = [f"* {sequence.name} harness, generated by benches/stimulus.py from benches/sequence.py",
             "",
             "* supplies, the macro's apart from the bench's cells",
             "vbench vddb 0 {vdd}",
             "vmacro vddm 0 {vdd}",
             "",
             "* clock",
             f"vclk clk_src 0 {pwl(clock_changes(sequence))}",
             f"xclkbuf clk_src 0 0 vddb vddb clk {HD}clkbuf_16",
             f"xclkinv clk 0 0 vddb vddb clk_n {HD}clkinv_4",
             ""]
    if launch == "flop":
        lines.append("* synchronous inputs at a flip-flop's clock-to-output, its clock pin as load")
        lines += launch_params()
        lines.append(f"cflops clk 0 {FLOP_CLOCK_FF}f")
        for pin in SYNC_PINS:
            lines.append(f"vs_{pin} s_{pin} 0 {pwl(sync_changes(sequence, pin), launched=True)}")
            lines.append(f"xbuf_{pin} s_{pin} 0 0 vddb vddb {pin} {HD}buf_1")
    else:
        if launch == "falling":
            lines.append("* synchronous inputs changing with the falling edge of CLK")
        else:
            lines.append(f"* synchronous inputs {INPUT_SETUP_NS:g} ns before the rising edge")
        for pin in SYNC_PINS:
            lines.append(f"vs_{pin} s_{pin} 0 {pwl(sync_changes(sequence, pin, launch))}")
            lines.append(f"xbuf_{pin} s_{pin} 0 0 vddb vddb {pin} {HD}buf_2")
    lines += ["", "* asynchronous inputs"]
    for pin in ASYNC_PINS:
        lines.append(f"vs_{pin} s_{pin} 0 {pwl(async_changes(sequence, pin))}")
        lines.append(f"xbuf_{pin} s_{pin} 0 0 vddb vddb {pin} {HD}buf_2")
    lines += ["", "* macro",
              "xmacro " + " ".join(MACRO_PINS) + " vddm 0 brz_macro",
              "",
              "* RDATA into the D input of a sky130_fd_sc_hd__dlxtn_1 capture latch and 10 fF of wire,",
              "* and clk_n into the gates of the 32 latches. The latches themselves are left out, since",
              "* their clock inverters switch at every edge, and RDATA is checked where they would close.",
              f"cgate clk_n 0 {len(OUTPUTS) * LATCH_GATE_FF:g}f"]
    for pin in OUTPUTS:
        lines.append(f"cd_{pin} {pin} 0 {LATCH_D_FF:g}f")
        lines.append(f"cw_{pin} {pin} 0 10f")
    lines.append(f"xready_load ready 0 0 vddb vddb ready_buf {HD}buf_1")
    if sequence.stored:
        lines += ["", "* stored words, held from the operating point"]
        for word, data in enumerate(sequence.stored):
            nodes = []
            for bit in range(seq.BITS):
                level = data >> bit & 1
                cell = f"xmacro.xcore.xarray.xcol{bit}.x{word}"
                nodes.append(f"v({cell}_q)={{{level}*vdd}} v({cell}_qb)={{{1 - level}*vdd}}")
            lines.append(".ic " + nodes[0])
            lines += ["+ " + node for node in nodes[1:]]
    if sequence.windows_ns:
        lines += ["", "* supply windows with the clock stopped, as vectors for the deck's control block"]
        for name, (start, length) in sequence.windows_ns.items():
            lines += [f".csparam {name}_from={start:g}e-9",
                      f".csparam {name}_mid={start + length:g}e-9",
                      f".csparam {name}_to={start + 2 * length:g}e-9"]
    # KLU factors this matrix about eight times faster than the default solver. The
    # step cap keeps the idle half-cycles from running at the print step. With the
    # extracted row slices and KLU's default pivot threshold (1e-3), Newton needed two
    # to four times the iterations in the clock-stopped stretches, so the threshold is
    # raised to 1e-2 (design note on sign-off time).
    if bypass is None:
        bypass = sequence.name in BYPASS
    options = ".options klu pivrel=1e-2 bypass=1" if bypass else ".options klu pivrel=1e-2"
    if xmu is None:
        xmu = XMU.get(sequence.name)
    if xmu is not None:
        options += f" xmu={xmu:g}"
    if max_step_ps is None:
        max_step_ps = MAX_STEP_PS.get(sequence.name, 200)
    lines += ["", options, f".tran {step_ps}p {sequence.stop_ns:g}n 0 {max_step_ps:g}p", ""]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", choices=sorted(seq.SEQUENCES))
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--launch", choices=("flop", "falling", "setup"), default="flop",
                        help="synchronous inputs at a flip-flop's clock-to-output, changing at the falling edge, "
                             "or arriving the published setup before the rising edge")
    parser.add_argument("--max-step-ps", type=float,
                        help="step cap of the transient in place of the sequence's own")
    parser.add_argument("--xmu", type=float,
                        help="trapezoidal damping in place of the sequence's own, 0.5 being the plain rule")
    parser.add_argument("--no-bypass", action="store_true",
                        help="evaluate every device at every step, as the sequences without bypass do")
    args = parser.parse_args(argv)
    text = harness(seq.SEQUENCES[args.sequence](), launch=args.launch,
                   max_step_ps=args.max_step_ps, xmu=args.xmu,
                   bypass=False if args.no_bypass else None)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
