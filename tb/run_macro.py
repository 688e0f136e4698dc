"""Macro model bench: the transistor benches' cycle lists and the input timing cases, and the reset test, in Icarus."""
import argparse
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_vectors  # noqa: E402
from run import BenchError, read_counts, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "views" / "brz_macro.sv"

# figures for signoff, which prefixes the bench name
FIGURES = ("failures", "checks", "reset_unknowns")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--out", type=Path, default=None,
                        help="run folder, by default $SIGNOFF_DIR or a new temporary folder")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="model_"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        if not arguments.model.is_file():
            raise BenchError(f"no model at {arguments.model}")
        events = macro_vectors.all_events()
        path = folder / "events.txt"
        path.write_text("\n".join(events.lines()) + "\n")
        bench = simulate("brz_macro_tb", arguments.model, folder, [f"+events={path}"])
        reset = simulate("brz_macro_reset", arguments.model, folder)
        counts = read_counts(bench, ("failures", "checks"))
        counts.update(read_counts(reset, ("reset_samples", "reset_unknowns")))
        if counts["checks"] != events.checks:
            raise BenchError(f"{counts['checks']} checks made of the {events.checks} in the events")
        if counts["failures"] > counts["checks"]:
            raise BenchError(f"{counts['failures']} failures from {counts['checks']} checks")
        if counts["reset_samples"] == 0:
            raise BenchError("the reset test sampled nothing")
    except (BenchError, OSError, ValueError) as error:
        print(f"macro model bench: {error}", file=sys.stderr)
        return 1

    for output in (bench, reset):
        for line in output.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
