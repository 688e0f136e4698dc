import pytest

import reads
import sequence as seq
import synthetic
from synthetic import ideal_waves


def test_clean_run_has_no_errors_and_its_access_time():
    sequence = seq.patterns()
    errors, bits, access, misses = reads.check(ideal_waves(sequence, access_ns=2.5), sequence, 1.8)
    assert errors == 0 and misses == []
    assert bits >= 1536
    assert access == pytest.approx(2.5, abs=0.02)


def test_one_flipped_bit_is_one_error():
    sequence = seq.patterns()
    index = seq.expected_reads(sequence)[40][0]
    waves = ideal_waves(sequence, flip=(index, 1, 7))
    errors, _, _, misses = reads.check(waves, sequence, 1.8)
    assert errors == 1
    assert "bit 7" in misses[0]


@pytest.mark.parametrize("order", [(2.0, 3.0), (3.0, 2.0)])
def test_worst_access_in_either_order(order):
    sequence = seq.patterns()
    first, second = 10, 20
    waves = ideal_waves(sequence, access_ns=1.0, access_of={first: order[0], second: order[1]})
    _, _, access, _ = reads.check(waves, sequence, 1.8)
    assert access == pytest.approx(3.0, abs=0.02)


def test_access_counts_from_the_rising_edge():
    # from the falling edge it would read 1.5 ns short of the period's half
    sequence = seq.patterns()
    _, _, access, _ = reads.check(ideal_waves(sequence, access_ns=1.2), sequence, 1.8)
    assert access == pytest.approx(1.2, abs=0.02)


def test_wrong_number_of_edges_fails():
    sequence = seq.patterns()
    waves = ideal_waves(sequence)
    shorter = seq.patterns()
    shorter.cycles = shorter.cycles[:-1]
    with pytest.raises(reads.SequenceMismatch):
        reads.check(waves, shorter, 1.8)


@pytest.mark.parametrize("measure, vector", [(reads.check, "v(rdata0_3)"),
                                              (reads.rdata_hold, "v(clk_n)")])
def test_missing_vector_fails(measure, vector):
    sequence = seq.patterns()
    waves = ideal_waves(sequence)
    del waves[vector]
    with pytest.raises(ValueError):
        measure(waves, sequence, 1.8)


def test_rdata_hold_from_the_clock_and_from_the_capture_gate():
    sequence = seq.patterns()
    hold = reads.rdata_hold(ideal_waves(sequence, hold_ns=0.6, gate_ns=0.05), sequence, 1.8)
    assert hold[0] == pytest.approx(0.6, abs=0.02)
    assert hold[1] == pytest.approx(0.55, abs=0.02)


@pytest.mark.parametrize("order", [(0.3, 0.8), (0.8, 0.3)])
def test_shortest_rdata_hold_in_either_order(order):
    sequence = seq.patterns()
    waves = ideal_waves(sequence, hold_ns=1.0, hold_of={10: order[0], 20: order[1]})
    assert reads.rdata_hold(waves, sequence, 1.8)[0] == pytest.approx(0.3, abs=0.02)


def test_rdata_that_never_falls_fails():
    sequence = seq.patterns()
    waves = ideal_waves(sequence)
    index, port, _, word = next(read for read in seq.expected_reads(sequence) if read[3])
    bit = (word & -word).bit_length() - 1
    pin = waves[f"v(rdata{port}_{bit})"]
    start = int((sequence.cycles[index].edge_ns + 3.0) / synthetic.STEP_NS)
    pin[start:] = 1.8
    with pytest.raises(reads.SequenceMismatch):
        reads.rdata_hold(waves, sequence, 1.8)


@pytest.mark.parametrize("before_close_ns, fails", [(0.3, True), (0.7, False)])
def test_read_one_must_hold_through_the_capture_window(before_close_ns, fails):
    # a 100 ps dip of a read 1, inside or outside the window before the capture gate closes
    sequence = seq.patterns()
    index, port, _, word = next(read for read in seq.expected_reads(sequence) if read[3])
    bit = (word & -word).bit_length() - 1
    waves = ideal_waves(sequence, hold_ns=1.0, gate_ns=0.05)
    time = waves["time"] * 1e9
    close = sequence.cycles[index].edge_ns + seq.PERIOD_NS / 2 + 0.05
    pin = waves[f"v(rdata{port}_{bit})"]
    pin[(time > close - before_close_ns) & (time < close - before_close_ns + 0.1)] = 0.0
    errors, _, _, misses = reads.check(waves, sequence, 1.8)
    assert (errors == 1) == fails
    if fails:
        assert "before the capture gate closed" in misses[0]
