import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import run  # noqa: E402

BENCH_OUTPUT = """random cycles 2000, seed 1867
FAIL 48000 ps rising edge: CLAMP_IN = 0, expected 1
failures = 3
checks = 33625
tb/brz_sequencer_tb.sv:231: $finish called at 21740000 (1ps)
"""

RESET_OUTPUT = """reset_samples = 29
reset_unknowns = 2
"""


def test_known_counts():
    values = run.figures({"brz_sequencer_tb": BENCH_OUTPUT, "brz_sequencer_reset": RESET_OUTPUT})
    assert values == {"failures": 3, "checks": 33625, "reset_unknowns": 2}


def test_failure_lines_are_not_counts():
    found = run.read_counts(BENCH_OUTPUT, ("failures", "checks"))
    assert found == {"failures": 3, "checks": 33625}


@pytest.mark.parametrize("output", [
    "failures = 0\n",
    "checks = 1200\n",
    "",
    "failures = \nchecks = 1200\n",
    "failures = 0.5\nchecks = 1200\n",
    "failures = -1\nchecks = 1200\n",
    "failures = 0\nchecks = 12x0\n",
    "failures = 0\nfailures = 0\nchecks = 1200\n",
])
def test_missing_or_garbled_counts_fail(output):
    with pytest.raises(run.BenchError):
        run.read_counts(output, ("failures", "checks"))


def test_more_failures_than_checks_fail():
    bench = "failures = 40\nchecks = 30\n"
    with pytest.raises(run.BenchError):
        run.figures({"brz_sequencer_tb": bench, "brz_sequencer_reset": RESET_OUTPUT})


def test_reset_with_no_samples_fails():
    reset = "reset_samples = 0\nreset_unknowns = 0\n"
    with pytest.raises(run.BenchError):
        run.figures({"brz_sequencer_tb": BENCH_OUTPUT, "brz_sequencer_reset": reset})


def test_missing_rtl_prints_no_figure(tmp_path, capsys):
    assert run.main(["--rtl", str(tmp_path / "none.sv"), "--out", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_rtl_that_does_not_compile_prints_no_figure(tmp_path, capsys):
    broken = tmp_path / "brz_sequencer.sv"
    broken.write_text("module brz_sequencer (input logic CLK;\nendmodule\n")
    assert run.main(["--rtl", str(broken), "--out", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_simulation_with_no_output_prints_no_figure(tmp_path, capsys, monkeypatch):
    # a vvp that exits cleanly and prints nothing
    monkeypatch.setenv("VVP", "true")
    assert run.main(["--out", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_simulation_that_stops_prints_no_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("VVP", "false")
    assert run.main(["--out", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
