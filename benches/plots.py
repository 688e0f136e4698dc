"""The datasheet's plots, from a sign-off run's output and the model's dead-word sweep.

    python3 benches/plots.py --signoff build/signoff/brinz --sweep build/model_sweeps/dead.csv --out doc
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import read_raw  # noqa: E402

CORNERS = ("tt_1v80_27C", "ss_1v62_0C", "ff_1v98_100C", "fs_1v62_0C", "sf_1v98_100C")
SLOW = "ss_1v62_0C"
SLOW_VDD = 1.62
SIZE = (6.4, 4.2)
DPI = 100


class PlotError(RuntimeError):
    pass


def limit(name, limits):
    for row in tomllib.loads(Path(limits).read_text())["spec"]:
        if row["name"] == name:
            return row["max"]
    raise PlotError(f"{limits}: no row {name}")


def rows(values, name):
    found = {}
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == name:
                found[row["where"]] = float(row["value"])
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{values}: {name} lacks {', '.join(missing)}")
    return found


def first_rise(time, wave, level, after=0.0):
    crossing = np.nonzero((wave[1:] > level) & (wave[:-1] <= level) & (time[1:] > after))[0]
    if not len(crossing):
        raise PlotError("no rising crossing found")
    return time[crossing[0] + 1]


def read_waves(raw, png):
    waves = read_raw(raw)
    time = waves["time"]
    half = SLOW_VDD / 2

    # The first read of word 9 on port 0 holds the checkerboard: bit 0 reads 1, bit 1 reads 0.
    wordline = first_rise(time, waves["v(xmacro.xcore.rwl0_9)"], half)
    edge = first_rise(time, waves["v(clk)"], half, after=wordline - 10e-9)
    start, stop = edge - 2e-9, edge + 9e-9
    span = (time >= start) & (time <= stop)
    ns = (time[span] - edge) * 1e9

    traces = (
        ("CLK", ("v(clk)",)),
        ("read wordline 9, port 0", ("v(xmacro.xcore.rwl0_9)",)),
        ("PRE_N", ("v(xmacro.pre_n)",)),
        ("read bitlines 0 and 1, port 0", ("v(xmacro.xcore.xarray.rbl0_0)", "v(xmacro.xcore.xarray.rbl0_1)")),
        ("RDATA0[0] (1), RDATA0[1] (0)", ("v(rdata0_0)", "v(rdata0_1)")),
    )
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(SIZE[0], 6.4), dpi=DPI)
    for axis, (label, names) in zip(axes, traces):
        for name in names:
            if name not in waves:
                raise PlotError(f"{raw}: no {name}")
            axis.plot(ns, waves[name][span], linewidth=1.2)
        axis.set_ylabel("V")
        axis.set_ylim(-0.2, SLOW_VDD + 0.2)
        axis.set_title(label, fontsize=9, loc="left")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel(f"time from the rising edge of CLK (ns), {SLOW}")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def access(values, limits, png):
    figures = rows(values, "read_access")
    maximum = limit("read_access", limits)
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.bar(CORNERS, [figures[corner] for corner in CORNERS], color="#4a7ab0")
    axis.axhline(maximum, color="#b03a2e", linestyle="--", label=f"limit {maximum:g} ns")
    for index, corner in enumerate(CORNERS):
        axis.annotate(f"{figures[corner]:.3f}", (index, figures[corner]), ha="center", va="bottom",
                      fontsize=8)
    axis.set_ylabel("read access (ns)")
    axis.set_title("Read access by corner, extracted column", fontsize=10)
    axis.legend()
    axis.tick_params(axis="x", labelsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def leakage(sweep, png):
    """Read bitline leakage (VPRE), which the dead words cut, model beside transistors."""
    with open(sweep, newline="") as handle:
        table = [row for row in csv.DictReader(handle) if row.get("supply") == "vpre"]
    if not table:
        raise PlotError(f"{sweep}: no vpre rows")
    try:
        table.sort(key=lambda row: int(row["dead_words"]))
        dead = [int(row["dead_words"]) for row in table]
        model = [float(row["model_na"]) for row in table]
        transistors = [float(row["transistors_na"]) for row in table]
    except (KeyError, ValueError) as error:
        raise PlotError(f"{sweep}: {error}") from error
    corner = table[0].get("corner", "")

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(dead, transistors, "o", label="transistors (brz_array, extracted column)")
    axis.plot(dead, model, "-", label="model")
    axis.set_xlabel("dead words, all live words holding ones")
    axis.set_ylabel("read bitline leakage, VPRE (nA)")
    axis.set_title(f"Read bitline leakage against dead words, {corner}", fontsize=10)
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", type=Path, required=True)
    parser.add_argument("--sweep", type=Path, required=True)
    parser.add_argument("--limits", type=Path, default=Path("signoff/brinz.limits.toml"))
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    raw = args.signoff / "spec" / "patterns" / SLOW / "patterns.raw"
    values = args.signoff / "spec" / "values.csv"
    for path in (raw, values, args.sweep, args.limits):
        if not path.is_file():
            raise SystemExit(f"plots: {path} is missing")
    try:
        read_waves(raw, args.out / "read_ss.png")
        access(values, args.limits, args.out / "access_corners.png")
        leakage(args.sweep, args.out / "leakage_dead_words.png")
    except PlotError as error:
        raise SystemExit(f"plots: {error}")


if __name__ == "__main__":
    main()
