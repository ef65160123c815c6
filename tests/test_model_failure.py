import math

import pytest

from model import failure, spice

NETLIST = """* cell
.subckt bitcell BL BLB WL VDD VSS
X0 BLB WL qb VSS sg13_lv_nmos ad=0.104p pd=1.34u as=58f ps=0.71u w=0.2u l=0.13u pre_layout=0
X1 xpb q VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u
+ as=0.1005p ps=1.34u w=0.15u l=0.3u pre_layout=0
Cw0 BL VDD 1.523e-17
.ends bitcell
.subckt other A
X5 A A 0 0 sg13_lv_nmos w=1u l=1u
.ends other
"""

KIT = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
"""


def kit(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(KIT)
    return failure.kit_mismatch(path)


# PROBABILITY

def test_phi_known_values():
    assert failure.phi(0) == pytest.approx(0.5)
    assert failure.phi(-1) == pytest.approx(0.158655254, rel=1e-8)
    assert failure.phi(2) == pytest.approx(0.977249868, rel=1e-8)


def test_log_tail_known_values_on_both_sides_of_the_series():
    assert failure.log10_phi_below(3) == pytest.approx(math.log10(1.349898e-3), abs=1e-6)
    assert failure.log10_phi_below(40) == pytest.approx(-349.437006, abs=1e-5)
    assert failure.log10_phi_below(29.99) - failure.log10_phi_below(30.01) == pytest.approx(0.26087, abs=1e-4)


def test_either_lobe_below_zero_adds_the_two_tails():
    both = failure.log10_either_below(30, 10, 30, 10)
    assert both == pytest.approx(math.log10(2 * 1.349898e-3), abs=1e-6)
    one = failure.log10_either_below(30, 10, 300, 10)
    assert one == pytest.approx(failure.log10_either_below(300, 10, 30, 10))
    assert one == pytest.approx(math.log10(1.349898e-3), abs=1e-6)


# SIGMA

def test_sigma_sum_of_known_sensitivities():
    assert failure.sigma_from_sensitivities([3.0, -4.0]) == pytest.approx(5.0)
    assert failure.sigma_from_sensitivities([1.0] * 4) == pytest.approx(2.0)


def test_correlation_of_mirrored_and_shared_terms():
    assert failure.correlation([3.0, 0.0], [-3.0, 0.0]) == pytest.approx(-1.0)
    assert failure.correlation([3.0, 4.0], [-3.0, 0.0]) == pytest.approx(-0.6)


def test_lesser_of_two_equal_lobes():
    mean, sigma = failure.lesser_of_two(10, 1, 10, 1, 0.0)
    assert mean == pytest.approx(10 - 1 / math.sqrt(math.pi))
    assert sigma == pytest.approx(math.sqrt(1 - 1 / math.pi))
    assert failure.lesser_of_two(10, 1, 10, 1, -1.0)[1] == pytest.approx(math.sqrt(1 - 2 / math.pi))
    assert failure.lesser_of_two(10, 1, 10, 1, 1.0) == (10, 1)


def test_lesser_of_two_far_apart_in_both_orders():
    for values in ((0, 2, 100, 1), (100, 1, 0, 2)):
        mean, sigma = failure.lesser_of_two(*values, 0.3)
        assert mean == pytest.approx(0, abs=1e-9)
        assert sigma == pytest.approx(2, rel=1e-9)


def test_kit_sigmas_from_the_file(tmp_path):
    devices = [("n.xdut.x0.nsg13_lv_nmos", "sg13_lv_nmos", 0.2e-6, 0.13e-6, 1),
               ("n.xdut.x1.nsg13_lv_pmos", "sg13_lv_pmos", 0.15e-6, 0.3e-6, 1)]
    sigmas = failure.device_sigmas(devices, kit(tmp_path))
    assert sigmas[("n.xdut.x0.nsg13_lv_nmos", "delvto")] == pytest.approx((0.0, 0.0039 / math.sqrt(0.026)))
    assert sigmas[("n.xdut.x0.nsg13_lv_nmos", "factuo")] == pytest.approx((1.0, 0.005 / math.sqrt(0.026)))
    assert sigmas[("n.xdut.x1.nsg13_lv_pmos", "delvto")] == pytest.approx((0.0, 0.0022 / math.sqrt(0.045)))
    assert sigmas[("n.xdut.x1.nsg13_lv_pmos", "w")] == pytest.approx((0.15e-6, 4e-9))
    assert sigmas[("n.xdut.x1.nsg13_lv_pmos", "l")] == pytest.approx((0.3e-6, 2e-9))
    assert len(sigmas) == 8


def test_a_missing_kit_coefficient_fails(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(KIT.replace(".param sg13g2_lv_pmos_dl_mm      = 2e-9\n", ""))
    with pytest.raises(spice.SimulationError, match="dl_mm"):
        failure.device_sigmas([("n.x.nsg13_lv_pmos", "sg13_lv_pmos", 1e-6, 1e-6, 1)], failure.kit_mismatch(path))


def test_a_missing_kit_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        failure.kit_mismatch(tmp_path / "none.lib")


# NETLIST AND DECK

def test_the_kit_folder_comes_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kit/models/cornerMOSlv.lib mos_tt\n.temp 27\n")
    assert failure.kit_models_folder(header) == "/kit/models"


def test_a_header_with_mismatch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n")
    with pytest.raises(spice.SimulationError, match="nominal"):
        failure.kit_models_folder(header)
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(spice.SimulationError):
        failure.kit_models_folder(header)


def test_every_extracted_device_is_its_own_device():
    devices = failure.kit_devices(failure.subcircuit(NETLIST, "bitcell"), "xdut.")
    assert devices == [("n.xdut.x0.nsg13_lv_nmos", "sg13_lv_nmos", pytest.approx(0.2e-6), pytest.approx(0.13e-6), 1.0),
                       ("n.xdut.x1.nsg13_lv_pmos", "sg13_lv_pmos", pytest.approx(0.15e-6), pytest.approx(0.3e-6), 1.0)]


def test_a_missing_cell_fails():
    with pytest.raises(spice.SimulationError, match="bitcell"):
        failure.subcircuit(NETLIST.replace("bitcell", "cell"), "bitcell")


def test_spice_numbers():
    assert 1e15 * failure.spice_number("58f") == pytest.approx(58)
    assert failure.spice_number("0.2u") == pytest.approx(0.2e-6)
    assert failure.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(spice.SimulationError):
        failure.spice_number("u2")


def test_the_deck_renames_the_template_figures_and_alters_one_term_a_run():
    circuit, control = failure.read_template()
    sigmas = {("n.xdut.x9.nsg13_lv_nmos", "delvto"): (0.0, 0.024)}
    plan = failure.runs([1.0], sigmas)
    text = failure.deck(circuit, control, plan)
    assert text.count("alterparam vdd = 1.0") == 2
    assert "alter @n.xdut.x9.nsg13_lv_nmos[delvto] = 0.024" in text
    assert failure.RSNM_ECHO not in text and failure.WM_ECHO not in text
    assert 'echo "wm_mv_v1000_x9_delvto = $&wm"' in text
    assert set(failure.expected(plan)) == {f"{figure}_{name}" for figure in ("rsnm_mv", "lobe1", "lobe2", "wm_mv")
                                           for name in ("v1000", "v1000_x9_delvto")}


def test_a_template_without_its_figure_line_fails(tmp_path):
    path = tmp_path / "margins.sp"
    path.write_text("title\nV1 a 0 1\n.control\necho \"rsnm_mv = $&rsnm\"\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="wm_mv"):
        failure.read_template(path)


def test_supply_labels():
    assert [failure.supply_label(value) for value in (0.2, 0.9, 1.0, 1.32)] == ["0v2", "0v9", "1v0", "1v32"]


# STATISTICS FROM A RUN

SIGMAS = {("n.xdut.x9.nsg13_lv_nmos", "delvto"): (0.0, 0.024), ("n.xdut.x0.nsg13_lv_nmos", "delvto"): (0.0, 0.024)}


def log_text(moves, nominal=(100, 110)):
    """A log of one supply: nominal lobes 100 and 110 mV, write margin 300 mV, then each run's moves."""
    lines = []
    for name, (first, second, write) in moves.items():
        lobes = (nominal[0] + first, nominal[1] + second)
        for index, lobe in enumerate(lobes, 1):
            lines.append(f"lobe{index}_{name} = {lobe * math.sqrt(2) / 1000:.9g}")
        lines.append(f"rsnm_mv_{name} = {min(lobes):.9g}")
        lines.append(f"wm_mv_{name} = {300 + write:.9g}")
    return "\n".join(lines) + "\n"


