import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import access_strike_check  # noqa: E402
from case_files import case_text  # noqa: E402


def write_log(folder, text):
    path = os.path.join(folder, "run.log")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_a_whole_run_gives_its_analysis_seconds(tmp_path):
    path = write_log(tmp_path, case_text("access_strike_tt.log"))
    assert access_strike_check.check(path) == pytest.approx(405.5)


def test_the_seconds_are_summed_not_the_last_or_largest(tmp_path):
    text = case_text("access_strike_tt.log").replace(
        "Total analysis time (seconds) = 5.5", "Total analysis time (seconds) = 40", 1)
    assert access_strike_check.check(write_log(tmp_path, text)) == pytest.approx(440)


@pytest.mark.parametrize("change", [
    lambda text: text + "Error: RHS \"(vflip - mid + spread)/(2*spread)\" invalid\n",
    lambda text: text.replace("v_flip_mv", "Warning from checkvalid: vector vflip is not available\nv_flip_mv", 1),
    lambda text: text.replace("held_read_held = 4\n", ""),
    lambda text: text.replace("held_read_held = 4\n", "held_read_held = 4\nheld_read_held = 4\n"),
    lambda text: text.replace("held_read_held = 4", "held_read_held = four"),
    lambda text: text.replace("held_read_held = 4", "held_read_held = 3.5"),
    lambda text: text.replace("held_write_held = 4", "held_write_held = 5"),
    lambda text: text.replace("held_read_cell = 6", "held_read_cell = 7"),
    lambda text: text.replace("exc_read_cell_xp2b_s0_mv", "exc_read_cell_xp2_s0_mv"),
    lambda text: text.replace("held_closed = 1", "held_closed = 2"),
    lambda text: text.replace("exc_local_gate_xmp_s1_mv", "exc_local_gate_xmp_s0_mv"),
    lambda text: text.replace("window_write_column_ns = 1.35993", "window_write_column_ns = nan"),
    lambda text: text.replace("Total analysis time (seconds) = 5.5\n", ""),
    lambda text: text + "Total analysis time (seconds) = 10\n",
    lambda text: "",
])
def test_a_void_or_garbled_run_fails(tmp_path, change):
    path = write_log(tmp_path, change(case_text("access_strike_tt.log")))
    with pytest.raises(access_strike_check.MeasurementError):
        access_strike_check.check(path)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(access_strike_check.MeasurementError):
        access_strike_check.check(os.path.join(tmp_path, "run.log"))


def test_main_fails_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert access_strike_check.main() == 1
    assert "access_strike" in capsys.readouterr().err


def test_main_prints_the_seconds(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, case_text("access_strike_tt.log"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert access_strike_check.main() == 0
    assert capsys.readouterr().out == "cpu_s = 405.5\n"
