import pytest

import reads
import sequence as seq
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


def test_missing_vector_fails():
    sequence = seq.patterns()
    waves = ideal_waves(sequence)
    del waves["v(cap0_3)"]
    with pytest.raises(ValueError):
        reads.check(waves, sequence, 1.8)
