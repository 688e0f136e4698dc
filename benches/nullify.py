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


if __name__ == "__main__":
    main()
