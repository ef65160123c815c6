import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro_pattern as pattern  # noqa: E402


class MeasurementError(Exception):
    pass


# READERS

def read_raw(path):
    """Vectors of an ngspice binary raw file (real data only), by lower-case name."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                names.append(parts[1].lower())
            continue
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasurementError(f"{path}: complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: garbled header") from error
    if count != len(names):
        raise MeasurementError(f"{path}: {len(names)} names for {count} variables")
    data = np.frombuffer(blob[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points:
        raise MeasurementError(f"{path}: {data.size} values, expected {count * points}")
    data = data.reshape(points, count)
    return {name: data[:, index].copy() for index, name in enumerate(names)}


def read_cells(path):
    state = {}
    with open(path) as handle:
        for line in handle:
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 3:
                raise MeasurementError(f"{path}: garbled line {line.strip()!r}")
            try:
                row, column, volts = int(parts[0]), int(parts[1]), float(parts[2])
            except ValueError as error:
                raise MeasurementError(f"{path}: garbled line {line.strip()!r}") from error
            state[(row, column)] = volts
    if len(state) != pattern.ROWS * pattern.COLUMNS:
        raise MeasurementError(f"{path}: {len(state)} cells, expected {pattern.ROWS * pattern.COLUMNS}")
    return state


MACRO_COST = {"Transient iterations": "newton_iterations",
              "Transient timepoints": "timepoints",
              "Transient analysis time": "sim_seconds"}


def read_cost(path, wanted=MACRO_COST):
    """The figures of ngspice's rusage lines that wanted names, under the names it gives them."""
    cost = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"\s*((?:Transient|Total) [a-z ]+?)\s*(?:\(seconds\))?\s*=\s*([0-9.eE+-]+)", line)
            if match and match.group(1) in wanted:
                cost[wanted[match.group(1)]] = float(match.group(2))
    missing = set(wanted.values()) - set(cost)
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(sorted(missing))}")
    return cost


# WAVEFORM PRIMITIVES

def crossings(time, wave, level, start, stop, direction=0):
    """Times at which wave crosses level within [start, stop]; direction +1 rising, -1 falling, 0 both."""
    inside = (time >= start) & (time <= stop)
    index = np.nonzero(inside)[0]
    if index.size < 2:
        return []
    t = time[index]
    above = wave[index] - level
    result = []
    for k in range(len(t) - 1):
        a, b = above[k], above[k + 1]
        rising = a < 0 <= b
        falling = a >= 0 > b
        if (rising and direction >= 0) or (falling and direction <= 0):
            result.append(t[k] + (t[k + 1] - t[k]) * (-a) / (b - a))
    return result


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


def window(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasurementError(f"no samples between {start:g} and {stop:g}")
    return wave[inside]


def energy(time, current, vdd, start, stop):
    """Supply energy between start and stop; ngspice gives a sourcing supply a negative current."""
    inside = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([value_at(time, current, start)], current[inside],
                        [value_at(time, current, stop)]))
    return -vdd * float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


# FIGURES

def clock_edge(waves, vdd, nominal):
    edges = crossings(waves["time"], waves["v(clk)"], vdd / 2, nominal - 0.5e-9, nominal + 1e-9, +1)
    if not edges:
        raise MeasurementError(f"no rising clock edge near {nominal * 1e9:.2f} ns")
    return edges[0]


def judge_read(waves, vdd, edge, end, data):
    """Access time of a read with its own single edge of data out, or None."""
    time, dout = waves["time"], waves["v(dout)"]
    before = value_at(time, dout, edge)
    after = value_at(time, dout, end - 0.05e-9)
    if data:
        started_opposite, settled = before < 0.5 * vdd, after > 0.9 * vdd
    else:
        started_opposite, settled = before > 0.5 * vdd, after < 0.1 * vdd
    edges = crossings(time, dout, vdd / 2, edge, end)
    direction = crossings(time, dout, vdd / 2, edge, end, +1 if data else -1)
    if started_opposite and settled and len(edges) == 1 and len(direction) == 1:
        return direction[0] - edge
    return None


def earliest_dout_change(waves, vdd, cycles, step=0.1):
    """Least time from a clock edge to data out leaving its level at that edge by step of vdd, over every
    (edge, end) cycle in which it leaves; an output hold time for the integrator."""
    time, dout = waves["time"], waves["v(dout)"]
    earliest = None
    for edge, end in cycles:
        level = value_at(time, dout, edge)
        if level > vdd / 2:
            away = crossings(time, dout, level - step * vdd, edge, end, -1)
        else:
            away = crossings(time, dout, level + step * vdd, edge, end, +1)
        if away and (earliest is None or away[0] - edge < earliest):
            earliest = away[0] - edge
    if earliest is None:
        raise MeasurementError("data out never changes after a clock edge")
    return earliest


