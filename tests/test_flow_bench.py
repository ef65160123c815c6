import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow  # noqa: E402

from case_files import case_text  # noqa: E402


def endpoint_report(setup, hold):
    """Endpoint tables in report_checks -format end, one group a row list, with the matching worst lines."""
    def rows(slacks):
        return "".join(f"reg{index}/D (sg13g2_dfrbpq_1)     10.0000    5.0000    {slack:.4f} "
                       f"({'MET' if slack >= 0 else 'VIOLATED'})\n" for index, slack in enumerate(slacks))
    header = "\n                                      Required    Actual\n" \
             "Endpoint                                 Delay     Delay     Slack\n" + "-" * 66 + "\n"
    return (f"max_delay/setup group clk\n{header}{rows(setup)}\n"
            f"min_delay/hold group clk\n{header}{rows(hold)}\n"
            f"worst slack max {min(setup):.4f}\nworst slack min {min(hold):.4f}\n")


# SLACK

def test_slacks_of_a_routed_run():
    assert flow.worst_slacks(case_text("flow_measure_slow.log")) == (1.0256, 0.3287)


@pytest.mark.parametrize("setup, hold", [([0.8, 1.2], [0.3, 0.05]), ([1.2, 0.8], [0.05, 0.3])])
def test_the_least_slack_of_unequal_endpoints_is_taken(setup, hold):
    assert flow.worst_slacks(endpoint_report(setup, hold)) == (0.8, 0.05)


def test_a_negative_slack_is_kept():
    assert flow.worst_slacks(endpoint_report([-0.25, 0.5], [0.1, 0.2])) == (-0.25, 0.1)


def test_setup_and_hold_are_not_swapped():
    setup, hold = flow.worst_slacks(endpoint_report([2.0, 3.0], [0.1, 0.2]))
    assert setup == 2.0 and hold == 0.1


def test_missing_hold_table_fails():
    text = case_text("flow_measure_slow.log")
    text = text[:text.index("min_delay/hold group asynchronous")] + "worst slack max 1.0256\n"
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_garbled_endpoint_row_fails():
    text = case_text("flow_measure_slow.log").replace("10.1602    9.1345    1.0256", "10.1602    9.1345    1.O256")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_worst_line_that_disagrees_with_the_table_fails():
    text = case_text("flow_measure_slow.log").replace("worst slack max 1.0256", "worst slack max 0.5000")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_unconstrained_design_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("worst slack max INF\nworst slack min INF\n")


# CONSTRAINTS

def test_clean_check_setup():
    flow.check_setup_clean("read_sdc done\ncheck_setup begin\ncheck_setup end\nworst slack max 1.0\n")


def test_unconstrained_endpoints_fail():
    text = "check_setup begin\nWarning: There is 1 unconstrained endpoint.\n  dout\ncheck_setup end\n"
    with pytest.raises(flow.FlowError):
        flow.check_setup_clean(text)


def test_missing_check_setup_fails():
    with pytest.raises(flow.FlowError):
        flow.check_setup_clean(case_text("flow_measure_slow.log"))


# DERATE AND PERIOD

def test_derate_and_period_read_back():
    text = case_text("flow_readback.sdc")
    assert flow.derate_pct(text) == pytest.approx(5.0)
    assert flow.period_ns(text) == pytest.approx(10.0)


@pytest.mark.parametrize("early, late, expected", [(0.95, 1.07, 5.0), (0.93, 1.05, 5.0), (0.98, 1.05, 2.0)])
def test_the_least_derate_is_taken(early, late, expected):
    text = f"set_timing_derate -early {early:.4f}\nset_timing_derate -late {late:.4f}\n"
    assert flow.derate_pct(text) == pytest.approx(expected)


def test_derate_on_cells_alone_fails():
    text = "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n"
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text)


def test_net_derate_that_is_less_is_taken():
    text = ("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n"
            "set_timing_derate -early -net_delay 0.9700\nset_timing_derate -late -net_delay 1.0500\n")
    assert flow.derate_pct(text) == pytest.approx(3.0)


def test_missing_derate_fails():
    text = case_text("flow_readback.sdc").replace("set_timing_derate -late 1.0500", "")
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text)


def test_garbled_derate_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_pct("set_timing_derate -early 0.9S00\nset_timing_derate -late 1.0500\n")


def test_two_clocks_fail():
    text = "create_clock -name a -period 10.0000 [get_ports {a}]\ncreate_clock -name b -period 5.0000 [get_ports {b}]\n"
    with pytest.raises(flow.FlowError):
        flow.period_ns(text)


# VIOLATIONS

def test_clean_route():
    assert flow.route_violations("", case_text("flow_route.log")) == 0
    assert flow.antenna_violations(case_text("flow_route.log")) == 0


def test_violations_of_a_report():
    log = "[INFO DRT-0199]   Number of violations = 3.\n"
    assert flow.route_violations(case_text("flow_route_drc.rpt"), log) == 3


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case_text("flow_route_drc.rpt"), case_text("flow_route.log"))


def test_unparsed_report_line_fails():
    log = "[INFO DRT-0199]   Number of violations = 3.\n"
    with pytest.raises(flow.FlowError):
        flow.route_violations("garbage\n" + case_text("flow_route_drc.rpt"), log)


def test_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", "[INFO DRT-0180] Post processing.\n")


def test_antenna_violations_of_the_last_check():
    log = case_text("flow_route.log") + "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    assert flow.antenna_violations(log) == 5


def test_log_without_an_antenna_check_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")
