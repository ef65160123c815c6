import math
import os

import pytest

from model import access, failure, spice

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 1.2


def blocks():
    curve = {"rbl_points": 3, "v_rbl_0": 1.2, "i_rbl_0": 100e-6, "v_rbl_1": 0.6, "i_rbl_1": 50e-6,
             "v_rbl_2": 0.0, "i_rbl_2": 25e-6}
    return {
        "column": {"c_col0": 60e-15, "c_col1": 80e-15, "c_bl": 15e-15, "c_dl": 55e-15, "c_rbl": 60e-15,
                   "i_read0": 50e-6, "i_read1": 60e-6, "v_trip_point": 0.6},
        "ctrl": {"t_clk_wlen": 0.7e-9, "t_wlen_edge": 0.16e-9, "t_sae_wlen": 0.2e-9, "c_sae_ctrl": 4e-15},
        "rowdec": {"t_wlen_gwl": 0.2e-9, "t_gwl_edge": 0.1e-9},
        "gate": {"t_gwl_lwl": 0.1e-9, "t_lwl_edge": 0.2e-9},
        "replica": dict(curve, t_wlen_rwl=0.3e-9, t_rwl_trip=0.25e-9, t_rwl_sae=0.5e-9, t_trip_sae=0.2e-9,
                        t_wlen_sae=0.8e-9, t_sae_edge=50e-12),
        "sense": {"c_sa": 5e-15, "split0": 0.3, "split1": 0.3, "t_sae_dout0": 0.3e-9, "t_sae_dout1": 0.25e-9},
    }


# EQUATIONS

def test_the_wordline_path_is_the_sum_of_its_stages():
    assert access.clock_to_wordline(0.7e-9, 0.2e-9, 0.1e-9) == pytest.approx(1.0e-9)


def test_the_replica_path_is_the_sum_of_its_stages():
    assert access.wlen_to_sae(0.3e-9, 0.4e-9, 0.2e-9) == pytest.approx(0.9e-9)


def test_wordline_to_sae_subtracts_the_wordline_from_the_replica():
    assert access.wordline_to_sae(0.9e-9, 0.2e-9, 0.1e-9) == pytest.approx(0.6e-9)


def test_access_is_the_sum_of_its_terms():
    assert access.access_time(1.0e-9, 0.4e-9, 0.3e-9) == pytest.approx(1.7e-9, rel=1e-9)


def test_split_grows_with_current_and_time_and_falls_with_capacitance():
    assert access.split(50e-6, 0.4e-9, 50e-15) == pytest.approx(0.4, rel=1e-9)
    assert access.split(50e-6, 0.4e-9, 100e-15) == pytest.approx(0.2, rel=1e-9)


def test_replica_delay_divides_the_current_among_the_replica_cells():
    assert access.replica_delay(80e-15, 0.5, 20e-6) == pytest.approx(1.0e-9, rel=1e-9)
    assert access.replica_delay(80e-15, 0.5, 20e-6, cells=4) == pytest.approx(0.5e-9, rel=1e-9)


def test_bitline_fall_at_a_constant_current():
    curve = [(0.0, 100e-6), (1.2, 100e-6)]
    assert access.bitline_fall(100e-15, curve, 1.2, 0.7) == pytest.approx(0.5e-9, rel=1e-9)


def test_bitline_fall_with_a_current_falling_with_the_bitline():
    # I = g·V: t = C/g·ln(V1/V0)
    curve = [(v / 1000, 1e-4 * v / 1000) for v in range(100, 1201, 1)]
    t = access.bitline_fall(100e-15, curve, 1.2, 0.6)
    assert t == pytest.approx(1e-9 * math.log(2), rel=1e-4)


def test_bitline_fall_with_no_current_fails():
    with pytest.raises(spice.SimulationError, match="not positive"):
        access.bitline_fall(100e-15, [(0.0, -1e-6), (1.2, 1e-4)], 1.2, 0.0)


def test_a_sweep_that_misses_the_trip_point_fails():
    with pytest.raises(spice.SimulationError, match="does not reach"):
        access.interpolate([(0.8, 1e-4), (1.2, 2e-4)], 0.5)


def test_thevenin_source_reproduces_the_edge_and_the_half_point():
    r = access.source_resistance(0.22e-9, 10e-15)
    assert r == pytest.approx(0.22e-9 / (math.log(9) * 10e-15))
    assert access.step_time(1e-9, r, 10e-15) == pytest.approx(1e-9 - math.log(2) * r * 10e-15)


def test_the_slower_read_is_taken_in_either_order():
    assert access.slower({0: 2e-9, 1: 1e-9}) == (0, 2e-9)
    assert access.slower({0: 1e-9, 1: 2e-9}) == (1, 2e-9)


def test_the_weaker_read_current_is_taken_in_either_order():
    assert access.weaker_read({"i_read0": 50e-6, "i_read1": 60e-6}) == (0, 50e-6)
    assert access.weaker_read({"i_read0": 60e-6, "i_read1": 50e-6}) == (1, 50e-6)


# FIGURES FROM BLOCK FIGURES

