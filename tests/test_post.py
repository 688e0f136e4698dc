import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import sequence as seq
import stimulus
import supply_split
from synthetic import ideal_waves, square
from test_waves import write_raw

ROOT = Path(__file__).resolve().parent.parent


def run_post(script, folder, vdd=1.8):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=environment,
                          capture_output=True, text=True, check=False)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def save(waves, path):
    names = ["time"] + [name for name in waves if name != "time"]
    table = np.column_stack([waves[name] for name in names])
    write_raw(path, names, table)


def patterns_waves():
    sequence = seq.patterns()
    waves = ideal_waves(sequence, access_ns=2.5)
    time = waves["time"] * 1e9
    edges = np.array([cycle.edge_ns for cycle in sequence.cycles])
    start, stop = edges[sequence.window[0]], edges[sequence.window[1]]
    # 1 mA in the checkerboard window and 5 mA outside it
    inside = (time >= start) & (time < stop)
    waves["i(vmacro)"] = np.where(inside, -1e-3, -5e-3)
    # enable 0.6 ns after each edge, wordline 0.3 ns later, precharge 0.2 ns after it falls
    waves["v(xmacro.rd_en)"] = 1.8 * square(time, edges + 0.6, edges + 5.1)
    word = sequence.cycles[11].raddr0
    waves[f"v(xmacro.xcore.rwl0_{word})"] = 1.8 * square(time, edges + 0.9, edges + 5.5)
    waves["v(xmacro.pre_n)"] = 1.8 * (1 - square(time, edges - 4.3, edges + 0.2))
    return waves