MOVES = {"v1000": (0, 0, 0), "v1000_x9_delvto": (3, -3, -20), "v1000_x0_delvto": (4, 0, 15)}


def test_statistics_of_known_sensitivities():
    plan = failure.runs([1.0], SIGMAS)
    figures = spice.check_log(log_text(MOVES), failure.expected(plan))
    values, lobe_sigmas = failure.statistics(figures, 1.0, SIGMAS)
    assert values["rsnm_mu_mv"] == pytest.approx(100)
    assert lobe_sigmas == pytest.approx((5, 3))
    assert values["rsnm_lobe_rho"] == pytest.approx(-0.6)
    assert values["wm_mu_mv"] == pytest.approx(300)
    assert values["wm_sigma_mv"] == pytest.approx(25)
    assert values["log10_p_write_fail"] == pytest.approx(failure.log10_phi_below(12))
    assert values["log10_p_read_fail"] == pytest.approx(failure.log10_either_below(100, 5, 110, 3))
    mean, sigma = failure.lesser_of_two(100, 5, 110, 3, -0.6)
    assert (values["rsnm_mean_mv"], values["rsnm_sigma_mv"]) == pytest.approx((mean, sigma))
    assert sigma != pytest.approx(failure.lesser_of_two(100, 5, 110, 5, -0.6)[1], rel=1e-3)


