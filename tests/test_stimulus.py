import pytest

import sequence as seq
import stimulus


def first_change(changes):
    level = changes[0][1]
    for time, new in changes[1:]:
        if new != level:
            return time
    raise AssertionError("the pin never changes")


@pytest.mark.parametrize("launch, offset_ns", [("flop", -stimulus.SETUP_NS),
                                                ("falling", seq.PERIOD_NS / 2 - stimulus.EDGE_NS / 2)])
def test_synchronous_inputs_change_where_the_launch_says(launch, offset_ns):
    sequence = seq.patterns()
    # WADDR bit 0 first moves for the second write, launched one edge earlier
    changes = stimulus.sync_changes(sequence, "waddr_0", launch)
    moved = first_change(changes)
    edges = [cycle.edge_ns for cycle in sequence.cycles]
    launched = [edge for edge in edges if edge + offset_ns == pytest.approx(moved)]
    assert len(launched) == 1


def test_falling_launch_drives_the_pins_through_buffers():
    text = stimulus.harness(seq.patterns(), launch="falling")
    assert "dfxtp_1" not in text
    assert "xbuf_wdata_15 s_wdata_15 0 0 vddb vddb wdata_15 sky130_fd_sc_hd__buf_2" in text
    flop = stimulus.harness(seq.patterns())
    assert "xff_we clk d_we 0 0 vddb vddb we sky130_fd_sc_hd__dfxtp_1" in flop
