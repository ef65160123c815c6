import math
import os
import re
import sys

GROUPS = ("read_held", "write_held", "write_column", "read_column")
CELL_GROUPS = ("read_cell", "read_held_cell", "write_held_cell")
CELL_DEVICES = {1: ("xa", "xp1", "xp2"), 0: ("xab", "xp1b", "xp2b")}  # beside the 0 of row 0, by state
SINGLE_CASES = {"closed": "xa", "local_gate": "xmp"}  # one write with state 1 each
CASES = {**{group: 4 for group in GROUPS}, **{group: 6 for group in CELL_GROUPS},
         **{group: 1 for group in SINGLE_CASES}}
# the flip run, four no-strike runs, and the cases of every group
RUNS = 1 + 4 + sum(CASES.values())

FIGURES = (
    [f"exc_{group}_{device}_s{state}_mv" for group in GROUPS for device in ("xa", "xab") for state in (1, 0)]
    + [f"exc_{group}_{device}_s{state}_mv" for group in CELL_GROUPS
       for state in (1, 0) for device in CELL_DEVICES[state]]
    + [f"exc_{group}_{device}_s1_mv" for group, device in SINGLE_CASES.items()]
    + [f"held_{group}" for group in CASES]
    + ["v_flip_mv", "bl_held_min_read_pct", "bl_held_min_write_pct", "bl_column_min_read_mv",
       "read_column_margin_mv"]
    + [f"window_{group}{level}_ns" for group in ("write_column", "read_column") for level in ("", "_flip")]
)

# ngspice goes on after a failed expression in the control section and prints the
# old value, so any such line voids the run.
FAULT = re.compile(r"^\s*(Error|Warning)\b|not available|invalid", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")


class MeasurementError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"{what}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{what}: {text!r} is not finite")
    return value


def check(path):
    """The deck's figures from its log, each once, and ngspice's analysis seconds over every run."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error

    figures = {}
    seconds = []
    for line in lines:
        if FAULT.search(line):
            raise MeasurementError(f"{path}: ngspice reported {line.strip()!r}")
        match = ANALYSIS.match(line)
        if match:
            seconds.append(number(match.group(1), "analysis time"))
            continue
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            name = match.group(1)
            if name in figures:
                raise MeasurementError(f"{path}: {name} printed twice")
            figures[name] = number(match.group(2), name)

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    for group, cases in CASES.items():
        held = figures[f"held_{group}"]
        if held not in range(cases + 1):
            raise MeasurementError(f"{path}: held_{group} = {held}, not a count of {cases} cases")
    if len(seconds) != RUNS:
        raise MeasurementError(f"{path}: {len(seconds)} runs timed, expected {RUNS}")
    return sum(seconds)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        seconds = check(os.path.join(folder, "run.log"))
    except MeasurementError as error:
        print(f"access_strike: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
