import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import macro_pattern  # noqa: E402
import min_period_measure as measure  # noqa: E402
import min_period_pattern as pattern  # noqa: E402
import min_period_table as table  # noqa: E402

VDD = 1.0
NS = 1e-9


def ramp(time, at, low, high, edge=0.05 * NS):
    return low + (high - low) * np.clip((time - at) / edge, 0, 1)


def synthetic(period_ns, high_ns, delays=(2.0, 2.0, 2.0, 2.0, 2.0)):
    """Waves of an ideal macro running the short pattern, each read's DOUT edge at its delay."""
    accesses = pattern.schedule()
    stop = pattern.edge_ns(len(accesses), period_ns) * NS
    time = np.arange(0, stop, 0.01 * NS)
    clock = np.zeros_like(time)
    level = VDD * (1 - macro_pattern.first_read_data(accesses))
    dout = np.full_like(time, level)
    reads = 0
    for index, access in enumerate(accesses):
        edge = pattern.edge_ns(index, period_ns) * NS
        clock = np.maximum(clock, np.where((time >= edge) & (time < edge + high_ns * NS),
                                           ramp(time, edge, 0, VDD), 0))
        if access.kind == "read":
            change = edge + delays[reads] * NS
            dout = np.where(time >= change - 0.025 * NS,
                            ramp(time, change - 0.025 * NS, level, VDD * access.data), dout)
            level = VDD * access.data
            reads += 1
    return {"time": time, "v(clk)": clock, "v(dout)": dout,
            "v(period_probe)": np.full_like(time, period_ns), "v(high_probe)": np.full_like(time, high_ns)}


def cells():
    return {key: VDD * value for key, value in pattern.final_state(pattern.schedule()).items()}


def test_schedule_reads_both_values_and_moves_row_and_column_every_cycle():
    accesses = pattern.schedule()
    assert {a.data for a in accesses if a.kind == "read"} == {0, 1}
    assert {a.data for a in accesses if a.kind == "write"} == {0, 1}
    for before, after in zip(accesses, accesses[1:]):
        assert before.row != after.row and before.column != after.column


def test_known_figures():
    figures = measure.measure(synthetic(6.0, 2.0, delays=(2.0, 3.0, 2.5, 2.2, 2.4)), cells(), VDD)
    assert figures["period_ns"] == 6.0 and figures["high_ns"] == 2.0 and figures["low_ns"] == 4.0
    assert figures["good_reads"] == 5 and figures["passed"] == 1
    assert figures["t_access_ns"] == pytest.approx(2.975, abs=0.01)
    assert figures["t_dout_change_ns"] == pytest.approx(1.955, abs=0.01)


def test_worst_is_taken_in_either_order():
    first = measure.measure(synthetic(6.0, 3.0, delays=(3.0, 2.0, 2.0, 2.0, 2.0)), cells(), VDD)
    second = measure.measure(synthetic(6.0, 3.0, delays=(2.0, 2.0, 2.0, 2.0, 3.0)), cells(), VDD)
    assert first["t_access_ns"] == pytest.approx(second["t_access_ns"], abs=0.01)
    assert first["t_dout_change_ns"] == pytest.approx(second["t_dout_change_ns"], abs=0.01)


def test_late_read_and_disturbed_cell_fail():
    late = measure.measure(synthetic(5.0, 2.5, delays=(2.0, 5.5, 2.0, 2.0, 2.0)), cells(), VDD)
    assert late["good_reads"] < 5 and late["passed"] == 0
    wrong = cells()
    wrong[(0, 0)] = VDD - wrong[(0, 0)]
    disturbed = measure.measure(synthetic(6.0, 3.0), wrong, VDD)
    assert disturbed["disturbed_cells"] == 1 and disturbed["passed"] == 0


def test_missing_or_moving_parameter_fails():
    waves = synthetic(6.0, 3.0)
    del waves["v(high_probe)"]
    with pytest.raises(KeyError):
        measure.measure(waves, cells(), VDD)
    waves = synthetic(6.0, 3.0)
    waves["v(period_probe)"][100:] = 7.0
    with pytest.raises(measure.MeasurementError):
        measure.measure(waves, cells(), VDD)


def run_folder(tmp_path, post, status=True):
    run = tmp_path / "spec" / "min_period" / "ss_high_ns_3_period_ns_6"
    run.mkdir(parents=True)
    if post is not None:
        (run / "post.log").write_text(post)
    if status:
        (run / "run.log").write_text("1234 (ngspice) S 1 1 1 0 -1 0 0 0 0 0 6000 0 0 0\n")
    return tmp_path


POST = ("period_ns = 6\nhigh_ns = 3\nlow_ns = 3\ngood_reads = 5\nreads = 5\ndisturbed_cells = 0\n"
        "dout_changes_in_writes = 0\npassed = 1\nt_access_ns = 3.767\nt_dout_change_ns = 3.615\n")


def test_table_reads_a_run(tmp_path):
    figures = table.read_run(run_folder(tmp_path, POST))
    assert figures["period_ns"] == 6 and figures["passed"] == 1
    assert figures["cpu_minutes"] == pytest.approx(60 / os.sysconf("SC_CLK_TCK") / 60 * 100, rel=0.01)
    assert "| 6 | 3 | 3 | 5 of 5 |" in table.table([figures])


def test_table_fails_on_a_crashed_run_a_missing_figure_or_a_garbled_line(tmp_path):
    with pytest.raises(table.TableError):
        table.read_run(run_folder(tmp_path / "crash", None))
    with pytest.raises(table.TableError):
        table.read_run(run_folder(tmp_path / "short", POST.replace("t_dout_change_ns = 3.615\n", "")))
    with pytest.raises(table.TableError):
        table.read_run(run_folder(tmp_path / "garbled", POST + "passed: yes\n"))
    with pytest.raises(table.TableError):
        table.read_run(run_folder(tmp_path / "nostatus", POST, status=False))
