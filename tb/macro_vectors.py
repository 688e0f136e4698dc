"""Event file of the macro model's testbench: the transistor benches' cycle lists and the input timing cases."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sequence as seq  # noqa: E402

# pin numbers of the testbench
PINS = {"clk": 0, "raddr0": 1, "raddr1": 2, "waddr": 3, "wdata": 4, "we": 5, "zws": 6,
        "dead": 7, "nullify": 8, "pd": 9}
SET, READ, WORD = 0, 1, 2

# the core's flip-flops switch this long after the edge
LAUNCH_NS = 0.25
# reads are checked where the transistor benches check them, before CLK falls
READ_CHECK_NS = seq.PERIOD_NS / 2 - 0.5
SETUP_NS = 0.4
UNKNOWN = "xxxx"
SYNC_INPUTS = ("raddr0", "raddr1", "waddr", "wdata", "we", "zws")


class Events:
    def __init__(self):
        self.items = []
        self.checks = 0

    def add(self, time_ns, operation, index, value):
        self.items.append((round(time_ns * 1000), len(self.items), operation, index, value))
        if operation != SET:
            self.checks += 1

    def set(self, time_ns, pin, value):
        self.add(time_ns, SET, PINS[pin], f"{value:x}")

    def clock(self, edge_ns):
        self.set(edge_ns, "clk", 1)
        self.set(edge_ns + seq.PERIOD_NS / 2, "clk", 0)

    def lines(self):
        return [f"{time} {operation} {index} {value}"
                for time, _, operation, index, value in sorted(self.items)]


def sync_values(cycle):
    return {"raddr0": cycle.raddr0, "raddr1": cycle.raddr1, "waddr": cycle.waddr,
            "wdata": cycle.wdata & seq.MASK, "we": int(cycle.we), "zws": int(cycle.zws)}


def replay(sequence, events, start_ns):
    """A sequence from start_ns, with its reads and its last words checked."""
    cycles = sequence.cycles
    first = cycles[0]
    events.set(start_ns, "clk", 0)
    for pin, value in sync_values(first).items():
        events.set(start_ns, pin, value)
    for pin, value in (("pd", first.pd), ("dead", first.dead), ("nullify", first.nullify)):
        events.set(start_ns, pin, int(value))

    for previous, cycle in zip(cycles, cycles[1:]):
        for pin, value in sync_values(cycle).items():
            if value != sync_values(previous)[pin]:
                events.set(start_ns + previous.edge_ns + LAUNCH_NS, pin, value)
    for cycle in cycles:
        events.clock(start_ns + cycle.edge_ns)

    # asynchronous pins where the transistor benches' sources start to move
    for previous, cycle in zip(cycles, cycles[1:]):
        if cycle.dead != previous.dead:
            events.set(start_ns + cycle.dead_time(), "dead", cycle.dead)
        if cycle.pd != previous.pd:
            events.set(start_ns + cycle.edge_ns - cycle.async_lead_ns, "pd", int(cycle.pd))
        rise = cycle.edge_ns - cycle.async_lead_ns
        if cycle.nullify_drop_ns is not None:
            events.set(start_ns + cycle.edge_ns - cycle.nullify_drop_ns, "nullify", 0)
        if cycle.nullify != previous.nullify or cycle.nullify_drop_ns is not None:
            events.set(start_ns + rise, "nullify", int(cycle.nullify))
        if cycle.nullify_width_ns is not None:
            # The transistor bench shortens this pulse by what its buffer widens it. The model's
            # pin sees the source, so the pulse gets its published width.
            events.set(start_ns + rise + seq.NULLIFY_WIDTH_NS, "nullify", 0)

    for index, port, _, word in seq.expected_reads(sequence):
        events.add(start_ns + cycles[index].edge_ns + READ_CHECK_NS, READ, port, f"{word:04x}")
    _, contents = seq.replay(sequence)
    end_ns = start_ns + cycles[-1].edge_ns + seq.PERIOD_NS
    for word, data in enumerate(contents[-1]):
        events.add(end_ns - 1.0, WORD, word, f"{data:04x}")
    return end_ns


def base_words():
    return [0x5A00 | word for word in range(seq.WORDS)]


def timing_case(name, arrival_ns):
    """Pins of the idle cycle and of the case cycle, and what the model must show after it.

    The words of memory hold None where they must be unknown, and so do the port reads.
    """
    words = base_words()
    idle = {"raddr0": 2, "raddr1": 12}
    case = {"we": 1, "waddr": 6, "wdata": 0x1234, "raddr0": 2, "raddr1": 12}
    reads = {0: words[2], 1: words[12]}
    written = {6: 0x1234}
    if name == "waddr":
        # 5 to 6 moves bits 0 and 1, so any of words 4 to 7 may be hit
        idle["waddr"] = 5
        lost = [4, 5, 6, 7]
    elif name == "we":
        case["waddr"] = idle["waddr"] = 9
        written = {9: 0x1234}
        lost = [9]
    elif name == "wdata":
        case["waddr"] = idle["waddr"] = 10
        idle["wdata"] = 0x0000
        written = {10: 0x1234}
        lost = [10]
    elif name == "zws":
        case.update(waddr=11, wdata=0x0000, zws=1)
        idle.update(waddr=11, wdata=0x0000)
        written = {}
        lost = [11]
    elif name in ("raddr0", "raddr1"):
        port = int(name[-1])
        case[name] = idle[name] + 1
        reads[port] = None
        lost = []
    else:
        raise ValueError(name)

    if arrival_ns >= SETUP_NS:
        lost = []
        if name.startswith("raddr"):
            reads[int(name[-1])] = words[case[name]]
    expected = list(words)
    for word, data in written.items():
        expected[word] = data
    for word in lost:
        expected[word] = None
    return idle, case, expected, reads


def timing(events, start_ns, name, arrival_ns):
    """Clear and write every word, an idle cycle, then a cycle whose input name arrives arrival_ns ahead."""
    idle, case, expected, reads = timing_case(name, arrival_ns)
    period = seq.PERIOD_NS
    for pin, value in (("clk", 0), ("pd", 1), ("dead", seq.MASK), ("nullify", 1), ("we", 0),
                       ("zws", 0), ("waddr", 0), ("wdata", 0), ("raddr0", 0), ("raddr1", 0)):
        events.set(start_ns, pin, value)
    events.clock(start_ns + period)
    for pin in ("nullify", "dead", "pd"):
        events.set(start_ns + 1.6 * period, pin, 0)

    edge = start_ns + 2 * period
    for word, data in enumerate(base_words()):
        for pin, value in (("we", 1), ("waddr", word), ("wdata", data)):
            events.set(edge - period + LAUNCH_NS, pin, value)
        events.clock(edge)
        edge += period

    pins = {"we": 0, "zws": 0, "waddr": 0, "wdata": 0}
    pins.update(idle)
    for pin, value in pins.items():
        events.set(edge - period + LAUNCH_NS, pin, value)
    events.clock(edge)
    edge += period

    for pin, value in case.items():
        if pin != name:
            events.set(edge - period + LAUNCH_NS, pin, value)
    events.set(edge - arrival_ns, name, case[name])
    events.clock(edge)
    for port, data in reads.items():
        events.add(edge + READ_CHECK_NS, READ, port, UNKNOWN if data is None else f"{data:04x}")
    for pin in ("we", "zws"):
        events.set(edge + LAUNCH_NS, pin, 0)
    edge += period

    events.clock(edge)
    for word, data in enumerate(expected):
        events.add(edge + period - 1.0, WORD, word, UNKNOWN if data is None else f"{data:04x}")
    return edge + period


def same_step(events, start_ns):
    """Inputs that change in the edge's own time step meet hold: the edge takes the old values."""
    period = seq.PERIOD_NS
    edge = timing(events, start_ns, "we", SETUP_NS)
    for pin, value in (("we", 1), ("waddr", 13), ("wdata", 0x4321), ("raddr0", 9), ("raddr1", 6)):
        events.set(edge - period + LAUNCH_NS, pin, value)
    events.set(edge, "clk", 1)
    for pin, value in (("we", 0), ("waddr", 14), ("wdata", 0xFFFF), ("raddr0", 1), ("raddr1", 1)):
        events.set(edge, pin, value)
    events.set(edge + period / 2, "clk", 0)
    events.add(edge + READ_CHECK_NS, READ, 0, f"{0x1234:04x}")
    events.add(edge + READ_CHECK_NS, READ, 1, f"{base_words()[6]:04x}")
    edge += period
    events.clock(edge)
    events.add(edge + period - 1.0, WORD, 13, f"{0x4321:04x}")
    events.add(edge + period - 1.0, WORD, 14, f"{base_words()[14]:04x}")
    return edge + period


def all_events():
    events = Events()
    time = 0.0
    for make in (seq.patterns, seq.nullify, seq.wake):
        time = replay(make(), events, time)
    for name in SYNC_INPUTS:
        # 0.1 ns inside the published setup, and at it
        for arrival in (SETUP_NS - 0.1, SETUP_NS):
            time = timing(events, time, name, arrival)
    same_step(events, time)
    return events


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", required=True, type=Path)
    arguments = parser.parse_args(argv)
    events = all_events()
    arguments.output.write_text("\n".join(events.lines()) + "\n")
    print(f"expected_checks = {events.checks}")


if __name__ == "__main__":
    main()
