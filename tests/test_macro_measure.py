import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import macro_measure as measure  # noqa: E402
import macro_pattern as pattern  # noqa: E402

VDD = 1.2
NS = 1e-9


def short_schedule(high_ns=pattern.PERIOD_NS / 2):
    return [
        pattern.Access("write", 0, 0, 1, "pattern"),
        pattern.Access("write", 1, 1, 0, "pattern", high_ns=high_ns),
        pattern.Access("read", 0, 0, 1, "pattern"),
        pattern.Access("read", 1, 1, 0, "pattern"),
    ]


def ramp(time, at, low, high, edge=0.05 * NS):
    return low + (high - low) * np.clip((time - at) / edge, 0, 1)


def synthetic(accesses, delays=(1.5, 3.0), splits=(0.10, 0.15), glitch=0.05, dip=1.1,
              write_current=(-100e-6, -100e-6), read_current=-50e-6):
    """Waves of an ideal macro with known figures."""
    edges = [t * NS for t in pattern.edge_times_ns(accesses)]
    stop = edges[-1] + accesses[-1].length_ns * NS
    time = np.arange(0, stop, 0.01 * NS)
    waves = {"time": time, "v(clk)": np.zeros_like(time), "i(vdd)": np.zeros_like(time)}
    for r in range(pattern.ROWS):
        for g in range(pattern.GROUPS):
            waves[f"v({pattern.local_wordline(r, g)})"] = np.zeros_like(time)
    for c in range(pattern.COLUMNS):
        waves[f"v(x1.bl{c})"] = np.full_like(time, VDD)
        waves[f"v(x1.blb{c})"] = np.full_like(time, VDD)
    waves["v(x1.sae)"] = np.zeros_like(time)
    waves["v(x1.dl)"] = np.full_like(time, VDD)
    waves["v(x1.dlb)"] = np.full_like(time, VDD)
    for r, c in {(a.row, a.column) for a in accesses}:
        waves[f"v({pattern.cell_node(r, c, 'q')})"] = np.zeros_like(time)
        waves[f"v({pattern.cell_node(r, c, 'qb')})"] = np.full_like(time, VDD)

    level = VDD * (1 - accesses[2].data)
    dout = np.full_like(time, level)
    reads = 0
    writes = 0
    for access, edge in zip(accesses, edges):
        inside = (time >= edge) & (time < edge + pattern.PERIOD_NS * NS)
        pulse = (time >= edge + 0.5 * NS) & (time < edge + 2.5 * NS)
        waves["v(clk)"] = np.maximum(waves["v(clk)"], np.where(
            (time >= edge) & (time < edge + access.high_ns * NS), ramp(time, edge, 0, VDD), 0))
        opened = f"v({pattern.local_wordline(access.row, pattern.group_of(access.column))})"
        waves[opened] = np.where(pulse, VDD, waves[opened])
        if access.kind == "write":
            q = f"v({pattern.cell_node(access.row, access.column, 'q')})"
            qb = f"v({pattern.cell_node(access.row, access.column, 'qb')})"
            flipped = time >= edge + 1.0 * NS
            waves[q] = np.where(flipped, VDD * access.data, waves[q])
            waves[qb] = np.where(flipped, VDD * (1 - access.data), waves[qb])
            waves["i(vdd)"] = np.where(inside, write_current[writes], waves["i(vdd)"])
            writes += 1
        else:
            sense = edge + 1.0 * NS
            waves["v(x1.sae)"] = np.where((time >= sense) & (time < edge + 3 * NS),
                                          ramp(time, sense, 0, VDD), waves["v(x1.sae)"])
            falling = "v(x1.dlb)" if access.data else "v(x1.dl)"
            waves[falling] = np.where(inside, VDD - splits[reads] * (time - edge) / (sense - edge + 0.025 * NS),
                                      waves[falling])
            change = edge + delays[reads] * NS
            dout = np.where(time >= change - 0.025 * NS,
                            ramp(time, change - 0.025 * NS, level, VDD * access.data), dout)
            level = VDD * access.data
            waves["i(vdd)"] = np.where(inside, read_current, waves["i(vdd)"])
            reads += 1
    waves["v(dout)"] = dout
    # a closed group's local wordline in the first access's row
    waves[f"v({pattern.local_wordline(accesses[0].row, 3)})"] = np.where(
        (time > edges[0] + 1 * NS) & (time < edges[0] + 2 * NS), glitch, 0)
    held = [edge for access, edge in zip(accesses, edges) if access.high_ns > pattern.PERIOD_NS / 2]
    if held:
        dipped = (time > held[0] + 15 * NS) & (time < held[0] + 16 * NS)
        waves["v(x1.bl3)"] = np.where(dipped, dip, VDD)
    return waves


