import pytest

import sequence as seq


def test_patterns_read_every_word_of_every_pattern_on_both_ports():
    sequence = seq.patterns()
    reads = seq.expected_reads(sequence)
    seen = {(port, address, word) for _, port, address, word in reads}
    for pattern in seq.PATTERNS:
        for address in range(seq.WORDS):
            for port in (0, 1):
                assert (port, address, pattern(address)) in seen
    assert len(reads) * seq.BITS >= 1536


def test_patterns_window_holds_only_checkerboard_cycles():
    sequence = seq.patterns()
    start, stop = sequence.window
    boards = {seq.checkerboard(w) for w in range(16)} | {seq.inverse_checkerboard(w) for w in range(16)}
    reads = {(index, port): word for index, port, _, word in seq.expected_reads(sequence)}
    for index in range(start, stop):
        cycle = sequence.cycles[index]
        assert cycle.we and cycle.wdata in boards
        assert reads[index, 0] in boards and reads[index, 1] in boards


def test_write_enable_low_cycle_keeps_the_word():
    sequence = seq.patterns()
    idle = sequence.cycles[-2]
    assert not idle.we and idle.wdata != seq.walking_one(idle.waddr)
    assert seq.expected_reads(sequence)[-1][3] == seq.walking_one(idle.waddr)


def test_nullify_reads_zero_under_ones():
    sequence = seq.nullify()
    reads = seq.expected_reads(sequence)
    single = [word for index, _, address, word in reads
              if sequence.cycles[index].label.startswith("single") and address == 3]
    others = [word for index, _, address, word in reads
              if sequence.cycles[index].label.startswith("single") and address != 3]
    assert single and set(single) == {0}
    assert set(others) == {seq.MASK}
    assert len(reads) * seq.BITS >= 512


def test_reading_the_word_being_written_is_refused():
    sequence = seq.patterns()
    cycle = sequence.cycles[5]
    cycle.raddr0 = cycle.waddr
    with pytest.raises(ValueError):
        seq.expected_reads(sequence)


def test_wake_releases_at_t_wake_before_the_edge():
    sequence = seq.wake()
    assert sequence.cycles[-1].edge_ns - seq.release_ns(sequence) == pytest.approx(2.0)
