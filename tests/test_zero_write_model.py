import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import zero_write  # noqa: E402
from model.leakage import CharacterisationError  # noqa: E402


def test_saving_is_the_share_of_zero_writes_times_the_cycle_difference():
    assert zero_write.saving_per_write(0.25, 4000.0, 3600.0) == pytest.approx(100.0)
    assert zero_write.saved_share(0.25, 4000.0, 3600.0) == pytest.approx(0.025)
    assert zero_write.saving_per_write(0.0, 4000.0, 3600.0) == 0.0


def test_share_outside_zero_to_one_is_refused():
    with pytest.raises(ValueError):
        zero_write.saving_per_write(1.5, 4000.0, 3600.0)


def test_energies_come_from_the_post_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("errors = 0\nwritten_total_fj = 3738.23\nsuppressed_total_fj = 3357.93\n")
    assert zero_write.read_cycle_energies(log) == (3738.23, 3357.93)


def test_post_log_without_the_energies_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("errors = 0\n")
    with pytest.raises(CharacterisationError, match="written_total_fj"):
        zero_write.read_cycle_energies(log)


def test_run_folder_table(tmp_path, capsys):
    folder = tmp_path / "spec" / "nullify" / "tt_1v80_27C"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("written_total_fj = 4000\nsuppressed_total_fj = 3600\n")
    assert zero_write.main([str(tmp_path)]) == 0
    assert "tt_1v80_27C, 4000.0, 3600.0, 100.0, 2.50" in capsys.readouterr().out


def test_run_folder_without_logs_fails(tmp_path):
    assert zero_write.main([str(tmp_path)]) == 1
