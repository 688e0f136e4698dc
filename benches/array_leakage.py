#!/usr/bin/env python3
"""Leaf characterisation, brz_array idle current and the leakage model's figures at one corner."""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import leakage  # noqa: E402

# Successive averaging windows of one figure may differ by this much.
SETTLED_PCT = 3.0

# ngspice's default gmin of 1 pS beside every junction outweighs the device leakage at 0 C and
# 27 C, so every deck of this bench lowers it, leaves and array alike. Gear integration keeps
# the trapezoidal rule's ringing out of supply currents of a few fA.
OPTIONS = ".option gmin=1e-15 method=gear klu"

# One timeline for every leakage deck, so that leaves and array are averaged over the same
# windows: every nullify line high at the operating point, live lines released, then up to
# two write slots, each writing one value into up to eight words that hold it.
EDGE_NS = 0.1
RELEASE_NS = 1.0
SLOTS_NS = (2.0, 5.0)
WORDLINE_RISE_NS = 0.5
WORDLINE_FALL_NS = 2.0
IDLE_NS = 8.0
WINDOWS_NS = ((40.0, 60.0), (60.0, 80.0))
STOP_NS = 82.0
LEAKAGE_STEP_NS = 2.0

# nullify energy deck: ones written in the first slot, then one pulse on NULLIFY
NULLIFY_NS = 10.0
NULLIFY_FALL_NS = 16.0
ENERGY_WINDOW_NS = (9.5, 22.0)
ENERGY_STEP_NS = 0.01

BUFFER = "sky130_fd_sc_hd__buf_2"
# A write slot opens several words at once, so each write bitline's buffer sinks the pull-ups of
# all of them. Sixteen held a buf_2's low level above the trip of a 1 at ff.
WORDS_PER_SLOT = 8
DOUT_LOAD = "10f"
VDD = "{vdd}"

# name: (sixteen words, dead mask). In dead_ones the even words are dead and held ones, and the
# odd words are live with two ones each.
PATTERNS = {
    "checkerboard": ([0x5555 if word % 2 else 0xAAAA for word in range(16)], 0x0000),
    "all_ones": ([0xFFFF] * 16, 0x0000),
    "dead_ones": ([0x0101 if word % 2 else 0xFFFF for word in range(16)], 0x5555),
    "all_dead": ([0xFFFF] * 16, 0xFFFF),
}

# the array's idle current with every word dead over that with every word holding ones
DEAD_RATIO = ("all_dead", "all_ones")

# outside CI: all words hold ones and the lowest k words are dead
DEAD_SWEEP = {f"dead_{count}": ([0xFFFF] * 16, (1 << count) - 1) for count in range(0, 17, 2)}

CSV_COLUMNS = ["corner", "temp", "vdd", "pattern", "dead_words", "live_ones", "supply",
               "transistors_na", "model_na", "error_pct"]


class BenchError(Exception):
    pass


def nullify_line_capacitance(netlist):
    """Largest wire capacitance of one word's nullify line across sixteen extracted columns.

    Coupling to the other nets of the column is counted as capacitance to ground.
    """
    lines = dict.fromkeys(range(leakage.WORDS), 0.0)
    inside = False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "brz_column"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "cC":
            for node in fields[1:3]:
                match = re.fullmatch(r"NL_(\d+)", node)
                if match:
                    lines[int(match.group(1))] += float(fields[3])
    if not all(lines.values()):
        raise BenchError(f"{netlist}: a nullify line of brz_column has no wire capacitance")
    return leakage.BITS * max(lines.values())


def pwl(changes):
    """Piecewise-linear source from (time in ns, level) steps, each taking EDGE_NS."""
    level = changes[0][1]
    points = [f"0 {level}"]
    for at, new in changes[1:]:
        if new != level:
            points += [f"{at:g}n {level}", f"{at + EDGE_NS:g}n {new}"]
            level = new
    return "pwl(" + " ".join(points) + ")"


def buffered(net, changes):
    """A kit buffer on the bench supply drives the net from a PWL source."""
    return [f"v{net} {net}_in 0 {pwl(changes)}", f"x{net} {net}_in 0 0 vbench vbench {net} {BUFFER}"]