def test_patterns_figures_from_known_waves(tmp_path):
    save(patterns_waves(), tmp_path / "patterns.raw")
    result = run_post("patterns.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["errors"] == 0
    assert found["bits_checked"] >= 1536
    assert found["access_ns"] == pytest.approx(2.5, abs=0.02)
    assert found["idd_ma"] == pytest.approx(1.0, rel=0.01)
    assert found["clk_to_rd_en_ns"] == pytest.approx(0.6, abs=0.02)
    assert found["rd_en_to_wordline_ns"] == pytest.approx(0.3, abs=0.02)
    assert found["wordline_to_precharge_ns"] == pytest.approx(0.2, abs=0.02)


def test_patterns_without_raw_fails(tmp_path):
    assert run_post("patterns.py", tmp_path).returncode != 0


def test_patterns_with_garbled_raw_fails(tmp_path):
    (tmp_path / "patterns.raw").write_text("Title: x\nBinary:\n")
    assert run_post("patterns.py", tmp_path).returncode != 0


def test_nullify_without_raw_fails(tmp_path):
    assert run_post("nullify.py", tmp_path).returncode != 0


def test_wake_without_raw_fails(tmp_path):
    assert run_post("wake.py", tmp_path).returncode != 0


def nullify_waves(delays):
    sequence = seq.nullify()
    waves = ideal_waves(sequence)
    time = waves["time"] * 1e9
    index = seq.first_nullify_cycle(sequence)
    word = sequence.cycles[index].dead.bit_length() - 1
    asserted = sequence.cycles[index].edge_ns - sequence.cycles[index].async_lead_ns
    level = np.zeros_like(time)
    for at, value in stimulus.async_changes(sequence, "nullify"):
        level[time >= at] = value
    waves["v(nullify)"] = 1.8 * level
    for column in range(seq.BITS):
        fall = asserted + delays.get(column, 0.5)
        # linear fall over 0.4 ns, so 10 % of VDD is passed 0.36 ns after the start
        node = np.clip(1 - (time - fall) / 0.4, 0, 1)
        waves[f"v(xmacro.xcore.xarray.xcol{column}.x{word}_q)"] = 1.8 * node

    # write wordlines of every write that is not suppressed
    lines = {word: np.zeros_like(time) for word in range(seq.WORDS)}
    for cycle in sequence.cycles:
        if cycle.we and not cycle.suppressed():
            lines[cycle.waddr] += square(time, [cycle.edge_ns + 1.0], [cycle.edge_ns + 5.2])
    for word, line in lines.items():
        waves[f"v(xmacro.xcore.wwl_{word})"] = 1.8 * line

    # 1 uA in every block, and 10 uA more in the row drivers while a write wordline is open
    total = np.zeros_like(time)
    for block in supply_split.BLOCKS:
        current = np.full_like(time, 1e-6)
        if block == "row_drivers":
            current += 10e-6 * np.clip(sum(lines.values()), 0, 1)
        waves[f"i(v.xmacro.vsupply_{block})"] = current
        total += current
    waves["i(vmacro)"] = -total
    return waves


@pytest.mark.parametrize("delays", [{2: 1.0, 9: 1.5}, {2: 1.5, 9: 1.0}])
def test_nullify_time_is_the_slowest_column(tmp_path, delays):
    save(nullify_waves(delays), tmp_path / "nullify.raw")
    result = run_post("nullify.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["time_ns"] == pytest.approx(1.5 + 0.36, abs=0.02)
    assert found["errors"] == 0 and found["bits_checked"] >= 512
    assert found["short_pulse_ns"] == pytest.approx(seq.NULLIFY_WIDTH_NS - seq.BUFFER_WIDENING_NS, abs=0.01)


def test_zero_write_figures_from_known_waves(tmp_path):
    save(nullify_waves({}), tmp_path / "nullify.raw")
    result = run_post("nullify.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["zero_write_errors"] == 0
    assert found["zero_write_cases"] == len(seq.ZERO_WRITE_CASES)
    # Each window is 13 ns, from the falling edge before to 3 ns after the one after: 23.4 fJ a
    # block, 10 uA for the 4.2 ns that the written cycle's wordline is open, and the last 0.2 ns
    # of the wordline of the cycle before, in either window.
    blocks = len(supply_split.BLOCKS)
    assert found["suppressed_total_fj"] == pytest.approx(23.4 * blocks + 3.6, rel=0.01)
    assert found["zero_write_saving_fj"] == pytest.approx(75.6, rel=0.02)
    assert found["written_row_drivers_fj"] == pytest.approx(23.4 + 75.6 + 3.6, rel=0.01)


def test_suppressed_write_whose_wordline_opens_is_an_error(tmp_path):
    sequence = seq.nullify()
    waves = nullify_waves({})
    cycle = sequence.cycles[sequence.energy["suppressed"]]
    time = waves["time"] * 1e9
    waves[f"v(xmacro.xcore.wwl_{cycle.waddr})"] += 1.8 * square(time, [cycle.edge_ns + 1.0], [cycle.edge_ns + 5.2])
    save(waves, tmp_path / "nullify.raw")
    result = run_post("nullify.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["zero_write_errors"] == 1
    assert "write wordline 15 rose" in result.stderr


def test_nullify_short_pulse_that_never_falls_fails(tmp_path):
    waves = nullify_waves({})
    sequence = seq.nullify()
    short = next(cycle for cycle in sequence.cycles if cycle.nullify_width_ns is not None)
    time = waves["time"] * 1e9
    hold = (time > short.edge_ns - short.async_lead_ns) & (time < short.edge_ns + 1)
    waves["v(nullify)"] = np.where(hold, 1.8, waves["v(nullify)"])
    save(waves, tmp_path / "nullify.raw")
    result = run_post("nullify.py", tmp_path)
    assert result.returncode != 0
    assert "never fell" in result.stderr


def test_nullify_column_that_never_clears_fails(tmp_path):
    waves = nullify_waves({})
    waves["v(xmacro.xcore.xarray.xcol4.x0_q)"] = np.full_like(waves["time"], 1.8)
    save(waves, tmp_path / "nullify.raw")
    assert run_post("nullify.py", tmp_path).returncode != 0


def wake_waves(access_ns=2.5):
    sequence = seq.wake()
    waves = ideal_waves(sequence, access_ns=access_ns)
    time = waves["time"] * 1e9
    release = seq.release_ns(sequence)
    pd_on = sequence.cycles[3].edge_ns - sequence.cycles[3].async_lead_ns
    waves["v(pd)"] = 1.8 * square(time, [0.0, pd_on], [16.0, release])
    # clamp lets go 0.3 ns after release, precharge comes on 0.5 ns after release
    waves["v(xmacro.clamp)"] = 1.8 * square(time, [0.0], [release + 0.3])
    waves["v(xmacro.pre_n)"] = 1.8 * (1 - square(time, [release + 0.5], [sequence.stop_ns]))
    edge = sequence.cycles[-1].edge_ns
    waves["v(xmacro.xcore.rwl0_5)"] = 1.8 * square(time, [edge + 0.8], [edge + 5.2])
    waves["v(xmacro.xcore.xarray.rbl0_0)"] = 1.8 * np.clip((time - release - 0.5) / 1.0, 0, 0.97)
    return waves


def test_wake_figures_from_known_waves(tmp_path):
    save(wake_waves(access_ns=2.5), tmp_path / "wake.raw")
    result = run_post("wake.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["time_ns"] == pytest.approx(2.0 + 2.5, abs=0.03)
    assert found["clamp_overlap_ns"] == pytest.approx(-0.2, abs=0.03)
    assert found["bitline_at_wordline_vdd"] == pytest.approx(0.97, abs=0.01)


def test_wake_with_a_wrong_first_read_fails(tmp_path):
    sequence = seq.wake()
    waves = wake_waves()
    index = len(sequence.cycles) - 1
    waves.update({key: value for key, value in ideal_waves(sequence, flip=(index, 0, 0)).items()
                  if key.startswith("v(rdata")})
    save(waves, tmp_path / "wake.raw")
    assert run_post("wake.py", tmp_path).returncode != 0


def test_patterns_with_no_one_read_has_no_access(tmp_path):
    # every RDATA pin stays low, as in a run with an unpowered array
    waves = patterns_waves()
    for name in waves:
        if name.startswith("v(rdata"):
            waves[name] = np.zeros_like(waves[name])
    save(waves, tmp_path / "patterns.raw")
    result = run_post("patterns.py", tmp_path)
    assert result.returncode != 0
    assert "access_ns" not in result.stdout
