import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import powerup_measure as measure  # noqa: E402
import powerup_pattern as pattern  # noqa: E402

VDD = 1.0
NS = 1e-9


def ramp(time, at, low, high, edge=0.05 * NS):
    return low + (high - low) * np.clip((time - at) / edge, 0, 1)


def synthetic(start, pulse_close=2.0, wdone_rise=1.0, idle_from=4.0, low_line="v(x1.bl3)", low_level=0.97,
              high_line="v(x1.xarr.lwl7g2)", high_level=0.03, dout_start=0.0, reads=((1, 1.5), (0, 2.5))):
    """Waves of an ideal macro: the forced pulse closes at pulse_close ns and the lines are precharged
    from idle_from ns, or from the end of the ramp; each read moves DOUT at its delay, or not at all
    if the delay is None."""
    edges = [t * NS for t in pattern.edge_times_ns(start)]
    time = np.arange(0, pattern.stop_time_ns(start) * NS, 0.01 * NS)
    supply = pattern.supply_ns(start) * NS
    vdd = VDD * np.clip(time / supply, 0, 1) if supply else np.full_like(time, VDD)
    forced = pattern.STARTS[start] is not None
    ready = idle_from * NS if forced else supply
    waves = {"time": time, "v(vdd)": vdd, "v(clk)": np.zeros_like(time)}
    for name in measure.precharged_lines():
        waves[name] = np.where(time >= ready, vdd, 0.6 * vdd)
    for name in measure.wordlines():
        waves[name] = np.zeros_like(time)
    pulse = np.where(time < pulse_close * NS, VDD, 0.0) if forced else np.zeros_like(time)
    waves["v(x1.xctrl.pulse)"] = pulse
    waves["v(x1.xctrl.wdone)"] = np.where(time >= wdone_rise * NS, VDD, 0.0)
    for edge in edges:
        waves["v(clk)"] = np.maximum(waves["v(clk)"], np.where(
            (time >= edge) & (time < edge + pattern.PERIOD_NS / 2 * NS), ramp(time, edge, 0, VDD), 0))
    before = (time > edges[0] - 3 * NS) & (time < edges[0] - 2 * NS)
    waves[low_line] = np.where(before, low_level * VDD, waves[low_line])
    waves[high_line] = np.where(before, high_level * VDD, waves[high_line])

    dout = np.full_like(time, dout_start)
    level = dout_start
    read_edges = [edge for access, edge in zip(pattern.ACCESSES, edges) if access.kind == "read"]
    for (data, delay), edge in zip(reads, read_edges):
        if delay is None:
            continue
        change = edge + delay * NS
        dout = np.where(time >= change, ramp(time, change, level, VDD * data), dout)
        level = VDD * data
    waves["v(dout)"] = dout
    return waves


@pytest.mark.parametrize("start", ["ramp", "read_start", "write_start"])
def test_known_figures(start):
    figures = measure.measure(synthetic(start), VDD, start)
    assert figures["good_reads"] == 2
    assert figures["bl_min_pct"] == pytest.approx(97, abs=0.01)
    assert figures["wl_max_pct"] == pytest.approx(3, abs=0.01)
    assert figures["pulse_max_pct"] == pytest.approx(0, abs=0.01)
    expected_idle = 4.0 if pattern.STARTS[start] is not None else pattern.RAMP_NS
    assert figures["idle_ns"] == pytest.approx(expected_idle, abs=0.02)
    if pattern.STARTS[start] is None:
        assert "pulse_open_ns" not in figures
    else:
        assert figures["pulse_open_ns"] == pytest.approx(2.0, abs=0.02)
    if pattern.STARTS[start]:
        assert figures["wdone_lead_ns"] == pytest.approx(1.0, abs=0.02)
    else:
        assert "wdone_lead_ns" not in figures


def test_worst_line_in_either_order():
    one = measure.measure(synthetic("read_start", low_line="v(x1.bl3)", low_level=0.95), VDD, "read_start")
    two = measure.measure(synthetic("read_start", low_line="v(x1.xrep.rbl)", low_level=0.95), VDD, "read_start")
    assert one["bl_min_pct"] == pytest.approx(95, abs=0.01)
    assert two["bl_min_pct"] == pytest.approx(95, abs=0.01)
    one = measure.measure(synthetic("ramp", high_line="v(x1.gwl0)", high_level=0.2), VDD, "ramp")
    two = measure.measure(synthetic("ramp", high_line="v(x1.xrep.rwl)", high_level=0.2), VDD, "ramp")
    three = measure.measure(synthetic("ramp", high_line="v(x1.xarr.lwl15g0)", high_level=0.2), VDD, "ramp")
    assert one["wl_max_pct"] == pytest.approx(20, abs=0.01)
    assert two["wl_max_pct"] == pytest.approx(20, abs=0.01)
    assert three["wl_max_pct"] == pytest.approx(20, abs=0.01)
    under = measure.measure(synthetic("ramp", high_line="v(x1.xarr.lwl5g3)", high_level=-0.05), VDD, "ramp")
    assert under["wl_max_pct"] == pytest.approx(5, abs=0.01)


