import pytest

from model import spice


def test_figures_are_read_by_name_and_last_value_kept():
    text = "Circuit: x\nt_wl = 1.5e-10\nnoise line 3\nt_wl = 2.5e-10\nsplit_mv=-12\n"
    assert spice.parse_figures(text) == {"t_wl": 2.5e-10, "split_mv": -12.0}


def test_a_missing_figure_fails():
    with pytest.raises(spice.SimulationError, match="t_sae"):
        spice.check_log("t_wl = 1e-10\n", ["t_wl", "t_sae"])


def test_an_error_line_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log("t_wl = 1e-10\nError: no such vector v(x)\n", ["t_wl"])


def test_a_failed_measure_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log("measure t_wl failed!\nt_wl = 1e-10\n", ["t_wl"])


def test_a_figure_that_is_not_finite_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log("t_wl = nan\n", ["t_wl"])


def test_the_corner_must_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_"):
        spice.corner()
