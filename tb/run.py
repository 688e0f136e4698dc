"""Sequencer logic bench: the self-checking testbench and the reset test in Icarus."""
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "brz_sequencer.sv"

# testbench top and the counts that it prints
TESTBENCHES = {
    "brz_sequencer_tb": ("failures", "checks"),
    "brz_sequencer_reset": ("reset_samples", "reset_unknowns"),
}

# figures for signoff, which prefixes the bench name
FIGURES = ("failures", "checks", "reset_unknowns")


class BenchError(Exception):
    pass


def read_counts(output, names):
    """Return each name's count from 'name = N' lines, each printed exactly once."""
    found = {}
    for line in output.splitlines():
        name, separator, value = line.partition(" = ")
        name = name.strip()
        if not separator or name not in names:
            continue
        if name in found:
            raise BenchError(f"{name} printed twice")
        value = value.strip()
        if not value.isdigit():
            raise BenchError(f"{name} has no whole count: {value!r}")
        found[name] = int(value)

    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no count of " + ", ".join(missing))
    return found


def simulate(top, rtl, folder, plusargs=()):
    """Compile and run one testbench, and return what vvp printed."""
    iverilog = os.environ.get("IVERILOG", "iverilog")
    vvp = os.environ.get("VVP", "vvp")
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image),
         str(ROOT / "tb" / f"{top}.sv"), str(rtl)],
        capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{top} did not compile:\n{compiled.stdout}{compiled.stderr}")

    run = subprocess.run([vvp, "-n", str(image), *plusargs], capture_output=True, text=True)
    with log.open("a") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{top} stopped with exit code {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def figures(outputs):
    """The three signoff figures from the two testbenches' outputs."""
    bench = read_counts(outputs["brz_sequencer_tb"], TESTBENCHES["brz_sequencer_tb"])
    reset = read_counts(outputs["brz_sequencer_reset"], TESTBENCHES["brz_sequencer_reset"])

    if bench["failures"] > bench["checks"]:
        raise BenchError(f"{bench['failures']} failures from {bench['checks']} checks")
    if reset["reset_samples"] == 0:
        raise BenchError("the reset test sampled no output")
    return {**bench, "reset_unknowns": reset["reset_unknowns"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--out", type=Path, default=None,
                        help="run folder, by default $SIGNOFF_DIR or a new temporary folder")
    arguments = parser.parse_args(argv)

    folder = arguments.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        if not arguments.rtl.is_file():
            raise BenchError(f"no RTL at {arguments.rtl}")
        outputs = {top: simulate(top, arguments.rtl, folder) for top in TESTBENCHES}
        values = figures(outputs)
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    # failed checks and unknowns first, as the testbenches print them
    for top, output in outputs.items():
        for line in output.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
