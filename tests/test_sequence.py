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


def test_nullify_reads_each_word_alone_and_the_next_live_word():
    sequence = seq.nullify()
    reads = {(index, port): (address, word) for index, port, address, word in seq.expected_reads(sequence)}
    alone = [index for index, cycle in enumerate(sequence.cycles) if cycle.label.startswith("alone")]
    assert [sequence.cycles[index].dead for index in alone] == [1 << word for word in range(seq.WORDS)]
    for word, index in enumerate(alone):
        assert reads[index, 0] == (word, 0)
        if word < seq.WORDS - 1:
            assert reads[index, 1] == (word + 1, seq.MASK)
    # word 0 goes first, under fifteen 1s
    assert sequence.cycles[alone[0] - 1].label == "fill15"
    assert len(reads) * seq.BITS >= 512
    assert len([cycle for cycle in sequence.cycles if not cycle.label.startswith("zero_")]) < 41


def test_released_word_keeps_its_ones():
    sequence = seq.nullify()
    labels = [cycle.label for cycle in sequence.cycles]
    release = labels.index("release")
    word = sequence.cycles[release].raddr0
    assert sequence.cycles[release - 1].dead == 1 << word
    assert not sequence.cycles[release].dead >> word & 1
    reads = [read for read in seq.expected_reads(sequence) if read[0] >= release and read[2] == word
             and not sequence.cycles[read[0]].label.startswith("zero_")]
    assert len(reads) == 2 and all(read[3] == seq.MASK for read in reads)


def test_reading_the_word_being_written_is_refused():
    sequence = seq.patterns()
    cycle = sequence.cycles[5]
    cycle.raddr0 = cycle.waddr
    with pytest.raises(ValueError):
        seq.expected_reads(sequence)


def test_wake_releases_at_t_wake_before_the_edge():
    sequence = seq.wake()
    assert sequence.cycles[-1].edge_ns - seq.release_ns(sequence) == pytest.approx(2.0)


def swap_bits(mask, first, second):
    one, two = mask >> first & 1, mask >> second & 1
    mask &= ~(1 << first | 1 << second)
    return mask | two << first | one << second


def test_every_pair_of_crossed_nullify_lines_changes_a_checked_read():
    sequence = seq.nullify()
    expected = seq.expected_reads(sequence)
    for first in range(seq.WORDS):
        for second in range(first + 1, seq.WORDS):
            crossed = seq.nullify()
            for cycle in crossed.cycles:
                cycle.dead = swap_bits(cycle.dead, first, second)
            assert seq.expected_reads(crossed) != expected, (first, second)


def two_mask_sequence():
    """The earlier nullify bench: one dead word, then one wider mask, read back in full."""
    cycles = [seq.Cycle(edge_ns=10.0, pd=True, dead=seq.MASK, nullify=True)]
    for word in range(seq.WORDS):
        cycles.append(seq.Cycle(edge_ns=10.0 * (len(cycles) + 1), we=True, waddr=word,
                                wdata=seq.MASK))
    for dead, reads in ((1 << 3, seq.WORDS), (0b1010_0000_1001_0100, seq.WORDS // 2)):
        for k in range(reads):
            cycles.append(seq.Cycle(edge_ns=10.0 * (len(cycles) + 1), raddr0=k,
                                    raddr1=(k + 8) % seq.WORDS, check0=True, check1=True,
                                    dead=dead, nullify=True))
    return seq.Sequence("two masks", cycles)


def test_two_masks_miss_crossed_lines_8_and_9():
    crossed = two_mask_sequence()
    for cycle in crossed.cycles:
        cycle.dead = swap_bits(cycle.dead, 8, 9)
    assert seq.expected_reads(crossed) == seq.expected_reads(two_mask_sequence())


def test_zero_writes_follow_the_nullify_cycles_and_are_checked_on_both_ports():
    sequence = seq.nullify()
    labels = [cycle.label for cycle in sequence.cycles]
    first = next(index for index, label in enumerate(labels) if label.startswith("zero_"))
    assert labels[first - 1] == "held"
    assert all(label.startswith("zero_") for label in labels[first:])
    cases = {case for cycle in sequence.cycles for case in cycle.case.split()}
    assert cases == set(seq.ZERO_WRITE_CASES)


def test_suppressed_zero_keeps_a_live_word_and_a_low_zws_clears_it():
    sequence = seq.nullify()
    reads = seq.expected_reads(sequence)
    kept = next(index for index, cycle in enumerate(sequence.cycles) if cycle.label == "zero_live_kept")
    live = sequence.cycles[kept].waddr
    assert [word for index, _, address, word in reads if index > kept and address == live][:2] == [seq.MASK] * 2
    cleared = next(index for index, cycle in enumerate(sequence.cycles) if cycle.label == "zero_live_cleared")
    fresh = sequence.cycles[cleared].waddr
    assert sequence.cycles[cleared].wdata == 0 and not sequence.cycles[cleared].zws
    assert [word for index, _, address, word in reads if index > cleared and address == fresh] == [0, 0]


def test_energy_cycles_differ_only_in_zws_and_follow_the_same_cycle():
    sequence = seq.nullify()
    suppressed = sequence.cycles[sequence.energy["suppressed"]]
    written = sequence.cycles[sequence.energy["written"]]
    assert suppressed.suppressed() and not written.suppressed()
    for name in ("we", "waddr", "wdata", "raddr0", "raddr1", "dead", "nullify", "pd"):
        assert getattr(suppressed, name) == getattr(written, name)
    before = [sequence.cycles[sequence.energy[name] - 1] for name in ("suppressed", "written")]
    for name in ("we", "zws", "waddr", "wdata", "raddr0", "raddr1", "dead", "nullify", "pd"):
        assert getattr(before[0], name) == getattr(before[1], name)


def test_powerdown_clears_then_writes_its_checkerboard():
    sequence = seq.powerdown()
    assert not sequence.stored
    assert sequence.cycles[0].nullify and sequence.cycles[0].pd
    writes = sequence.cycles[1:1 + seq.WORDS]
    assert [cycle.waddr for cycle in writes] == list(range(seq.WORDS))
    assert all(cycle.we and cycle.wdata == seq.checkerboard(cycle.waddr) for cycle in writes)


def test_setup_patterns_write_with_zws_high_right_after_suppressed_zero_writes():
    sequence = seq.patterns_zero_writes()
    cycles = sequence.cycles
    after = [index for index, cycle in enumerate(cycles)
             if cycle.we and cycle.zws and not cycle.suppressed()]
    assert len(after) == 2
    for index in after:
        assert cycles[index - 1].suppressed()
        assert bin(cycles[index].wdata).count("1") == 1
    reads = seq.expected_reads(sequence)
    for index in after:
        written = cycles[index].waddr
        kept = cycles[index - 1].waddr
        assert [word for i, _, address, word in reads if i == index + 1 and address == written] \
            == [cycles[index].wdata] * 2
        assert [word for i, _, address, word in reads if i == index and address == kept] \
            == [seq.walking_one(kept)] * 2


def test_setup_patterns_begin_with_the_sign_off_patterns():
    plain = seq.patterns()
    longer = seq.patterns_zero_writes()
    assert longer.cycles[:len(plain.cycles)] == plain.cycles
    assert longer.window == plain.window
