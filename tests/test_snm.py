import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import snm  # noqa: E402

VDD = 1.6
STEP = 0.001


def step_inverter(trip):
    forced = np.arange(0, VDD + STEP / 2, STEP)
    return forced, np.where(forced < trip, VDD, 0.0)


def write_pair(folder, q_trip, qb_trip):
    """Ideal step inverters: QB falls when Q passes q_trip, Q falls when QB passes qb_trip."""
    np.savetxt(folder / snm.Q_SWEEP, np.column_stack(step_inverter(q_trip)))
    np.savetxt(folder / snm.QB_SWEEP, np.column_stack(step_inverter(qb_trip)))


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "snm.py"), str(folder)],
                          capture_output=True, text=True)


def test_step_butterfly_lobes(tmp_path):
    # Q low lobe spans Q 0..0.6 and QB 0.8..1.6, Q high lobe spans Q 0.6..1.6 and QB 0..0.8
    write_pair(tmp_path, 0.6, 0.8)
    margin, q_low, q_high = snm.margin(tmp_path)
    assert q_low == pytest.approx(0.6, abs=0.005)
    assert q_high == pytest.approx(0.8, abs=0.005)
    assert margin == pytest.approx(0.6, abs=0.005)


def test_worst_lobe_in_either_order(tmp_path):
    write_pair(tmp_path, 1.0, 0.8)
    margin, q_low, q_high = snm.margin(tmp_path)
    assert q_low == pytest.approx(0.8, abs=0.005)
    assert q_high == pytest.approx(0.6, abs=0.005)
    assert margin == pytest.approx(0.6, abs=0.005)


def test_smooth_curves_match_brute_force(tmp_path):
    forced = np.linspace(0, VDD, 801)
    first = VDD / (1 + np.exp((forced - 0.70) / 0.05))
    second = VDD / (1 + np.exp((forced - 0.85) / 0.08))
    np.savetxt(tmp_path / snm.Q_SWEEP, np.column_stack([forced, first]))
    np.savetxt(tmp_path / snm.QB_SWEEP, np.column_stack([forced, second]))
    _, q_low, q_high = snm.margin(tmp_path)

    def q_of_qb(qb):
        return np.interp(qb, forced, second)

    def qb_of_q(q):
        return np.interp(q, forced, first)

    # every square with its lower left corner on one curve, grown until its far corner crosses the other
    sides = np.linspace(0, VDD, 1601)

    def largest(fits):
        return sides[np.argmin(fits)] if not fits.all() else sides[-1]

    low = max(largest(qb_of_q(q_of_qb(y) + sides) >= y + sides) for y in forced)
    high = max(largest(q_of_qb(qb_of_q(x) + sides) >= x + sides) for x in forced)
    assert q_low == pytest.approx(low, abs=0.003)
    assert q_high == pytest.approx(high, abs=0.003)


def test_script_prints_figures(tmp_path):
    write_pair(tmp_path, 0.6, 0.8)
    done = run_script(tmp_path)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["snm_mv"]) == pytest.approx(600, abs=5)
    assert float(figures["snm_q1_mv"]) == pytest.approx(800, abs=5)


def test_missing_sweep_fails(tmp_path):
    write_pair(tmp_path, 0.6, 0.8)
    (tmp_path / snm.QB_SWEEP).unlink()
    assert run_script(tmp_path).returncode != 0


def test_garbled_sweep_fails(tmp_path):
    write_pair(tmp_path, 0.6, 0.8)
    (tmp_path / snm.Q_SWEEP).write_text("0.0 1.6\n0.1 not-a-number\n")
    assert run_script(tmp_path).returncode != 0


def test_cut_sweep_fails(tmp_path):
    write_pair(tmp_path, 0.6, 0.8)
    table = np.loadtxt(tmp_path / snm.Q_SWEEP)
    np.savetxt(tmp_path / snm.Q_SWEEP, table[:5])
    assert run_script(tmp_path).returncode != 0