def header(title):
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        OPTIONS,
        "vbench vbench 0 {vdd}",
    ]


def averages(source):
    """Mean current of a source over each window, and the names that the deck prints."""
    names = [f"{source}_{label}" for label in ("first", "second")]
    lines = [f"meas tran {name} avg i({source}) from={start:g}n to={stop:g}n"
             for name, (start, stop) in zip(names, WINDOWS_NS)]
    return lines, names


def analysis(stop_ns, step_ns, measures, names, output):
    """One transient, its measures, and the figures printed to a file of their own."""
    return [f"tran {step_ns:g}n {stop_ns:g}n 0 {step_ns:g}n", *measures,
            "print " + " ".join(names) + f" > {output}"]


def control(saved, *analyses):
    """Saving only the measured vectors keeps each transient small."""
    lines = [".control", "save " + " ".join(saved)]
    for block in analyses:
        lines += block
    return lines + [".endc", ".end"]


def branches(names):
    return [f"{name}#branch" for name in names]


def write_slot(slot):
    """Wordline and bitline steps of one write slot."""
    start = SLOTS_NS[slot]
    wordline = [(0, 0), (start + WORDLINE_RISE_NS, VDD), (start + WORDLINE_FALL_NS, 0)]
    data = [(0, 0), (start, VDD), (IDLE_NS, 0)]
    data_n = [(0, VDD), (start, 0), (IDLE_NS, VDD)]
    return wordline, data, data_n


def leaf_deck():
    """Bit cell in each state and one read sense, each on supplies of its own.

    A cell's read bitlines are held at VDD as the precharge holds them in the array, and the
    cell's share of VPRE is the current of that source.
    """
    lines = header("Brinz model: leaf leakage")
    wordline, data, data_n = write_slot(0)

    # idle inputs
    lines += buffered("low", [(0, 0)])
    lines += buffered("high", [(0, VDD)])
    lines += buffered("live", [(0, VDD), (RELEASE_NS, 0)])

    # bit cells
    lines += buffered("wwl_one", wordline)
    lines += buffered("wbl_one", data)
    lines += buffered("wblb_one", data_n)
    cells = {
        "one": "wwl_one wbl_one wblb_one low low rbl_one rbl_one live",
        "zero": "low low high low low rbl_zero rbl_zero live",
        "dead": "low low high low low rbl_dead rbl_dead high",
    }
    measures, names = [], []
    for state, pins in cells.items():
        lines += [
            f"vvpwr_{state} vpwr_{state} 0 {VDD}",
            f"vvpre_{state} rbl_{state} 0 {VDD}",
            f"xcell_{state} {pins} vpwr_{state} 0 brz_bitcell",
        ]
        for supply in leakage.SUPPLIES:
            more, printed = averages(f"v{supply}_{state}")
            measures += more
            names += printed

    # read sense, precharge on and clamp off
    lines += [
        f"vvpre_sense vpre_sense 0 {VDD}",
        f"vvpwr_sense vpwr_sense 0 {VDD}",
        "xsense rbl_sense low low dout_sense vpre_sense vpwr_sense 0 brz_sense",
        f"cdout_sense dout_sense 0 {DOUT_LOAD}",
    ]
    for supply in leakage.SUPPLIES:
        more, printed = averages(f"v{supply}_sense")
        measures += more
        names += printed
    sources = [f"v{supply}_{leaf}" for supply in leakage.SUPPLIES for leaf in (*cells, "sense")]
    return lines + control(branches(sources),
                           analysis(STOP_NS, LEAKAGE_STEP_NS, measures, names, "leaves.figures"))


