#!/usr/bin/env python3
"""Figures of the nullify bench: time for the dead word to reach zero, read-back errors and zero writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402

import reads  # noqa: E402
import sequence as seq  # noqa: E402
import supply_split  # noqa: E402
from waves import crossings, read_raw, signal  # noqa: E402

ZERO = 0.1
# numpy 2 renamed trapz
integrate = getattr(np, "trapezoid", None) or np.trapz
WORDLINE_LOW = 0.1
WORDLINE_HIGH = 0.9
# a wordline closes within this long after CLK falls
CLOSE_NS = 1.0
# The precharge after a read of ones is still drawing current 1 ns after CLK falls, so an energy
# window that ended there split it by a few pJ at ff. By 2 ns it has settled.
SETTLE_NS = 3.0


def nullify_time(waves, sequence, vdd):
    """NULLIFY pin rising to the last true node of the first dead word below 10 % of VDD."""
    time = signal(waves, "time") * 1e9
    index = seq.first_nullify_cycle(sequence)
    dead = sequence.cycles[index].dead
    if dead & (dead - 1):
        raise ValueError("the first nullify must mark exactly one word")
    word = dead.bit_length() - 1
    start = sequence.cycles[index - 1].edge_ns
    asserted = crossings(time, signal(waves, "v(nullify)"), vdd / 2, rising=True)
    asserted = asserted[asserted > start][0]
    latest = 0.0
    for column in range(seq.BITS):
        node = signal(waves, f"v(xmacro.xcore.xarray.xcol{column}.x{word}_q)")
        falls = crossings(time, node, ZERO * vdd, rising=False)
        falls = falls[falls > asserted]
        if len(falls) == 0:
            raise ValueError(f"column {column} of word {word} never reached zero")
        latest = max(latest, falls[0] - asserted)
    return latest


def short_pulse_width(waves, sequence, vdd):
    """Width at half supply, at the NULLIFY pin, of the one pulse that the sequence makes short."""
    short = [index for index, cycle in enumerate(sequence.cycles) if cycle.nullify_width_ns is not None]
    if len(short) != 1:
        raise ValueError(f"{len(short)} short NULLIFY pulses in the sequence, one expected")
    index = short[0]
    time = signal(waves, "time") * 1e9
    nullify = signal(waves, "v(nullify)")
    start, edge = sequence.cycles[index - 1].edge_ns, sequence.cycles[index].edge_ns
    rises = crossings(time, nullify, vdd / 2, rising=True)
    falls = crossings(time, nullify, vdd / 2, rising=False)
    rises = rises[(rises > start) & (rises < edge)]
    if len(rises) != 1:
        raise ValueError(f"NULLIFY rose {len(rises)} times before edge {index}, once expected")
    falls = falls[(falls > rises[0]) & (falls < edge)]
    if len(falls) == 0:
        raise ValueError(f"the short NULLIFY pulse before edge {index} never fell")
    return falls[0] - rises[0]


def zero_write_cycles(sequence):
    return {index for index, cycle in enumerate(sequence.cycles) if cycle.label.startswith("zero_")}


def wordline_misses(waves, sequence, vdd, cycles):
    """Write wordlines of the zero-write cycles: the written word's opens unless suppressed, no other."""
    time = signal(waves, "time") * 1e9
    rising, falling = reads.clock_edges(time, signal(waves, "v(clk)"), vdd, len(sequence.cycles))
    lines = [signal(waves, f"v(xmacro.xcore.wwl_{word})") / vdd for word in range(seq.WORDS)]
    misses = []
    for index in sorted(cycles):
        cycle = sequence.cycles[index]
        inside = (time >= rising[index]) & (time <= falling[index] + CLOSE_NS)
        opens = cycle.waddr if cycle.we and not cycle.suppressed() else None
        for word, line in enumerate(lines):
            peak = line[inside].max()
            if word == opens and peak < WORDLINE_HIGH:
                misses.append(f"{cycle.label}: write wordline {word} reached {peak:.2f} VDD")
            if word != opens and peak > WORDLINE_LOW:
                misses.append(f"{cycle.label}: write wordline {word} rose to {peak:.2f} VDD")
    return misses


def cases_checked(sequence, cycles):
    """Zero-write cases whose word is then read on each port before its content changes."""
    reads, contents = seq.replay(sequence)
    done = set()
    for index in sorted(cycles):
        cycle = sequence.cycles[index]
        if not cycle.case:
            continue
        word = cycle.waddr
        ports = set()
        for later in range(index + 1, len(sequence.cycles)):
            ports |= {port for read_index, port, address, _ in reads
                      if read_index == later and address == word}
            if contents[later][word] != contents[index][word]:
                break
        if ports == {0, 1}:
            done |= set(cycle.case.split())
    return done


def supply_current(waves, block):
    for name in (f"i(v.xmacro.vsupply_{block})", f"v.xmacro.vsupply_{block}#branch"):
        if name in waves:
            return waves[name]
    raise KeyError(f"no supply current of block {block} in the run")


def cycle_energy(waves, sequence, vdd, index):
    """Supply energy in fJ of cycle index, by block.

    The window runs from the falling edge before the cycle's rising edge to SETTLE_NS after the
    one after it, so it holds the cycle's own wordline closing and precharge, and the closing of
    the cycle before.  Compared cycles have the same neighbours, so both extras cancel.
    """
    time = signal(waves, "time")
    _, falling = reads.clock_edges(time * 1e9, signal(waves, "v(clk)"), vdd, len(sequence.cycles))
    start, stop = falling[index - 1] * 1e-9, (falling[index] + SETTLE_NS) * 1e-9
    inside = (time >= start) & (time <= stop)

    def energy(current):
        return vdd * integrate(current[inside], time[inside]) * 1e15

    blocks = {block: energy(supply_current(waves, block)) for block in supply_split.BLOCKS}
    blocks["total"] = energy(-signal(waves, "i(vmacro)"))
    return blocks


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_raw(folder / "nullify.raw")
    sequence = seq.nullify()
    tail = zero_write_cycles(sequence)
    nullify_cycles = set(range(len(sequence.cycles))) - tail
    errors, bits, _, misses = reads.check(waves, sequence, vdd, nullify_cycles)
    for miss in misses:
        print("miss:", miss, file=sys.stderr)
    print(f"errors = {errors}")
    print(f"bits_checked = {bits}")
    print(f"time_ns = {nullify_time(waves, sequence, vdd):.4f}")
    print(f"short_pulse_ns = {short_pulse_width(waves, sequence, vdd):.4f}")

    zero_errors, zero_bits, _, misses = reads.check(waves, sequence, vdd, tail)
    misses += wordline_misses(waves, sequence, vdd, tail)
    for miss in misses:
        print("zero-write miss:", miss, file=sys.stderr)
    print(f"zero_write_errors = {len(misses)}")
    print(f"zero_write_bits = {zero_bits}")
    print(f"zero_write_cases = {len(cases_checked(sequence, tail) & set(seq.ZERO_WRITE_CASES))}")

    energies = {name: cycle_energy(waves, sequence, vdd, index) for name, index in sequence.energy.items()}
    for name, blocks in energies.items():
        for block, value in blocks.items():
            print(f"{name}_{block}_fj = {value:.2f}")
    written, suppressed = energies["written"]["total"], energies["suppressed"]["total"]
    print(f"zero_write_saving_fj = {written - suppressed:.2f}")
    print(f"zero_write_saving_pct = {100 * (written - suppressed) / written:.2f}")


if __name__ == "__main__":
    main()
