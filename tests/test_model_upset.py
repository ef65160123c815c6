import math
import os

import pytest

from model import spice, upset

FREQUENCY = 1e9

# C of each node (fF) in each stored value of q; the n stack's lesser ratio is on the qb side,
# the p stack's on the q side.
CELL = {
    ("q", 1): 4.8, ("xn", 1): 1.2, ("qb", 1): 4.1, ("xpb", 1): 0.6,
    ("q", 0): 4.2, ("xp", 0): 0.7, ("qb", 0): 4.6, ("xnb", 0): 1.3,
    ("xn", 0): 1.0, ("xp", 1): 0.9, ("xnb", 1): 1.1, ("xpb", 0): 0.8,
}

RESTORE = {"vm_q_v": 0.45, "vm_qb_v": 0.46,
           "ir_q_s1_a": 5e-6, "tf_q_s1_s": 600e-12, "ir_q_s0_a": 50e-6, "tf_q_s0_s": 60e-12,
           "ir_qb_s1_a": 5e-6, "tf_qb_s1_s": 650e-12, "ir_qb_s0_a": 55e-6, "tf_qb_s0_s": 60e-12}


def write_cell(folder, cell):
    for (node, state), femtofarads in cell.items():
        impedance = 1 / complex(1e-7, 2 * math.pi * FREQUENCY * femtofarads * 1e-15)
        with open(os.path.join(folder, f"node_cap_s{state}_{node}.txt"), "w") as handle:
            handle.write(f" {FREQUENCY:.8e} {impedance.real:.8e} {impedance.imag:.8e}\n")


# EQUATIONS

def femto(values):
    return [value * 1e15 for value in values]


def test_level_after_charge_sharing():
    assert upset.shared_level(4e-15, 1e-15) == pytest.approx(0.8)
    assert 1.2 * upset.shared_level(3e-15, 1e-15) == pytest.approx(0.9)
    with pytest.raises(spice.SimulationError):
        upset.shared_level(4e-15, 0)


def test_swing_to_the_trip_point_by_stored_value():
    assert upset.swing(1, 0.4, 1.0) == pytest.approx(0.6)
    assert upset.swing(0, 0.4, 1.0) == pytest.approx(0.4)
    with pytest.raises(spice.SimulationError):
        upset.swing(1, 1.1, 1.0)


def test_critical_charge_known_answer():
    assert 1e15 * upset.critical_charge(4e-15, 0.5, 50e-6, 20e-12) == pytest.approx(3.0)
    with pytest.raises(spice.SimulationError):
        upset.critical_charge(4e-15, 0.5, -50e-6, 20e-12)


def test_lesser_in_both_orders():
    assert upset.lesser({"a": 2.0, "b": 1.0}) == ("b", 1.0)
    assert upset.lesser({"b": 1.0, "a": 2.0}) == ("b", 1.0)
    with pytest.raises(spice.SimulationError):
        upset.lesser({})


# PICKS

def test_lesser_ratio_side_of_each_stack(tmp_path):
    write_cell(tmp_path, CELL)
    values = upset.capacitances(tmp_path, upset.node_cap_reader())
    shared = upset.charge_sharing(values)
    assert femto(shared["n"][:2]) == pytest.approx([4.6, 1.3], rel=1e-6)
    assert femto(shared["p"][:2]) == pytest.approx([4.2, 0.7], rel=1e-6)
    assert shared["n"][2] == pytest.approx(4.6 / 5.9, rel=1e-6)


def test_lesser_ratio_side_swapped(tmp_path):
    swapped = dict(CELL)
    swapped[("qb", 0)], swapped[("q", 1)] = 5.5, 4.0
    write_cell(tmp_path, swapped)
    shared = upset.charge_sharing(upset.capacitances(tmp_path, upset.node_cap_reader()))
    assert femto(shared["n"][:2]) == pytest.approx([4.0, 1.2], rel=1e-6)


def test_critical_charges_of_each_case(tmp_path):
    write_cell(tmp_path, CELL)
    values = upset.capacitances(tmp_path, upset.node_cap_reader())
    charges = upset.critical_charges(values, RESTORE, 1.0)
    assert 1e15 * charges[("q", 1)] == pytest.approx(4.8 * 0.55 + 3.0, rel=1e-6)
    assert 1e15 * charges[("q", 0)] == pytest.approx(4.2 * 0.45 + 3.0, rel=1e-6)
    assert 1e15 * charges[("qb", 1)] == pytest.approx(4.1 * 0.54 + 3.25, rel=1e-6)
    assert 1e15 * charges[("qb", 0)] == pytest.approx(4.6 * 0.46 + 3.3, rel=1e-6)
    assert upset.lesser(charges)[0] == ("q", 0)


# SIMULATION OUTPUT

def fake_run(cell, restore):
    def run(name, body, expected, where, timeout_s=900):
        if name == "upset_node_cap":
            write_cell(where["dir"], cell)
            return {upset.DONE: 1.0}
        return spice.check_log("".join(f"{key} = {value}\n" for key, value in restore.items()), expected)
    return run


def test_figures_from_known_simulations(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(CELL, RESTORE))
    found = upset.figures({"dir": str(tmp_path), "vdd": 1.0})
    assert found["cq_n_ff"] == pytest.approx(4.6, rel=1e-6)
    assert found["cx_p_ff"] == pytest.approx(0.7, rel=1e-6)
    assert found["vq_after_strike_pct"] == pytest.approx(100 * 4.6 / 5.9, rel=1e-6)
    assert found["qcrit_fc"] == pytest.approx(4.2 * 0.45 + 3.0, rel=1e-6)


def test_a_missing_capacitance_fails(tmp_path, monkeypatch):
    cell = dict(CELL)
    del cell[("xnb", 0)]
    monkeypatch.setattr(spice, "run", fake_run(cell, RESTORE))
    with pytest.raises(spice.SimulationError, match="xnb"):
        upset.figures({"dir": str(tmp_path), "vdd": 1.0})


def test_a_garbled_capacitance_fails(tmp_path):
    write_cell(tmp_path, CELL)
    (tmp_path / "node_cap_s1_q.txt").write_text("1e9 0.1\n")
    with pytest.raises(spice.SimulationError):
        upset.capacitances(tmp_path, upset.node_cap_reader())


def test_a_missing_restoring_figure_fails(tmp_path, monkeypatch):
    restore = dict(RESTORE)
    del restore["tf_qb_s0_s"]
    monkeypatch.setattr(spice, "run", fake_run(CELL, restore))
    with pytest.raises(spice.SimulationError, match="tf_qb_s0_s"):
        upset.figures({"dir": str(tmp_path), "vdd": 1.0})


def test_a_current_that_does_not_restore_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(CELL, dict(RESTORE, ir_q_s1_a=-5e-6)))
    with pytest.raises(spice.SimulationError, match="restoring"):
        upset.figures({"dir": str(tmp_path), "vdd": 1.0})


def test_template_without_control_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\nV1 a 0 1\n.end\n")
    with pytest.raises(spice.SimulationError):
        upset.template_body(tmp_path / "deck.sp", True, upset.DONE)


def test_the_lesser_stack_level_in_both_orders(tmp_path, monkeypatch):
    # default cell: n stack lesser (4.6/5.9); here the p stack's middle node grows so p is lesser
    cell = dict(CELL)
    cell[("xp", 0)] = 2.0
    monkeypatch.setattr(spice, "run", fake_run(cell, RESTORE))
    found = upset.figures({"dir": str(tmp_path), "vdd": 1.0})
    assert found["vq_after_strike_pct"] == pytest.approx(100 * 4.2 / 6.2, rel=1e-6)
