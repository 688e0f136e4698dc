import struct

import numpy as np
import pytest

from waves import RawError, average, crossings, read_raw, signal


def write_raw(path, names, table, binary=True):
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}")
    if binary:
        body = b"".join(struct.pack("<d", value) for row in table for value in row)
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)
    else:
        rows = []
        for index, row in enumerate(table):
            rows.append(f" {index}\t" + "\n\t".join(f"{value:.12e}" for value in row))
        path.write_text("\n".join(lines) + "\nValues:\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    table = [(0.0, 0.0, 1.0), (1e-9, 0.9, 2.0), (2e-9, 1.8, 3.0)]
    write_raw(tmp_path / "a.raw", ["time", "v(clk)", "vmacro#branch"], table, binary)
    waves = read_raw(tmp_path / "a.raw")
    assert list(signal(waves, "v(clk)")) == [0.0, 0.9, 1.8]
    assert list(signal(waves, "i(vmacro)")) == [1.0, 2.0, 3.0]


def test_missing_raw_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "none.raw")


def test_truncated_raw_fails(tmp_path):
    table = [(0.0, 0.0), (1e-9, 1.0), (2e-9, 2.0)]
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], table)
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(blob[:-5])
    with pytest.raises((RawError, ValueError)):
        read_raw(tmp_path / "a.raw")


def test_garbled_header_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: x\nNo. Variables: two\nBinary:\n")
    with pytest.raises(RawError):
        read_raw(tmp_path / "a.raw")


def test_unsaved_vector_fails():
    with pytest.raises(RawError):
        signal({"time": np.zeros(2)}, "v(q)")


def test_crossings_direction_and_place():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, values, 1.0, rising=True) == pytest.approx([0.5])
    assert crossings(time, values, 1.0, rising=False) == pytest.approx([2.5])


def test_average_over_a_window():
    # 1 mA inside the window, 5 mA around it
    time = np.array([0.0, 9.99, 10.0, 40.0, 40.01, 50.0])
    current = np.array([5.0, 5.0, 1.0, 1.0, 5.0, 5.0])
    assert average(time, current, 10.0, 40.0) == pytest.approx(1.0, rel=1e-6)
    assert average(time, current, 0.0, 50.0) == pytest.approx(2.6, rel=1e-3)
    with pytest.raises(ValueError):
        average(time, current, 10.0, 60.0)
