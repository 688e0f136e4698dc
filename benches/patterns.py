#!/usr/bin/env python3
"""Figures of the patterns bench: read-back errors, access, stage delays, supply and RDATA hold."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import reads  # noqa: E402
import sequence as seq  # noqa: E402
from waves import average, crossings, read_raw, signal  # noqa: E402

# the cycle whose read wordline timing is printed
PROBE_CYCLE = 11


def stage_delays(waves, sequence, vdd, rising):
    """CLK to RD_EN, RD_EN to the read wordline, and the wordline's fall to precharge on."""
    time = signal(waves, "time") * 1e9
    half = vdd / 2
    edge = rising[PROBE_CYCLE]
    word = sequence.cycles[PROBE_CYCLE].raddr0
    wordline = signal(waves, f"v(xmacro.xcore.rwl0_{word})")
    enable_up = crossings(time, signal(waves, "v(xmacro.rd_en)"), half, rising=True)
    enable_up = enable_up[enable_up > edge][0]
    line_up = crossings(time, wordline, half, rising=True)
    line_up = line_up[line_up > edge][0]
    line_down = crossings(time, wordline, half, rising=False)
    line_down = line_down[line_down > line_up][0]
    precharge_on = crossings(time, signal(waves, "v(xmacro.pre_n)"), half, rising=False)
    precharge_on = precharge_on[precharge_on > line_up][0]
    return enable_up - edge, line_up - enable_up, precharge_on - line_down


def supply_ma(waves, rising, window):
    time = signal(waves, "time") * 1e9
    current = -signal(waves, "i(vmacro)")
    start, stop = rising[window[0]], rising[window[1]]
    return average(time, current, start, stop) * 1e3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_raw(folder / "patterns.raw")
    # A variant outside the sign-off names its sequence (make setup-patterns).
    sequence = seq.SEQUENCES[os.environ.get("PATTERN_SEQUENCE", "patterns")]()

    errors, bits, access, misses = reads.check(waves, sequence, vdd)
    for miss in misses:
        print("miss:", miss, file=sys.stderr)
    time = signal(waves, "time") * 1e9
    rising, _ = reads.clock_edges(time, signal(waves, "v(clk)"), vdd, len(sequence.cycles))
    to_enable, to_wordline, to_precharge = stage_delays(waves, sequence, vdd, rising)

    print(f"errors = {errors}")
    print(f"bits_checked = {bits}")
    # A run in which no 1 was read has no access time; printing 0 would pass the row.
    if access is None:
        sys.exit("patterns: no read of a 1 was timed, so there is no access time")
    print(f"access_ns = {access:.4f}")
    print(f"idd_ma = {supply_ma(waves, rising, sequence.window):.5f}")
    print(f"clk_to_rd_en_ns = {to_enable:.4f}")
    print(f"rd_en_to_wordline_ns = {to_wordline:.4f}")
    print(f"wordline_to_precharge_ns = {to_precharge:.4f}")
    hold = reads.rdata_hold(waves, sequence, vdd)
    if hold is None:
        sys.exit("patterns: no read of a 1, so RDATA has no hold")
    print(f"rdata_hold_ns = {hold[0]:.4f}")
    print(f"capture_hold_ns = {hold[1]:.4f}")


if __name__ == "__main__":
    main()
