#!/usr/bin/env python3
"""Hold noise margin of one bit cell from the two halves of its butterfly, as written by benches/hold_snm.sp."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

# file names written by the deck's wrdata lines
Q_SWEEP = "snm_q_sweep.txt"
QB_SWEEP = "snm_qb_sweep.txt"
MINIMUM_POINTS = 20


class ButterflyError(Exception):
    pass


def read_sweep(path):
    """Two columns from wrdata: the forced node, then the node that it drives."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ButterflyError(f"{path}: {error}") from None
    if table.shape[1] < 2 or table.shape[0] < MINIMUM_POINTS:
        raise ButterflyError(f"{path}: expected two columns and {MINIMUM_POINTS} rows or more, found {table.shape}")
    if not np.all(np.isfinite(table[:, :2])):
        raise ButterflyError(f"{path}: a value is not a number")
    forced, driven = table[:, 0], table[:, 1]
    if np.any(np.diff(forced) <= 0):
        raise ButterflyError(f"{path}: the swept input does not rise monotonically")
    return forced, driven


def _diagonal_position(x, y):
    """Each point in rotated axes: u = x - y across the butterfly and w = x + y along its diagonals."""
    return x - y, x + y


def lobes(q_sweep, qb_sweep):
    """Largest squares (V) of the lobe holding Q low and the lobe holding Q high.

    q_sweep is (Q, QB) with Q forced, qb_sweep is (QB, Q) with QB forced. Both are drawn in the
    (Q, QB) plane. On each line Q - QB = c, a square's diagonal runs between the two curves, so the
    side is half the difference of Q + QB where the line meets them.
    """
    q_forced, qb_driven = q_sweep
    qb_forced, q_driven = qb_sweep
    u_first, w_first = _diagonal_position(q_forced, qb_driven)
    u_second, w_second = _diagonal_position(q_driven, qb_forced)

    order_first, order_second = np.argsort(u_first), np.argsort(u_second)
    u_first, w_first = u_first[order_first], w_first[order_first]
    u_second, w_second = u_second[order_second], w_second[order_second]

    low, high = max(u_first[0], u_second[0]), min(u_first[-1], u_second[-1])
    if high <= low:
        raise ButterflyError("the two curves share no span across the butterfly")
    grid = np.linspace(low, high, 4001)
    side = (np.interp(grid, u_first, w_first) - np.interp(grid, u_second, w_second)) / 2
    return float(side.max()), float(-side.min())


def margin(folder):
    q_sweep = read_sweep(Path(folder) / Q_SWEEP)
    qb_sweep = read_sweep(Path(folder) / QB_SWEEP)
    q_low, q_high = lobes(q_sweep, qb_sweep)
    return min(q_low, q_high), q_low, q_high


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding the two sweeps (default: $SIGNOFF_DIR)")
    folder = parser.parse_args(argv).folder
    try:
        snm, q_low, q_high = margin(folder)
    except ButterflyError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    print(f"snm_q0_mv = {q_low * 1e3:.2f}")
    print(f"snm_q1_mv = {q_high * 1e3:.2f}")
    print(f"snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
