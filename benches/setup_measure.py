"""Skew at the pins behind each setup and hold that benches/setup.sp reports.

The deck reports the shift of its sources. The latch sees the pins, so each of the four searches
(setup and hold, input rising and falling) is run again at its result and written to a raw file,
and the skew between the 50% crossings of CLK and RA0 is read from it.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from macro_measure import MeasurementError, crossings, read_raw  # noqa: E402

CASES = [(kind, level) for kind in ("setup", "hold") for level in ("rise", "fall")]

# The run starts every node at 0 V (uic), so an input that starts high crosses once in the first
# few ps; the searches' results lie within a few hundred ps of the 4 ns edge.
SETTLED_S = 0.5e-9


def read_reported(path):
    """The deck's four search results, in ns, by (kind, level)."""
    reported = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"\s*(setup|hold)_(rise|fall)_ns\s*=\s*(\S+)\s*$", line)
            if not match:
                continue
            try:
                reported[(match.group(1), match.group(2))] = float(match.group(3))
            except ValueError as error:
                raise MeasurementError(f"{path}: garbled line {line.strip()!r}") from error
    missing = [f"{kind}_{level}_ns" for kind, level in CASES if (kind, level) not in reported]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return reported


def pin_skew(waves, vdd, kind):
    """Setup: CLK's 50% rise less the input's 50% crossing; hold: the reverse, in seconds."""
    time = waves["time"]
    clock = crossings(time, waves["v(clk)"], vdd / 2, SETTLED_S, time[-1], +1)
    change = crossings(time, waves["v(ra0)"], vdd / 2, SETTLED_S, time[-1])
    if len(clock) != 1:
        raise MeasurementError(f"{len(clock)} rising clock crossings, expected 1")
    if len(change) != 1:
        raise MeasurementError(f"{len(change)} input crossings, expected 1")
    return clock[0] - change[0] if kind == "setup" else change[0] - clock[0]


def measure(reported, waves_of, vdd):
    """Figures from the reported results and each case's waves."""
    figures = {}
    errors = []
    for kind, level in CASES:
        skew = pin_skew(waves_of[(kind, level)], vdd, kind)
        figures[f"{kind}_{level}_pin_ns"] = skew * 1e9
        errors.append(abs(reported[(kind, level)] * 1e-9 - skew))
    figures["setup_pin_ns"] = max(figures["setup_rise_pin_ns"], figures["setup_fall_pin_ns"])
    figures["hold_pin_ns"] = max(figures["hold_rise_pin_ns"], figures["hold_fall_pin_ns"])
    figures["pin_skew_error_ps"] = max(errors) * 1e12
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        reported = read_reported(os.path.join(folder, "run.log"))
        waves_of = {(kind, level): read_raw(os.path.join(folder, f"{kind}_{level}.raw"))
                    for kind, level in CASES}
        figures = measure(reported, waves_of, vdd)
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"setup_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
