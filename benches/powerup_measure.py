import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import powerup_pattern as pattern  # noqa: E402
from macro_measure import MeasurementError, crossings, read_cost, read_raw, value_at, window  # noqa: E402

IDLE_WORDLINE = 0.1  # of vdd, the highest wordline or access pulse that counts as closed
IDLE_BITLINE = 0.9  # of vdd, the lowest precharged line that counts as idle


def precharged_lines():
    lines = [f"v(x1.bl{c})" for c in range(pattern.COLUMNS)]
    lines += [f"v(x1.blb{c})" for c in range(pattern.COLUMNS)]
    return lines + ["v(x1.dl)", "v(x1.dlb)", "v(x1.xrep.rbl)"]


def wordlines():
    """Every global and local wordline, the replica's too."""
    lines = [f"v(x1.gwl{r})" for r in range(pattern.ROWS)]
    lines += [f"v({pattern.local_wordline(r, g)})" for r in range(pattern.ROWS) for g in range(pattern.GROUPS)]
    return lines + ["v(x1.xrep.rgwl)", "v(x1.xrep.rwl)"]


POWERUP_COST = {"Transient iterations": "newton_iterations",
                "Transient timepoints": "timepoints",
                "Total analysis time": "cpu_seconds"}


def idle_mask(waves, vdd):
    """True where every wordline and the access pulse are closed and every precharged line is high."""
    highest = np.max([waves[name] for name in wordlines() + ["v(x1.xctrl.pulse)"]], axis=0)
    lowest = np.min([waves[name] for name in precharged_lines()], axis=0)
    return (highest < IDLE_WORDLINE * vdd) & (lowest > IDLE_BITLINE * vdd)


def idle_time(time, idle, stop):
    """Start of the last idle stretch that lasts until stop, or None if the macro is busy at stop."""
    inside = time <= stop
    t, flags = time[inside], idle[inside]
    if flags.size == 0 or not flags[-1]:
        return None
    busy = np.nonzero(~flags)[0]
    return float(t[0]) if busy.size == 0 else float(t[busy[-1] + 1])


def judge_read(time, dout, vdd, edge, end, access):
    """True if DOUT holds the read's data at the end of its cycle with no wrong edge, and, for a read
    judged by its edge, moved there with exactly one edge of its own."""
    after = value_at(time, dout, end - 0.05e-9)
    settled = after > 0.9 * vdd if access.data else after < 0.1 * vdd
    edges = crossings(time, dout, vdd / 2, edge, end)
    right = crossings(time, dout, vdd / 2, edge, end, +1 if access.data else -1)
    if access.judged == "edge":
        return settled and len(edges) == 1 and len(right) == 1
    if access.judged == "strobe":
        return settled and len(edges) == len(right) <= 1
    raise MeasurementError(f"read of row {access.row} column {access.column} has no judgement")


def measure(waves, vdd, start):
    if start not in pattern.STARTS:
        raise MeasurementError(f"unknown start {start!r}")
    time = waves["time"]
    edges = [t * 1e-9 for t in pattern.edge_times_ns(start)]
    first = edges[0]
    clock = crossings(time, waves["v(clk)"], vdd / 2, 0, first + 1e-9, +1)
    if not clock or abs(clock[0] - first) > 0.5e-9:
        raise MeasurementError(f"no first clock edge near {first * 1e9:.1f} ns")
    if crossings(time, waves["v(clk)"], vdd / 2, 0, first - 0.5e-9):
        raise MeasurementError("the clock moves before the first access")
    if value_at(time, waves["v(vdd)"], pattern.supply_ns(start) * 1e-9) < 0.999 * vdd:
        raise MeasurementError("the supply is not up at the end of its ramp")

    # before the first edge: the last half period, while the inputs set up
    before = (first - pattern.PERIOD_NS / 2 * 1e-9, first)
    # wordlines and the pulse by their distance from ground, which a small undershoot can't make negative
    figures = {
        "wl_max_pct": 100 * max(float(np.abs(window(time, waves[w], *before)).max()) for w in wordlines()) / vdd,
        "bl_min_pct": 100 * min(float(window(time, waves[b], *before).min()) for b in precharged_lines()) / vdd,
        "pulse_max_pct": 100 * float(np.abs(window(time, waves["v(x1.xctrl.pulse)"], *before)).max()) / vdd,
    }
    idle = idle_time(time, idle_mask(waves, vdd), first)
    if idle is not None:
        figures["idle_ns"] = idle * 1e9

    # a forced start must show its pulse open at the start, and say what closed it
    pulse = waves["v(x1.xctrl.pulse)"]
    if pattern.STARTS[start] is not None:
        if value_at(time, pulse, 0.1e-9) < vdd / 2:
            raise MeasurementError("the forced access pulse is not open at the start")
        # a pulse still open at the first edge shows in pulse_max_pct
        closed = crossings(time, pulse, vdd / 2, 0, first, -1)
        if closed:
            figures["pulse_open_ns"] = closed[0] * 1e9
        if closed and pattern.STARTS[start]:
            timer = crossings(time, waves["v(x1.xctrl.wdone)"], vdd / 2, 0, closed[0], +1)
            if value_at(time, waves["v(x1.xctrl.wdone)"], closed[0]) > vdd / 2:
                # the timer's output up when the pulse closes; its lead is 0 if it started up
                figures["wdone_lead_ns"] = (closed[0] - (timer[-1] if timer else 0.0)) * 1e9

    good = 0
    for access, edge in zip(pattern.ACCESSES, edges):
        if access.kind == "read":
            good += judge_read(time, waves["v(dout)"], vdd, edge, edge + pattern.PERIOD_NS * 1e-9, access)
    figures["good_reads"] = good
    return figures


def main():
    if len(sys.argv) != 2:
        print("usage: powerup_measure.py START", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        waves = read_raw(os.path.join(folder, "powerup.raw"))
        cost = read_cost(os.path.join(folder, "run.log"), POWERUP_COST)
        figures = measure(waves, vdd, sys.argv[1])
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"powerup_measure: {error}", file=sys.stderr)
        return 1
    figures["newton_iterations"] = int(cost["newton_iterations"])
    figures["timepoints"] = int(cost["timepoints"])
    figures["cpu_seconds"] = cost["cpu_seconds"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
