import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import leakage  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import array_leakage  # noqa: E402

# round leaf figures in A, F and J
FIGURES = {
    "vdd": 2.0,
    "line_capacitance": 20e-15,
    "energy_driver": 160e-15,
    "energy_cells": 340e-15,
    "cell_one_vpwr": 80e-12,
    "cell_one_vpre": 360e-12,
    "cell_zero_vpwr": 30e-12,
    "cell_zero_vpre": 40e-12,
    "cell_dead_vpwr": 31e-12,
    "cell_dead_vpre": 41e-12,
    "sense_vpwr": 200e-9,
    "sense_vpre": 27e-12,
}


def write_file(folder, figures, name="leaves.txt"):
    path = folder / name
    path.write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    return path


@pytest.fixture
def leaves(tmp_path):
    return leakage.read_characterisation(write_file(tmp_path, FIGURES))


def test_tiny_array_by_hand(leaves):
    # two words of two bits: word 0 holds 01, word 1 held 11 and is dead; four senses
    current = leakage.array_current(leaves, [0b01, 0b11], 0b10, bits=2)
    assert current["vpwr"] == pytest.approx(80e-12 + 30e-12 + 2 * 31e-12 + 4 * 200e-9)
    assert current["vpre"] == pytest.approx(360e-12 + 40e-12 + 2 * 41e-12 + 4 * 27e-12)


def test_dead_words_count_as_dead_whatever_they_held(leaves):
    words = [0xFFFF] * 16
    counts = leakage.cell_counts(words, 0xFF00)
    assert counts == {"one": 128, "zero": 0, "dead": 128}
    assert leakage.cell_counts([0] * 16, 0xFF00) == {"one": 0, "zero": 128, "dead": 128}


def test_factor_of_two_is_caught(tmp_path, leaves):
    words, dead = [0xFFFF] * 16, 0
    transistors = leakage.array_current(leaves, words, dead)
    doubled = dict(FIGURES, cell_one_vpre=2 * FIGURES["cell_one_vpre"])
    model = leakage.array_current(leakage.read_characterisation(write_file(tmp_path, doubled, "x2.txt")),
                                  words, dead)
    errors = leakage.errors(model, transistors)
    assert errors["vpre"] == pytest.approx(100 * 256 * 360 / (256 * 360 + 32 * 27), rel=1e-6)
    assert errors["vpre"] > 20
    assert leakage.error_pct(2.0, 1.0) == pytest.approx(100)
    assert leakage.error_pct(0.5, 1.0) == pytest.approx(50)


def test_worst_pattern_in_either_order():
    close = ({"vpwr": 1.0, "vpre": 1.05}, {"vpwr": 1.0, "vpre": 1.0})
    far = ({"vpwr": 1.0, "vpre": 1.5}, {"vpwr": 1.0, "vpre": 1.0})
    for pairs in ({"close": close, "far": far}, {"far": far, "close": close}):
        pattern, figure, error = leakage.worst_error(pairs)
        assert (pattern, figure) == ("far", "vpre")
        assert error == pytest.approx(50)


def test_worst_supply_in_either_order():
    low = ({"vpwr": 1.3, "vpre": 1.0}, {"vpwr": 1.0, "vpre": 1.0})
    assert leakage.worst_error({"a": low})[1:] == ("vpwr", pytest.approx(30))
    high = ({"vpwr": 1.0, "vpre": 0.7}, {"vpwr": 1.0, "vpre": 1.0})
    assert leakage.worst_error({"a": high})[1:] == ("vpre", pytest.approx(30))


def test_breakeven_by_hand(leaves):
    # 500 fJ against 16 (440 - 72) pA at 2 V for 10 ns cycles
    saved = 16 * (440e-12 - 72e-12) * 2.0
    assert leakage.saved_power(leaves) == pytest.approx(saved)
    assert leakage.breakeven_cycles(leaves) == pytest.approx(500e-15 / (saved * 10e-9))
    parts = leakage.nullify_energy(leaves)
    assert parts["line_wire"] == pytest.approx(80e-15)
    assert parts["driver_and_gates"] == pytest.approx(80e-15)


