"""Ideal macro waveforms for a sequence, to test the read checks against known answers."""

import numpy as np

import sequence as seq

STEP_NS = 0.01


def square(time, starts, stops):
    level = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        level[(time >= start) & (time < stop)] = 1.0
    return level


def ideal_waves(sequence, vdd=1.8, access_ns=2.5, access_of=None, flip=None, hold_ns=1.0,
                hold_of=None, gate_ns=0.05):
    """Waves in which every checked read returns the replayed data.

    access_of and hold_of map a cycle index to its own access or hold time;
    flip names a (cycle index, port, bit) whose RDATA is inverted.
    The capture gate clk_n follows CLK inverted, gate_ns later.
    """
    time = np.arange(0.0, sequence.stop_ns, STEP_NS)
    edges = np.array([cycle.edge_ns for cycle in sequence.cycles])
    falls = edges + seq.PERIOD_NS / 2
    waves = {"time": time * 1e-9, "v(clk)": vdd * square(time, edges, falls),
             "v(clk_n)": vdd * (1 - square(time, edges + gate_ns, falls + gate_ns))}
    rdata = {(port, bit): np.zeros_like(time) for port in (0, 1) for bit in range(seq.BITS)}
    for index, port, _, word in seq.expected_reads(sequence):
        access = (access_of or {}).get(index, access_ns)
        hold = (hold_of or {}).get(index, hold_ns)
        for bit in range(seq.BITS):
            value = word >> bit & 1
            if flip == (index, port, bit):
                value ^= 1
            if value:
                rdata[port, bit] += square(time, [edges[index] + access], [falls[index] + hold])
    for (port, bit), wave in rdata.items():
        waves[f"v(rdata{port}_{bit})"] = vdd * wave
    return waves
