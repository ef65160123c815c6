import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import setup_measure as measure  # noqa: E402
from macro_measure import MeasurementError  # noqa: E402

from case_files import CASES  # noqa: E402

VDD = 1.2
NS = 1e-9


def ramp(time, middle, start, end, edge=0.1 * NS):
    """A level that moves from start to end with its 50% point at middle."""
    return start + (end - start) * np.clip((time - middle) / edge + 0.5, 0, 1)


def waves(clock_middle_ns, input_middle_ns, rising=True, zero_start=True):
    time = np.arange(0, 8 * NS, 0.001 * NS)
    clock = ramp(time, clock_middle_ns * NS, 0, VDD)
    start, end = (0, VDD) if rising else (VDD, 0)
    data = ramp(time, input_middle_ns * NS, start, end)
    if zero_start:
        # every node starts at 0 V, so an input that starts high rises within the first ps
        data = np.where(time < 0.005 * NS, 0, data)
    return {"time": time, "v(clk)": clock, "v(ra0)": data}


def cases(setup=(0.15, 0.10), hold=(0.20, 0.05)):
    """Waves whose pin skews are the given setups and holds (rising input, falling input)."""
    return {
        ("setup", "rise"): waves(4.05, 4.05 - setup[0], rising=True),
        ("setup", "fall"): waves(4.05, 4.05 - setup[1], rising=False),
        ("hold", "rise"): waves(4.05, 4.05 + hold[0], rising=True),
        ("hold", "fall"): waves(4.05, 4.05 + hold[1], rising=False),
    }


def reported(setup=(0.15, 0.10), hold=(0.20, 0.05)):
    return {("setup", "rise"): setup[0], ("setup", "fall"): setup[1],
            ("hold", "rise"): hold[0], ("hold", "fall"): hold[1]}


def test_known_skews():
    figures = measure.measure(reported(), cases(), VDD)
    assert figures["setup_rise_pin_ns"] == pytest.approx(0.15, abs=1e-3)
    assert figures["setup_fall_pin_ns"] == pytest.approx(0.10, abs=1e-3)
    assert figures["hold_rise_pin_ns"] == pytest.approx(0.20, abs=1e-3)
    assert figures["hold_fall_pin_ns"] == pytest.approx(0.05, abs=1e-3)
    assert figures["pin_skew_error_ps"] < 1


def test_negative_setup_keeps_its_sign():
    figures = measure.measure(reported(setup=(-0.08, -0.11)), cases(setup=(-0.08, -0.11)), VDD)
    assert figures["setup_rise_pin_ns"] == pytest.approx(-0.08, abs=1e-3)
    assert figures["setup_pin_ns"] == pytest.approx(-0.08, abs=1e-3)


def test_source_skew_50_ps_off_the_pins():
    # the deck as it was: the input's 50% point 50 ps ahead of the reported shift
    figures = measure.measure(reported(), cases(setup=(0.20, 0.15), hold=(0.15, 0.00)), VDD)
    assert figures["pin_skew_error_ps"] == pytest.approx(50, abs=1)


@pytest.mark.parametrize("case", list(reported()))
def test_error_of_any_case_counts(case):
    values = reported()
    values[case] += 0.030
    assert measure.measure(values, cases(), VDD)["pin_skew_error_ps"] == pytest.approx(30, abs=1)


def test_worst_in_both_orders():
    first = measure.measure(reported(setup=(0.15, 0.10)), cases(setup=(0.15, 0.10)), VDD)
    second = measure.measure(reported(setup=(0.10, 0.15)), cases(setup=(0.10, 0.15)), VDD)
    assert first["setup_pin_ns"] == pytest.approx(0.15, abs=1e-3)
    assert second["setup_pin_ns"] == pytest.approx(0.15, abs=1e-3)
    first = measure.measure(reported(hold=(0.20, 0.05)), cases(hold=(0.20, 0.05)), VDD)
    second = measure.measure(reported(hold=(0.05, 0.20)), cases(hold=(0.05, 0.20)), VDD)
    assert first["hold_pin_ns"] == pytest.approx(0.20, abs=1e-3)
    assert second["hold_pin_ns"] == pytest.approx(0.20, abs=1e-3)


def test_hold_is_input_after_clock():
    # a hold case read as a setup would change sign
    skew = measure.pin_skew(waves(4.05, 4.25), VDD, "hold")
    assert skew == pytest.approx(0.20 * NS, abs=1e-12)
    assert measure.pin_skew(waves(4.05, 4.25), VDD, "setup") == pytest.approx(-0.20 * NS, abs=1e-12)


def test_clock_falling_edge_not_taken():
    wave = waves(4.05, 3.9)
    wave["v(clk)"] = VDD - wave["v(clk)"]
    with pytest.raises(MeasurementError):
        measure.pin_skew(wave, VDD, "setup")


def test_input_that_never_moves_fails():
    wave = waves(4.05, 3.9)
    wave["v(ra0)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError):
        measure.pin_skew(wave, VDD, "setup")


def test_reported_results_read_from_log():
    values = measure.read_reported(os.path.join(CASES, "setup_run.log"))
    assert values[("setup", "rise")] == pytest.approx(-0.0898438)
    assert values[("hold", "fall")] == pytest.approx(0.144531)


def test_missing_result_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("setup_rise_ns = -0.09\nhold_rise_ns = 0.09\nsetup_fall_ns = -0.14\n")
    with pytest.raises(MeasurementError):
        measure.read_reported(str(path))


def test_garbled_result_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("setup_rise_ns = -0.09\nhold_rise_ns = 0.09\nsetup_fall_ns = -0.14\nhold_fall_ns = abc\n")
    with pytest.raises(MeasurementError):
        measure.read_reported(str(path))


def test_missing_raw_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(
        "setup_rise_ns = -0.09\nhold_rise_ns = 0.09\nsetup_fall_ns = -0.14\nhold_fall_ns = 0.14\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main() == 1
    assert "setup_measure" in capsys.readouterr().err