def test_breakeven_doubles_with_the_energy(tmp_path, leaves):
    doubled = dict(FIGURES, energy_driver=320e-15, energy_cells=680e-15)
    twice = leakage.read_characterisation(write_file(tmp_path, doubled, "x2.txt"))
    assert leakage.breakeven_cycles(twice) == pytest.approx(2 * leakage.breakeven_cycles(leaves))


def test_missing_file_fails(tmp_path):
    with pytest.raises(leakage.CharacterisationError):
        leakage.read_characterisation(tmp_path / "absent.txt")


@pytest.mark.parametrize("change", [
    {"cell_one_vpre": "abc"},
    {"sense_vpwr": "nan"},
    {"line_capacitance": "-2e-14"},
    {"vdd": "0"},
])
def test_garbled_figure_fails(tmp_path, change):
    with pytest.raises(leakage.CharacterisationError):
        leakage.read_characterisation(write_file(tmp_path, dict(FIGURES, **change)))


def test_missing_figure_fails(tmp_path):
    figures = dict(FIGURES)
    del figures["cell_dead_vpre"]
    with pytest.raises(leakage.CharacterisationError, match="cell_dead_vpre"):
        leakage.read_characterisation(write_file(tmp_path, figures))


def test_repeated_figure_fails(tmp_path):
    path = write_file(tmp_path, FIGURES)
    path.write_text(path.read_text() + "sense_vpre = 1e-12\n")
    with pytest.raises(leakage.CharacterisationError, match="twice"):
        leakage.read_characterisation(path)


def test_truncated_file_fails(tmp_path):
    path = write_file(tmp_path, FIGURES)
    path.write_text(path.read_text()[:60])
    with pytest.raises(leakage.CharacterisationError):
        leakage.read_characterisation(path)


def test_nullify_line_from_extraction(tmp_path):
    # word 0 has the largest line, 1.5 fF a column; another subcircuit's capacitor is ignored
    lines = [".subckt brz_column NL_0 NL_1 VGND", "Cw0 NL_0 VGND 1e-15", "Cw1 x0_q NL_0 0.5e-15"]
    lines += [f"Cw{word + 1} NL_{word} VGND 1.2e-15" for word in range(1, 16)]
    lines += [".ends brz_column", ".subckt other NL_0 VGND", "C1 NL_0 VGND 1e-12", ".ends"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(lines) + "\n")
    assert array_leakage.nullify_line_capacitance(netlist) == pytest.approx(16 * 1.5e-15)


def test_nullify_line_without_wire_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt brz_column NL_0 VGND\nCw0 NL_0 VGND 1e-15\n.ends\n")
    with pytest.raises(array_leakage.BenchError):
        array_leakage.nullify_line_capacitance(netlist)


def test_write_slots_leave_dead_words_and_zeros_out():
    words = [0x0101 if word % 2 else 0xFFFF for word in range(16)]
    assert array_leakage.write_slots(words, 0x5555) == [(0x0101, list(range(1, 16, 2)))]
    assert array_leakage.write_slots([0] * 16, 0) == []
    with pytest.raises(array_leakage.BenchError):
        array_leakage.write_slots(list(range(16)), 0)


def test_pwl_edges():
    assert array_leakage.pwl([(0, 0), (2.0, "{vdd}"), (8.0, 0)]) == \
        "pwl(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0)"
    assert array_leakage.pwl([(0, "{vdd}")]) == "pwl(0 {vdd})"


def test_sixteen_words_of_one_value_take_two_slots_of_eight():
    assert array_leakage.write_slots([0xFFFF] * 16, 0) == [(0xFFFF, list(range(8))),
                                                          (0xFFFF, list(range(8, 16)))]
    with pytest.raises(array_leakage.BenchError):
        array_leakage.write_slots([0xFFFF] * 9 + [0x00FF] * 7, 0)
