"""Running one ngspice deck of the model bench and reading the figures it prints.

A deck prints figures as "name = number" lines (meas, print or echo). A run that exits non-zero,
prints an error, or lacks a figure that the caller expects raises SimulationError: the model bench
then exits non-zero, and signoff voids the run.
"""
import math
import os
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf)\s*$")
STATUS = re.compile(r"\d+ \(ngspice\) .*$")
ERROR = re.compile(r"^\s*(error|\S*error:)|simulation interrupted|doAnalyses:|measure .* failed|"
                   r"no such vector|timestep too small", re.IGNORECASE)


class SimulationError(RuntimeError):
    """A block simulation of the model failed or printed too little."""


# ngspice's process status at the end of each deck, for its CPU time; the bench copies the last
# line of every deck into its own log
status_lines = []


def corner():
    """The corner that signoff runs the command bench at, from its environment."""
    names = {"name": "SIGNOFF_CORNER", "process": "SIGNOFF_PROCESS", "vdd": "SIGNOFF_VDD",
             "temp": "SIGNOFF_TEMP", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "dir": "SIGNOFF_DIR"}
    found = {}
    for key, variable in names.items():
        value = os.environ.get(variable)
        if not value:
            raise SimulationError(f"{variable} is not set: the model bench runs under signoff")
        found[key] = value
    found["vdd"] = float(found["vdd"])
    found["temp"] = float(found["temp"])
    for key in ("header", "netlist"):
        if not os.path.isfile(found[key]):
            raise SimulationError(f"{found[key]} is missing")
    return found


def parse_figures(text):
    """Every "name = number" line of an ngspice log, the last value of each name kept."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def check_log(text, expected):
    """Raise on an error line, or on an expected figure that is missing or not finite."""
    for line in text.splitlines():
        if ERROR.search(line):
            raise SimulationError(f"ngspice: {line.strip()}")
    figures = parse_figures(text)
    for name in expected:
        if name not in figures:
            raise SimulationError(f"the simulation printed no {name}")
        if not math.isfinite(figures[name]):
            raise SimulationError(f"the simulation printed {name} = {figures[name]}")
    return figures


def run(name, body, expected, where, timeout_s=900):
    """Simulate one deck: signoff's header and cells, then body; return its figures.

    name is the deck's file stem inside where["dir"]; body holds the circuit, sources and a
    .control section that prints every name in expected.
    """
    deck = os.path.join(where["dir"], f"{name}.sp")
    log = os.path.join(where["dir"], f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(f"model bench: {name}\n")
        handle.write(f".include {where['header']}\n.include {where['netlist']}\n")
        handle.write(body)
        if not body.rstrip().endswith(".end"):
            handle.write("\n.end\n")
    try:
        # line-buffered, so that the status line of the deck's shell command lands on a line of its own
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=where["dir"], capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name} ran past {timeout_s} s") from error
    text = done.stdout + "\n" + done.stderr
    with open(log, "w") as handle:
        handle.write(text)
    status = [match.group(0).strip() for match in map(STATUS.search, text.splitlines()) if match]
    status_lines.extend(status[-1:])
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}, see {log}")
    return check_log(text, expected)
