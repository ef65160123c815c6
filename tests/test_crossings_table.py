import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import crossings_table  # noqa: E402

SINGLE = """strike ss temp=125.0 vdd=1.0: exc_xa_s1_mv=30.5, exc_xab_s1_mv=153.5, held=20
qcrit ss temp=125.0 vdd=1.0: qcrit_fc=4.1
row strike, met: 20 (at least 20) at ss temp=125.0 vdd=1.0
exit status 1
"""
SAMPLED = """row rsnm_mean_tt, met: 120 mV (at least 50) at ss temp=125.0 vdd=1.0, mean of 200 samples
row rsnm_sigma_tt, measured: 10 mV (no limit) at ss temp=125.0 vdd=1.0, sigma of 200 samples
row wm_mean_tt, met: 300.0 mV (at least 100) at ss temp=125.0 vdd=1.0, mean of 200 samples
row wm_sigma_tt, measured: 25 mV (no limit) at ss temp=125.0 vdd=1.0, sigma of 200 samples
exit status 0
"""


def write(folder, single=SINGLE, sampled=SAMPLED):
    (folder / "ss_hot_low_cells.log").write_text(single)
    (folder / "ss_hot_low_macro.log").write_text("exit status 0\n")
    (folder / "ss_hot_low_sampled.log").write_text(sampled)


def test_known_figures(tmp_path):
    write(tmp_path)
    text = crossings_table.table("ss_hot_low", "ss", tmp_path)
    assert "| strike | held | 20 |" in text
    assert "| strike | largest excursion | 154 mV (xab_s1) |" in text
    assert "| qcrit | qcrit_fc | 4.1 |" in text
    assert "| 200 samples | read SNM (mV): mean, sigma, mean - 4 sigma | 120.0, 10.00, 80.0 |" in text
    assert "| 200 samples | write margin (mV): mean, sigma, mean - 4 sigma | 300.0, 25.00, 200.0 |" in text
    assert "| 200 samples | sense amplifier offset (mV) | not printed |" in text
    assert "| macro | (no figures printed) | |" in text
    assert "| signoff sim, cells | exit | exit status 1 |" in text
    assert "| signoff sim, macro | exit | exit status 0 |" in text


def test_log_without_exit_status(tmp_path):
    write(tmp_path, sampled=SAMPLED.replace("exit status 0\n", ""))
    assert "| signoff sim, sampled | exit | not recorded |" in crossings_table.table("ss_hot_low", "ss", tmp_path)


@pytest.mark.parametrize("first, second", [("30.5", "153.5"), ("153.5", "30.5")])
def test_largest_excursion_in_either_order(first, second):
    figures = {"exc_xa_s1_mv": first, "exc_xab_s1_mv": second, "held": "20"}
    expected = "xab_s1" if second == "153.5" else "xa_s1"
    assert crossings_table.excursion(figures) == f"154 mV ({expected})"


def test_missing_log_fails(tmp_path):
    (tmp_path / "ss_hot_low_cells.log").write_text(SINGLE)
    with pytest.raises(FileNotFoundError):
        crossings_table.table("ss_hot_low", "ss", tmp_path)
