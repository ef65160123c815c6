import os

import pytest

from model import access, spice

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 1.2


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def blocks():
    path = spice.check_log(case("model_access_path.log"), access.PATH_FIGURES)
    column = spice.check_log(case("model_access_column.log"), access.COLUMN_FIGURES)
    sense = spice.check_log(case("model_access_sense.log"), access.SENSE_FIGURES)
    return path, column, sense


# EQUATIONS

def test_access_is_the_sum_of_its_terms():
    assert access.access_time(1.0e-9, 0.4e-9, 0.3e-9) == pytest.approx(1.7e-9, rel=1e-9)


def test_split_grows_with_current_and_time_and_falls_with_capacitance():
    assert access.split(50e-6, 0.4e-9, 50e-15) == pytest.approx(0.4, rel=1e-9)
    assert access.split(50e-6, 0.4e-9, 100e-15) == pytest.approx(0.2, rel=1e-9)


def test_replica_delay_divides_the_current_among_four_cells():
    assert access.replica_delay(80e-15, 0.5, 20e-6) == pytest.approx(0.5e-9, rel=1e-9)
    assert access.replica_delay(80e-15, 0.5, 20e-6, cells=2) == pytest.approx(1.0e-9, rel=1e-9)


def test_the_slower_read_is_taken_in_either_order():
    assert access.slower({0: 2e-9, 1: 1e-9}) == (0, 2e-9)
    assert access.slower({0: 1e-9, 1: 2e-9}) == (1, 2e-9)


# FIGURES FROM BLOCK LOGS

def test_figures_from_the_block_logs():
    path, column, sense = blocks()
    found = access.terms(path, column, sense, VDD)
    assert found["t_access_ns"] == pytest.approx(1.7, rel=1e-6)
    assert found["slower_read"] == 0
    assert found["t_access_read1_ns"] == pytest.approx(1.65, rel=1e-6)
    assert found["t_clk_wl_ns"] == pytest.approx(1.0, rel=1e-6)
    assert found["t_wl_sae_ns"] == pytest.approx(0.4, rel=1e-6)
    assert found["t_sae_dout_ns"] == pytest.approx(0.3, rel=1e-6)
    assert found["i_cell_ua"] == pytest.approx(50, rel=1e-6)
    assert found["c_rbl_ff"] == pytest.approx(80, rel=1e-6)
    assert found["v_trip_detector_mv"] == pytest.approx(500, rel=1e-6)
    assert found["t_wl_sae_eq_ns"] == pytest.approx(0.2, rel=1e-6)
    assert found["t_wl_sae_eq_ratio"] == pytest.approx(0.5, rel=1e-6)
    assert found["t_rbl_trip_eq_ratio"] == pytest.approx(0.8, rel=1e-6)
    assert found["split_mv"] == pytest.approx(300, rel=1e-6)


def test_the_slower_read_follows_the_sense_amplifier():
    path, column, sense = blocks()
    sense["t_sae_dout0"], sense["t_sae_dout1"] = sense["t_sae_dout1"], sense["t_sae_dout0"]
    found = access.terms(path, column, sense, VDD)
    assert found["slower_read"] == 1
    assert found["t_access_ns"] == pytest.approx(1.7, rel=1e-6)
    assert found["t_access_read0_ns"] == pytest.approx(1.65, rel=1e-6)


def test_a_garbled_figure_fails():
    with pytest.raises(spice.SimulationError, match="t_sae_dout1"):
        spice.check_log(case("model_access_sense_garbled.log"), access.SENSE_FIGURES)


def test_an_empty_log_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log("", access.PATH_FIGURES)


def test_an_edge_out_of_order_fails():
    path, column, sense = blocks()
    path["t_wl_sae"] = -path["t_wl_sae"]
    with pytest.raises(spice.SimulationError, match="t_wl_sae"):
        access.terms(path, column, sense, VDD)


def test_a_detector_outside_the_supply_fails():
    path, column, sense = blocks()
    column["v_trip_point"] = VDD + 0.1
    with pytest.raises(spice.SimulationError, match="detector"):
        access.terms(path, column, sense, VDD)


# INPUTS

def test_the_data_line_wire_is_read_from_the_top():
    wire = access.data_line_wire(os.path.join(CASES, "model_access_top.spice"))
    assert wire == pytest.approx((25.6e-15, 25.6e-15))


def test_each_data_line_keeps_its_own_wire():
    wire = access.data_line_wire(os.path.join(CASES, "model_access_top_unequal.spice"))
    assert wire == pytest.approx((25.6e-15, 1.28e-14))


def test_a_top_without_data_line_wire_fails():
    with pytest.raises(spice.SimulationError, match="no data-line wire"):
        access.data_line_wire(os.path.join(CASES, "model_access_path.log"))


def test_the_macro_top_carries_its_data_line_wire():
    assert min(access.data_line_wire()) > 0


def test_a_deck_sets_its_parameters_ahead_of_the_template():
    text = access.deck("access_sense", t_wl=0.5e-9, i_read0=5e-5)
    head = text.splitlines()[:2]
    assert head == [".param t_wl=5e-10", ".param i_read0=5e-05"]
    assert "sense_amp" in text


def test_a_negative_read_current_fails():
    path, column, sense = blocks()
    column["i_read1"] = -column["i_read1"]
    with pytest.raises(spice.SimulationError, match="i_read1"):
        access.terms(path, column, sense, VDD)


# THE BENCH'S SEQUENCE

LOGS = {"access_path": "model_access_path.log", "access_column": "model_access_column.log",
        "access_sense": "model_access_sense.log"}


def run_from_cases(logs, decks):
    def run(name, body, expected, where):
        decks[name] = body
        return spice.check_log(case(logs[name]), expected)
    return run


def test_each_deck_gets_the_figures_of_the_decks_before_it(monkeypatch):
    decks = {}
    monkeypatch.setattr(access.spice, "run", run_from_cases(LOGS, decks))
    found = access.figures({"vdd": VDD})
    assert found["t_access_ns"] == pytest.approx(1.7, rel=1e-6)
    assert ".param v_trip_point=0.7" in decks["access_path"]
    assert ".param i_read1=6e-05" in decks["access_sense"]
    assert ".param t_wl_sae=4e-10" in decks["access_sense"]
    assert ".param c_col1=8e-14" in decks["access_sense"]


def test_a_garbled_deck_output_stops_the_model(monkeypatch):
    logs = dict(LOGS, access_sense="model_access_sense_garbled.log")
    monkeypatch.setattr(access.spice, "run", run_from_cases(logs, {}))
    with pytest.raises(spice.SimulationError, match="t_sae_dout1"):
        access.figures({"vdd": VDD})