def test_figures_from_known_blocks():
    found = access.terms(blocks(), VDD)
    # t_RBL: C = 60 fF, I from 100 uA at 1.2 V to 50 uA at 0.6 V, trapezoid of 1/I
    t_rbl = 60e-15 * 0.6 * (1 / 100e-6 + 1 / 50e-6) / 2
    assert found["t_rbl_eq_ns"] == pytest.approx(t_rbl * 1e9)
    t_wlen_sae = 0.3e-9 + t_rbl + 0.2e-9
    assert found["t_wlen_sae_ns"] == pytest.approx(t_wlen_sae * 1e9)
    assert found["t_clk_wl_ns"] == pytest.approx(1.0)
    assert found["t_wl_sae_ns"] == pytest.approx((t_wlen_sae - 0.3e-9) * 1e9)
    assert found["t_access_ns"] == pytest.approx((0.7e-9 + t_wlen_sae + 0.3e-9) * 1e9)
    assert found["slower_read"] == 0
    assert found["t_rwl_sae_eq_ratio"] == pytest.approx((t_rbl + 0.2e-9) / 0.5e-9)
    assert found["i_cell_ua"] == pytest.approx(50)
    assert found["weaker_read"] == 0
    assert found["i_replica_cell_ua"] == pytest.approx(50)
    assert found["replica_current_ratio"] == pytest.approx(1.0)


def test_the_weaker_read_follows_the_column():
    parts = blocks()
    parts["column"]["i_read0"], parts["column"]["i_read1"] = 60e-6, 40e-6
    found = access.terms(parts, VDD)
    assert found["i_cell_ua"] == pytest.approx(40)
    assert found["weaker_read"] == 1
    assert found["replica_current_ratio"] == pytest.approx(1.25)


def test_the_slower_read_follows_the_sense_amplifier():
    parts = blocks()
    parts["sense"]["t_sae_dout0"], parts["sense"]["t_sae_dout1"] = 0.25e-9, 0.3e-9
    found = access.terms(parts, VDD)
    assert found["slower_read"] == 1
    assert found["t_access_read1_ns"] > found["t_access_read0_ns"]


def test_an_edge_out_of_order_fails():
    parts = blocks()
    parts["rowdec"]["t_wlen_gwl"] = -0.2e-9
    with pytest.raises(spice.SimulationError, match="t_wlen_gwl"):
        access.terms(parts, VDD)


def test_sae_ahead_of_the_wordline_fails():
    parts = blocks()
    parts["rowdec"]["t_wlen_gwl"] = 2e-9
    with pytest.raises(spice.SimulationError, match="before the wordline"):
        access.terms(parts, VDD)


def test_a_detector_outside_the_supply_fails():
    parts = blocks()
    parts["column"]["v_trip_point"] = VDD + 0.1
    with pytest.raises(spice.SimulationError, match="detector"):
        access.terms(parts, VDD)


def test_a_sweep_with_a_missing_point_fails():
    parts = blocks()
    del parts["replica"]["i_rbl_1"]
    with pytest.raises(spice.SimulationError, match="i_rbl_1"):
        access.terms(parts, VDD)


def test_a_garbled_figure_fails():
    with pytest.raises(spice.SimulationError, match="t_sae_dout1"):
        spice.check_log(open(os.path.join(CASES, "model_access_sense_garbled.log")).read(),
                        ("t_sae_dout0", "t_sae_dout1"))


def test_an_empty_log_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log("", access.CTRL_FIGURES)


# INPUTS

def test_the_data_line_wire_is_read_from_the_top():
    wire = access.data_line_wire(os.path.join(CASES, "model_access_top.spice"))
    assert wire == pytest.approx((25.6e-15, 25.6e-15))


def test_each_data_line_keeps_its_own_wire():
    wire = access.data_line_wire(os.path.join(CASES, "model_access_top_unequal.spice"))
    assert wire == pytest.approx((25.6e-15, 1.28e-14))


def test_a_top_without_data_line_wire_fails():
    with pytest.raises(spice.SimulationError, match="no data-line wire"):
        access.data_line_wire(os.path.join(CASES, "model_access_sense.log"))


def test_the_macro_top_carries_its_data_line_wire():
    assert min(access.data_line_wire()) > 0


def test_each_net_takes_its_own_wire_from_the_top():
    wire = access.top_wire(("SAE", "WLEN"), os.path.join(CASES, "model_access_top.spice"))
    assert wire["WLEN"] == pytest.approx(27.5e-15)
    assert wire["SAE"] == pytest.approx(6e-15)


def test_a_net_without_wire_fails():
    with pytest.raises(spice.SimulationError, match="no wire on PREB"):
        access.top_wire(("WLEN", "PREB"), os.path.join(CASES, "model_access_top.spice"))


def test_the_macro_top_carries_the_read_path_wire():
    wire = access.top_wire(("WLEN", "SAE"))
    assert wire["WLEN"] > wire["SAE"] > 0


def test_a_deck_sets_its_parameters_ahead_of_the_template():
    text = access.deck("access_sense", t_wl=0.5e-9, i_read0=5e-5)
    assert text.splitlines()[:2] == [".param t_wl=5e-10", ".param i_read0=5e-05"]
    assert "sense_amp" in text


def test_every_deck_holds_one_block():
    for name, block in (("access_ctrl", "ctrl"), ("access_rowdec", "rowdec"), ("access_colmux", "colmux"),
                        ("access_replica", "replica"), ("access_sense", "sense_amp")):
        lines = failure.logical_lines(access.deck(name))
        instances = {line.split()[-1] for line in lines if line[:1].upper() == "X"}
        assert instances == {block}, name