def cells_for(accesses):
    return {key: VDD * value for key, value in pattern.final_state(accesses).items()}


def test_known_figures():
    accesses = short_schedule(high_ns=30)
    figures = measure.measure(synthetic(accesses), cells_for(accesses), VDD, accesses)
    assert figures["good_reads"] == 2
    assert figures["t_access_ns"] == pytest.approx(2.975, abs=0.01)
    assert figures["bl_split_mv"] == pytest.approx(100, rel=0.05)
    assert figures["energy_write_pj"] == pytest.approx(1.2 * 100e-6 * 10e-9 * 1e12, rel=0.02)
    assert figures["energy_read_pj"] == pytest.approx(1.2 * 50e-6 * 10e-9 * 1e12, rel=0.02)
    assert figures["energy_pj"] == figures["energy_write_pj"]
    assert figures["disturbed_cells"] == 0
    assert figures["dout_changes_in_writes"] == 0
    assert figures["write_q_at_close_mv"] == pytest.approx(1200, rel=0.01)
    assert figures["wl_unselected_max_pct"] == pytest.approx(100 * 0.05 / 1.2, rel=0.01)
    assert figures["idle_bl_min_pct"] == pytest.approx(100 * 1.1 / 1.2, rel=0.01)


def test_worst_is_taken_in_either_order():
    accesses = short_schedule()
    first = measure.measure(synthetic(accesses, delays=(1.5, 3.0), splits=(0.10, 0.15)),
                            cells_for(accesses), VDD, accesses)
    second = measure.measure(synthetic(accesses, delays=(3.0, 1.5), splits=(0.15, 0.10)),
                             cells_for(accesses), VDD, accesses)
    assert first["t_access_ns"] == pytest.approx(second["t_access_ns"], abs=0.02)
    assert first["bl_split_mv"] == pytest.approx(second["bl_split_mv"], rel=0.05)
    assert first["t_access_ns"] == pytest.approx(2.975, abs=0.01)
    costly_first = measure.measure(synthetic(accesses, write_current=(-200e-6, -100e-6)),
                                   cells_for(accesses), VDD, accesses)
    costly_last = measure.measure(synthetic(accesses, write_current=(-100e-6, -200e-6)),
                                  cells_for(accesses), VDD, accesses)
    assert costly_first["energy_write_pj"] == pytest.approx(costly_last["energy_write_pj"], rel=0.01)
    assert costly_first["energy_write_pj"] == pytest.approx(1.2 * 150e-6 * 10e-9 * 1e12, rel=0.02)


def test_read_without_its_own_edge_is_not_good():
    accesses = short_schedule()
    waves = synthetic(accesses)
    second_read = pattern.edge_times_ns(accesses)[3] * NS
    # the first read finds data out already at its value
    waves["v(dout)"] = np.where(waves["time"] < second_read + 2 * NS, VDD, 0.0)
    figures = measure.measure(waves, cells_for(accesses), VDD, accesses)
    assert figures["good_reads"] == 1


def test_swapped_data_lines_give_a_negative_split():
    accesses = short_schedule()
    waves = synthetic(accesses)
    waves["v(x1.dl)"], waves["v(x1.dlb)"] = waves["v(x1.dlb)"], waves["v(x1.dl)"]
    assert measure.measure(waves, cells_for(accesses), VDD, accesses)["bl_split_mv"] < -50


def test_bitlines_still_restoring_within_the_period_are_not_idle():
    accesses = short_schedule(high_ns=30)
    waves = synthetic(accesses)
    edge = pattern.edge_times_ns(accesses)[1] * NS
    late = (waves["time"] > edge + 6 * NS) & (waves["time"] < edge + 8 * NS)
    waves["v(x1.blb5)"] = np.where(late, 0.0, waves["v(x1.blb5)"])
    figures = measure.measure(waves, cells_for(accesses), VDD, accesses)
    assert figures["idle_bl_min_pct"] == pytest.approx(100 * 1.1 / 1.2, rel=0.01)