def measure(waves, cells, vdd, accesses=None):
    accesses = accesses or pattern.schedule()
    nominal = [t * 1e-9 for t in pattern.edge_times_ns(accesses)]
    time = waves["time"]
    half = vdd / 2
    figures = {}

    good = {"pattern": 0, "apart": 0}
    access_times, splits, closes = [], [], []
    read_energy, write_energy = [], []
    dout_changes = 0
    wl_unselected = 0.0
    idle_bl = None

    cycles = []
    for access, start in zip(accesses, nominal):
        edge = clock_edge(waves, vdd, start)
        end = start + access.length_ns * 1e-9
        cycles.append((edge, end))
        sign = 1 if access.data else -1

        opened = (access.row, pattern.group_of(access.column))
        others = [waves[f"v({pattern.local_wordline(r, g)})"] for r in range(pattern.ROWS)
                  for g in range(pattern.GROUPS) if (r, g) != opened]
        wl_unselected = max(wl_unselected, max(float(window(time, w, edge, end).max()) for w in others))

        if access.kind == "read":
            delay = judge_read(waves, vdd, edge, end, access.data)
            if delay is not None:
                good[access.group] += 1
                access_times.append(delay)
            sense = crossings(time, waves["v(x1.sae)"], half, edge, end, +1)
            if not sense:
                raise MeasurementError(f"no sense enable in the read at {start * 1e9:.1f} ns")
            split = value_at(time, waves["v(x1.dl)"], sense[0]) - value_at(time, waves["v(x1.dlb)"], sense[0])
            splits.append(sign * split)
        else:
            dout_changes += len(crossings(time, waves["v(dout)"], half, edge, end))
            wordline = waves[f"v({pattern.local_wordline(*opened)})"]
            close = crossings(time, wordline, half, edge, end, -1)
            if not close:
                raise MeasurementError(f"no wordline close in the write at {start * 1e9:.1f} ns")
            q = waves[f"v({pattern.cell_node(access.row, access.column, 'q')})"]
            qb = waves[f"v({pattern.cell_node(access.row, access.column, 'qb')})"]
            closes.append(sign * (value_at(time, q, close[0]) - value_at(time, qb, close[0])))

        if access.group == "pattern":
            joules = energy(time, waves["i(vdd)"], vdd, edge, edge + pattern.PERIOD_NS * 1e-9)
            (read_energy if access.kind == "read" else write_energy).append(joules)

        if access.high_ns > pattern.PERIOD_NS / 2:
            lines = [waves[f"v(x1.bl{c})"] for c in range(pattern.COLUMNS)]
            lines += [waves[f"v(x1.blb{c})"] for c in range(pattern.COLUMNS)]
            # an access may take its whole period, so idle starts one period after the edge
            idle_start = edge + pattern.PERIOD_NS * 1e-9
            idle_stop = edge + access.high_ns * 1e-9
            lowest = min(float(window(time, w, idle_start, idle_stop).min()) for w in lines)
            idle_bl = lowest if idle_bl is None else min(idle_bl, lowest)

    expected = pattern.final_state(accesses)
    disturbed = sum(1 for key, volts in cells.items() if (volts > half) != bool(expected[key]))

    figures["good_reads"] = good["pattern"]
    figures["apart_reads"] = good["apart"]
    if access_times:
        figures["t_access_ns"] = max(access_times) * 1e9
    figures["t_dout_change_ns"] = earliest_dout_change(waves, vdd, cycles) * 1e9
    figures["bl_split_mv"] = min(splits) * 1e3
    figures["energy_read_pj"] = float(np.mean(read_energy)) * 1e12
    figures["energy_write_pj"] = float(np.mean(write_energy)) * 1e12
    figures["energy_pj"] = max(figures["energy_read_pj"], figures["energy_write_pj"])
    figures["disturbed_cells"] = disturbed
    figures["dout_changes_in_writes"] = dout_changes
    figures["write_q_at_close_mv"] = min(closes) * 1e3
    figures["wl_unselected_max_pct"] = 100 * wl_unselected / vdd
    if idle_bl is not None:
        figures["idle_bl_min_pct"] = 100 * idle_bl / vdd
    return figures


def report(label, raw_name, measure_run, iterations=True):
    """Measures a macro run in signoff's run folder and prints its figures; 1 if any input fails."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        waves = read_raw(os.path.join(folder, raw_name))
        cells = read_cells(os.path.join(folder, "cells_end.txt"))
        cost = read_cost(os.path.join(folder, "run.log"))
        figures = measure_run(waves, cells, vdd)
    except (MeasurementError, KeyError, OSError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    if iterations:
        figures["newton_iterations"] = int(cost["newton_iterations"])
        figures["timepoints"] = int(cost["timepoints"])
    figures["sim_minutes"] = cost["sim_seconds"] / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def main():
    return report("macro_measure", "macro.raw", measure)


if __name__ == "__main__":
    sys.exit(main())