def test_pulse_still_open_and_late_idle():
    figures = measure.measure(synthetic("read_start", pulse_close=1000, idle_from=1000), VDD, "read_start")
    assert figures["pulse_max_pct"] == pytest.approx(100, abs=0.01)
    assert "pulse_open_ns" not in figures
    assert "idle_ns" not in figures
    late = measure.measure(synthetic("read_start", pulse_close=8.0, idle_from=9.0), VDD, "read_start")
    assert late["pulse_open_ns"] == pytest.approx(8.0, abs=0.02)
    assert late["idle_ns"] == pytest.approx(9.0, abs=0.02)


def test_reads_judged_by_strobe_and_edge():
    # the first read finds DOUT already right: judged at its strobe, it counts
    assert measure.measure(synthetic("ramp", dout_start=VDD), VDD, "ramp")["good_reads"] == 2
    # the second read must move DOUT with its own edge
    stuck = synthetic("ramp", dout_start=VDD, reads=((1, None), (0, None)))
    assert measure.measure(stuck, VDD, "ramp")["good_reads"] == 1
    # wrong data in the first read, so the second has no edge either
    wrong = synthetic("ramp", reads=((0, 1.5), (0, 2.5)))
    assert measure.measure(wrong, VDD, "ramp")["good_reads"] == 0
    # the first read's DOUT dips and recovers: two edges, so its strobe doesn't save it
    glitch = synthetic("ramp", dout_start=VDD, reads=((1, None), (0, 2.5)))
    time = glitch["time"]
    first_read = pattern.edge_times_ns("ramp")[2] * NS
    dip = (time > first_read + 1 * NS) & (time < first_read + 2 * NS)
    glitch["v(dout)"] = np.where(dip, 0.0, glitch["v(dout)"])
    assert measure.measure(glitch, VDD, "ramp")["good_reads"] == 1
    # the second read settles the wrong way
    late = synthetic("ramp", reads=((1, 1.5), (1, 2.5)))
    assert measure.measure(late, VDD, "ramp")["good_reads"] == 1


def test_forced_start_not_taken_fails():
    waves = synthetic("write_start")
    waves["v(x1.xctrl.pulse)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasurementError):
        measure.measure(waves, VDD, "write_start")


def test_missing_vector_and_unknown_start_fail():
    waves = synthetic("ramp")
    del waves["v(x1.dlb)"]
    with pytest.raises(KeyError):
        measure.measure(waves, VDD, "ramp")
    with pytest.raises(measure.MeasurementError):
        measure.measure(synthetic("ramp"), VDD, "cold_start")


def test_supply_not_up_fails():
    waves = synthetic("ramp")
    waves["v(vdd)"] = 0.5 * waves["v(vdd)"]
    with pytest.raises(measure.MeasurementError):
        measure.measure(waves, VDD, "ramp")


def test_cost_and_garbled_inputs(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient iterations = 3308\nTransient timepoints = 762\n"
                   "Total analysis time (seconds) = 92.533\n")
    cost = measure.read_cost(str(log), measure.POWERUP_COST)
    assert cost == {"newton_iterations": 3308, "timepoints": 762, "cpu_seconds": 92.533}
    log.write_text("Transient iterations = 3308\nTransient timepoints = 762\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_cost(str(log), measure.POWERUP_COST)
    (tmp_path / "powerup.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "powerup_measure.py"), "ramp"],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.0"},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "powerup_measure" in result.stderr


def test_decks_match_their_generator():
    for start in pattern.STARTS:
        with open(pattern.deck_path(start)) as handle:
            assert handle.read() == pattern.deck(start)


def test_forced_decks_touch_only_the_flop_and_the_latch():
    for start, level in pattern.STARTS.items():
        text = pattern.deck(start)
        forced = [line for line in text.splitlines() if line.startswith(".ic")]
        if level is None:
            assert not forced
            assert " uic" not in text
            continue
        assert " uic" in text
        nodes = [item.split(")=")[0][2:] for line in forced for item in line.split()[1:]]
        assert nodes
        for node in nodes:
            assert node.startswith(("x1.xctrl.xfp.", "x1.xctrl.xlwe.")) or node in ("x1.xctrl.pulse", "x1.weq")
        stored = "{vdd}" if level else "0"
        assert f"v(x1.weq)={stored}" in text
        assert "v(x1.xctrl.pulse)={vdd}" in text