def test_disturbed_cell_and_dout_in_write_are_counted():
    accesses = short_schedule()
    waves = synthetic(accesses)
    edge = pattern.edge_times_ns(accesses)[1] * NS
    waves["v(dout)"] = np.where((waves["time"] > edge + 2 * NS) & (waves["time"] < edge + 3 * NS),
                                VDD - waves["v(dout)"], waves["v(dout)"])
    cells = cells_for(accesses)
    cells[(9, 4)] = VDD - cells[(9, 4)]
    figures = measure.measure(waves, cells, VDD, accesses)
    assert figures["disturbed_cells"] == 1
    assert figures["dout_changes_in_writes"] == 2


def test_crossings_direction():
    time = np.linspace(0, 4, 401)
    wave = np.where(time < 1, 0.0, np.where(time < 3, 1.0, 0.0))
    assert measure.crossings(time, wave, 0.5, 0, 4, +1) == pytest.approx([0.995], abs=0.01)
    assert measure.crossings(time, wave, 0.5, 0, 4, -1) == pytest.approx([2.995], abs=0.01)
    assert len(measure.crossings(time, wave, 0.5, 0, 4)) == 2


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(np.asarray(rows, dtype="<f8").tobytes())


def test_raw_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(DOUT)"], [[0, 0.1], [1e-9, 1.1]])
    waves = measure.read_raw(path)
    assert list(waves) == ["time", "v(dout)"]
    assert waves["v(dout)"].tolist() == [0.1, 1.1]


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(dout)"], [[0, 0.1], [1e-9, 1.1]], points=3)
    with pytest.raises(measure.MeasurementError):
        measure.read_raw(path)


def test_text_instead_of_raw_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("time v(dout)\n0 1\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_raw(path)


def test_missing_or_garbled_cells_fail(tmp_path):
    path = tmp_path / "cells_end.txt"
    path.write_text("".join(f"{r} {c} 1.2\n" for r in range(16) for c in range(16) if (r, c) != (3, 3)))
    with pytest.raises(measure.MeasurementError):
        measure.read_cells(path)
    path.write_text("0 0 high\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_cells(path)


def test_cost_is_read_and_missing_cost_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Transient iterations = 1200\n\nTransient timepoints = 500\n"
                    "Transient analysis time = 90.5\n")
    assert measure.read_cost(path) == {"newton_iterations": 1200, "timepoints": 500, "sim_seconds": 90.5}
    path.write_text("Transient iterations = 1200\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_cost(path)


def test_missing_sense_enable_fails():
    accesses = short_schedule()
    waves = synthetic(accesses)
    waves["v(x1.sae)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasurementError):
        measure.measure(waves, cells_for(accesses), VDD, accesses)


# EARLIEST DATA OUT CHANGE
def test_earliest_dout_change_known_answer():
    accesses = short_schedule()
    figures = measure.measure(synthetic(accesses, delays=(1.5, 3.0)), cells_for(accesses), VDD, accesses)
    # DOUT's 50 ps ramp passes 10% of vdd 20 ps ahead of its midpoint, and the clock's 25 ps after its start
    assert figures["t_dout_change_ns"] == pytest.approx(1.455, abs=0.01)


def test_earliest_dout_change_in_either_order():
    accesses = short_schedule()
    first = measure.measure(synthetic(accesses, delays=(1.5, 3.0)), cells_for(accesses), VDD, accesses)
    second = measure.measure(synthetic(accesses, delays=(3.0, 1.5)), cells_for(accesses), VDD, accesses)
    assert first["t_dout_change_ns"] == pytest.approx(second["t_dout_change_ns"], abs=0.01)
    assert first["t_dout_change_ns"] < first["t_access_ns"] / 1.5


def test_earliest_dout_change_sees_a_glitch_in_a_write():
    time = np.arange(0, 20e-9, 0.01e-9)
    dout = np.where((time > 12.3e-9) & (time < 12.6e-9), 0.5, 0.0)
    waves = {"time": time, "v(dout)": dout}
    assert measure.earliest_dout_change(waves, 1.0, [(2e-9, 10e-9), (12e-9, 20e-9)]) == \
        pytest.approx(0.3e-9, abs=0.02e-9)


def test_dout_that_never_changes_fails():
    time = np.arange(0, 20e-9, 0.01e-9)
    waves = {"time": time, "v(dout)": np.full_like(time, 1.0)}
    with pytest.raises(measure.MeasurementError):
        measure.earliest_dout_change(waves, 1.0, [(2e-9, 10e-9), (12e-9, 20e-9)])


def test_missing_dout_fails():
    time = np.arange(0, 20e-9, 0.01e-9)
    with pytest.raises(KeyError):
        measure.earliest_dout_change({"time": time}, 1.0, [(2e-9, 10e-9)])
