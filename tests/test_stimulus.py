import re

import pytest

import sequence as seq
import stimulus


def first_change(changes):
    level = changes[0][1]
    for time, new in changes[1:]:
        if new != level:
            return time
    raise AssertionError("the pin never changes")


@pytest.mark.parametrize("launch, offset_ns", [("flop", -stimulus.EDGE_NS / 2),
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


def test_flop_launch_shifts_each_change_by_the_launch_delay_of_its_direction():
    text = stimulus.harness(seq.patterns())
    assert "dfxtp_1" not in text
    assert "xbuf_we s_we 0 0 vddb vddb we sky130_fd_sc_hd__buf_1" in text
    assert f"cflops clk 0 {stimulus.FLOP_CLOCK_FF}f" in text
    source = next(line for line in text.splitlines() if line.startswith("vs_waddr_0 "))
    assert "{19.9500n+launch_rise} {0*vdd} {20.0500n+launch_rise} {1*vdd}" in source
    assert "+launch_fall} {1*vdd}" in source


def launch_delay(expression, vdd):
    match = re.fullmatch(r"\{vdd < ([\d.]+) \? (\d+)p : vdd < ([\d.]+) \? (\d+)p : (\d+)p\}", expression)
    low, first, high, second, third = match.groups()
    return int(first) if vdd < float(low) else int(second) if vdd < float(high) else int(third)


@pytest.mark.parametrize("vdd", sorted(stimulus.LAUNCH_PS))
def test_launch_delays_follow_the_supply(vdd):
    params = dict(line.removeprefix(".param ").split("=", 1) for line in stimulus.launch_params())
    rise, fall = stimulus.LAUNCH_PS[vdd]
    assert launch_delay(params["launch_rise"], vdd) == rise
    assert launch_delay(params["launch_fall"], vdd) == fall


def rise_after(changes, start):
    level = None
    for time, new in changes:
        if time >= start and level == 0 and new == 1:
            return time
        level = new
    raise AssertionError("no rise")


def test_released_dead_bit_falls_the_published_setup_before_nullify():
    sequence = seq.nullify()
    release = next(cycle for cycle in sequence.cycles if cycle.label == "release")
    word = release.raddr0
    fall = [time for time, level in stimulus.async_changes(sequence, f"dead_{word}")
            if level == 0 and release.edge_ns - 10 < time < release.edge_ns]
    rise = rise_after(stimulus.async_changes(sequence, "nullify"), release.edge_ns - 10)
    assert len(fall) == 1
    assert rise - fall[0] == pytest.approx(seq.DEAD_SETUP_NS)


def test_nullify_drops_before_dead_moves():
    sequence = seq.nullify()
    cycle = next(cycle for cycle in sequence.cycles if cycle.label == "alone5")
    changes = stimulus.async_changes(sequence, "nullify")
    window = [(time, level) for time, level in changes if cycle.edge_ns - 10 < time < cycle.edge_ns]
    assert [level for _, level in window] == [0, 1]
    assert window[0][0] < cycle.dead_time() < window[1][0]


def test_powerdown_gives_one_edge_with_pd_high_and_the_stopped_variant_none():
    for name, edges_with_pd in (("powerdown", 1), ("powerdown_stopped", 0)):
        sequence = seq.SEQUENCES[name]()
        pd = stimulus.async_changes(sequence, "pd")
        rise = rise_after(pd, 20.0)
        edges = [cycle.edge_ns for cycle in sequence.cycles if cycle.edge_ns > rise]
        assert len(edges) == edges_with_pd
        idle_start, idle_length = sequence.windows_ns["idle"]
        writes = [cycle.edge_ns for cycle in sequence.cycles if cycle.we]
        assert max(writes) + seq.PERIOD_NS < idle_start < idle_start + 2 * idle_length < rise
        assert sequence.windows_ns["down"][0] > sequence.cycles[-1].edge_ns + seq.PERIOD_NS
        assert sequence.windows_ns["down"][0] > rise + seq.PERIOD_NS


@pytest.mark.parametrize("name, options", [("patterns", ".options klu pivrel=1e-2 bypass=1"),
                                           ("nullify", ".options klu pivrel=1e-2 bypass=1 xmu=0.45"),
                                           ("wake", ".options klu pivrel=1e-2"),
                                           ("powerdown", ".options klu pivrel=1e-2")])
def test_device_bypass_only_where_it_was_compared(name, options):
    lines = stimulus.harness(seq.SEQUENCES[name]()).splitlines()
    assert options in lines
    assert sum(line.startswith(".options") for line in lines) == 1


def test_setup_variant_runs_without_bypass(tmp_path):
    out = tmp_path / "stim.spice"
    stimulus.main(["patterns_zero_writes", "--launch", "setup", "--no-bypass", "-o", str(out)])
    lines = out.read_text().splitlines()
    assert ".options klu pivrel=1e-2" in lines
    assert not any("bypass" in line for line in lines if line.startswith(".options"))


@pytest.mark.parametrize("name, cap", [("patterns", "200p"), ("nullify", "200p"), ("wake", "200p"),
                                       ("powerdown", "1000p")])
def test_step_cap_of_each_sequence(name, cap):
    lines = stimulus.harness(seq.SEQUENCES[name]()).splitlines()
    transient = [line for line in lines if line.startswith(".tran")]
    assert len(transient) == 1 and transient[0].split()[-1] == cap


def test_stored_words_become_initial_conditions_of_both_cell_nodes():
    sequence = seq.powerdown()
    sequence.stored = [seq.checkerboard(word) for word in range(seq.WORDS)]
    text = stimulus.harness(sequence)
    for word in range(seq.WORDS):
        for bit in range(seq.BITS):
            level = seq.checkerboard(word) >> bit & 1
            cell = f"xmacro.xcore.xarray.xcol{bit}.x{word}"
            assert f"v({cell}_q)={{{level}*vdd}} v({cell}_qb)={{{1 - level}*vdd}}" in text


def test_zws_is_a_synchronous_pin_of_the_macro():
    assert "zws" in stimulus.SYNC_PINS
    pins = stimulus.MACRO_PINS
    assert pins[pins.index("we") + 1] == "zws"


def test_rdata_carries_the_capture_latch_load_without_the_latch():
    text = stimulus.harness(seq.patterns())
    assert "dlxtn" not in text.replace("sky130_fd_sc_hd__dlxtn_1 capture latch", "")
    assert text.count(f" 0 {stimulus.LATCH_D_FF:g}f") == 32
    assert f"cgate clk_n 0 {32 * stimulus.LATCH_GATE_FF:g}f" in text
