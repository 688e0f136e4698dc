"""Array leakage and nullify breakeven of the Brinz register file from leaf characterisations."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

WORDS = 16
BITS = 16
CYCLE_S = 10e-9

# The array draws its idle current from VPWR (cells and senses) and from VPRE, which feeds only
# the precharge and keeper devices and so carries the read bitline leakage.
SUPPLIES = ("vpwr", "vpre")
CELL_STATES = ("one", "zero", "dead")

# characterisation file, one "name = value" line each, in V, A, F and J
REQUIRED = (
    ["vdd", "line_capacitance", "energy_driver", "energy_cells"]
    + [f"cell_{state}_{supply}" for state in CELL_STATES for supply in SUPPLIES]
    + [f"sense_{supply}" for supply in SUPPLIES]
)

# A leakage term of a few fA can come out of the simulator with either sign, so only these are
# held positive.
POSITIVE = ("vdd", "line_capacitance", "energy_driver", "energy_cells")

FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


class CharacterisationError(Exception):
    pass


@dataclass(frozen=True)
class Characterisation:
    vdd: float
    cell: dict
    sense: dict
    line_capacitance: float
    energy_driver: float
    energy_cells: float


def read_figures(path):
    """Every "name = number" line of a file, each name once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacterisationError(f"{path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise CharacterisationError(f"{path}: {name} is given twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise CharacterisationError(f"{path}: {name} = {value} is not a number") from None
    return figures


def read_characterisation(path):
    figures = read_figures(path)
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise CharacterisationError(f"{path}: no {', '.join(missing)}")
    for name in REQUIRED:
        if not math.isfinite(figures[name]):
            raise CharacterisationError(f"{path}: {name} = {figures[name]} is not finite")
    for name in POSITIVE:
        if figures[name] <= 0:
            raise CharacterisationError(f"{path}: {name} = {figures[name]} is not positive")
    return Characterisation(
        vdd=figures["vdd"],
        cell={state: {supply: figures[f"cell_{state}_{supply}"] for supply in SUPPLIES}
              for state in CELL_STATES},
        sense={supply: figures[f"sense_{supply}"] for supply in SUPPLIES},
        line_capacitance=figures["line_capacitance"],
        energy_driver=figures["energy_driver"],
        energy_cells=figures["energy_cells"],
    )


def cell_state(word, bit, words, dead):
    """A dead word holds zeros whatever was written to it."""
    if dead >> word & 1:
        return "dead"
    return "one" if words[word] >> bit & 1 else "zero"


def cell_counts(words, dead, bits=BITS):
    counts = dict.fromkeys(CELL_STATES, 0)
    for word in range(len(words)):
        for bit in range(bits):
            counts[cell_state(word, bit, words, dead)] += 1
    return counts


def array_current(leaves, words, dead, bits=BITS):
    """Idle current of the array from each supply for one data pattern and dead mask.

    I_s = sum over states of N_state I_cell(state, s) + 2 bits I_sense(s)

    Each column has two read senses. Brinz has sixteen words of sixteen bits.
    """
    counts = cell_counts(words, dead, bits)
    return {
        supply: sum(counts[state] * leaves.cell[state][supply] for state in CELL_STATES)
        + 2 * bits * leaves.sense[supply]
        for supply in SUPPLIES
    }


def error_pct(model, transistors):
    if not transistors > 0:
        raise ValueError(f"transistor current {transistors} A is not positive")
    return abs(model - transistors) / transistors * 100


def errors(model, transistors):
    """Error of each supply and of their sum, model against transistors, in %."""
    result = {supply: error_pct(model[supply], transistors[supply]) for supply in SUPPLIES}
    result["total"] = error_pct(sum(model.values()), sum(transistors.values()))
    return result


def worst_error(pairs):
    """Pattern, figure and error of the largest disagreement over patterns and supplies.

    pairs maps a pattern name to (model, transistors), each a current for every supply.
    """
    if not pairs:
        raise ValueError("no pattern to compare")
    worst = None
    for name, (model, transistors) in pairs.items():
        for figure, error in errors(model, transistors).items():
            if worst is None or error > worst[2]:
                worst = (name, figure, error)
    return worst


def nullify_energy(leaves):
    """Energy drawn to nullify a word of ones, in three parts.

    The driver charges the line's wire once (E = C V^2), the sixteen discharge gates and its own
    internal nodes. The cells draw the fight of each pull-up against its discharge gate and the
    charge of QB.
    """
    wire = leaves.line_capacitance * leaves.vdd**2
    return {
        "line_wire": wire,
        "driver_and_gates": leaves.energy_driver - wire,
        "cells": leaves.energy_cells,
    }


def word_current(leaves, state):
    return BITS * sum(leaves.cell[state].values())


def saved_power(leaves):
    """Leakage power of a live word of ones less that of a dead word."""
    return (word_current(leaves, "one") - word_current(leaves, "dead")) * leaves.vdd


def breakeven_cycles(leaves):
    """Dead cycles at 100 MHz after which the saved leakage repays the nullify energy.

    N = E_nullify / (P_saved t_cycle)
    """
    saved = saved_power(leaves)
    if saved <= 0:
        raise ValueError("a dead word saves no leakage against a word of ones")
    return sum(nullify_energy(leaves).values()) / (saved * CYCLE_S)
