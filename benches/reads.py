"""Read-back check of a macro run: RDATA at the capture gate against the replayed writes, and access time."""

import numpy as np

import sequence as seq
from waves import crossings, signal

# RDATA must hold its level for this long before the capture gate closes, the kit latch's
# setup for the slews seen here with room to spare
CAPTURE_SETUP_NS = 0.5
HIGH = 0.8
LOW = 0.2


class SequenceMismatch(ValueError):
    pass


def clock_edges(time, clock, vdd, count):
    rising = crossings(time, clock, vdd / 2, rising=True)
    falling = crossings(time, clock, vdd / 2, rising=False)
    if len(rising) != count:
        raise SequenceMismatch(f"CLK rose {len(rising)} times, the sequence has {count} edges")
    after = [falling[falling > edge] for edge in rising]
    if any(len(edges) == 0 for edges in after):
        raise SequenceMismatch("a rising edge of CLK has no falling edge after it")
    return rising, np.array([edges[0] for edges in after])


def check(waves, sequence, vdd, cycles=None):
    """Returns (errors, bits checked, worst access in ns, list of misses).

    cycles, when given, is the set of cycle indices whose reads are checked.

    The worst access is None when no read of a 1 was timed.

    The bench loads every RDATA pin as a capture latch's D input would, and a read
    is right when its pin holds the expected level, above HIGH or below LOW of
    VDD, for the CAPTURE_SETUP_NS before the capture gate clk_n rises.  Access is
    the CLK pin's rising edge to the last RDATA pin of a read crossing VDD/2
    upwards (a 0 needs no transition).
    """
    time = signal(waves, "time") * 1e9
    rising, falling = clock_edges(time, signal(waves, "v(clk)"), vdd, len(sequence.cycles))
    gate = crossings(time, signal(waves, "v(clk_n)"), vdd / 2, rising=True)
    errors = 0
    bits = 0
    worst = None
    misses = []
    for index, port, address, word in seq.expected_reads(sequence):
        if cycles is not None and index not in cycles:
            continue
        closes = gate[gate > rising[index]]
        if len(closes) == 0:
            raise SequenceMismatch(f"the capture gate never closes after edge {index}")
        start, stop = closes[0] - CAPTURE_SETUP_NS, closes[0]
        inside = (time > start) & (time < stop)
        for bit in range(seq.BITS):
            expected = word >> bit & 1
            pin = signal(waves, f"v(rdata{port}_{bit})")
            levels = np.concatenate((np.interp([start, stop], time, pin), pin[inside])) / vdd
            lowest, highest = levels.min(), levels.max()
            got = 1 if lowest > HIGH else 0 if highest < LOW else None
            bits += 1
            if got != expected:
                errors += 1
                misses.append(f"{sequence.cycles[index].label} port {port} word {address} "
                              f"bit {bit}: expected {expected}, RDATA from {lowest:.2f} to "
                              f"{highest:.2f} VDD before the capture gate closed")
                continue
            if expected:
                edges = crossings(time, pin, vdd / 2, rising=True)
                edges = edges[(edges > rising[index]) & (edges < falling[index])]
                if len(edges) == 0:
                    errors += 1
                    misses.append(f"{sequence.cycles[index].label} port {port} word {address} "
                                  f"bit {bit}: RDATA never rose in the high phase")
                    continue
                access = edges[0] - rising[index]
                worst = access if worst is None else max(worst, access)
    return errors, bits, worst, misses


def rdata_hold(waves, sequence, vdd):
    """Shortest hold of a read 1 on RDATA, in ns: (after the CLK pin falls, after the capture gate closes).

    RDATA returns low once the precharge is back after CLK falls.  A capture
    latch would close on the rising edge of clk_n.  Returns None when no
    1 was read.
    """
    time = signal(waves, "time") * 1e9
    rising, falling = clock_edges(time, signal(waves, "v(clk)"), vdd, len(sequence.cycles))
    gate = crossings(time, signal(waves, "v(clk_n)"), vdd / 2, rising=True)
    from_clock = from_gate = None
    for index, port, address, word in seq.expected_reads(sequence):
        closes = gate[gate > rising[index]]
        if len(closes) == 0:
            raise SequenceMismatch(f"the capture gate never closes after edge {index}")
        for bit in range(seq.BITS):
            if not word >> bit & 1:
                continue
            pin = signal(waves, f"v(rdata{port}_{bit})")
            up = crossings(time, pin, vdd / 2, rising=True)
            up = up[up > rising[index]]
            down = crossings(time, pin, vdd / 2, rising=False)
            down = down[down > up[0]] if len(up) else down[:0]
            if len(down) == 0:
                raise SequenceMismatch(f"{sequence.cycles[index].label} port {port} word {address} "
                                       f"bit {bit}: RDATA never returned low")
            hold = down[0] - falling[index]
            from_clock = hold if from_clock is None else min(from_clock, hold)
            hold = down[0] - closes[0]
            from_gate = hold if from_gate is None else min(from_gate, hold)
    if from_clock is None:
        return None
    return from_clock, from_gate
