import os

import pytest

from model import failmap

ROOT = os.path.join(os.path.dirname(__file__), "..")
PARAMETERS = "tests/cases/model_failure_tt_0v2.txt"
MAP = "tests/cases/failmap_low_supply.txt"

KNOWN = {"supply_v": 0.5, "read_lobe_mu_mv": 100.0, "read_lobe_sigma_mv": 10.0, "read_lobe_rho": 0.0,
         "write_mu_mv": 100.0, "write_sigma_mv": 10.0}


def write(path, values):
    path.write_text("# test\n" + "".join(f"{name} = {value}\n" for name, value in values.items()))


def test_committed_map_equals_its_generator():
    values = failmap.read_parameters(os.path.join(ROOT, PARAMETERS))
    cells = failmap.at_risk(*failmap.draw(values))
    with open(os.path.join(ROOT, MAP)) as handle:
        assert handle.read() == failmap.render(values, cells, PARAMETERS, MAP)


def test_map_lines_are_addresses_and_kinds():
    with open(os.path.join(ROOT, MAP)) as handle:
        lines = [line.split() for line in handle if not line.startswith("#")]
    assert 2 <= len(lines) <= 10
    for address, kind in lines:
        assert 0 <= int(address) < 256
        assert kind in failmap.KINDS


def test_margins_far_above_zero_put_no_cell_at_risk():
    assert failmap.at_risk(*failmap.draw(KNOWN)) == []


def test_a_negative_mean_puts_every_cell_at_risk_of_its_own_kind():
    read = dict(KNOWN, read_lobe_mu_mv=-100.0)
    assert failmap.at_risk(*failmap.draw(read)) == [(address, "read_disturb") for address in range(256)]
    write_values = dict(KNOWN, write_mu_mv=-100.0)
    assert failmap.at_risk(*failmap.draw(write_values)) == [(address, "write_fail") for address in range(256)]


def test_read_margin_is_the_lesser_lobe():
    # rho = -1: the second lobe mirrors the first, so the read margin is mu - sigma*|z|
    values = dict(KNOWN, read_lobe_rho=-1.0)
    read, _ = failmap.draw(values, words=1000)
    first, _ = failmap.draw(dict(KNOWN, read_lobe_rho=1.0), words=1000)
    assert (read <= first + 1e-9).all()
    assert read.max() <= 100.0 + 1e-9


def test_the_draw_is_fixed_by_its_seed():
    values = dict(KNOWN, read_lobe_mu_mv=20.0, write_mu_mv=20.0)
    assert failmap.at_risk(*failmap.draw(values)) == failmap.at_risk(*failmap.draw(values))
    assert failmap.at_risk(*failmap.draw(values)) != failmap.at_risk(*failmap.draw(values, seed=2))


def test_counts_follow_the_probability():
    # P = Phi(-2) = 2.28% a cell for the write margin alone
    values = dict(KNOWN, write_mu_mv=20.0)
    _, write = failmap.draw(values, words=100000)
    assert (write < 0).mean() == pytest.approx(0.02275, abs=0.002)


def test_a_missing_parameter_fails(tmp_path):
    values = dict(KNOWN)
    del values["write_sigma_mv"]
    write(tmp_path / "p.txt", values)
    with pytest.raises(failmap.ParameterError, match="write_sigma_mv"):
        failmap.read_parameters(tmp_path / "p.txt")


def test_a_garbled_line_fails(tmp_path):
    (tmp_path / "p.txt").write_text("supply_v = 0.2\nread_lobe_mu_mv 27\n")
    with pytest.raises(failmap.ParameterError):
        failmap.read_parameters(tmp_path / "p.txt")


RUN_CASE = "tests/cases/failmap_run_values.csv"


def test_the_run_gives_the_parameters_at_tt():
    values = failmap.run_parameters(os.path.join(ROOT, RUN_CASE))
    assert values == {"supply_v": 0.2, "read_lobe_mu_mv": 27.2959, "read_lobe_sigma_mv": 10.1119,
                      "read_lobe_rho": -0.226508, "write_mu_mv": 45.8, "write_sigma_mv": 18.941}


def test_a_figure_that_differs_from_the_run_is_named():
    run_values = failmap.run_parameters(os.path.join(ROOT, RUN_CASE))
    assert failmap.differences(dict(run_values), run_values) == []
    moved = dict(run_values, read_lobe_rho=0.226508, write_sigma_mv=18.942)
    assert failmap.differences(moved, run_values) == ["read_lobe_rho", "write_sigma_mv"]
    assert failmap.differences(run_values, moved) == ["read_lobe_rho", "write_sigma_mv"]


def test_a_run_without_a_figure_fails(tmp_path):
    text = open(os.path.join(ROOT, RUN_CASE)).read().replace("failmap_read_lobe_sigma,tt", "other,tt")
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(failmap.ParameterError, match="failmap_read_lobe_sigma"):
        failmap.run_parameters(tmp_path / "values.csv")


def test_a_garbled_run_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row;where;value\n")
    with pytest.raises(failmap.ParameterError):
        failmap.run_parameters(tmp_path / "values.csv")
    text = open(os.path.join(ROOT, RUN_CASE)).read().replace("45.8", "n/a")
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(failmap.ParameterError, match="failmap_write_mu"):
        failmap.run_parameters(tmp_path / "values.csv")


def test_committed_parameters_are_the_figures_of_the_datasheet_run():
    with open(os.path.join(ROOT, "doc", "datasheet.md")) as handle:
        run = handle.read().split("the values of ", 1)[1].split(" (tests/cases/datasheet_values.csv)", 1)[0]
    run_values = failmap.run_parameters(os.path.join(ROOT, "tests", "cases", "datasheet_values.csv"))
    assert failmap.differences(failmap.read_parameters(os.path.join(ROOT, PARAMETERS)), run_values) == []
    with open(os.path.join(ROOT, PARAMETERS)) as handle:
        assert handle.read() == failmap.render_parameters(run_values, run)


def test_rendered_parameters_read_back_as_written(tmp_path):
    values = dict(KNOWN, read_lobe_rho=-0.25, write_sigma_mv=12.5)
    (tmp_path / "p.txt").write_text(failmap.render_parameters(values, "run X"))
    assert failmap.read_parameters(tmp_path / "p.txt") == values