def nullify_deck(line_capacitance):
    """One nullify driver with its line's wire and sixteen cells of ones, through one NULLIFY pulse."""
    lines = header("Brinz model: nullify energy of a word of ones")
    wordline, data, data_n = write_slot(0)
    lines += buffered("high", [(0, VDD)])
    lines += buffered("low", [(0, 0)])
    lines += buffered("nullify", [(0, VDD), (RELEASE_NS, 0), (NULLIFY_NS, VDD), (NULLIFY_FALL_NS, 0)])
    lines += buffered("wwl", wordline)

    # every column has its own write driver, so every cell gets its own pair of buffers
    for bit in range(leakage.BITS):
        lines += buffered(f"wbl{bit}", data)
        lines += buffered(f"wblb{bit}", data_n)
    lines += [
        f"vvpwr_driver vpwr_driver 0 {VDD}",
        f"vvpwr_word vpwr_word 0 {VDD}",
        f"vvpre_word rbl 0 {VDD}",
        "xdriver high nullify nl vpwr_driver 0 brz_nullify_driver",
        f"cline nl 0 {line_capacitance:.6g}",
    ]
    lines += [f"xcell{bit} wwl wbl{bit} wblb{bit} low low rbl rbl nl vpwr_word 0 brz_bitcell"
              for bit in range(leakage.BITS)]
    start, stop = ENERGY_WINDOW_NS
    names = ["charge_driver", "charge_cells", "charge_bitlines", "q_before", "q_after"]
    measures = [
        f"meas tran charge_driver integ i(vvpwr_driver) from={start:g}n to={stop:g}n",
        f"meas tran charge_cells integ i(vvpwr_word) from={start:g}n to={stop:g}n",
        f"meas tran charge_bitlines integ i(vvpre_word) from={start:g}n to={stop:g}n",
        f"meas tran q_before find v(xcell0.q) at={start:g}n",
        f"meas tran q_after find v(xcell0.q) at={NULLIFY_FALL_NS:g}n",
    ]
    saved = branches(["vvpwr_driver", "vvpwr_word", "vvpre_word"]) + ["xcell0.q"]
    return lines + control(saved, analysis(stop, ENERGY_STEP_NS, measures, names, "nullify.figures"))


def write_slots(words, dead):
    """Live words grouped by the value written to them, at most WORDS_PER_SLOT a slot, zeros left
    out since every cell starts at zero."""
    values = {}
    for word, value in enumerate(words):
        if value and not dead >> word & 1:
            values.setdefault(value, []).append(word)
    slots = [(value, targets[start:start + WORDS_PER_SLOT])
             for value, targets in values.items()
             for start in range(0, len(targets), WORDS_PER_SLOT)]
    if len(slots) > len(SLOTS_NS):
        raise BenchError(f"{len(slots)} write slots needed, the timeline has {len(SLOTS_NS)}")
    return slots


def array_ports():
    text = (ROOT / "spice" / "brz_array.spice").read_text()
    match = re.search(r"^\.subckt\s+brz_array\s+(.*?)^(?!\+)", text, re.S | re.M | re.I)
    if not match:
        raise BenchError("spice/brz_array.spice holds no brz_array subcircuit")
    return match.group(1).replace("+", " ").split()


def array_stimulus(words, dead):
    """Steps of every nullify line, write wordline and write bitline for one pattern.

    Dead words are held at zero by their nullify lines from the operating point on and are
    never written, since a write against the discharge gate kicks the read stacks as a fall
    from 1 does.
    """
    stimulus = {}
    for word in range(leakage.WORDS):
        held = dead >> word & 1
        stimulus[f"nl_{word}"] = [(0, VDD)] if held else [(0, VDD), (RELEASE_NS, 0)]
        stimulus[f"wwl_{word}"] = [(0, 0)]
    bitlines = {bit: [(0, 0)] for bit in range(leakage.BITS)}
    for slot, (value, targets) in enumerate(write_slots(words, dead)):
        wordline, _, _ = write_slot(slot)
        for word in targets:
            stimulus[f"wwl_{word}"] = wordline
        for bit in range(leakage.BITS):
            bitlines[bit].append((SLOTS_NS[slot], VDD if value >> bit & 1 else 0))
    for bit, changes in bitlines.items():
        changes.append((IDLE_NS, 0))
        stimulus[f"wbl_{bit}"] = changes
        stimulus[f"wblb_{bit}"] = [(at, 0 if level == VDD else VDD) for at, level in changes]
    return stimulus


