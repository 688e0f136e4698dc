"""Read-back check of a macro run: captured data against the replayed writes, and access time."""

import numpy as np

import sequence as seq
from waves import crossings, signal

CAPTURE_DELAY_NS = 1.5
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

    Data is taken from the bench's capture latches shortly after the falling
    edge.  Access is the CLK pin's rising edge to the last RDATA pin of a read
    crossing VDD/2 upwards (a 0 needs no transition).
    """
    time = signal(waves, "time") * 1e9
    rising, falling = clock_edges(time, signal(waves, "v(clk)"), vdd, len(sequence.cycles))
    errors = 0
    bits = 0
    worst = None
    misses = []
    for index, port, address, word in seq.expected_reads(sequence):
        if cycles is not None and index not in cycles:
            continue
        sample = falling[index] + CAPTURE_DELAY_NS
        for bit in range(seq.BITS):
            expected = word >> bit & 1
            captured = np.interp(sample, time, signal(waves, f"v(cap{port}_{bit})")) / vdd
            got = 1 if captured > HIGH else 0 if captured < LOW else None
            bits += 1
            if got != expected:
                errors += 1
                misses.append(f"{sequence.cycles[index].label} port {port} word {address} "
                              f"bit {bit}: expected {expected}, captured {captured:.2f} VDD")
                continue
            if expected:
                pin = signal(waves, f"v(rdata{port}_{bit})")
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

    RDATA returns low once the precharge is back after CLK falls.  The
    capture latches close on the rising edge of clk_n.  Returns None when no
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
