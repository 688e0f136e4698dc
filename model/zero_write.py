"""Energy that zero-write suppression saves per write, from the nullify bench's zero-write cycles.

A write cycle with ZWS low draws E_written. The same cycle with the zero write suppressed draws
E_suppressed, which includes raising the detect's flag. If a share p of the writes are zeros into
nullified words and the core holds ZWS high, each write saves on average

    E_saved = p * (E_written - E_suppressed)

and the share of the write cycle's energy that is saved is E_saved / E_written.
"""

import argparse
import sys
from pathlib import Path

from model.leakage import CharacterisationError, read_figures

# above 25 % of the values written are zeros (the low-leakage register file paper, Section III.C)
PAPER_ZERO_SHARE = 0.25


def saving_per_write(zero_share, written_fj, suppressed_fj):
    if not 0.0 <= zero_share <= 1.0:
        raise ValueError(f"a share of zero writes of {zero_share} is outside 0 to 1")
    return zero_share * (written_fj - suppressed_fj)


def saved_share(zero_share, written_fj, suppressed_fj):
    return saving_per_write(zero_share, written_fj, suppressed_fj) / written_fj


def read_cycle_energies(path):
    """(E_written, E_suppressed) in fJ from a nullify bench's post log."""
    figures = read_figures(path)
    try:
        return figures["written_total_fj"], figures["suppressed_total_fj"]
    except KeyError as error:
        raise CharacterisationError(f"{path}: no {error.args[0]}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Zero-write saving per write at each corner of a run")
    parser.add_argument("run", help="signoff run folder holding spec/nullify/<corner>/post.log")
    parser.add_argument("--share", type=float, default=PAPER_ZERO_SHARE,
                        help="share of writes that are zeros into nullified words")
    args = parser.parse_args(argv)
    logs = sorted(Path(args.run).glob("spec/nullify/*/post.log"))
    if not logs:
        print(f"no nullify post logs under {args.run}", file=sys.stderr)
        return 1
    print("corner, written_fj, suppressed_fj, saved_per_write_fj, saved_pct")
    for log in logs:
        written, suppressed = read_cycle_energies(log)
        saved = saving_per_write(args.share, written, suppressed)
        print(f"{log.parent.name}, {written:.1f}, {suppressed:.1f}, {saved:.1f}, "
              f"{100 * saved / written:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