def pwl_vector(changes, vdd):
    """The points of a PWL source as an ngspice vector, for alter."""
    text = pwl(changes)[4:-1].replace(VDD, f"{vdd:g}")
    points = [f"{float(point[:-1]) * 1e-9:.6g}" if point.endswith("n") else point for point in text.split()]
    return "[ " + " ".join(points) + " ]"


def array_deck(patterns, vdd):
    """brz_array with its VPWR and VPRE on supplies of their own, one transient for each pattern.

    The sources are altered between patterns, so the array is read in once, and every
    transient starts from an operating point of its own.
    """
    lines = header("Brinz model: brz_array idle current")
    lines.append(f".include {ROOT / 'spice' / 'brz_array.spice'}")
    stimuli = {name: array_stimulus(words, dead) for name, (words, dead) in patterns.items()}

    # drivers, set for the first pattern
    previous = next(iter(stimuli.values()))
    for net, changes in previous.items():
        lines += buffered(net, changes)
    lines += buffered("idle", [(0, 0)])

    # array: read wordlines, precharge enable and clamp idle low
    nets = []
    for port in array_ports():
        name = port.lower()
        if name.startswith(("rwl", "pre_n", "clamp")):
            nets.append("idle")
        elif name in leakage.SUPPLIES:
            nets.append(f"{name}_array")
        elif name == "vgnd":
            nets.append("0")
        else:
            nets.append(name)
    lines += [f"v{supply}_array {supply}_array 0 {VDD}" for supply in leakage.SUPPLIES]
    lines.append("xarray " + " ".join(nets) + " brz_array")
    lines += [f"c{net} {net} 0 {DOUT_LOAD}" for net in nets if net.startswith("dout")]

    # one transient for each pattern
    measures, names = [], []
    for supply in leakage.SUPPLIES:
        more, printed = averages(f"v{supply}_array")
        measures += more
        names += printed
    analyses = []
    for name, stimulus in stimuli.items():
        block = [f"alter @v{net}[pwl] = {pwl_vector(changes, vdd)}"
                 for net, changes in stimulus.items() if changes != previous[net]]
        analyses.append(block + analysis(STOP_NS, LEAKAGE_STEP_NS, measures, names, f"{name}.figures"))
        previous = stimulus
    sources = [f"v{supply}_array" for supply in leakage.SUPPLIES]
    return lines + control(branches(sources), *analyses)


