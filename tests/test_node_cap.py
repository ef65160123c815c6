import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import node_cap  # noqa: E402

FREQUENCY = 1e6


def write_node(folder, name, capacitance, conductance=1e-5):
    """The node voltage under 1 A of AC into a conductance and a capacitance in parallel."""
    impedance = 1 / complex(conductance, 2 * math.pi * FREQUENCY * capacitance)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(f" {FREQUENCY:.8e} {impedance.real:.8e} {impedance.imag:.8e}\n")


def write_cell(folder, values):
    for (state, node), capacitance in values.items():
        write_node(folder, f"node_cap_s{state}_{node}.txt", capacitance)


SYMMETRIC = {
    (1, "q"): 4e-15, (1, "xn"): 1e-15, (0, "qb"): 4e-15, (0, "xnb"): 1e-15,
    (0, "q"): 4.5e-15, (0, "xp"): 0.5e-15, (1, "qb"): 4.5e-15, (1, "xpb"): 0.5e-15,
}


def test_known_capacitance_in_parallel_with_a_conductance(tmp_path):
    write_node(tmp_path, "node.txt", 2e-15, conductance=1e-4)
    assert node_cap.capacitance(tmp_path / "node.txt") == pytest.approx(2e-15, rel=1e-6)


def test_ratios_of_a_known_cell(tmp_path):
    write_cell(tmp_path, SYMMETRIC)
    result = node_cap.figures(tmp_path)
    assert result["cq_n_ff"] == pytest.approx(4.0, rel=1e-6)
    assert result["cx_n_ff"] == pytest.approx(1.0, rel=1e-6)
    assert result["ratio_n"] == pytest.approx(4.0, rel=1e-6)
    assert result["ratio_p"] == pytest.approx(9.0, rel=1e-6)


@pytest.mark.parametrize("weak_side", ["q", "qb"])
def test_the_side_with_the_least_ratio_is_taken(tmp_path, weak_side):
    values = dict(SYMMETRIC)
    if weak_side == "q":
        values[(1, "xn")] = 2e-15
    else:
        values[(0, "xnb")] = 2e-15
    write_cell(tmp_path, values)
    result = node_cap.figures(tmp_path)
    assert result["ratio_n"] == pytest.approx(2.0, rel=1e-6)
    assert result["cx_n_ff"] == pytest.approx(2.0, rel=1e-6)
    assert result["ratio_p"] == pytest.approx(9.0, rel=1e-6)


def test_missing_node_fails(tmp_path):
    values = dict(SYMMETRIC)
    del values[(0, "xp")]
    write_cell(tmp_path, values)
    with pytest.raises(node_cap.MeasurementError):
        node_cap.figures(tmp_path)


@pytest.mark.parametrize("text", ["", "1e6 1.0\n", "1e6 abc 2.0\n", "1e6 0 0\n", "1e6 1 2\n2e6 1 2\n", "1e6 1e5 1e2\n"])
def test_garbled_or_inductive_data_fails(tmp_path, text):
    (tmp_path / "node.txt").write_text(text)
    with pytest.raises(node_cap.MeasurementError):
        node_cap.capacitance(tmp_path / "node.txt")


def test_main_fails_on_an_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert node_cap.main() == 1
