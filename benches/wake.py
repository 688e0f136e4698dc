#!/usr/bin/env python3
"""Figures of the wake bench: PD release to the first correct read, and the clamp hand-over."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import reads  # noqa: E402
import sequence as seq  # noqa: E402
from waves import crossings, read_raw, signal, value_at  # noqa: E402


def first_after(times, start):
    later = times[times > start]
    if len(later) == 0:
        raise ValueError(f"no crossing after {start:.3f} ns")
    return later[0]


def wake_figures(waves, sequence, vdd):
    time = signal(waves, "time") * 1e9
    half = vdd / 2
    rising, falling = reads.clock_edges(time, signal(waves, "v(clk)"), vdd, len(sequence.cycles))
    scheduled = seq.release_ns(sequence)
    release = first_after(crossings(time, signal(waves, "v(pd)"), half, rising=False),
                          scheduled - 1.0)
    first = len(sequence.cycles) - 1
    word = sequence.cycles[first].raddr0
    data = seq.expected_reads(sequence)[-1][3]

    latest = None
    for port in (0, 1):
        for bit in range(seq.BITS):
            if data >> bit & 1:
                pin = signal(waves, f"v(rdata{port}_{bit})")
                edge = first_after(crossings(time, pin, half, rising=True), rising[first])
                if edge > falling[first]:
                    raise ValueError(f"port {port} bit {bit} rose after the falling edge")
                latest = edge if latest is None else max(latest, edge)
    if latest is None:
        raise ValueError("the first read after wake holds no 1 to time")

    clamp_off = first_after(crossings(time, signal(waves, "v(xmacro.clamp)"), half, rising=False),
                            release - 1.0)
    precharge_on = first_after(crossings(time, signal(waves, "v(xmacro.pre_n)"), half,
                                         rising=False), release - 1.0)
    wordline = first_after(crossings(time, signal(waves, f"v(xmacro.xcore.rwl0_{word})"), half,
                                     rising=True), release)
    bitline = value_at(time, signal(waves, "v(xmacro.xcore.xarray.rbl0_0)"), wordline) / vdd
    return latest - release, clamp_off - precharge_on, bitline


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_raw(folder / "wake.raw")
    sequence = seq.wake()
    errors, bits, _, misses = reads.check(waves, sequence, vdd)
    for miss in misses:
        print("miss:", miss, file=sys.stderr)
    if errors:
        sys.exit(f"wake: {errors} of {bits} bits read wrong, so no wake time")
    wake_ns, overlap_ns, bitline = wake_figures(waves, sequence, vdd)
    print(f"time_ns = {wake_ns:.4f}")
    print(f"clamp_overlap_ns = {overlap_ns:.4f}")
    print(f"bitline_at_wordline_vdd = {bitline:.4f}")


if __name__ == "__main__":
    main()
