import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import macro_vectors  # noqa: E402
import run_macro  # noqa: E402


def unknown_words(name, arrival_ns):
    _, _, expected, reads = macro_vectors.timing_case(name, arrival_ns)
    return [word for word, data in enumerate(expected) if data is None], reads


def test_late_waddr_loses_every_word_that_matches_on_the_unmoved_bits():
    lost, reads = unknown_words("waddr", 0.3)
    assert lost == [4, 5, 6, 7]
    assert None not in reads.values()


@pytest.mark.parametrize("name, word", [("we", 9), ("wdata", 10), ("zws", 11)])
def test_late_write_input_loses_the_addressed_word(name, word):
    lost, _ = unknown_words(name, 0.3)
    assert lost == [word]


@pytest.mark.parametrize("port", [0, 1])
def test_late_read_address_loses_its_port_alone(port):
    lost, reads = unknown_words(f"raddr{port}", 0.3)
    assert lost == []
    assert reads[port] is None and reads[1 - port] is not None


@pytest.mark.parametrize("name", macro_vectors.SYNC_INPUTS)
def test_input_at_the_published_setup_gives_data(name):
    lost, reads = unknown_words(name, macro_vectors.SETUP_NS)
    assert lost == []
    assert None not in reads.values()


def test_suppressed_zero_write_keeps_the_word():
    _, _, expected, _ = macro_vectors.timing_case("zws", macro_vectors.SETUP_NS)
    assert expected[11] == macro_vectors.base_words()[11]


def test_events_are_in_time_order_and_count_their_checks():
    events = macro_vectors.all_events()
    times = [int(line.split()[0]) for line in events.lines()]
    assert times == sorted(times)
    operations = [line.split()[1] for line in events.lines()]
    assert operations.count(str(macro_vectors.READ)) + operations.count(str(macro_vectors.WORD)) \
        == events.checks


def test_short_nullify_pulse_gets_the_published_width():
    events = macro_vectors.Events()
    macro_vectors.replay(macro_vectors.seq.nullify(), events, 0.0)
    nullify = [(time, value) for time, _, operation, index, value in sorted(events.items)
               if operation == macro_vectors.SET and index == macro_vectors.PINS["nullify"]]
    widths = [(fall - rise) / 1000 for (rise, up), (fall, down) in zip(nullify, nullify[1:])
              if up == "1" and down == "0"]
    assert min(widths) == pytest.approx(macro_vectors.seq.NULLIFY_WIDTH_NS)


def test_missing_model_prints_no_figure(tmp_path, capsys):
    assert run_macro.main(["--model", str(tmp_path / "none.sv"), "--out", str(tmp_path)]) == 1
    assert "failures" not in capsys.readouterr().out