def test_the_read_snm_is_the_lesser_lobe_in_both_orders():
    swapped = {name: (second, first, write) for name, (first, second, write) in MOVES.items()}
    figures = spice.parse_figures(log_text(swapped, nominal=(110, 100)))
    values, lobe_sigmas = failure.statistics(figures, 1.0, SIGMAS)
    assert values["rsnm_mu_mv"] == pytest.approx(100)
    assert lobe_sigmas == pytest.approx((3, 5))
    assert values["log10_p_read_fail"] == pytest.approx(failure.log10_either_below(100, 5, 110, 3))


def test_a_cell_lost_before_the_write_leaves_out_the_write_figures():
    moves = dict(MOVES, v1000_x0_delvto=(4, 0, -1300))
    values, _ = failure.statistics(spice.parse_figures(log_text(moves)), 1.0, SIGMAS)
    assert values["wm_lost_runs"] == 1
    assert "wm_sigma_mv" not in values and "log10_p_write_fail" not in values
    assert values["rsnm_mu_mv"] == pytest.approx(100)


def test_a_missing_run_fails():
    plan = failure.runs([1.0], SIGMAS)
    moves = dict(MOVES)
    del moves["v1000_x0_delvto"]
    with pytest.raises(spice.SimulationError, match="x0_delvto"):
        spice.check_log(log_text(moves), failure.expected(plan))


def test_a_garbled_run_fails():
    plan = failure.runs([1.0], SIGMAS)
    text = log_text(MOVES).replace("wm_mv_v1000_x9_delvto = 280", "wm_mv_v1000_x9_delvto = nan")
    with pytest.raises(spice.SimulationError):
        spice.check_log(text, failure.expected(plan))


def test_a_read_margin_that_is_not_the_lesser_lobe_fails():
    figures = spice.parse_figures(log_text(MOVES).replace("rsnm_mv_v1000 = 100", "rsnm_mv_v1000 = 110"))
    with pytest.raises(spice.SimulationError, match="lesser lobe"):
        failure.statistics(figures, 1.0, SIGMAS)


def test_lesser_of_two_unequal_lobes_with_correlation_against_a_draw():
    # min of two correlated Gaussians with unequal sigmas, against 2e6 fixed-seed draws
    import numpy
    normal = numpy.random.default_rng(7).standard_normal((2000000, 2))
    for rho in (-0.6, 0.6):
        for mu1, sigma1, mu2, sigma2 in ((10.0, 2.0, 11.0, 4.0), (11.0, 4.0, 10.0, 2.0)):
            first = mu1 + sigma1 * normal[:, 0]
            second = mu2 + sigma2 * (rho * normal[:, 0] + math.sqrt(1 - rho * rho) * normal[:, 1])
            lesser = numpy.minimum(first, second)
            mean, sigma = failure.lesser_of_two(mu1, sigma1, mu2, sigma2, rho)
            assert mean == pytest.approx(lesser.mean(), rel=3e-3)
            assert sigma == pytest.approx(lesser.std(), rel=3e-3)
