"""No net of our own netlists may share its name with a parameter of the simulation header.

ngspice substitutes a parameter's value for a matching word on an instance line, so a net
named after a parameter (the supply net VDD against the header's vdd) silently becomes a
different node.  The first macro ran its whole array unpowered that way.
"""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# parameters that every signoff deck defines ahead of the cells
HEADER_PARAMETERS = {"vdd", "mc_mm_switch", "mc_pr_switch", "corner_factor",
                     "process_mc_factor", "mismatch_factor"}

COMMITTED = ["spice/*.spice", "benches/*.sp", "benches/blocks/*.sp"]
BUILT = ["build/xschem/*.spice", "build/seq/brz_sequencer.spice", "build/benches/*_stim.spice"]


def corner_parameters():
    limits = tomllib.loads((ROOT / "signoff/brinz.limits.toml").read_text())
    names = set()
    for corner in limits.get("corner", []):
        names.update(key.lower() for key in corner.get("params", {}))
    return names


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def nets(text):
    """Node names of subcircuit ports and of X, M, C, R, V and I elements, outside .control."""
    found = set()
    in_control = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".control":
            in_control = True
        elif head == ".endc":
            in_control = False
        if in_control:
            continue
        plain = [word for word in words if "=" not in word and not word.startswith("{")]
        if head == ".subckt":
            found.update(plain[2:])
        elif head[0] == "x":
            found.update(plain[1:-1])
        elif head[0] == "m":
            found.update(plain[1:5])
        elif head[0] in "crvi":
            found.update(plain[1:3])
    return {net.lower() for net in found}


def own_parameters(text):
    names = set()
    for line in logical_lines(text):
        if line.lower().startswith((".param", ".csparam")):
            names.update(name.lower() for name in re.findall(r"(\w+)\s*=", line))
    return names


def files(patterns):
    return sorted(path for pattern in patterns for path in ROOT.glob(pattern))


def clashes(text, parameters):
    return sorted(nets(text) & (parameters | own_parameters(text)))


def test_a_supply_named_vdd_is_caught():
    deck = ".subckt brz_example A Y VDD VSS\nxinv A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1\n.ends\n"
    assert clashes(deck, HEADER_PARAMETERS) == ["vdd"]


def test_a_deck_parameter_used_as_a_net_is_caught():
    deck = ".param period=10n\nvclk period 0 pulse(0 1 0 1p 1p 5n 10n)\n"
    assert clashes(deck, set()) == ["period"]


def test_parameters_in_braces_and_control_blocks_are_not_nets():
    deck = ("vpwr vpwr 0 {vdd}\nc1 a 0 {vdd*1f}\n.control\nlet vdd = 1.8\n"
            "meas tran x find v(vdd) at=1n\n.endc\n")
    assert clashes(deck, HEADER_PARAMETERS) == []


def test_the_built_netlists_are_there():
    missing = [pattern for pattern in BUILT if not list(ROOT.glob(pattern))]
    assert not missing, f"run make all first: nothing matches {missing}"


@pytest.mark.parametrize("path", files(COMMITTED + BUILT), ids=lambda path: str(path.relative_to(ROOT)))
def test_no_net_is_named_after_a_parameter(path):
    parameters = HEADER_PARAMETERS | corner_parameters()
    assert clashes(path.read_text(), parameters) == []
