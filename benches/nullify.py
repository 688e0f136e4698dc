#!/usr/bin/env python3
"""Figures of the nullify bench: time for the dead word to reach zero, and read-back errors."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import reads  # noqa: E402
import sequence as seq  # noqa: E402
from waves import crossings, read_raw, signal  # noqa: E402

ZERO = 0.1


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
        node = signal(waves, f"v(xmacro.xarray.xcol{column}.x{word}_q)")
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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_raw(folder / "nullify.raw")
    sequence = seq.nullify()
    errors, bits, _, misses = reads.check(waves, sequence, vdd)
    for miss in misses:
        print("miss:", miss, file=sys.stderr)
    print(f"errors = {errors}")
    print(f"bits_checked = {bits}")
    print(f"time_ns = {nullify_time(waves, sequence, vdd):.4f}")
    print(f"short_pulse_ns = {short_pulse_width(waves, sequence, vdd):.4f}")


if __name__ == "__main__":
    main()
