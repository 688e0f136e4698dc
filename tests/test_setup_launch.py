import pytest

import sequence as seq
import stimulus


def source_midpoints(changes):
    midpoints = []
    level = changes[0][1]
    for time, new in changes[1:]:
        if new != level:
            midpoints.append(time + stimulus.EDGE_NS / 2)
            level = new
    return midpoints


@pytest.mark.parametrize("pin", ["raddr0_3", "waddr_0", "wdata_15", "we"])
def test_every_move_lands_the_published_setup_before_a_rising_edge(pin):
    sequence = seq.patterns()
    edges = [cycle.edge_ns for cycle in sequence.cycles]
    moves = source_midpoints(stimulus.sync_changes(sequence, pin, "setup"))
    assert moves
    lead = stimulus.INPUT_SETUP_NS - stimulus.CLOCK_BUFFER_LAG_NS
    for moved in moves:
        assert [edge for edge in edges if edge - lead == pytest.approx(moved)]


def test_setup_launch_keeps_the_values_of_the_flop_launch():
    sequence = seq.patterns()
    for pin in stimulus.SYNC_PINS:
        flop = [level for _, level in stimulus.sync_changes(sequence, pin, "flop")]
        setup = [level for _, level in stimulus.sync_changes(sequence, pin, "setup")]
        assert setup == flop


def test_setup_launch_drives_the_pins_through_buffers():
    text = stimulus.harness(seq.patterns(), launch="setup")
    assert "dfxtp_1" not in text
    assert "xbuf_we s_we 0 0 vddb vddb we sky130_fd_sc_hd__buf_2" in text