def run(folder, name, lines, outputs):
    """Runs one deck in ngspice and returns the figures of each file that it prints to."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w") as text:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=text,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or re.search(r"^\s*error", log.read_text(), re.M | re.I):
        raise BenchError(f"{name}: ngspice failed, see {log}")
    return {output: leakage.read_figures(folder / output) for output in outputs}


def figure(figures, name):
    if name not in figures:
        raise BenchError(f"no figure {name}")
    return figures[name]


def window(figures, source, label):
    """Current drawn from a source over one averaging window, in A."""
    return -figure(figures, f"{source}_{label}")


def characterise(leaf, energy, vdd, line_capacitance, label):
    """Characterisation file contents from one averaging window of the leaf deck."""
    figures = {
        "vdd": vdd,
        "line_capacitance": line_capacitance,
        "energy_driver": -figure(energy, "charge_driver") * vdd,
        "energy_cells": -(figure(energy, "charge_cells") + figure(energy, "charge_bitlines")) * vdd,
    }
    for supply in leakage.SUPPLIES:
        figures[f"sense_{supply}"] = window(leaf, f"v{supply}_sense", label)
        for state in leakage.CELL_STATES:
            figures[f"cell_{state}_{supply}"] = window(leaf, f"v{supply}_{state}", label)
    return "".join(f"{name} = {value:.6e}\n" for name, value in figures.items())


def sum_of(currents, part):
    return sum(currents.values()) if part == "total" else currents[part]


def check_settled(name, first, second):
    if abs(second - first) > SETTLED_PCT / 100 * abs(second):
        raise BenchError(f"{name} moved from {first:.4g} to {second:.4g} between the averaging windows")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", choices=["dead"], help="the dead-word sweep in place of the patterns")
    patterns = DEAD_SWEEP if parser.parse_args(argv).sweep else PATTERNS
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    # ngspice reads the settings of signoff's own runs from the folder it starts in
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")

    # Leaves, one characterisation for each averaging window. Single terms of a few fA come out
    # of the simulator with either sign, so settling is judged on the sums that they make.
    line = nullify_line_capacitance(os.environ["SIGNOFF_NETLIST"])
    leaf = run(folder, "leaves", leaf_deck(), ["leaves.figures"])["leaves.figures"]
    energy = run(folder, "nullify", nullify_deck(line), ["nullify.figures"])["nullify.figures"]
    if figure(energy, "q_before") < 0.9 * vdd or abs(figure(energy, "q_after")) > 0.1 * vdd:
        raise BenchError("the word of ones was not written and then cleared, see nullify.log")
    leaves = {}
    for label in ("first", "second"):
        path = folder / f"leaves_{label}.txt"
        path.write_text(characterise(leaf, energy, vdd, line, label))
        leaves[label] = leakage.read_characterisation(path)
    check_settled("saved_power", *(leakage.saved_power(leaves[label]) for label in leaves))

    # array against model
    pairs, rows = {}, []
    arrays = run(folder, "array", array_deck(patterns, vdd), [f"{name}.figures" for name in patterns])
    for name, (words, dead) in patterns.items():
        array = arrays[f"{name}.figures"]
        model, transistors = {}, {}
        for supply in leakage.SUPPLIES:
            first, second = (window(array, f"v{supply}_array", label) for label in ("first", "second"))
            check_settled(f"{name} {supply} of brz_array", first, second)
            early, late = (leakage.array_current(leaves[label], words, dead)[supply] for label in leaves)
            check_settled(f"{name} {supply} of the model", early, late)
            transistors[supply], model[supply] = second, late
            print(f"{name}_{supply}_transistors_na = {second * 1e9:.5g}")
            print(f"{name}_{supply}_model_na = {late * 1e9:.5g}")
        counts = leakage.cell_counts(words, dead)
        for part, error in leakage.errors(model, transistors).items():
            print(f"{name}_{part}_error_pct = {error:.3f}")
            rows.append([os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("SIGNOFF_TEMP", ""), vdd, name,
                         bin(dead).count("1"), counts["one"], part,
                         f"{sum_of(transistors, part) * 1e9:.6g}", f"{sum_of(model, part) * 1e9:.6g}",
                         f"{error:.4f}"])
        pairs[name] = (model, transistors)
    with open(folder / "model.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(CSV_COLUMNS)
        writer.writerows(rows)

    # leaves and breakeven
    final = leaves["second"]
    for state in leakage.CELL_STATES:
        for supply in leakage.SUPPLIES:
            print(f"cell_{state}_{supply}_pa = {final.cell[state][supply] * 1e12:.5g}")
    for supply in leakage.SUPPLIES:
        print(f"sense_{supply}_pa = {final.sense[supply] * 1e12:.5g}")
    parts = leakage.nullify_energy(final)
    for part, value in parts.items():
        print(f"energy_{part}_fj = {value * 1e15:.4g}")
    print(f"energy_fj = {sum(parts.values()) * 1e15:.4g}")
    print(f"line_ff = {line * 1e15:.4g}")
    print(f"saved_nw = {leakage.saved_power(final) * 1e9:.4g}")

    if all(name in pairs for name in DEAD_RATIO):
        (model_dead, transistors_dead), (model_ones, transistors_ones) = (pairs[name] for name in DEAD_RATIO)
        print(f"dead_ratio = {sum(transistors_dead.values()) / sum(transistors_ones.values()):.4f}")
        print(f"dead_ratio_model = {sum(model_dead.values()) / sum(model_ones.values()):.4f}")

    pattern, part, error = leakage.worst_error(pairs)
    print(f"worst agreement: {pattern}, {part}")
    print(f"leakage_error_pct = {error:.3f}")
    print(f"breakeven_cycles = {leakage.breakeven_cycles(final):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, leakage.CharacterisationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
