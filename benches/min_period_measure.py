import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro_measure as macro  # noqa: E402
import min_period_pattern as pattern  # noqa: E402
from macro_measure import MeasurementError  # noqa: E402


def parameter(waves, name):
    """A deck parameter carried by a constant source, which must hold one value over the run."""
    wave = waves[f"v({name}_probe)"]
    if wave.size == 0 or abs(float(wave.max()) - float(wave.min())) > 1e-9:
        raise MeasurementError(f"{name} is not one value over the run")
    return float(wave[0])


def measure(waves, cells, vdd, accesses=None):
    accesses = accesses or pattern.schedule()
    period_ns = parameter(waves, "period")
    high_ns = parameter(waves, "high")
    if not 0 < high_ns < period_ns:
        raise MeasurementError(f"high time {high_ns:g} ns outside a period of {period_ns:g} ns")
    time = waves["time"]
    half = vdd / 2

    good, access_times, dout_changes = 0, [], 0
    for index, access in enumerate(accesses):
        nominal = pattern.edge_ns(index, period_ns) * 1e-9
        edge = macro.clock_edge(waves, vdd, nominal)
        end = nominal + period_ns * 1e-9
        if access.kind == "read":
            delay = macro.judge_read(waves, vdd, edge, end, access.data)
            if delay is not None:
                good += 1
                access_times.append(delay)
        else:
            dout_changes += len(macro.crossings(time, waves["v(dout)"], half, edge, end))

    expected = pattern.final_state(accesses)
    disturbed = sum(1 for key, volts in cells.items() if (volts > half) != bool(expected[key]))
    reads = sum(1 for access in accesses if access.kind == "read")

    figures = {
        "period_ns": period_ns,
        "high_ns": high_ns,
        "low_ns": period_ns - high_ns,
        "good_reads": good,
        "reads": reads,
        "disturbed_cells": disturbed,
        "dout_changes_in_writes": dout_changes,
        "passed": int(good == reads and disturbed == 0 and dout_changes == 0),
    }
    if access_times:
        figures["t_access_ns"] = max(access_times) * 1e9
    figures["t_dout_change_ns"] = macro.earliest_dout_change(waves, vdd, [
        (macro.clock_edge(waves, vdd, pattern.edge_ns(index, period_ns) * 1e-9),
         (pattern.edge_ns(index, period_ns) + period_ns) * 1e-9) for index in range(len(accesses))]) * 1e9
    return figures


def main():
    return macro.report("min_period_measure", "min_period.raw", measure, iterations=False)


if __name__ == "__main__":
    sys.exit(main())
